Sweeps
======

This file is written by tb/sweeps.py (``make sweeps``) from runs of signoff sim on the configuration tb/sweeps.toml, outside CI.

Open-loop gain at the carrier and at the second peak
----------------------------------------------------

Real part of gm/2 times the drain-to-gate transfer of the tank, with the pair cut off, at the two impedance peaks (AC, schematic, because the pair's gm is read by device name). A negative gain at the second peak means that the third-harmonic mode cannot start.

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - carrier (GHz)
     - second peak (GHz)
     - ratio
     - gain at carrier
     - gain at second peak
   * - tt
     - code 0.0
     - 2.782
     - 7.828
     - 2.814
     - 4.388
     - -0.7294
   * - tt
     - code 16.0
     - 2.521
     - 7.532
     - 2.987
     - 2.72
     - -0.5382
   * - tt
     - code 31.0
     - 2.331
     - 7.359
     - 3.157
     - 2.065
     - -0.4476
   * - ss_cold
     - code 0.0
     - 2.633
     - 7.397
     - 2.81
     - 4.212
     - -0.6898
   * - ss_cold
     - code 16.0
     - 2.377
     - 7.107
     - 2.989
     - 2.568
     - -0.505
   * - ss_cold
     - code 31.0
     - 2.193
     - 6.94
     - 3.165
     - 1.934
     - -0.4185
   * - ff_hot
     - code 0.0
     - 2.951
     - 8.317
     - 2.819
     - 4.448
     - -0.7513
   * - ff_hot
     - code 16.0
     - 2.684
     - 8.015
     - 2.986
     - 2.766
     - -0.5544
   * - ff_hot
     - code 31.0
     - 2.488
     - 7.836
     - 3.15
     - 2.109
     - -0.4619

Second peak against the primary capacitance
-------------------------------------------

The primary MIM capacitor of the core scaled so that the second peak moves off three times the carrier, code 16 at tt (AC, schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - carrier (GHz)
     - ratio
     - gain at second peak
   * - tt
     - cp 33p8, code 16.0
     - 2.302
     - 2.706
     - -0.4395
   * - tt
     - cp 25p3, code 16.0
     - 2.521
     - 2.987
     - -0.5382
   * - tt
     - cp 20p2, code 16.0
     - 2.634
     - 3.405
     - -0.5913

Pushing against the position of the second peak
-----------------------------------------------

The pushing bench with the same scaled primary capacitors, code 16 at tt (transient, extracted pair and bank). The second peak of each variant is in the table above.

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - pushing (MHz)
     - vtank change (mV)
   * - tt
     - cp 33p8, code 16.0
     - 0.0058
     - 0.085
   * - tt
     - cp 25p3, code 16.0
     - 0.0122
     - 0.085
   * - tt
     - cp 20p2, code 16.0
     - 0.0153
     - 0.083

Paths from the supply into the frequency
----------------------------------------

Settled oscillation with every supply of the core from a bench source, so that each path is moved alone (transient, extracted pair and bank). vtank moves every block on the tank supply together, the next columns move the bias supply alone and the tail current alone, and the last five move one block's copy of vtank by 10 mV (centre tap is the primary's).

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - vtank (MHz/V)
     - bias supply (MHz/V)
     - itail (MHz/%)
     - core (MHz/V)
     - pair (MHz/V)
     - bank (MHz/V)
     - buffer (MHz/V)
     - centre tap (MHz/V)
   * - tt
     - code 0.0
     - 0.6188
     - -0.1534
     - -0.2161
     - -32.71
     - 0.0597
     - -0.0026
     - -1.803
     - 34.15
   * - tt
     - code 16.0
     - 2.558
     - 0.0327
     - 0.0467
     - 0.968
     - -0.0289
     - -2.414
     - -2.52
     - 6.17
   * - tt
     - code 31.0
     - 4.08
     - 0.0395
     - 0.057
     - 1.592
     - -0.0348
     - -0.0419
     - -2.32
     - 4.625

Trimmed reference current over temperature
------------------------------------------

itest after the trim at 27 C and 1.8 V, measured at each temperature and supply (transient, schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - trim code
     - itest (uA)
   * - tt
     - temp -40.0 vdd 1.62
     - 8
     - 98.99
   * - tt
     - temp -40.0 vdd 1.8
     - 8
     - 99.18
   * - tt
     - temp -40.0 vdd 1.98
     - 8
     - 99.31
   * - tt
     - temp 0.0 vdd 1.62
     - 8
     - 99.2
   * - tt
     - temp 0.0 vdd 1.8
     - 8
     - 99.35
   * - tt
     - temp 0.0 vdd 1.98
     - 8
     - 99.47
   * - tt
     - temp 27.0 vdd 1.62
     - 8
     - 99.21
   * - tt
     - temp 27.0 vdd 1.8
     - 8
     - 99.36
   * - tt
     - temp 27.0 vdd 1.98
     - 8
     - 99.47
   * - tt
     - temp 85.0 vdd 1.62
     - 8
     - 98.79
   * - tt
     - temp 85.0 vdd 1.8
     - 8
     - 98.94
   * - tt
     - temp 85.0 vdd 1.98
     - 8
     - 99.04
   * - ss_cold
     - temp -40.0 vdd 1.62
     - 11
     - 99.91
   * - ss_cold
     - temp -40.0 vdd 1.8
     - 11
     - 100.1
   * - ss_cold
     - temp -40.0 vdd 1.98
     - 11
     - 100.2
   * - ss_cold
     - temp 0.0 vdd 1.62
     - 11
     - 100
   * - ss_cold
     - temp 0.0 vdd 1.8
     - 11
     - 100.1
   * - ss_cold
     - temp 0.0 vdd 1.98
     - 11
     - 100.2
   * - ss_cold
     - temp 27.0 vdd 1.62
     - 11
     - 99.89
   * - ss_cold
     - temp 27.0 vdd 1.8
     - 11
     - 100
   * - ss_cold
     - temp 27.0 vdd 1.98
     - 11
     - 100.1
   * - ss_cold
     - temp 85.0 vdd 1.62
     - 11
     - 99.19
   * - ss_cold
     - temp 85.0 vdd 1.8
     - 11
     - 99.33
   * - ss_cold
     - temp 85.0 vdd 1.98
     - 11
     - 99.42
   * - ff_hot
     - temp -40.0 vdd 1.62
     - 5
     - 99.74
   * - ff_hot
     - temp -40.0 vdd 1.8
     - 5
     - 99.93
   * - ff_hot
     - temp -40.0 vdd 1.98
     - 5
     - 100.1
   * - ff_hot
     - temp 0.0 vdd 1.62
     - 5
     - 100.2
   * - ff_hot
     - temp 0.0 vdd 1.8
     - 5
     - 100.4
   * - ff_hot
     - temp 0.0 vdd 1.98
     - 5
     - 100.5
   * - ff_hot
     - temp 27.0 vdd 1.62
     - 5
     - 100.4
   * - ff_hot
     - temp 27.0 vdd 1.8
     - 5
     - 100.5
   * - ff_hot
     - temp 27.0 vdd 1.98
     - 5
     - 100.7
   * - ff_hot
     - temp 85.0 vdd 1.62
     - 5
     - 100.5
   * - ff_hot
     - temp 85.0 vdd 1.8
     - 5
     - 100.7
   * - ff_hot
     - temp 85.0 vdd 1.98
     - 5
     - 100.8

Regulator load step
-------------------

A 100 uA load step on vtank with the running-buffer and idle-buffer loads, regulator alone (transient, schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - ringing (%)
   * - tt
     - -
     - 0.01231
   * - ss_cold
     - -
     - 0.0001288
   * - ff_hot
     - -
     - 0.07684

Buffer at 2.44 GHz
------------------

Buffer alone, driven by a 0.5 V differential sine a side through 250 ohm and loaded by the divider's input stage (transient, schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - swing (mVpp)
     - current (mA)
     - duty (%)
     - delay (ps)
   * - tt
     - -
     - 2630
     - 0.4257
     - 54.55
     - 144.8
   * - ss_cold
     - -
     - 2601
     - 0.3502
     - 51.67
     - 168.1
   * - ff_hot
     - -
     - 2591
     - 0.5177
     - 55.42
     - 127.7

Buffer input capacitance and delay sensitivity
----------------------------------------------

Input capacitance a side from an AC run, and the change of delay with vtank from two transients at 1.19 and 1.21 V (schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - input capacitance (fF)
     - delay sensitivity (ps/V)
   * - tt
     - -
     - 16.76
     - 114.5
   * - ss_cold
     - -
     - 12.03
     - 166.1
   * - ff_hot
     - -
     - 20.74
     - 94.81

Pass device headroom at 1.62 V and 85 C
---------------------------------------

Vsd minus Vdsat of the pass device at a 6 mA load (the largest), with the regulator alone (operating point, schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - Vsd - Vdsat (mV)
     - rejection at DC (dB)
     - rejection at 1 MHz (dB)
   * - ff_hot_low_supply
     - -
     - 167.7
     - 65.8
     - 42.19
   * - ss_hot_low_supply
     - -
     - 160.9
     - 69.17
     - 42.73

Crossings: regulator loop
-------------------------

Fast and hot at 1.62 V, and the passives against the transistors (ss and -40 C with low resistors and capacitors, ff and 85 C with high ones), core off and on (AC). The same rows are held in CI by signoff/crossings.toml.

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - phase margin (deg)
     - gain margin (dB)
   * - ff_hot_low_supply
     - en 0.0
     - 58.46
     - 15.99
   * - ff_hot_low_supply
     - en 1.0
     - 58.46
     - 15.99
   * - ss_cold_passives_low
     - en 0.0
     - 58.93
     - 14.36
   * - ss_cold_passives_low
     - en 1.0
     - 58.93
     - 14.36
   * - ff_hot_passives_high
     - en 0.0
     - 57.5
     - 13.18
   * - ff_hot_passives_high
     - en 1.0
     - 57.5
     - 13.18

Crossings: regulator start-up
-----------------------------

Supply ramps with the bias early and late, bleeder only and loaded (transient, schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - peak (V)
     - settling (us)
   * - ff_hot_low_supply
     - -
     - 1.201
     - 1.597
   * - ss_cold_passives_low
     - -
     - 1.2
     - 1.481
   * - ff_hot_passives_high
     - -
     - 1.202
     - 1.899

Crossings: reference start-up
-----------------------------

Supply ramp of 1 us at trim code 8, untrimmed (transient, schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - settling (us)
     - itest (uA)
   * - ff_hot_low_supply
     - tramp 1e-06
     - 0.5011
     - 114.8
   * - ss_cold_passives_low
     - tramp 1e-06
     - 0.5897
     - 122.4
   * - ff_hot_passives_high
     - tramp 1e-06
     - 0.5487
     - 82.93

Bank range and step
-------------------

Differential capacitance of the bank at 2.44 GHz and the small-signal resonance of the loaded tank (AC, extracted pair and bank). The top margin is code 0 less 2440 MHz, one step and 10 MHz, and the bottom margin is the same below code 31.

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - smallest step (fF)
     - code 0 (MHz)
     - code 16 (MHz)
     - code 31 (MHz)
     - step at 2.44 GHz (MHz)
     - top margin (MHz)
     - bottom margin (MHz)
   * - tt
     - -
     - 23.42
     - 2644
     - 2421
     - 2268
     - 10.59
     - 183.7
     - 151.2
   * - ss_cold
     - -
     - 27.7
     - 2512
     - 2292
     - 2140
     - 13.49
     - 48.14
     - 276.5
   * - ff_hot
     - -
     - 19.58
     - 2794
     - 2567
     - 2412
     - 10.91
     - 332.7
     - 6.915
   * - ff_hot_low_supply
     - -
     - 19.58
     - 2794
     - 2567
     - 2412
     - 10.91
     - 332.7
     - 6.915
   * - ss_cold_passives_low
     - -
     - 19.44
     - 2786
     - 2564
     - 2411
     - 10.78
     - 324.8
     - 8.528
   * - ff_hot_passives_high
     - -
     - 27.85
     - 2518
     - 2294
     - 2141
     - 13.73
     - 53.98
     - 275.6

Crossings: buffer
-----------------

As the buffer sweep above.

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - swing (mVpp)
     - delay (ps)
   * - ff_hot_low_supply
     - -
     - 2591
     - 127.7
   * - ss_cold_passives_low
     - -
     - 2615
     - 163.8
   * - ff_hot_passives_high
     - -
     - 2594
     - 131.6

Crossings: open-loop gain at code 31
------------------------------------

As the open-loop gain sweep above, at the code with the least gain.

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - gain at carrier
     - gain at second peak
   * - ff_hot_low_supply
     - code 31.0
     - 2.109
     - -0.4619
   * - ss_cold_passives_low
     - code 31.0
     - 2.546
     - -0.5437
   * - ff_hot_passives_high
     - code 31.0
     - 1.601
     - -0.3553

Crossings: whole circuit from power-up
--------------------------------------

The function bench at the crossings (transient, extracted pair and bank).

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - frequency (MHz)
     - swing (mVpp)
     - swing time (ns)
     - stress (V)
     - vtank step (mV)
   * - ff_hot_low_supply
     - code 0.0
     - 2804
     - 2610
     - 9.88
     - 1.874
     - 3.074
   * - ff_hot_low_supply
     - code 16.0
     - 2580
     - 2488
     - 13.63
     - 1.61
     - 2.091
   * - ff_hot_low_supply
     - code 31.0
     - 2419
     - 2406
     - 18.86
     - 1.478
     - 1.332
   * - ss_cold_passives_low
     - code 0.0
     - 2808
     - 2635
     - 11.72
     - 1.891
     - 5.857
   * - ss_cold_passives_low
     - code 16.0
     - 2586
     - 2080
     - 15.21
     - 1.641
     - 4.345
   * - ss_cold_passives_low
     - code 31.0
     - 2427
     - 1186
     - 19.72
     - 1.512
     - 2.937
   * - ff_hot_passives_high
     - code 0.0
     - 2530
     - 2579
     - 20.88
     - 1.784
     - 1.837
   * - ff_hot_passives_high
     - code 16.0
     - 2301
     - 2424
     - 20.11
     - 1.502
     - 0.946
   * - ff_hot_passives_high
     - code 31.0
     - 2142
     - 2310
     - 35.84
     - 1.391
     - 0.739

Pushing against the supply
--------------------------

The pushing bench at five supplies from 1.62 to 1.98 V, each a settled run from its operating point after the reference trim, as the frequency change from 1.62 V (transient, extracted mirror, pair, bank and buffer).

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - 1.62 V (kHz)
     - 1.71 V (kHz)
     - 1.80 V (kHz)
     - 1.89 V (kHz)
     - 1.98 V (kHz)
     - pushing (MHz)
   * - tt
     - code 0.0 points 5.0
     - 0
     - -14.62
     - -29.94
     - -38.74
     - -50.34
     - 0.0503
   * - tt
     - code 16.0 points 5.0
     - 0
     - 4.4
     - 7.498
     - 10.29
     - 13.15
     - 0.0132
   * - tt
     - code 31.0 points 5.0
     - 0
     - 5.247
     - 9.257
     - 12.72
     - 16.06
     - 0.0161
   * - ss_cold
     - code 0.0 points 5.0
     - 0
     - -12.31
     - -21.12
     - -29.59
     - -37.25
     - 0.0372
   * - ss_cold
     - code 16.0 points 5.0
     - 0
     - 5.229
     - 9.859
     - 13.27
     - 16.52
     - 0.0165
   * - ss_cold
     - code 31.0 points 5.0
     - 0
     - 5.598
     - 9.614
     - 13.28
     - 16.78
     - 0.0168
   * - ff_hot
     - code 0.0 points 5.0
     - 0
     - -29.21
     - -47.18
     - -59.83
     - -74.09
     - 0.0741
   * - ff_hot
     - code 16.0 points 5.0
     - 0
     - 2.825
     - 4.527
     - 5.771
     - 6.511
     - 0.0065
   * - ff_hot
     - code 31.0 points 5.0
     - 0
     - 5.731
     - 9.021
     - 11.7
     - 14.14
     - 0.0141
