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
code is found on the tester by a counter search. A power-down input stops the
bias, the regulator and the tail, and the macro wakes by itself when it
falls.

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
   * - pd
     - input
     - vdd logic
     - power-down, high stops the bias, the regulator and the tail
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

Operating modes
---------------

.. list-table::
   :header-rows: 1

   * - Mode
     - pd
     - en
     - Bias and regulator
     - Core
     - Supply current
   * - power-down
     - high
     - either
     - stopped, vtank pulled to vss
     - off
     - 0.003 uA at tt, at most 0.29 uA (ff_hot)
   * - standby
     - low
     - low
     - running, vtank at 1.2 V
     - tail in the dummy, no oscillation
     - as running
   * - running
     - low
     - high
     - running, vtank at 1.2 V
     - oscillating once ready
     - about 3.8 mA (6.6 to 7.1 mW) at tt

With pd high every mirror gate of the bias is taken to its rail and its
outputs are clamped low, so the regulator's pass gate is held at vdd and
its reference at vss, an NMOS empties vtank, and the window divider from
vref opens its foot. vref then draws 7 nA at most. The currents are from the wake bench,
averaged over the last 0.5 us of each of its two power-downs.

When pd falls, the macro wakes by itself: the bias starts, the regulator's
soft start brings vtank up, and the ready signal rises 200 ns after vtank
enters its window. en may stay high through power-down and wake, because
the tail is steered into the pair only after ready (the pair's steering
gate stays below 0.46 mV until then). When pd rises, the core stops as ready
falls, 200 to 400 ns later, and the steering gate is then held at vss. pd falling to 400 mVpp at the
divider input takes at most 1.97 us (ss_cold, code 31), the same for
the first wake after the supply ramp and for a wake after running. Since
the enable only steers the tail, standby draws the running current, and pd
is the way to save power.

Characteristics
---------------

Every figure below comes from the full ``signoff run`` of
signoff/guitank.toml that ``.ci/run`` made in a clean clone of commit eb9f755
on 2026-12-22, and is the worst over the three corners and over the row's
codes or mismatch samples. The rows on the crossings are from
signoff/crossings.toml and the rows on a drawn cell alone from its own
configuration, in the same run. The source column says what was simulated:
"extracted" is the whole circuit with the mirror, the pair, the bank and the
buffer extracted from their layouts (capacitance only) and the other three
cells as schematics with junction areas and estimated route loads,
"schematic" is a block on its own from its schematic, and "model" is the
Verilog-A model, characterised at the same corner by the model bench. The
trim column says whether the figure was taken after the reference trim.

.. list-table::
   :header-rows: 1
   :widths: 30 14 16 14 12 8

   * - Figure
     - Limit
     - Measured
     - Where
     - Source
     - Trim
   * - Pushing, settled runs at 1.62 and 1.98 V, fixed code
     - at most 2 MHz
     - 0.074 MHz
     - ff_hot, code 0
     - extracted
     - after
   * - Pushing, 8 mismatch samples
     - at most 2 MHz
     - 0.017 MHz
     - tt, code 16
     - extracted
     - after
   * - Coverage, code nearest 2441.75 MHz
     - 2400 to 2483.5 MHz
     - 2434.8 to 2443.7 MHz
     - tt to ff_hot
     - extracted
     - after
   * - Swing at the divider input, codes 0 and 31
     - at least 400 mVpp
     - 557 mVpp
     - ss_cold, code 31
     - extracted
     - after
   * - Enable to 400 mVpp at the divider input
     - at most 100 ns
     - 32.6 ns
     - ss_cold, code 31
     - extracted
     - after
   * - Power of all blocks while oscillating
     - at most 15 mW
     - 7.07 mW
     - tt, code 0
     - extracted
     - after
   * - Reference current at 27 C
     - 95 to 105 uA
     - 99.21 to 100.67 uA
     - tt, 1.62 V
     - schematic
     - after
   * - Reference current at 27 C, 16 mismatch samples
     - 95 to 105 uA
     - 97.88 to 101.81 uA
     - tt
     - schematic
     - after
   * - Smallest bank step
     - at least 0 fF
     - 19.6 fF
     - ff_hot
     - extracted
     - before
   * - Smallest bank step, 30 mismatch samples
     - at least 0 fF
     - 23.4 fF
     - tt
     - extracted
     - before
   * - Largest voltage on a core device
     - at most 1.98 V
     - 1.885 V
     - ff_hot, code 0
     - extracted
     - after
   * - Searched code against 2.44 GHz
     - at most 10 MHz
     - 2.67 MHz
     - ff_hot, code 29
     - model
     - after
   * - Sidebands from 10 mV at 1 MHz on vdd
     - at most -30 dBc
     - -70.4 dBc
     - ss_cold, code 16
     - model
     - after
   * - Sidebands, stretch
     - at most -40 dBc
     - -70.4 dBc
     - ss_cold, code 16
     - model
     - after
   * - Model against the transistors, code 16
     - at most 1%
     - 0.211%
     - ss_cold, code 16
     - model and extracted
     - after
   * - Phase noise at 1 MHz, estimate (stretch)
     - at most -110 dBc/Hz
     - -123.3 dBc/Hz
     - ff_hot
     - schematic
     - before
   * - Code 16 at typical, from power-up
     - 2400 to 2483.5 MHz
     - 2434.8 MHz
     - tt
     - extracted
     - after
   * - Swing at code 16, from power-up
     - at least 400 mVpp
     - 1505 mVpp
     - ss_cold
     - extracted
     - after
   * - Regulator phase margin, core off and on
     - at least 45 deg
     - 57.2 deg
     - ss_cold
     - schematic
     - before
   * - Regulator gain margin, core off and on
     - at least 10 dB
     - 10.97 dB
     - ss_cold
     - schematic
     - before
   * - Reference start-up after 1.62 V, 1 us and 1 ms ramps
     - at most 10 us
     - 0.75 us
     - ss_cold, 1 us
     - schematic
     - before
   * - Search logic, self-checking bench
     - 0 failures
     - 0
     - logic
     - RTL
     - none
   * - Search logic, reset test
     - 0 unknown outputs
     - 0
     - logic
     - RTL
     - none
   * - Search logic, routed
     - 0 violations
     - 0
     - flow
     - layout
     - none
   * - Search logic, worst setup slack
     - at least 0 ns
     - 0.485 ns
     - slow
     - layout
     - none
   * - Search logic, worst hold slack
     - at least 0 ns
     - 0.209 ns
     - fast
     - layout
     - none
   * - Regulator rejection at DC (plan)
     - at least 50 dB
     - 68.2 dB
     - ss_cold
     - schematic
     - before
   * - Regulator rejection at 1 MHz (plan)
     - at least 20 dB
     - 43.9 dB
     - ff_hot
     - schematic
     - before
   * - vtank peak during a supply ramp (plan)
     - at most 1.3 V
     - 1.203 V
     - ff_hot
     - schematic
     - before
   * - vtank within 1 mV after the bias starts (plan)
     - at most 2 us
     - 1.865 us
     - ss_cold
     - schematic
     - before
   * - Ringing after a 100 uA step on vtank, core running (plan)
     - at most 23%
     - 0.72%
     - ss_cold, code 31
     - extracted
     - after
   * - Core device voltage, en high through the ramp
     - at most 1.98 V
     - 1.886 V
     - ff_hot, code 0
     - extracted
     - after
   * - vtank step at an enable or disable (plan)
     - at most 5 mV
     - 2.88 mV
     - tt, code 0
     - extracted
     - after
   * - vtank step at the crossings (plan)
     - at most 5 mV
     - 4.42 mV
     - ss, -40 C, passives low, code 0
     - extracted
     - after
   * - Supply current with pd high, tt
     - at most 1 uA
     - 0.003 uA
     - tt, code 31
     - extracted
     - after
   * - Supply current with pd high, every corner
     - at most 5 uA
     - 0.29 uA
     - ff_hot, code 31
     - extracted
     - after
   * - pd falling to 400 mVpp, both wakes
     - at most 5 us
     - 1.97 us
     - ss_cold, code 31
     - extracted
     - after
   * - Steering gate from pd falling until ready, en high
     - at most 100 mV
     - 0.46 mV
     - ff_hot, code 31
     - extracted
     - after
   * - Buffer swing alone, secondary at its smallest swing
     - at least 400 mVpp
     - 410 mVpp
     - ss_cold
     - extracted buffer
     - none
   * - Tail filter corner
     - at most 100 kHz
     - 80.1 kHz
     - ff_hot
     - extracted mirror
     - none
   * - Tail mirror ratio at a 0.3 V tail node
     - 27.5 to 29.1
     - 28.25
     - ss_cold
     - extracted mirror
     - none

The phase noise is an estimate from ``.noise`` at the operating point with
Leeson's equation, because ngspice has no periodic noise analysis and its
devices are silent in transient. The bank steps come from a small-signal run
at 2.44 GHz before any trim.

Reference current over temperature
----------------------------------

The reference is trimmed once at 27 C and 1.8 V, then measured at each
temperature and supply (schematic, ``make sweeps``, recorded in
doc/sweeps.rst before the power-down clamps were added to the bias; they
are off while pd is low). Its CTAT branch keeps it within 98.8 and 100.8 uA from -40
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
copy of it. With pd high it draws 0.003 uA at tt (see Operating modes). The
split below is from the model bench's run with every block
on its own bench supply at code 16 (extracted), and the regulator's share is
the whole circuit's power less the blocks, so it holds the pass device's
drop from vdd to vtank.

.. list-table::
   :header-rows: 1

   * - Block
     - tt, 1.8 V
     - ss_cold, 1.62 V
     - ff_hot, 1.98 V
   * - bias with its outputs
     - 0.48 mW
     - 0.42 mW
     - 0.55 mW
   * - core, tail and ready logic
     - 3.39 mW
     - 3.32 mW
     - 3.48 mW
   * - bank drivers
     - below 0.01 mW
     - below 0.01 mW
     - below 0.01 mW
   * - buffer
     - 0.46 mW
     - 0.23 mW
     - 0.64 mW
   * - regulator, with the pass device's drop
     - 2.46 mW
     - 1.71 mW
     - 3.29 mW
   * - total
     - 6.79 mW
     - 5.68 mW
     - 7.95 mW

The function bench's power row reads 6.62 to 7.07 mW at tt over codes 0, 16
and 31 against the specification's 15 mW.

Area
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Source
   * - pair (drawn)
     - 1159 um2
     - build/layout/pair.gds
   * - bank (drawn)
     - 35826 um2
     - build/layout/bank.gds
   * - tail mirror and filter (drawn)
     - 18583 um2
     - build/layout/mirror.gds
   * - buffer (drawn)
     - 864 um2
     - build/layout/buffer.gds
   * - regulator rail capacitor
     - 40 tiles of 64.8 x 62.6 um, 0.162 mm2
     - cir/regulator.spice, tile drawn in Magic without wiring, not part of the build

Each rail tile stacks a cap_mim_m3_2 over a cap_mim_m3_1 over an lvt gate
capacitor, 42.2 pF at tt and 1.2 V (10.4 fF/um2). The bias, the rest of the
regulator and the core's logic and gate bias are schematics, and the
transformer is a lumped model, so the macro's total area is not given.

.. image:: pair.png
.. image:: bank.png
.. image:: mirror.png
.. image:: buffer.png

Start-up
--------

The macro needs no sequencing from the system. The steps below run by
themselves after the supply ramps, or after pd falls, with figures from the
function and wake benches.

1. The bias starts within 10 us of the supply passing 1.62 V (at most
   0.75 us in bias_startup). Until it runs, the regulator's pass gate is
   held at vdd and its reference at vss, and the pair's steering gate is
   held at vss.
2. Once ireg flows, the regulator's reference ramps linearly to vref and
   vtank follows it without overshoot (peak at most 1.203 V, within 1 mV
   of its final value at most 1.865 us after the bias current arrives).
3. The tail filter is precharged through a transmission gate while vtank
   rises. The macro's ready signal rises 200 ns after the bias has started
   and vtank has entered its window (0.966 vref).
4. With ready high, en steers the tail current into the pair. The tank starts
   from the bench's kick and reaches 400 mVpp at the divider input within
   32.6 ns (ss_cold, code 31). vtank moves by at most 2.88 mV
   (4.42 mV at ss and -40 C with low passives) at an enable or a disable.

If en is high through the supply ramp, the core stays on the dummy until
ready, and no core device sees more than 1.886 V. A wake from pd
runs steps 1 to 4 in 1.97 us at most.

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
with no routing violation, 0.485 ns of setup slack and 0.209 ns of hold slack over the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) libraries with a 5% derate, and 726 cells on a die 141.6 um square.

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

The characterised parameters and the model's figures from the same run:

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - primary capacitance (fitted)
     - 776.9 fF
     - 777.7 fF
     - 725.1 fF
   * - core capacitance on the secondary (fitted)
     - -67.7 fF
     - 3.1 fF
     - -81.7 fF
   * - bank at code 0
     - 1633.11 fF
     - 1808.74 fF
     - 1465.47 fF
   * - bank bits 0 to 4
     - 25.93, 54.77, 111.14, 221.20, 444.06 fF
     - 30.34, 63.80, 129.37, 257.75, 517.32 fF
     - 21.95, 46.59, 94.60, 188.05, 377.61 fF
   * - largest misfit of the bit fit
     - 13.082 fF
     - 13.593 fF
     - 12.495 fF
   * - rejection at DC, core oscillating
     - 73.58 dB
     - 70.68 dB
     - 66.44 dB
   * - rejection at 1 MHz, core oscillating
     - 45.76 dB
     - 46.50 dB
     - 43.81 dB
   * - frequency against vtank (core, pair, bank, tap)
     - 3.6935 MHz/V
     - 5.2499 MHz/V
     - 2.4041 MHz/V
   * - frequency against the buffer's supply
     - -3.7731 MHz/V
     - -0.0346 MHz/V
     - -1.2539 MHz/V
   * - frequency against the tail current
     - 1.6994 MHz/mA
     - 1.9062 MHz/mA
     - 0.3670 MHz/mA
   * - tail current against the bias supply
     - 15.453 uA/V
     - 34.977 uA/V
     - 14.790 uA/V
   * - tail filter corner, share passing it
     - 65.2 kHz, 0.878
     - 55.0 kHz, 0.641
     - 79.7 kHz, 0.967
   * - frequency against the bias supply
     - 0.0263 MHz/V
     - 0.0667 MHz/V
     - 0.0054 MHz/V
   * - buffer delay against its supply
     - -138.360 ps/V
     - -171.930 ps/V
     - -99.840 ps/V
   * - model's DC pushing
     - 0.0262 MHz/V
     - 0.0682 MHz/V
     - 0.0060 MHz/V
   * - code 16, transistors
     - 2434.8113 MHz
     - 2304.9083 MHz
     - 2577.3477 MHz
   * - code 16, model
     - 2439.7607 MHz
     - 2309.7611 MHz
     - 2582.6394 MHz
   * - agreement
     - 0.2033%
     - 0.2105%
     - 0.2053%
   * - searched code, model frequency there
     - 16, 2439.761 MHz
     - 6, 2441.397 MHz
     - 29, 2437.326 MHz
   * - trim error
     - 0.239 MHz
     - 1.397 MHz
     - 2.674 MHz
   * - sidebands, 10 mV at 1 MHz
     - -75.40 dBc
     - -70.38 dBc
     - -81.15 dBc
   * - longest run, CPU
     - 960.4 s
     - 872.0 s
     - 960.8 s

Curves
------

The curves are drawn by doc/plots.py (``make plots``) from the printed
figures of that run and of ``make sweeps``, and from the function bench's
waveforms at tt, code 16. It calls layout/plot.py for the layout views.

.. image:: frequency_code.png
.. image:: pushing.png
.. image:: waveforms.png
