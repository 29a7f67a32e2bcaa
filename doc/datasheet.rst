Guitank datasheet
=================

Guitank is a 2.44 GHz LC oscillator hard macro in SKY130 for the synthesizer
of a low-power 2.4 GHz transceiver. It runs from the digital 1.8 V rail that
it shares with the baseband logic, and it is built to reject that rail. A
two-stage Miller regulator makes a 1.2 V tank supply (vtank) from the bench
reference, the core is an NMOS cross-coupled pair on a transformer-coupled
tank tuned class-F3, and a 5-bit binary MIM bank sets the frequency. A
self-biased inverter buffer drives the next divider stage. The reference
current is trimmed in production from one measurement at 27 C, and the bank
code is found on the tester by a counter search.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - digital rail, shared with the baseband
   * - vref
     - input
     - 1.2 V
     - regulator reference, bank off-state bias
   * - en
     - input
     - vdd logic
     - core enable, qualified inside by the macro's ready signal
   * - code[4:0]
     - input
     - vdd logic
     - bank code, 0 is the highest frequency
   * - trim[3:0]
     - input
     - vdd logic
     - reference trim
   * - itest
     - output
     - 100 uA
     - copy of the reference current, measured by the tester at 0.9 V
   * - outp, outn
     - output
     - 0 to 1.2 V
     - to the next divider stage

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply vdd
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - reference vref
     - 1.2 V from the bench, into 100 ohm
   * - tester clock for the search
     - 40 MHz
   * - output load
     - the next divider's input stage on 1.2 V

The macro is characterised at three corners: tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C,
resistors and capacitors low).

Characteristics
---------------

Every figure below comes from the full ``signoff run`` of
signoff/guitank.toml that ``.ci/run`` made in a clean clone on 2026-12-22
(@CI_RUN@), and is the worst over the three corners and over the row's codes
or mismatch samples. The source column says what was simulated: "extracted"
is the whole circuit with the pair and the bank extracted from their layouts
(capacitance only) and the other four cells as schematics with junction
areas and estimated route loads, "schematic" is a block on its own from its
schematic, and "model" is the Verilog-A model, characterised at the same
corner by the model bench. The trim column says whether the figure was taken
after the reference trim.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 14 12 8

   * - Figure
     - Limit
     - Measured
     - Where
     - Source
     - Trim
@TABLE@

The phase noise is an estimate from ``.noise`` at the operating point with
Leeson's equation, because ngspice has no periodic noise analysis and its
devices are silent in transient. The bank steps come from a small-signal run
at 2.44 GHz before any trim.

Reference current over temperature
----------------------------------

The reference is trimmed once at 27 C and 1.8 V, then measured at each
temperature and supply (schematic, ``make sweeps``, recorded in
doc/sweeps.rst). Its CTAT branch keeps it within 98.8 and 100.8 uA from -40
to 85 C at every process corner and supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - -40 C
     - 0 C
     - 27 C
     - 85 C
   * - tt, 1.8 V
     - 8
     - 99.18 uA
     - 99.35 uA
     - 99.36 uA
     - 98.94 uA
   * - ss, 1.62 V
     - 11
     - 99.91 uA
     - 100.0 uA
     - 99.89 uA
     - 99.19 uA
   * - ff, 1.98 V
     - 5
     - 100.1 uA
     - 100.5 uA
     - 100.7 uA
     - 100.8 uA

.. image:: reference_temperature.png

Power
-----

The macro draws the same current whether the core is enabled or not,
because the enable steers the tail current between the pair and a dummy
copy of it. The split below is from the model bench's run with every block
on its own bench supply at code 16 (extracted), and the regulator's share is
the whole circuit's power less the blocks, so it holds the pass device's
drop from vdd to vtank.

@POWER@

Area
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Source
   * - pair (drawn)
     - 27.6 x 42.0 um, 1159 um2
     - build/layout/pair.gds
   * - bank (drawn)
     - 178.1 x 201.2 um, 35826 um2
     - build/layout/bank.gds
   * - regulator rail capacitor
     - 120 MIM units of 80 x 80 um, 0.77 mm2 of capacitor
     - cir/regulator.spice, not drawn

The bias, the regulator, the core's mirror, filter and logic, and the buffer
are schematics, and the transformer is a lumped model, so the macro's total
area is not given.

.. image:: pair.png
.. image:: bank.png

Start-up
--------

The macro needs no sequencing from the system. The steps below run by
themselves after the supply ramps, with figures from the function bench.

1. The bias starts within 10 us of the supply passing 1.62 V (at most
   @BIAS_START@ in bias_startup). Until it runs, the regulator's pass gate is
   held at vdd and its reference at vss.
2. Once ireg flows, the regulator's reference ramps linearly to vref and
   vtank follows it without overshoot (peak at most @VTANK_PEAK@, within 1 mV
   of its final value at most @VTANK_SETTLE@ after the bias current arrives).
3. The tail filter is precharged through a transmission gate while vtank
   rises. The macro's ready signal rises 200 ns after the bias has started
   and vtank has entered its window (0.966 vref).
4. With ready high, en steers the tail current into the pair. The tank starts
   from the bench's kick and reaches 400 mVpp at the divider input within
   @SWING_TIME@. vtank moves by at most @ENABLE_STEP@ at an enable or a
   disable.

If en is high through the supply ramp, the core stays on the dummy until
ready, and no core device sees more than @STRESS_EARLY@.

Trim procedure
--------------

Reference
   itest is measured once at 27 C and 1.8 V with trim code 8. The trim law is
   I = I8 (16 + code) / 24, so the code is the nearest integer to
   24 x 100 uA / I8 - 16, held within 0 to 15. guitank/trim.py holds the law
   and guitank/reference.py the measurement.

Bank search
   rtl/search.sv runs on the 40 MHz tester clock and counts the bench's
   divide-by-16 prescaler output over a gate of 256 tester cycles, 2.5 MHz a
   count, so 2.44 GHz reads 976. The target count is an input.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - input
     - 40 MHz tester clock, asynchronous reset
   * - start
     - input
     - a rising edge starts a search
   * - presc
     - input
     - divide-by-16 prescaler output, asynchronous
   * - target[10:0]
     - input
     - count at the wanted frequency
   * - code[4:0]
     - output
     - trial code during a search, searched code after it
   * - done, error
     - output
     - search finished, search failed, held until the next start or reset

The gate enters the prescaler domain through two flops, and the count is
read after a synchronised acknowledge. After each code change the search
waits 8 tester cycles, sets the five bits from the MSB (a bit is kept while
the count is at or above the target), and then counts the upper neighbour
and keeps the nearer code. A search takes 5 or 6 gates, 33 to 40 us. The
counter saturates at 2047. An acknowledge that has not come 16 tester cycles
after the gate closes, a count of 0 or a saturated count ends the search
with done and error set, and reset clears error. Note that the saturation
guards against a runaway prescaler only while the counter can follow it, and
the flow times presc at 200 MHz. The third-harmonic mode that would give
2934 counts is kept from starting by the tank itself (design review finding
1).

The search logic passes the stock OpenROAD flow on sky130hd (flow/run.py)
with @FLOW@.

Behavioural model
-----------------

model/guitank.va is a continuous-time Verilog-A model, compiled by OpenVAF.
The secondary capacitance is the core's own plus the bank's fixed part and
its five bits, each bit switched by a smooth step of its code input, and the
frequency is the lower resonance of the transformer-coupled tank from Lp,
Ls, k, the primary capacitance and that secondary capacitance. The supply
moves the frequency through the regulator (its rejection at DC and at
1 MHz, as one zero), through the tail current (the bias's sensitivity
behind the tail filter, with the share that passes the filter) and through
the buffer's input capacitance, and the buffer's delay adds phase
modulation. The model integrates the frequency into a phase and outputs the
divide-by-16 prescaler as a continuous waveform, the carrier and the
frequency itself.

The model bench (tb/model.py) characterises it at the corner it runs at from
block runs: the bank's capacitance at all 32 codes, the whole circuit at
codes 0 and 31 (which fit the primary and core capacitances), the regulator's
rejection with the core oscillating, the core's vtank and tail-current
sensitivities with every block on its own bench supply, the bias's
supply sensitivity and the filter's corner, and the buffer's input
capacitance and delay against its supply. It then compares the model with a
transistor run at code 16, runs the search logic around the model by
d_cosim under Icarus, and puts 10 mV at 1 MHz on vdd. The lossless tank
equation puts the frequency about 0.2% high at code 16, and the fit carries
the rest as a small negative core capacitance.

@MODEL@

Curves
------

The curves are drawn by doc/plots.py (``make plots``) from the printed
figures of @CI_RUN@ and of ``make sweeps``, and the layout views by
layout/plot.py.

.. image:: frequency_code.png
.. image:: pushing.png
.. image:: waveforms.png
