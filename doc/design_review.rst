Design review
=============

The plan was reviewed before circuit work against the specification and the
locked limits. Eight faults came back, each with a failing case worked by hand.
Every fix below is in the circuit as first built. The last column names the
bench or run that covers the finding, and the results table of the README
gives the figures of its last run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the gates on the opposite drains, the second impedance peak near
       7.3 GHz has the same loop gain as the carrier. At code 31 the
       third-harmonic mode grows faster and a kick settles near 7.3 GHz.
     - high
     - The gates are driven from the secondary, which is in phase with the
       primary at the carrier (1.02) and inverted at the second peak (0.32),
       so the loop gain there is negative. The gate bias vgate sits at the
       secondary centre tap.
     - function bench with a broadband kick into one drain at codes 0, 16 and
       31 at every corner (f_mhz near 7.3 GHz would show the wrong mode); every
       run oscillates at the carrier, 2140 to 2774 MHz. ``make sweeps`` runs the
       AC loop gain: 1.95 to 3.86 at the carrier and -0.41 to -0.68 at the second
       peak (doc/sweeps.rst)
   * - 2
     - The regulator has two integrators. With the core off only leakage
       flows in the pass device, and with the core on its tail is a current
       source, so both poles sit far below crossover and the phase margin
       at en = 0 is near zero.
     - high
     - A bleeder on vtank, now the 200 uA feedback divider. The amplifier,
       pass device, rail capacitor and load are compensated as one loop,
       with the 294 pF rail capacitor as the dominant pole and a zero near
       4 MHz, so no Miller capacitor is left.
     - regulator_loop at en = 0 and 1, every corner, with the real core,
       bank, buffer and transformer as load: at least 54.2 degrees and
       12.2 dB
   * - 3
     - If the bias starts late, the OTA wakes with vtank at 0 and pulls the
       pass gate low. About 20 mA then charges vtank to vdd, and an enable
       onto 1.98 V puts the drain peak at 2.13 V.
     - high
     - The pass gate is held at vdd until the bias runs, and the bleeder
       discharges vtank.
     - function bench at every corner: supply ramp, enable, disable, enable,
       with stress_v over the whole run (at most 1.912 V);
       regulator_startup with the bias early and late (vtank at most 1.275 V)
   * - 4
     - The search hangs when the prescaler stops, and a runaway prescaler
       (2934 counts from a third-harmonic mode) wraps an 11-bit counter to
       886 and drives the search to code 0.
     - medium
     - The counter saturates at 2047. An acknowledge timeout of 16 tester
       cycles, a count of 0 or a saturated count ends the search with error
       set, and reset clears error.
     - not built yet: the search logic and its bench are listed in
       signoff/pending
   * - 5
     - The drain fundamental is I_tail R / pi a side, and a plain beta
       multiplier drifts from 0.67 to 1.29 of its current over temperature.
       Code 31 at ss_cold then swings 0.15 V against a 0.3 V floor, and
       sizing for the floor puts code 0 at ff_hot at a 2.17 V drain peak.
     - high
     - A CTAT branch in the bias keeps its outputs flat within 10% over
       temperature, and the tail is sized from I R / pi (3.1 mA for 0.5 V at
       code 16).
     - function bench at codes 0 and 31 at ss_cold and ff_hot (swing at
       least 559 mVpp, stress at most 1.912 V); ``make sweeps`` records the
       trimmed reference from -40 to 85 C (doc/sweeps.rst)
   * - 6
     - Dropout was checked at the smallest current. At 1.62 V and 85 C the
       pass device carries the most current with the least mobility and its
       Vdsat reaches 0.41 to 0.47 V, so it is in triode in the 1.62 V run of
       the pushing bench.
     - medium
     - The pass device is sized at 1.62 V and 85 C, ss and ff, at the
       largest load (about 6 mA), with 50 mV above Vdsat.
     - pushing bench, which prints the pass device's Vsd minus Vdsat
       (pass_headroom_mv) in its 1.62 V run at every corner; ``make sweeps``
       runs the regulator at 1.62 V and 85 C at ss and at ff with 6 mA
       (doc/sweeps.rst)
   * - 7
     - The 1 MHz ripple column listed the bias and buffer paths below their
       DC values with no filter named and no reserve, and a buffer on vdd
       adds about 200 ps/V of delay modulation. The restated total is
       6.3 MHz/V, which is -30.0 dBc.
     - medium
     - The buffer runs from vtank with LVT devices, the tail mirror gate has
       an RC filter with a corner near 100 kHz that stays charged while the
       core is disabled, and the model carries the buffer's delay term.
     - not built yet: the model bench (sideband_dbc) is listed in
       signoff/pending
   * - 8
     - A binary bank from 1.84 pF puts code 16 at 2416 MHz, only 16 MHz
       inside the band, and a blanket 12% MIM shift understates small units
       (+15% and -14%).
     - medium
     - The bank is centred so that code 16 lands between 2.42 and 2.46 GHz
       at tt, its range is sized from the shift of each kind of capacitance,
       and the LSB step stays at most 14 MHz at every corner.
     - function_typical row at tt (code 16 at 2429 MHz); the bank bench
       prints the small-signal resonance at codes 0, 16 and 31, the step at
       2.44 GHz and the margins at every corner. On the transistors code 31
       lands at 2422 MHz at ff_hot, about 2 MHz short of the one-step-plus-10-MHz
       margin below 2.44 GHz, while the coverage search still finds 2441 MHz
