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

Every figure below comes from ``make crossings`` on commit ffdfbb8, the commit of the CI run that
the README's table names, run on 2026-12-24 in worktrees of their own: the keying bench at each
crossing in one worktree, and the tuning, trim and idle benches in three more. The core and the
bank are extracted with their fingers joined, as in CI. The idle run at ss_cold_low_passives was
repeated with the ``as_printed`` entry of the idle bench that signoff/pesca.toml now holds (below).
Every row of the four benches is met at every crossing.

Tuning
------

.. list-table::
   :header-rows: 1

   * - Corner
     - Top (GHz)
     - Bottom (GHz)
     - Largest step (%)
     - Smallest step (%)
     - Division
     - Bank oxide, code 0 (V)
     - Pair oxide, code 0 (V)
   * - ss_cold_low_passives
     - 2.6435
     - 2.3591
     - 0.228
     - 0.154
     - 16
     - 2.07
     - 1.24
   * - ff_low_vdd_hot
     - 2.5595
     - 2.2539
     - 0.251
     - 0.138
     - 16
     - 2.02
     - 1.08
   * - ff_cold_high_passives
     - 2.5599
     - 2.1834
     - 0.306
     - 0.212
     - 16
     - 2.50
     - 1.23
   * - ss_hot
     - 2.5796
     - 2.2603
     - 0.255
     - 0.168
     - 16
     - 2.07
     - 1.18
   * - ff_hot_high_passives
     - 2.5278
     - 2.1627
     - 0.297
     - 0.210
     - 16
     - 2.04
     - 1.09

The limits are at least 2.5235 GHz for the top, at most 2.3765 GHz for the bottom and at most
0.4 % for a step. The top at ff_hot_high_passives has 0.17 % of margin, the least of any corner:
high MIM and the hot, low supply together lower the whole band. The bottom at ss_cold_low_passives
has 0.74 %, because low MIM lifts the band. The largest gate-oxide voltage of an off bank switch,
2.50 V, is at ff_cold_high_passives (Design review, R16).

Keying
------

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise after enable (ns)
     - Rise after data (ns)
     - Fall after data (ns)
     - Fall after enable (ns)
     - On/off (dB)
     - Active power (mW)
   * - ss_cold_low_passives
     - 9.05
     - 9.16
     - 0.86
     - 0.63
     - 30.77
     - 8.14
   * - ff_low_vdd_hot
     - 6.78
     - 7.17
     - 0.81
     - 0.74
     - 31.13
     - 8.81
   * - ff_cold_high_passives
     - 6.84
     - 7.83
     - 0.98
     - 0.51
     - 31.74
     - 12.27
   * - ss_hot
     - 8.06
     - 8.57
     - 0.67
     - 0.63
     - 30.51
     - 8.39
   * - ff_hot_high_passives
     - 7.29
     - 7.91
     - 0.82
     - 0.75
     - 30.95
     - 8.72

Every rise and fall is well inside its 40 ns, and the active power within 35 mW. The on/off ratio
is the tight row, 30.51 dB at ss_hot and 30.77 dB at ss_cold_low_passives against 30 dB, and it
moves by about 0.4 dB with the carrier's phase at the data edges (Design failures).

Trim and idle
-------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Code found
     - Carrier (GHz)
     - Error (%)
     - Loop current (mA rms)
     - Disabled current (uA)
   * - ss_cold_low_passives
     - 41
     - 2.4484
     - 0.064
     - 11.14
     - 0.0006
   * - ff_low_vdd_hot
     - 20
     - 2.4522
     - 0.090
     - 10.62
     - 0.652
   * - ff_cold_high_passives
     - 16
     - 2.4523
     - 0.093
     - 11.74
     - 0.041
   * - ss_hot
     - 24
     - 2.4487
     - 0.053
     - 10.70
     - 0.009
   * - ff_hot_high_passives
     - 12
     - 2.4471
     - 0.118
     - 10.33
     - 0.652

The trim bench searches the code on the transistor transmitter, so the code found carries each
crossing's MIM and transistor corner: 41 with low MIM at slow transistors, 12 with high MIM at fast
transistors. The loop current holds at least 10.3 mA at every crossing against 4 mA, so the
switched loop MIM follows the calibrated code there as it does at the specification's corners.

signoff first refused the idle figure at ss_cold_low_passives, 0.0006 uA, as too small to be in
uA. The idle bench prints its current in uA, and at ss and 0 C the disabled transmitter draws only
junction and subthreshold leakage, so the idle bench in signoff/pesca.toml now lists the figure in
``as_printed``; the rerun reads 0.000595 uA and meets the row.

Not run
-------

Only the four benches of ``make crossings`` ran at the crossings. The calibration, cosim, noise,
drift and bias benches and the mismatch samples were not run there.

A first tuning and trim run at ff_hot_high_passives was made in a worktree that still held the
planted bank fault (bit 4 gated from the first driver inverter) from a hand check of the fault. It
read a step of 3.99 % and a reversal of 3.87 % at the carry from code 15 to 16, and was discarded
and rerun on a clean checkout, which gave the figures above.
