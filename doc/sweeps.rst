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
     - 2.642
     - 7.62
     - 2.884
     - 3.738
     - -0.6428
   * - tt
     - code 16.0
     - 2.437
     - 7.409
     - 3.041
     - 2.58
     - -0.5079
   * - tt
     - code 31.0
     - 2.281
     - 7.276
     - 3.189
     - 2.044
     - -0.4336
   * - ss_cold
     - code 0.0
     - 2.5
     - 7.202
     - 2.881
     - 3.542
     - -0.601
   * - ss_cold
     - code 16.0
     - 2.298
     - 6.996
     - 3.044
     - 2.408
     - -0.4715
   * - ss_cold
     - code 31.0
     - 2.147
     - 6.866
     - 3.199
     - 1.892
     - -0.4009
   * - ff_hot
     - code 0.0
     - 2.801
     - 8.092
     - 2.889
     - 3.857
     - -0.6725
   * - ff_hot
     - code 16.0
     - 2.592
     - 7.878
     - 3.039
     - 2.675
     - -0.5324
   * - ff_hot
     - code 31.0
     - 2.433
     - 7.739
     - 3.182
     - 2.129
     - -0.4555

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
