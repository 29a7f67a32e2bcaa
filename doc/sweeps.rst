Sweeps
======

This file is written by tb/sweeps.py (``make sweeps``) from runs of signoff sim on the configuration tb/sweeps.toml, outside CI.

Open-loop gain at the carrier and at the second peak
----------------------------------------------------

Real part of gm/2 times the drain-to-gate transfer of the tank, with the pair cut off, at the two impedance peaks (AC, schematic). A negative gain at the second peak means that the third-harmonic mode cannot start.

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
     - 2.628
     - 7.604
     - 2.893
     - 3.794
     - -0.6553
   * - tt
     - code 16.0
     - 2.426
     - 7.399
     - 3.05
     - 2.632
     - -0.5194
   * - tt
     - code 31.0
     - 2.272
     - 7.268
     - 3.199
     - 2.089
     - -0.444
   * - ss_cold
     - code 0.0
     - 2.487
     - 7.187
     - 2.89
     - 3.63
     - -0.6185
   * - ss_cold
     - code 16.0
     - 2.288
     - 6.986
     - 3.054
     - 2.479
     - -0.4868
   * - ss_cold
     - code 31.0
     - 2.138
     - 6.86
     - 3.208
     - 1.953
     - -0.4145
   * - ff_hot
     - code 0.0
     - 2.787
     - 8.075
     - 2.898
     - 3.862
     - -0.676
   * - ff_hot
     - code 16.0
     - 2.581
     - 7.867
     - 3.048
     - 2.691
     - -0.5369
   * - ff_hot
     - code 31.0
     - 2.423
     - 7.731
     - 3.191
     - 2.146
     - -0.4599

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

Regulator response to the core enable
-------------------------------------

vtank with the real core, bank, buffer and transformer as load, the core enabled at 100 ns and disabled at 250 ns (transient, schematic). Recovery is counted from the enable edge to within 5 mV for good.

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - droop (mV)
     - recovery (ns)
     - overshoot at disable (mV)
   * - tt
     - -
     - 63.16
     - 107.1
     - 39.68
   * - ss_cold
     - -
     - 52.72
     - 113.8
     - 33.84
   * - ff_hot
     - -
     - 68.98
     - 96.59
     - 43.87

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
   * - ff_hot_low_supply
     - -
     - 198.9
     - 29.76
   * - ss_hot_low_supply
     - -
     - 202.5
     - 32.45

Crossings: regulator loop
-------------------------

Fast and hot at 1.62 V, and the passives against the transistors (ss and -40 C with low resistors and capacitors, ff and 85 C with high ones), core off and on (AC, schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - phase margin (deg)
     - gain margin (dB)
   * - ff_hot_low_supply
     - en 0.0
     - 67.57
     - 21.59
   * - ff_hot_low_supply
     - en 1.0
     - 63.2
     - 14.61
   * - ss_cold_passives_low
     - en 0.0
     - 51.91
     - 23.91
   * - ss_cold_passives_low
     - en 1.0
     - 55.45
     - 12.74
   * - ff_hot_passives_high
     - en 0.0
     - 72.61
     - 20.24
   * - ff_hot_passives_high
     - en 1.0
     - 59.34
     - 13.13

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

Crossings: bank
---------------

Differential capacitance of the bank at 2.44 GHz and the small-signal resonance of the loaded tank (AC, schematic).

.. list-table::
   :header-rows: 1

   * - corner
     - where
     - smallest step (fF)
     - code 0 (MHz)
     - code 31 (MHz)
     - step at 2.44 GHz (MHz)
   * - ff_hot_low_supply
     - -
     - 21.67
     - 2765
     - 2413
     - 9.437
   * - ss_cold_passives_low
     - -
     - 21.4
     - 2756
     - 2411
     - 9.934
   * - ff_hot_passives_high
     - -
     - 29.86
     - 2472
     - 2131
     - 12.78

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
     - 2.138
     - -0.4582
   * - ss_cold_passives_low
     - code 31.0
     - 2.561
     - -0.537
   * - ff_hot_passives_high
     - code 31.0
     - 1.635
     - -0.3548
