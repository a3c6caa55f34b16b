Crossings
=========

The specification's corners hold process, supply and temperature together. The crossings below
are the other combinations that its ranges allow, and they are run outside CI by
``make crossings``, which runs each bench once at every corner of tools/crossings.toml.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - MIM and poly
   * - ss_cold_low_passives
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_low_vdd_hot
     - ff
     - 1.62 V
     - 70 C
     - typical
   * - ff_cold_high_passives
     - ff
     - 1.98 V
     - 0 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 70 C
     - typical
   * - ff_hot_high_passives
     - ff
     - 1.62 V
     - 70 C
     - high

Runs
----

Every figure below comes from ``signoff sim tools/crossings.toml BENCH --corner CORNER --samples 0
-j 1`` at each crossing, the run that ``make crossings`` makes for each bench and corner, started
seven at a time on commit 6500700 on 2026-12-25 (build/crossings/). That commit holds the driver's
buffer, the re-centred band, vhigh and vmid as they are now. The core and the bank are extracted
with their fingers joined, as in CI.

Tuning
------

.. list-table::
   :header-rows: 1

   * - Corner
     - Top (GHz)
     - Bottom (GHz)
     - Largest step (%)
     - Smallest step (%)
     - Oxide (V)
   * - ss_cold_low_passives
     - 2.6483
     - 2.3607
     - 0.231
     - 0.190
     - 1.6016
   * - ff_low_vdd_hot
     - 2.5678
     - 2.2552
     - 0.247
     - 0.183
     - 1.5993
   * - ff_cold_high_passives
     - 2.5640
     - 2.1848
     - 0.305
     - 0.228
     - 1.9565
   * - ss_hot
     - 2.5887
     - 2.2645
     - 0.253
     - 0.198
     - 1.6029
   * - ff_hot_high_passives
     - 2.5388
     - 2.1675
     - 0.298
     - 0.233
     - 1.6171

The limits are at least 2.5235 GHz for the top, at most 2.3765 GHz for the bottom and at most
0.4 % for the largest step, and every crossing meets them. The bottom binds at
ss_cold_low_passives (0.67 % under its limit) and the top at ff_hot_high_passives (0.60 % over it).
The nfet gate capacitance on the tank that replaced the driving driver's load was sized for these
two. The oxide figure is the largest gate oxide voltage of the bank, the core and the driver at
codes 0 and 63. Its limit is 1.98 V, and ff_cold_high_passives comes nearest, 1.9565 V in the bank
at code 63.

Trim
----

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Carrier error (%)
     - search_offset (%)
     - Loop current (mA rms)
     - search_quiet (dB)
     - search_oxide (V)
   * - ss_cold_low_passives
     - 41
     - 0.0007
     - 0.0013
     - 9.48
     - 57.45
     - 1.5854
   * - ff_low_vdd_hot
     - 21
     - 0.0531
     - 0.0113
     - 9.45
     - 55.77
     - 1.5852
   * - ff_cold_high_passives
     - 17
     - 0.1109
     - 0.0134
     - 11.71
     - 58.05
     - 1.9368
   * - ss_hot
     - 25
     - 0.0401
     - 0.0089
     - 9.68
     - 55.41
     - 1.5863
   * - ff_hot_high_passives
     - 13
     - 0.0363
     - 0.0197
     - 9.97
     - 55.09
     - 1.5856

The trim bench searches the code on the transistor transmitter with the driver quiet and reads the
carrier and the loop current with it keyed at the found code. search_offset, the quiet carrier
against the keyed one at that code, stays under 0.02 % at every crossing against the project's
0.1 %. Before the buffer it read 0.2286 % at ff_cold_high_passives and 0.1222 % at
ss_cold_low_passives (Design review, R39).

Keying
------

.. list-table::
   :header-rows: 1

   * - Corner
     - rise_enable (ns)
     - rise_done (ns)
     - rise_data (ns)
     - fall_data (ns)
     - fall_enable (ns)
     - on_off (dB)
     - Active power (mW)
   * - ss_cold_low_passives
     - 6.19
     - 9.91
     - 9.03
     - 0.68
     - 0.86
     - 35.38
     - 12.07
   * - ff_low_vdd_hot
     - 3.98
     - 8.03
     - 7.50
     - 0.56
     - 0.61
     - 34.51
     - 12.78
   * - ff_cold_high_passives
     - 3.14
     - 9.01
     - 8.48
     - 0.53
     - 0.57
     - 38.24
     - 17.64
   * - ss_hot
     - 5.01
     - 9.57
     - 8.33
     - 0.67
     - 0.86
     - 35.39
     - 12.21
   * - ff_hot_high_passives
     - 4.00
     - 8.94
     - 8.27
     - 0.54
     - 0.69
     - 35.66
     - 12.52

The keying bench runs the logic's code sequence (code 0 until START, 32, then 63 at done). Every
rise and fall is well inside its 40 ns, on_off above its 30 dB and the active power within 35 mW.

Idle
----

.. list-table::
   :header-rows: 1

   * - Corner
     - Disabled current (uA)
   * - ss_cold_low_passives
     - 0.001
   * - ff_low_vdd_hot
     - 0.821
   * - ff_cold_high_passives
     - 0.053
   * - ss_hot
     - 0.013
   * - ff_hot_high_passives
     - 0.821

The disabled current's limit is 5 uA at fast, 1.98 V, 70 C, and the crossings run at their own
supply and temperature.

Not run
-------

The calibration, cosim, wake, bias, noise and drift benches were not run at the crossings, and no
mismatch sample was run there.
