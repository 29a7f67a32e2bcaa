Design failures
===============

Each entry is a failure met while the circuit was built, with its cause and
the fix that is now in the design.

Core and tank
-------------

Tail in triode at vgate 1.0 V
   The first tank transient at tt put the tail node at 0.24 V with 2.8 mA
   flowing, below the tail device's Vdsat plus 50 mV. The cause was the pair's
   Vgs at 1.55 mA taken from a 1.0 V gate bias. The divider from vref now sets
   vgate to 1.1 V, which lifts the tail node to about 0.31 V.

Tail in triode at ss_cold
   The first full run left the tail node at 0.18 V at ss_cold, with the tail
   gate at 0.92 V, so the tail device was in triode and the amplitude at code
   31 still crept up 150 ns after the enable. The swing at the divider input
   read 387 mVpp against 400. The gate bias was raised to 1.15 V, the tail
   device widened to 279 um at 0.4 um length (its diode to 9 um) and the
   enable switch to 200 um. The swing at ss_cold and code 31 is now 578 mVpp.

Code 16 off the band centre
   The first bank put code 16 at 2.52 GHz in a tank-only transient, and at
   2.415 GHz once the buffer, the divider load and the estimated wires were
   on the secondary. The fixed secondary capacitance was first raised and then
   trimmed with a third plate, so that code 16 sits between 2.42 and 2.46 GHz
   at tt.

Regulator collapse at core enable
   The first whole-circuit transient at tt dropped vtank from 1.2 V to 0.26 V
   when the core was enabled. The enable switch put the full 3.1 mA tail step
   on a regulator whose 19 pF rail capacitor and 13 to 19 MHz crossover
   cannot carry it within tens of nanoseconds. The enable gate now rises
   in about 20 ns, and the regulator was rebuilt around a 294 pF rail
   capacitor (see the regulator entries).

Enable gate above the stress limit
   With the enable switch gate at vdd, the function bench at ff_hot read
   2.008 V between that gate and vss. The pair's common source swings at
   twice the carrier and couples into the high-impedance gate, and a gate at
   1.98 V leaves nothing for that ripple. A divider from en now holds the
   gate at 0.8 of vdd, and the switch was widened from 100 um to 150 um to
   keep its drop near 30 mV at ss_cold.

Tail filter behind the bias at power-up
   The first precharged filter left the tail gate 45 mV below its mirror
   reference when the core became ready, and the filter then took several
   microseconds to close the gap, so the amplitude crept through the
   frequency window. The bypass switch (1 um) carried the whole 100 uA that
   charges the 29 pF capacitor, about 100 mV of drop, and ready rose while
   the bias was still charging it. The bypass is now 10 um wide and ready
   rises through a 200 ns delay, which leaves the gate within 2 mV.

Pushing through the gate bias
   With the primary centre tap on vtank and the gate bias divided from vref,
   a vtank change alone moved the drains against the gates, and with them
   the pair's triode depth at the drain troughs and the steering switch's
   drive. On a settled bench at tt this gave 9 to 21 MHz/V of vtank. The gate
   divider and its decaps now hang from vtank, and the ready comparator has
   its own divider from vref, which brings the figure to 2.8 to 3.9 MHz/V
   (supply path sweep in doc/sweeps.rst).

Extracted bank below the band at ss_cold
   The drawn bank carries about 180 fF more differential capacitance than its
   schematic, mostly the tank lines to vss, and code 0 fell to 2389 MHz at
   ss_cold, below 2.44 GHz. The trim plate was removed and the fixed plates
   narrowed.

Range short at ff_hot
   Recentred with 5.2 um units, code 31 still oscillated at 2425 MHz at
   ff_hot, 3 MHz above the plan's one step and 10 MHz below 2.44 GHz, while
   code 16 at tt could not move lower than its 2420 MHz floor. The switched
   capacitance was too small against the fixed part. The units are now
   5.5 um (13% more switched range at tt), the array was re-pitched to keep
   1.34 um from each MIM to the next bottom plate, and the fixed plates are
   25.3 um by 27 um.

Largest step at the band centre
   With code 16 centred on 2.44 GHz at tt, the bracket of 2.44 GHz is the
   MSB transition, the largest step of the drawn bank, and the step there
   read 15.0 MHz against 14 MHz. Code 16 now oscillates about 15 MHz below
   2.44 GHz at tt, so the bracket falls two codes higher.

Power-down current into vref
   The first power-down run at tt drew 3 nA from vdd but 9.3 uA from vref,
   through the divider that sets the vtank window. Its foot is now an NMOS
   switch that opens while the bias is stopped, and vref draws 0.6 nA in
   power-down (wake bench at tt).

Bias
----

Standard PMOS too slow at -40 C
   pfet_01v8 needs 1.2 to 1.3 V of Vsg at 5 uA and -40 C, so the CTAT loop
   saturated with its node at vdd. Every PMOS of the bias is now LVT.

No model bin for a long pull-up
   A pfet_01v8 of 0.42 um by 20 um hit a fatal negative pclm at ss. The
   start-up pull-up is now 1 um by 20 um.

Low beta-multiplier current
   The core ran at 2 uA instead of 5 uA, which left 60 mV across the NMOS
   mirrors and a 4% supply sensitivity. The self-biased cascode resistors
   were resized to 88 kohm and the multiplier resistor to 15 kohm.

Supply sensitivity from short cascodes
   Cascodes of 0.5 um length gave 0.75% change between 1.62 and 1.98 V
   through DIBL. Cascodes of 2 um length bring it to 0.23%.

Start-up branch left on
   The start-up node sat at 0.18 V at ss, -40 C and 1.98 V, so the kicker
   still conducted. The turn-off device was widened to 10 um by 1 um, and the
   node now stays below 20 mV at every corner.

Regulator
---------

OTA collapse at ss_cold
   With standard PMOS loads the OTA's first stage collapsed at ss and -40 C
   (threshold about 1.1 V) and vtank stayed at vdd. The loads and the second
   stage driver are LVT devices.

Low phase margin with the core off
   The first compensation gave 13 to 27 degrees with only the bleeder as
   load. A nulling resistor, a capacitor across the pass device, a lower OTA
   tail current and a smaller rail capacitor brought it above 50 degrees.

Start-up overshoot with a late bias
   vtank overshot to 1.38 V when ireg arrived after the supply ramp. The OTA
   reference now follows vref through a soft-start filter, released by ireg.

Miller OTA too slow for the core enable
   The first regulator, a two-stage Miller OTA with an NMOS pair and a 19 pF
   rail capacitor, let vtank fall to 0.26 V when the core was enabled, and
   its loop crossed over at 13 to 19 MHz only with the core already on. The
   second cut makes the 294 pF rail capacitor the dominant pole, drives the
   pass gate from a diode-connected PMOS that it mirrors at 1:10, and
   compares vtank/3 with vref/3 in a PMOS pair with type-II compensation. It
   carries the enable step with about 50 to 65 mV of droop (regulator_step in
   ``make sweeps``). Its DC rejection is only 35 to 37 dB, because the
   single-stage amplifier has a DC gain of 15 to 30, and the topology is not
   the Miller OTA that the specification names. Both stood in signoff/pending
   until the regulator of the next entry replaced it.

Low phase margin at a crossing
   The regulator loop at ss and -40 C with low resistors and capacitors, core
   off, had 40.5 degrees of phase margin, because the compensation zero moves
   up with both passives. The compensation capacitor went from 1.6 pF to
   2.9 pF, which gives at least 51.9 degrees at every corner and crossing run
   (doc/sweeps.rst) and slows the recovery after the core enable from about
   90 ns to about 110 ns.

Start-up overshoot with an early bias
   With ireg already flowing during the supply ramp, vtank peaked at 1.38 to
   1.41 V, because the loop saturated while the supply lacked headroom. The
   soft-start hold is now powered from vref, which is present before the
   supply ramps, so the reference stays at zero until ireg flows.

No model bin for a wide pass device
   The kit bins by total width, so one instance wider than about 1010 um
   finds no model. The pass device is 1000 um.

Loop gain misread from the reference
   Taking T = H/(1 - H) from the OTA's reference input read 67.8 dB of DC loop
   gain against the true 96 dB, and a wrong phase above crossover, because a
   mirror pole enters only from the reference side. The loop bench now
   combines two drives, the reference and a current into vtank, and cuts the
   loop at the pass gate.

Bleeder-only start-up overshoot
   With the Miller OTA, vtank reached 1.32 V at power-up with only the
   bleeder as load, because the exponential soft start had nearly finished
   before the NMOS pair came into its input range and the loop crossed the
   reference while slewing. A linear current ramp with a precharge and a
   125 uA bleeder brought the peak to 1.23 V.

Crossover spread over corners
   The first Miller cut crossed over at 9.8 MHz at ff_hot and 33 MHz at
   ss_cold, where the vtank pole sat at 14 MHz, below crossover. The nulling
   zero set the crossover, and it followed the pair's gm. A resistor
   degenerated pair holds the crossover at 5 to 14.5 MHz.

Precharge pulling vref
   The start-up precharge follower drew 18 uA from vref while the reference
   was held. Its drain moved to vdd.

Regulator ringing with the core running
   With a 12.8 pF rail and the dominant pole inside the OTA, vtank dipped
   53 mV at the enable, jumped 70 mV at the disable and rang by 90 mV at
   13 MHz for 400 ns at code 0. The running buffer and the tail are nearly
   current sources, so the vtank pole fell below the 16 MHz crossover, and
   the buffer's 0.4 mA of extra current when the oscillation starts is a
   load step that the plan had not counted. The loop now crosses over on
   the slope of a 1.23 nF rail (1.54 nF since the enable-step repair below)
   with a nulling-resistor zero, so its margin does not depend on the load,
   and its output impedance of a few ohms holds the step to a few
   millivolts.

Precharge slowed by the power-down switch
   The first power-down cut the reference follower's drain from vdd with a
   standard PMOS gated by pd. regulator_startup at ss_cold then settled in
   1.971 us instead of 1.839 us, in the case with a slow supply ramp and an
   early bias, because that PMOS conducts only once vdd passes its
   threshold, which delays the precharge. A wider standard device still read
   1.935 us. An lvt PMOS of 8/0.35 um read 1.841 us (signoff sim at
   ss_cold), but it then carried 2.01 of the 2.27 uA drawn in power-down at
   ff_hot, with the whole supply across it. The switch is now an lvt PMOS of
   24/1 um, and the case reads 1.865 us.

Rail area
   120 units of 80 um cap_mim_m3_1 made the 1.54 nF rail, about 0.77 mm2.
   Each tile now stacks cap_mim_m3_2 over cap_mim_m3_1 over an lvt gate
   capacitor (10.4 fF/um2 against 2.0). The gate does not follow the MIM's
   capacitor corner, so 37 tiles (1.56 nF at tt) left the ss_cold gain
   margin at 10.29 dB and the high-passive crossing at 11.57 dB. 40 tiles
   keep the ss_cold rail at 1.76 nF, above the old 1.72 nF, and the margin
   at 10.97 dB, in 0.162 mm2 (4.7 times less than the old plates, 5.0 times
   against the old units at their own array pitch in Magic). At the
   low-passive crossing the rail is 19% larger than before, so vtank
   recovers more slowly after a disable and the enable step read there rose
   from 4.66 to 4.82 mV (signoff sim of signoff/crossings.toml, code 0).

Enable step at the low-passive crossing
   At ss and -40 C with low resistors and capacitors, vtank moved 5.86 mV at
   the enable of code 0, against the plan's 5 mV (the three corners read at
   most 4.09 mV). After the reference trim the OTA's current is fixed, so the
   nulling resistor alone tracks the resistor corner, and gm1 times rz sets
   the output impedance that the buffer's start-up current sees.

   A 30% longer nulling resistor (l = 13 um) lowered the output impedance,
   but the loop then kept only 9.6 dB of gain margin at tt and 8.3 dB at
   ss_cold, against the 10 dB row, because the crossover moves up with gm1
   times rz.

   The repair raises rz by 25% (l = 12.5 um, about 13.6 kohm) and the rail
   by the same 25% (120 units, 1.54 nF), so the output impedance falls while
   the crossover stays where it was. The step at the crossing is 4.66 mV and
   the worst gain margin 10.8 dB (ss_cold), with the start-up settling in
   1.84 us against 2 us. The rail grows from 0.62 to 0.77 mm2.

Short lengths in the OTA
   With 0.35 um loads and second stage, the DC loop gain fell to 50 dB at
   ff_hot, vtank sat 34 mV low and the DC rejection read 47 dB at the fast,
   hot, low-supply crossing. Lengths of 0.5 um to 1 um restored it.

Second stage off the loads' current density
   A second stage at 0.5 um against 1 um loads unbalanced the first stage
   by 0.11 V, and the DC rejection read 55 dB at ss_cold. The second stage
   now runs at the loads' length and current density (68 dB).

Buffer
------

Output level shift with a small second-stage PMOS
   A 12 um second-stage PMOS centred the duty cycle at 0.5 V of input, but at
   ss_cold with 0.3 V inputs the output stopped crossing mid-rail at
   2.8 GHz. Both stages keep the same 1:4 ratio so that they trip at one
   level.

Extracted buffer short of swing at ss_cold
   The first drawn buffer gave 347 mVpp in buffer_cell at ss_cold, against
   400, with the secondary at its smallest running swing (0.248 V a side).
   Extraction costs about 40 mVpp for each fF on the first-stage outputs and
   25 mVpp for each fF on the outputs. The routes were shortened, the drain
   metal trimmed to the vias and the PMOS split into two fingers on a shared
   drain, and the cell now gives 410 mVpp there. In the whole circuit at
   ss_cold and code 31 the swing at the divider input is 558.7 mVpp (signoff
   sim, every drawn cell extracted), because the running secondary there
   swings more than the cell bench assumes.

Layout
------

Generator devices on top of each other
   The kit's draw procedures always draw at the origin, so two devices
   painted into one cell overlapped. Each device is drawn into its own cell
   and placed.

Via enclosure
   The generators' 0.23 um metal1 stubs are narrower than a via1, and a via2
   at the end of a metal3 strap broke the metal3 enclosure, 1152 errors in
   all. Each via paints its own metal surround.

Steering nets shorted
   The steering inverter's PMOS gate stub reused the NMOS pad height and ran
   across both source and drain stripes, shorting vtank, steer and steerb.
   Each stub now starts at its own device's pad.

Fingers left apart
   At l = 0.15 the generator puts alternate fingers' gate contacts on
   opposite sides. A poly bridge joins each two-finger unit of the pair.

Kit cell named bank
   The SRAM library on Magic's search path has a cell named bank, which load
   pulled in. The script creates its cell in memory first.

MIM top plates apart
   A via4 drawn on a MIM top plate replaces Magic's capacitor contact there,
   so LVS saw every unit on its own top-plate net. The top plates are joined
   on metal4 and the via4s sit between the rows.

Drivers on the substrate only
   The vss rails ended on the driver track without a via2, so the drivers
   reached vss only through the substrate. The via was added, and its
   removal is the planted layout fault of the bank.

Uneven code steps
   The first bank had a smallest step of 17.8 fF at tt, because metal3 bit
   buses 0.3 um apart coupled up to 38 fF between bits 3 and 4. The buses are
   now 1.6 um apart and stop at their highest row, which gives 19.6 fF.

Larger units against the MIM spacing rules
   Units of 5.5 um in the 5.2 um array failed capm.11, capm.2b and met4.5b,
   because the generator's bottom plate reaches 0.93 um beyond the MIM on
   the contact side, and the dummy shorting metal4 stopped short of the
   moved contact strip, which also left the dummy top plates floating. Every
   offset of the array is now derived from the unit size, with pitches of
   unit + 3.0 um across and unit + 1.6 um down.

Carry steps of the bank
   The drawn bits add about 27.7 fF a unit, but bit 0 only 24.7 fF, because
   every bit carries a fixed wiring cost, and the steps into a new bit were
   up to 36 fF against 23 fF. Bit 0 and bit 4 now use each other's bus
   pairs, which gives 25.9 fF for bit 0 and a largest step of 33.2 fF. The
   remaining spread is placed so that no corner brackets 2.44 GHz with a
   carry into bit 2 or bit 4.

Benches
-------

Whole-circuit transients too slow
   The whole circuit costs about 2.5 ms of CPU a time point, so a 2.65 us
   run at a 5 ps step took over 20 minutes. The first answer was two parts,
   a coarse power-up and the enable sequence started from its last node
   voltages given as nodesets. See the next entry for why that was dropped.

Nodesets hid the tail filter
   A .tran after nodesets solves the operating point again, so the tail
   filter was always fully charged at the enable, and the 40 fC kick alone
   gave tens of millivolts at a drain. With a 40 aC kick, ss_cold at code 31
   took 87.9 ns instead of 72.4 ns to reach 400 mVpp. The function bench now
   runs from the supply ramp through both enables in one transient at a
   10 ps step (about 4 minutes of CPU), with a 0.8 fC kick (about 0.5 mV on a
   drain). The other whole-circuit benches start from an operating point
   with en low, after checking that the bias runs and that the filtered
   gate equals its mirror reference, which the precharged power-up reaches.

Frequency window open too early
   The pushing window opened 60 ns after the enable, while vtank recovered
   from the enable step and the amplitude still grew at the slow corners,
   and eight mismatch samples spread from 0.09 to 1.77 MHz. Every window
   now opens only once vtank is within 1 mV and the drain amplitude within
   1% of their final values, and the benches print both drifts over it.

Continued runs diverged with held nodes
   The fine whole-circuit runs continue a coarse one from just before the
   enable. Handing every node voltage over as .ic and letting ngspice solve
   an operating point with them held stopped the transient at 1e-15 s with
   a timestep too small on a transistor's internal body node. With uic, and
   every node voltage and inductor current of the coarse run's last point
   handed over, a continued run at tt followed the coarse run within 10 uV of
   vtank over 50 ns (a run outside CI). The function bench still checks vtank
   within 1 mV of its settled level at the enable.

Wake check read the edges' thresholds
   The first wake bench compared the steering gate's rising edge (0.6 V, on
   vtank) with ready's (half of vdd) and read -0.03 ns at ff_hot, which
   measured the two thresholds rather than whether the core was held off.
   It now reads the highest steering gate voltage from pd falling until the
   fine run takes over, just before ready rises.

CI over its CPU budget
   A clean-clone ``.ci/run`` of commit 20233b9 took 51.1 minutes on the 8
   cores of this machine and 372 core-minutes of CPU (user and system time
   of every child, read by /usr/bin/time; other runs shared the machine for
   part of it), so a machine of 2 cores would have needed over three hours
   against CI's 120 minutes. Its ngspice runs, from the benches' own CPU
   prints: function 93.9 core-minutes (13 fine runs of 310 to 460 s), pushing
   92.1 (34 runs of 130 to 200 s), model 65.5 (the rippled run 461 to 513 s
   a corner), coverage 41.1 (15 runs), load step 25.6 (six runs of 240 to
   273 s) and wake 16.6. The bank bench read the kit's models again for each
   of its 32 codes (alterparam and reset), about 90 s a run over 33 runs. The
   CPU time of one run also grows with the number of runs beside it: a 20 ns
   run of the whole circuit took 18 to 20 s of CPU alone and 22 to 28 s with
   eight at once, and from 9 to 20 s alone at different times of the same
   day, so every figure here is a reading, not a constant.

   Each run was shortened where a convergence run showed that the figure it
   gives moves by less than a tenth of its row's margin. Unless another run
   is named, the figures below are from tb/convergence.py on the run folders
   of that run of 20233b9: a shorter run at the same step is the first part
   of the longer one, so each figure was read over the longer and the
   shorter window of the same waveforms.

   - Settled windows (pushing, coverage, the model's transistor runs) close
     120 ns after the enable instead of 200 and need 100 whole cycles
     instead of 200; the interpolated crossings still read the frequency to
     a few parts in a million. Every pushing difference moved by at most
     0.0019 MHz (a tenth of the margin is 0.19 MHz), every coverage
     frequency by at most 0.024 MHz (3.5 MHz).
   - The function bench disables the core 140 ns after the first enable
     instead of 250 and stops 70 ns after the second instead of 120. Its
     first window opened at most 83 ns after the enable, the swing held
     400 mVpp at most 33 ns after an enable and the vtank step after the
     second peaked at most 45 ns after it. Read over the shorter windows,
     the frequency moved by at most 0.057 MHz, the power by 0.056 mW, the
     swing by 37 mV (ss_cold, code 16, 1469 against 1506 mVpp), the swing
     time not at all, and the vtank step by 0.019 mV. The earlier disable
     is not a truncation: vtank still creeps up by about 0.35 mV between
     140 and 250 ns, so the step at the second enable reads smaller, 2.010
     against 2.125 mV at tt, code 16, and 0.984 against 1.062 mV at
     ss_cold, code 31 (signoff sim of the function bench at each), less
     than a tenth of the enable step's margin at those corners (0.29 mV)
     but more than at the crossings (0.058 mV), whose row therefore keeps
     the core on for 250 ns (first_on_ns = 250 in signoff/crossings.toml).
   - The pushing bench runs at a 20 ps step instead of 10 ps. Both ends
     share it, so its frequency offset cancels: with the 150 ns window,
     ff_hot code 0 read 0.0756 MHz against 0.0741 MHz, and ss_cold code 31
     0.0191 against 0.0168 MHz (signoff sim of the pushing bench at each).
     Each cycle's swing is now the parabola's vertex through the highest
     (lowest) sample and its neighbours, which reads within 0.03% at 18
     samples a cycle, where the samples alone read up to 1.5% low and could
     hold the settled window shut.
   - The model bench took the 1 MHz tone from a whole period of a rippled
     run of 1.2 us, read 1 us after its window opened, while vtank still
     crept by about 0.1 mV, as much as the 50 uV tone. It now subtracts the
     code-16 run, the same run without the tone, from the rippled one, so
     that the settling drops out, and fits the tone over the settled
     window alone; the DC rejection comes from a third run with the supply
     moved by 0.1 V. At tt (signoff sim of the model bench), both runs read
     to 1 us gave 45.35 dB at 1 MHz, 71.78 dB at DC and -75.26 dBc of
     sidebands; read to 120 ns they gave 44.77 dB, 71.44 dB and -75.04 dBc
     (a tenth of the margin is 3.5 dB), against 45.76 dB, 73.58 dB and
     -75.40 dBc from the whole period of the earlier bench.
   - The model's three runs on bench supplies stay at 10 ps: at 20 ps the
     vtank sensitivity read 8.70 against 3.69 MHz/V and the sidebands
     -68.74 against -75.04 dBc at tt, more than a tenth of the margin.
   - The load step comes at 150 ns instead of 200, the run stops 300 ns
     later instead of 400, and it runs at a 40 ps step instead of 20 ps.
     Read to 500 ns with the step at 200 ns, the ringing ratio moved by at
     most 0.85% (a tenth of the margin is 2.2%); at 40 ps it read 1.62%
     against 1.56% at 20 ps at ss_cold, code 31, and 0.76% against 0.71% at
     tt, code 0 (signoff sim of the load step bench at each).
   - The coverage bench finds the code nearest the band centre from three
     or four runs instead of five or six (see the README's verification
     section); tests/test_search.py checks that it chooses the code of the
     bit-by-bit search on 480 targets over three laws and on the three
     banks of that run.
   - The wake bench keeps the core on 70 ns after ready instead of 100; the
     swing held 400 mVpp at most 34 ns after ready.
   - The power-up run of the function bench stops at 3.5 us instead of 5;
     the slowest corner settled 1.9 us into it.
   - The continued runs use the KLU solver too. It takes no .ic on the
     fixture's two supply nodes, which only voltage sources and an inductor
     touch and which the sources hold anyway; without those two .ic lines,
     a 20 ns continued run at tt, code 16, matched the sparse solver's within
     7e-12 on every one of its 34 saved vectors.
   - The bank bench sets the code by altering the five code sources, and
     finds each code's peak on a 20 MHz grid before it reads it on the same
     1 MHz grid over 61 points; every figure at tt and of samples 3, 4 and 9
     under mismatch came out the same to every printed digit (signoff sim of
     the bank bench at tt).

   A clean-clone ``.ci/run`` of commit dfe8bed, with these runs and every
   configuration side by side on all 8 cores as before, took 37.1 minutes
   and 258 core-minutes, still over the budget: its runs took about twice
   the CPU that the same runs took alone (a model transient of 120 ns, 128
   to 147 s, against 82 to 89 s for 150 ns with only the model bench's own
   runs beside them). Against
   the run of 20233b9, tb/convergence.py --compare found every value of
   every row of every configuration within a tenth of its margin: the
   largest moves were 0.126 mV of the enable step at tt, code 0 (2.876 to
   2.750 mV, a tenth of the margin 0.212 mV), 0.9% of the load step's
   ringing at ss_cold, code 31 (0.72 to 1.62%), 36 mV of the swing at the
   middle code at ss_cold (1505 to 1469 mVpp), 0.55 dB of the sidebands,
   0.0063 MHz of pushing under mismatch and 0.0007 V of stress; the crossings'
   enable step read 4.417 mV in both. The configurations now run one after
   another, each on half of the cores and at least two, and the model
   bench runs two transients at a time instead of three. The clean-clone
   run of commit e7c293c took 58.2 minutes and 237 core-minutes, with every
   value the same as in the run of dfe8bed; its benches' ngspice runs took
   65.7 core-minutes in the function bench, 43.8 in the model, 39.3 in
   pushing, 23.5 in coverage, 16.5 in wake, 14.4 in the load step and 2.0
   in the reference trim, and the rest (the layout, the drawn cells'
   checks, the bank, regulator and noise decks, the flow, the tests and the
   planted faults) about 32. That was still over the 200 core-minutes of
   the budget, and about 118 minutes on 2 cores against CI's 120.

   The cause was the netlist more than the benches. ngspice's rusage of a
   50 ns function run at tt put 70% of its time in loading the matrix, at
   2.3 Newton iterations a point, and the whole circuit held 591 kit
   transistors: the extraction keeps each finger as a device of its own
   (the pair's 40 steering fingers on each side, the bank's 62 switch
   fingers) and the bias holds each mirror unit as a switch and a long
   device in series. Without mismatch, copies on the same nets carry the
   same current, so the command benches now merge them (guitank/merge.py):
   identical transistors in parallel become one instance with m, with
   their junction areas and perimeters averaged (BSIM4's junction terms are
   linear in both while no perimeter is shorter than the gate edge, and a
   group whose geometry differs is merged only then), transistors with all
   four terminals on one net are dropped, and repeated two-transistor
   chains through a private net become one chain with m. The 591
   transistors become 164 instances; the same 50 ns run took 5.6 s of CPU
   against 24.8 s, its waveforms within 18 uV of the drains' 1.5 V, and
   tests/test_merge.py runs a cell of fingers and chains beside its merged
   copy in ngspice, which draw the same current to 2e-8. A mismatch sample
   keeps the netlist as drawn, because copies made with m would share one
   mismatch draw, so the eight pushing samples, the reference trim's and
   the bank's samples run at the old cost. The clean-clone run of commit
   cb9b520 took 19.5 minutes and 70.7 core-minutes, every configuration
   ending in SIGNOFF PASS, and tb/convergence.py --compare against the run
   of e7c293c found every value of every row unchanged within a tenth of
   its margin: the largest moves were 0.10 points of the load step's ringing at
   ss_cold, code 0 (1.43 to 1.53%), 0.039 uA of the reference current at
   ss_cold, 1.62 V, which is within the operating point's own tolerance,
   0.008 MHz of the trim error and 0.005 mV of the steering gate in a
   wake. Its ngspice runs took 17.8 core-minutes in pushing (13.6 in the
   mismatch samples), 7.6 in the function bench and 3.9 at the crossings,
   7.3 in the model, 3.9 in coverage, 3.1 in wake and 2.5 in the load step,
   and the longest single run 75 s.
