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
   the Miller OTA that the specification names. Both stay in signoff/pending.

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

Buffer
------

Output level shift with a small second-stage PMOS
   A 12 um second-stage PMOS centred the duty cycle at 0.5 V of input, but at
   ss_cold with 0.3 V inputs the output stopped crossing mid-rail at
   2.8 GHz. Both stages keep the same 1:4 ratio so that they trip at one
   level.

Benches
-------

Whole-circuit transients too slow
   The whole circuit costs about 2.5 ms of CPU a time point, so a 2.65 us
   run at a 5 ps step took over 20 minutes. Each run is now two parts: a
   power-up at a 1 ns step with the core disabled, and the enable sequence
   at a 10 ps step, started from the power-up's last node voltages given as
   nodesets. The second part checks that it starts from the same vtank.
