Design review
=============

The plan was reviewed before circuit work against the specification and the
locked limits. Eight faults came back, each with a failing case worked by hand.
A second round reviewed the regulator and enable revision, the first circuit
was then read against the plan, and a further reading of the plan added one
case. A third round reviewed the power-down mode. Every fix below is in the
circuit. The last column names the bench or run that covers each finding.
Its figures in the first four tables are from the full ``signoff run`` of
signoff/guitank.toml by ``.ci/run`` in a clean clone of commit 6d540d3 on
2026-12-22, when those findings were closed, and the benches still hold
them as rows. The third round's figures are from the same run of commit
eb9f755, which also holds the later design (README.md gives its results).
A figure that names a sweep comes from doc/sweeps.rst.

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
       run oscillates at the carrier, 2140 to 2774 MHz. ``make sweeps`` runs
       the AC loop gain: 1.95 to 3.86 at the carrier and -0.41 to -0.68 at the
       second peak (doc/sweeps.rst)
   * - 2
     - The regulator has two integrators. With the core off only leakage
       flows in the pass device, and with the core on its tail is a current
       source, so both poles sit far below crossover and the phase margin
       at en = 0 is near zero.
     - high
     - A 100 uA bleeder on vtank. The two-stage Miller OTA, the pass device,
       the rail (1.54 nF then, 1.69 nF of stacked capacitance now) and the
       load are compensated as one loop, which
       crosses over on the rail's slope, with a nulling resistor in series
       with the Miller capacitor across the inverting second stage.
     - regulator_loop at en = 0 and 1, every corner, with the core, pair, bank,
       buffer and transformer as load and a bench load swept from 0.3 to 10 mS:
       at least 56.6 degrees and 10.8 dB (ss_cold); at the crossings in
       signoff/crossings.toml at least 56.5 degrees and 12.1 dB
   * - 3
     - If the bias starts late, the OTA wakes with vtank at 0 and pulls the
       pass gate low. About 20 mA then charges vtank to vdd, and an enable
       onto 1.98 V puts the drain peak at 2.13 V.
     - high
     - The pass gate is held at vdd until the bias runs, the reference ramps
       linearly from the moment ireg flows, and the bleeder discharges vtank.
     - function bench at every corner, supply ramp, enable, disable, enable,
       with stress over the whole run: at most 1.880 V (ff_hot, code 0);
       regulator_startup with the bias early and late, bleeder only and loaded:
       vtank at most 1.202 V
   * - 4
     - The search hangs when the prescaler stops, and a runaway prescaler
       (2934 counts from a third-harmonic mode) wraps an 11-bit counter to
       886 and drives the search to code 0.
     - medium
     - The counter saturates at 2047. An acknowledge timeout of 16 tester
       cycles, a count of 0 or a saturated count ends the search with error
       set, and reset clears error.
     - logic bench (logic_bench, logic_reset): cases presc_held_low,
       presc_held_high, presc_third_harmonic (2934 counts, error set),
       reset_mid_gate and error_cleared_by_reset, with a search at each
       corner's table and both ends of the code range; the reset test counts
       unknown outputs at every clock edge. The planted fault
       search_counter_wrap (a counter that wraps) is caught by
       presc_third_harmonic
   * - 5
     - The drain fundamental is I_tail R / pi a side, and a plain beta
       multiplier drifts from 0.67 to 1.29 of its current over temperature.
       Code 31 at ss_cold then swings 0.15 V against a 0.3 V floor, and
       sizing for the floor puts code 0 at ff_hot at a 2.17 V drain peak.
     - high
     - A CTAT branch in the bias keeps its outputs flat within 10% over
       temperature, and the tail is sized from I R / pi (3.1 mA for 0.5 V at
       code 16).
     - function bench at codes 0 and 31 at ss_cold and ff_hot: swing at least
       544 mVpp, stress at most 1.880 V; ``make sweeps`` records the trimmed
       reference from -40 to 85 C
   * - 6
     - Dropout was checked at the smallest current. At 1.62 V and 85 C the
       pass device carries the most current with the least mobility and its
       Vdsat reaches 0.41 to 0.47 V, so it is in triode in the 1.62 V run of
       the pushing bench.
     - medium
     - The pass device is sized at 1.62 V and 85 C, ss and ff, at the
       largest load (about 6 mA), with 50 mV above Vdsat.
     - pushing bench, which prints the pass device's Vsd minus Vdsat
       (pass_headroom_mv) in its 1.62 V run at every corner: at least 216 mV
       (ff_hot); ``make sweeps`` runs the regulator at 1.62 V and 85 C at ss
       and at ff with 6 mA
   * - 7
     - The 1 MHz ripple column listed the bias and buffer paths below their
       DC values with no filter named and no reserve, and a buffer on vdd
       adds about 200 ps/V of delay modulation. The restated total is
       6.3 MHz/V, which is -30.0 dBc.
     - medium
     - The buffer runs from vtank with LVT devices, the tail mirror gate has
       an RC filter with a corner near 100 kHz that stays charged while the
       core is disabled, and the model carries the buffer's delay term.
     - model bench (ripple, ripple_stretch), every path measured from
       transistors at the same corner: sidebands at most -68.7 dBc (ss_cold, code 16),
       with the buffer's delay term at 99 to 170 ps/V; the supply path sweep and
       the restated column are under R1 below
   * - 8
     - A binary bank from 1.84 pF puts code 16 at 2416 MHz, only 16 MHz
       inside the band, and a blanket 12% MIM shift understates small units
       (+15% and -14%).
     - medium
     - The bank is centred so that code 16 lands between 2.42 and 2.46 GHz
       at tt, its range is sized from the shift of each kind of capacitance,
       and the LSB step stays at most 14 MHz at every corner.
     - function_typical row at tt: code 16 at 2437.2 MHz; the bank bench prints
       the small-signal resonance at codes 0, 16 and 31 of the extracted bank,
       the step at 2.44 GHz and the margins at every corner: code 0 at least 48
       MHz beyond 2.44 GHz plus a step and 10 MHz (ss_cold), code 31 at least
       6.9 MHz beyond it on the other side (ff_hot), step at 2.44 GHz at most
       13.5 MHz, code 16 at 2421.5 MHz at tt; in oscillation code 31 at ff_hot
       lands at 2418.8 MHz

Second round: the regulator and enable revision
-----------------------------------------------

The first circuit showed that the regulator cannot carry the core's enable
step, so the plan moved to a two-stage Miller regulator that never sees the
step, with the enable steering the tail between the pair and a dummy. The
revised plan was reviewed again, and five faults came back.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The drawn core was given to the cell core, which also holds the tail
       mirror, the filter, the divider and Cp. LVS of a drawn pair against
       all of core fails, and a pair cell under a listed core is hidden by
       its parent, so pushing and coverage could never run on the
       extraction.
     - high
     - The pair with its steering switches and dummy is a leaf cell of its
       own (cir/pair.spice), core keeps the rest as a schematic, the six
       leaf cells are listed and the top level is only included.
     - LVS of pair and bank in signoff/pair.toml and signoff/bank.toml;
       pushing and coverage in signoff/guitank.toml run on the extracted
       pair and bank
   * - 10
     - en may be high while the supply ramps. The tank then starts inside
       the regulator's start transient, and vtank at its 1.3 V start-up
       bound puts the code-0 drain peak at ff_hot at 2.04 V.
     - high
     - The core qualifies en with its own ready signal (bias started, vtank
       above 0.966 of vref, then 200 ns), and the regulator's start-up peak
       is now 1.20 V.
     - row stress_enable_early: function bench at ff_hot, code 0, en high
       through the ramp, 1.881 V
   * - 11
     - A dummy that is a plain switch to vtank moves the tail node by up to
       0.85 V at each enable, and the regulator sees a 0.76 mA step after
       all.
     - medium
     - The dummy is a copy of the pair (gates at vgate, drains at vtank),
       both steering gates run from vtank-level logic, and the filtered gate
       has 29 pF.
     - function bench printed the tail-current step at the enable and its
       settling (60 to 191 uA, settled within 1% in 14 to 30 ns; with the
       mirror drawn it prints the filtered gate's move at the enable
       instead, at most 0.81 mV in the run of eb9f755); the vtank
       step at enable and disable is at most 3.18 mV (tt, code 0, row
       enable_step) against the 5 mV budget, and 4.66 mV at the low-passive
       crossing (row crossing_enable_step)
   * - 12
     - With steering, the AC runs at en 0 and 1 both see the buffer idling
       at its trip point, while the running buffer presents much less. A
       loop whose output pole sits just above crossover on the idle load
       loses its margin while the core runs.
     - medium
     - Found in the circuit as well: with a 12.8 pF rail, vtank rang by
       90 mV at 13 MHz for 400 ns after the enable at code 0. The regulator
       now crosses over on the slope of its rail capacitor (1.54 nF then,
       1.69 nF now, finding D5), with the
       vtank pole far below crossover at every load, so crossover and margin
       do not depend on the load conductance. This replaces the plan's rule
       that no pole below crossover may depend on the load.
     - row regulator_load_step (100 uA on vtank with the core oscillating,
       codes 0 and 31, every corner, ringing at most 23%): ringing at most
       0.23%, dip at most 0.55 mV; regulator_loop sweeps a bench load of 0.3 to
       10 mS and holds the worst margin, at least 56.6 degrees and 10.8 dB;
       the model bench takes the rejection with the core oscillating, at least
       65.4 dB at DC and 42.2 dB at 1 MHz
   * - 13
     - A real power-up in every transient bench costs about 600,000 steps
       at the window's step before anything is measured.
     - medium
     - Only the function bench runs the real power-up. Pushing, coverage and
       the load step start from a solved operating point with en low, after
       checking that the bias runs and that the filtered tail gate equals
       its mirror reference.
     - every transient bench prints its longest run's CPU time (cpu_s) and its
       operating-point checks; the longest runs took 7 to 11 minutes of CPU in
       the function bench, about 3 minutes in pushing, coverage and the load
       step, and 19 to 21 minutes in the model bench, whose rippled run holds
       a whole period of the 1 MHz tone

Review of the first circuit
---------------------------

The first circuit was then read, netlist and waveforms, against the plan.
These are the faults found there and what now covers them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - R1
     - vtank moved 8.4 mV between the two supply ends, and the frequency
       moved -144 to +100 MHz/V of vtank with a sign that changed across the
       bank, far above the small-signal tank's 3.5 MHz/V.
     - A sweep with each supply of the core from its own bench source found
       two causes. Settled, the path was the gate bias: the primary centre
       tap sat on vtank and the secondary's on a divider from vref, so vtank
       alone moved the drains against the gates and the pair's triode depth
       (9 to 21 MHz/V). The gate divider and its decaps now hang from vtank.
       The sign change across the bank matches the amplitude path, which
       changes sign across the bank too and was read in an unsettled window
       (R4). Settled, it moves the frequency by at most 0.22 MHz per % of
       tail current.
     - supply path sweep in doc/sweeps.rst (``make sweeps``): 0.62, 2.56
       and 4.08 MHz/V of vtank at codes 0, 16 and 31 at tt. The plan's
       2 MHz/V is not reached at code 31, so the ripple column is restated
       from these figures: with 4.08 MHz/V, only the plan's 20 dB of
       rejection at 1 MHz and the buffer's 166 ps/V of delay, 10 mV at 1 MHz
       gives about -52 dBc, and with the measured 44 dB far less. The model
       bench reads at most -68.7 dBc with every path measured
   * - R2
     - The regulator was a single-stage PMOS-pair amplifier, not the
       specification's two-stage Miller OTA, with 35 dB of DC rejection and
       a 60 mV droop at every enable.
     - A two-stage Miller OTA with an NMOS pair drives the pass device; the
       enable steers the tail to a dummy, so the regulator's load does not
       step. Its rail is sized for rejection and stability.
     - regulator_rejection_dc (at least 50 dB): at least 68.2 dB, and at least
       44.0 dB at 1 MHz; regulator_loop, regulator_psrr and regulator_startup
       at every corner, and the loop at the crossings in
       signoff/crossings.toml; vtank step at enable and disable at most 3.18 mV
       (tt, code 0), and 4.66 mV at ss and -40 C with low passives, code 0,
       after the nulling resistor and the rail grew by 25% (doc/failures.rst)
   * - R3
     - The start-up was measured from a DC operating point, which always
       left the tail filter fully charged, and with a 40 fC kick.
     - The filter is precharged through a transmission gate until ready,
       the tail is switched after the filter, and the steering is fast. The
       function bench runs from the supply ramp through both enables in one
       transient, enables once vtank has settled and the macro is ready,
       kicks with 0.8 fC and times 400 mVpp from the enable edge until it is
       reached and held.
     - function bench, every corner and code: at most 32.6 ns (ss_cold, code
       31), kick 0.41 to 0.50 mV
   * - R4
     - The pushing window opened 60 ns after the enable, while vtank and the
       amplitude were still settling.
     - Every window opens once vtank is within 1 mV and the drain amplitude
       within 1% of their final values, and both drifts are printed.
     - pushing at every corner and code and under mismatch: at most 0.075 MHz
       (ff_hot, code 0) and 0.011 to 0.014 MHz under mismatch, with the vtank
       drift within 1.0 mV and the amplitude drift within 1.03% over every
       window
   * - R5
     - No figure showed the class-F3 shaping.
     - The function bench prints the drain's third harmonic against the
       fundamental, and a sweep moves the second peak.
     - function bench (h3_ratio, h3_phase_deg): 0.038 to 0.086 of the
       fundamental, at 87 to 161 degrees from three times its phase, so the top
       is only partly flattened; primary capacitance sweep in doc/sweeps.rst:
       second peak at 2.71, 2.99 and 3.41 times the carrier, pushing 0.006,
       0.012 and 0.015 MHz. With 68 dB of regulator rejection, vtank moves
       only 0.085 mV between the supply ends, so the peak's position moves
       pushing by less than 0.01 MHz and the shaping buys no measurable DC
       margin on this rail. The model bench measures the paths with the shaping
       in place, and its sidebands at 1 MHz are at most -68.7 dBc
   * - R6
     - Code 31 landed at 2422 MHz at ff_hot, short of the plan's margin,
       and the drawn core moves every corner down.
     - The bank was recentred on the extracted pair and bank (trim plate
       removed, fixed plates narrowed).
     - bank bench at every corner (AC, extracted): code 0 at least 48 MHz
       beyond 2.44 GHz plus a step and 10 MHz (ss_cold), code 31 at least 6.9
       MHz beyond it on the other side (ff_hot), step at 2.44 GHz at most 13.5
       MHz, code 16 at 2421.5 MHz at tt; in oscillation code 31 at ff_hot lands
       at 2418.8 MHz
   * - R7
     - A stray simulator log sat at the root, and neither make target
       installed the Python packages.
     - The log is gone, and ``make`` and ``make check`` install
       requirements.txt first.
     - ``make deps``, called by both targets
   * - R8
     - The revised plan's own findings 9 to 13.
     - See the second-round table above.
     - as listed there

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 34 32

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - C1
     - The 100 kHz tail filter prevents a 100 ns start if it is half charged
       at the enable, every later enable fails if disable discharges it, and
       a bench with a large kick and a first-crossing swing time hides both.
     - The filter is precharged through a bypass until ready, the disable
       only steers the tail to the dummy and never touches the filter, and
       the bench enables as soon as vtank settles, kicks with about 0.5 mV
       and times the swing until it is reached and held.
     - function bench, both enables at every corner and code: at most 32.6 ns
       (ss_cold, code 31)

Third round: power-down, the stacked rail and the drawn mirror and buffer
--------------------------------------------------------------------------

The power-down input changes the architecture, so its circuit was reviewed
again by a reviewer who had no part in it and got the specification, the
plan, the earlier findings and the netlists. The reviewer worked the cases
by hand and with ngspice runs of their own (tt, ss_cold and ff_hot, the
wake bench's cells) and returned three faults, D1 to D3. The other rows
are faults met while the same work was built. Figures in the last column
are from the CI run named at the top of this file unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At pd rising, ready stays high for its 200 ns delay while vtank is
       emptied, so the steering logic on vtank leaves the pair's steering
       gate charged to 0.3 to 0.6 V through the power-down and into the next
       wake (10 ps runs at tt, ss_cold and ff_hot, code 0 and 31). The wake
       bench's first CI run read 276 mV at ss_cold against its 100 mV row.
     - high
     - An NMOS gated by precharge, which is high whenever ready is low,
       holds steer at vss (xsteerhold in the core). In the reviewer's runs it
       kept steer at or below 0.4 mV in all three cases.
     - row wake_held_off (steering gate from pd falling until ready, both
       wakes, every corner): at most 0.46 mV (ff_hot)
   * - D2
     - The wake bench simulates the entry into power-down at the coarse
       step, with the core still oscillating, and reads the steering gate
       only from pd falling. At tt its coarse run showed -33 mV where a 10 ps
       run of the same entry gave 0.309 V before the fix of D1, and its one
       2.5 us power-down lets leakage hide a charged gate at ff_hot.
     - medium
     - Not repaired in the bench. With D1's hold the steering gate is driven
       to vss as soon as ready falls, whatever the entry does, so the
       coarse run no longer decides the figure. Carrying the fine run
       through the entry and adding a short power-down would cost about
       3 minutes of CPU a corner, which CI does not have to spare.
     - open: the reviewer's 10 ps runs of the entry (stress at most
       1.877 V at ff_hot, code 0) and of pd pulses of 5 to 400 ns, made
       outside CI, stand for the missing bench cases
   * - D3
     - The 8/0.35 um lvt switch that opens the reference follower in
       power-down carries most of the power-down current, because it has
       the whole supply across it: 2.01 of 2.27 uA at ff_hot.
     - low
     - The switch is now 24/1 um, still lvt for the slow-ramp start-up
       (doc/failures.rst).
     - rows powerdown_current and powerdown_current_corners: 0.003 uA at tt and at most 0.29 uA (ff_hot);
       regulator_startup_settle at most 1.865 us (ss_cold)
   * - D4
     - The first power-down drew 9.3 uA from vref through the window
       divider.
     - medium
     - The divider's foot opens while the bias is stopped.
     - wake bench (pd_vref_ua): at most 7 nA (ff_hot)
   * - D5
     - The rail of 120 MIM units (1.54 nF, 0.77 mm2) is most of the
       macro's area.
     - medium
     - 40 tiles of cap_mim_m3_2 over cap_mim_m3_1 over an lvt gate
       capacitor, 1.69 nF at tt in 0.162 mm2. The gate capacitor holds two
       thirds of it and does not follow the MIM's capacitor corner, falls to
       90% of its 1.2 V value at 0.6 V (66% at 0.4 V at ss_cold, during the
       start-up ramp only), and its gate tunnelling is not in the kit's model
       (igcmod and igbmod are 0), so no figure holds it. The count is set at
       ss_cold with high passives, where the gain margin is least.
     - regulator rows at every corner and at the crossings: phase margin at
       least 56.9 degrees (high-passive crossing), gain margin at least 10.97 dB (ss_cold), vtank step at the
       low-passive crossing 4.42 mV against 5 mV
   * - D6
     - Extraction of the first drawn buffer cost about 44% of its swing at
       ss_cold, and the buffer's own row read 347 mVpp.
     - medium
     - Shorter routes, drain metal trimmed to the vias, PMOS in two fingers
       on a shared drain.
     - row swing_drawn of signoff/buffer.toml: 410 mVpp at ss_cold; row swing
       of the whole circuit: at least 557 mVpp (ss_cold, code 31)

The reviewer also found sound, by runs of their own: the vref leakage in
power-down (7 nA at ff_hot), every node that power-down leaves without a
drive (held by junctions, with vtank at 0 V), pd pulses of 5 to 50 ns (the
ready logic kept the core off until vtank was back in its window), a wake at
ss_cold (tail filter within 0.2 mV of itail), pd toggled during a supply
ramp, and the stress on core devices through a wake and a power-down entry
with en high (at most 1.877 V at ff_hot). Mismatch, the fs and sf corners,
the crossings, trim at +5% and pd with vref absent were not checked.
