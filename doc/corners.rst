Crossing corners
================

The five corners of the specification pair slow devices with slow passives, low supply and both
temperatures, and fast with fast. The crossings below break those pairings. We run each block's
shortest bench once at each crossing, outside CI, with ``make crossings``, which reads
``bench/crossings.toml``. The blocks are on the schematic, with the limiters' estimated wire loads.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - MOS
     - Supply
     - Temperature
     - rsil and cap_cmim
   * - ss_bcs_cold
     - ss
     - 1.08 V
     - 0 C
     - bcs
   * - ss_bcs_hot
     - ss
     - 1.08 V
     - 100 C
     - bcs
   * - ff_wcs_cold
     - ff
     - 1.32 V
     - 0 C
     - wcs
   * - ff_low_hot
     - ff
     - 1.08 V
     - 100 C
     - bcs
   * - ss_high_cold
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - sf_low_cold
     - sf
     - 1.08 V
     - 0 C
     - typical
   * - fs_low_hot
     - fs
     - 1.08 V
     - 100 C
     - typical
   * - fs_high_cold
     - fs
     - 1.32 V
     - 0 C
     - typical

Run 1 is ``make crossings`` with ``-j 2`` and without the offset_loop bench, before the limiters
were drawn. The offset_loop bench is in run 2, below, on the offset loop's second cut. The
crossings were not run on the extracted limiters.

TIA, bias and buffer
--------------------

.. list-table:: TIA, bias and buffer benches, run 1
   :header-rows: 1

   * - Crossing
     - TIA Zt (kOhm)
     - TIA bandwidth (GHz)
     - TIA phase margin (deg)
     - Bias output over 20 uA
     - Bias start-up (ns)
     - Buffer gain
     - Buffer incremental gain ratio
   * - ss_bcs_cold
     - 1.83
     - 1.84
     - 65
     - 1.12
     - 33
     - 1.80
     - 0.81
   * - ss_bcs_hot
     - 2.42
     - 1.39
     - 67
     - 1.10
     - 37
     - 1.78
     - 0.82
   * - ff_wcs_cold
     - 2.66
     - 2.00
     - 55
     - 0.92
     - 23
     - 2.04
     - 0.79
   * - ff_low_hot
     - 2.53
     - 1.61
     - 65
     - 1.18
     - 30
     - 1.71
     - 0.82
   * - ss_high_cold
     - 2.65
     - 1.92
     - 54
     - 0.87
     - 27
     - 2.19
     - 0.80
   * - sf_low_cold
     - 2.21
     - 1.82
     - 61
     - 0.96
     - 30
     - 1.95
     - 0.79
   * - fs_low_hot
     - 2.99
     - 1.48
     - 62
     - 0.93
     - 35
     - 1.74
     - 0.80
   * - fs_high_cold
     - 2.32
     - 2.17
     - 55
     - 1.06
     - 25
     - 1.99
     - 0.81

The TIA keeps at least 1.39 GHz and 54 degrees everywhere. The bias current moves from 0.87 to 1.18
of its 20 uA with rsil and the supply, and every stage that takes it follows.

Limiters
--------

.. list-table:: Limiter benches (each stage driving the next real stage), run 1
   :header-rows: 1

   * - Crossing
     - Gain 1 / 2 at setting 2
     - Bandwidth 1 / 2 at setting 2 (GHz)
     - Largest drop 1 / 2 (mV)
     - Saturation margin 1 / 2 (mV)
     - Q range 1 / 2 (dB)
   * - ss_bcs_cold
     - 2.36 / 2.92
     - 2.15 / 2.07
     - 230 / 231
     - 78.5 / 79.5
     - 0.48 / 0.36
   * - ss_bcs_hot
     - 2.03 / 2.45
     - 2.21 / 2.20
     - 229 / 231
     - 32.5 / 34.1
     - 0.41 / 0.27
   * - ff_wcs_cold
     - 2.69 / 3.18
     - 1.77 / 1.84
     - 264 / 265
     - 95.8 / 96.9
     - 0.00 / 0.00
   * - ff_low_hot
     - 1.97 / 2.13
     - 2.41 / 2.93
     - 219 / 223
     - 2.6 / 6.5
     - 0.14 / 0.08
   * - ss_high_cold
     - 2.76 / 3.43
     - 1.76 / 1.65
     - 272 / 273
     - 121.9 / 122.4
     - 0.05 / 0.01
   * - sf_low_cold
     - 2.35 / 2.91
     - 2.12 / 1.96
     - 225 / 226
     - 63.5 / 64.1
     - 0.19 / 0.12
   * - fs_low_hot
     - 2.14 / 2.43
     - 2.11 / 2.21
     - 225 / 227
     - 30.7 / 32.5
     - 0.06 / 0.02
   * - fs_high_cold
     - 2.78 / 3.18
     - 1.77 / 2.03
     - 268 / 270
     - 109.5 / 111.5
     - 0.00 / 0.00

The drop follows 0.21 of the supply by design, so it is near 225 mV at 1.08 V and near 270 mV at
1.32 V, and never near the 100 mV floor. The drop row of the specification applies at 1.08 V only.

The saturation margin misses 30 mV at ff_low_hot (2.6 and 6.5 mV), where fast PMOS at 100 C need
the least Vsg and the fixed fraction of a low supply leaves the least Vsd. It is on the pending
list. At ss_bcs_hot and fs_low_hot the margin is between 30 and 35 mV. The Q range stays under
0.5 dB at every crossing, as at the five corners. At the cold crossings with fast or high-supply
devices the setting moves the bandwidth (1.45 to 1.91 GHz for limiter1 at ff_wcs_cold) and not the
peaking.

Offset loop
-----------

Run 2 is the offset_loop bench alone at the crossings (``signoff sim bench/crossings.toml
offset_loop`` with the crossing corners and ``-j 2``), on the loop's second cut.

.. list-table:: offset_loop bench, run 2
   :header-rows: 1

   * - Crossing
     - Pair Vds (mV)
     - Gm normal / fast (uS)
     - Gm-path pole normal / fast (MHz)
     - Boost-end step (mV)
     - Park (ns)
     - Power-down (uA)
   * - ss_bcs_cold
     - 375
     - 6.54 / 18.5
     - 25.1 / 47.9
     - 0.09
     - 3.5
     - 0.000
   * - ss_bcs_hot
     - 290
     - 5.61 / 14.9
     - 21.0 / 39.3
     - 0.04
     - 5.9
     - 0.013
   * - ff_wcs_cold
     - 292
     - 8.07 / 22.0
     - 29.3 / 53.1
     - -0.14
     - 9.8
     - 0.016
   * - ff_low_hot
     - 204
     - 6.33 / 16.4
     - 22.6 / 41.2
     - -0.21
     - 7.6
     - 0.171
   * - ss_high_cold
     - 378
     - 7.03 / 19.8
     - 28.2 / 50.8
     - -0.02
     - 8.5
     - 0.001
   * - sf_low_cold
     - 315
     - 6.83 / 19.2
     - 25.6 / 48.9
     - 0.00
     - 5.7
     - 0.001
   * - fs_low_hot
     - 264
     - 6.11 / 15.9
     - 22.0 / 40.0
     - -0.11
     - 7.3
     - 0.069
   * - fs_high_cold
     - 352
     - 7.76 / 21.3
     - 28.9 / 51.9
     - -0.05
     - 8.1
     - 0.007

The pair keeps at least 204 mV across it, the Gm path stays above 21 MHz in the normal phase and
39 MHz in the fast one, and the boost-end step is under 0.25 mV at every crossing. The park after
the boost is shortest at ss_bcs_cold (3.5 ns).

Power-down
----------

The blocks' power-down currents add to about 2.0 uA at ff_low_hot (TIA 0.21, bias 0.05, limiters
0.62 and 0.65, buffer 0.25 uA in run 1, offset loop 0.17 uA in run 2), against 5 uA. That corner
leaks most among the crossings.
