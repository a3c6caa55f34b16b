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

The tuning figures below come from ``make crossings CROSSING_BENCHES=tuning`` of 2026-12-24 on
commit 03d8944, the design and benches of the README's CI run, with the pairs' computed gate
resistance in the joined netlist, the 4.8 um fixed MIM of the bank, vmid and the quiet search's
compensation, and each code started at its oscillating common mode (CI time). The core and the
bank are extracted with their fingers joined, as in CI. The keying, trim and idle tables further down come
from ``make crossings`` on commit ffdfbb8, before these changes, and were not run again on the
current design.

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
     - Bank oxide, code 63 (V)
     - Driver oxide, code 0 (V)
     - Driver oxide, code 63 (V)
   * - ss_cold_low_passives
     - 2.6561
     - 2.3661
     - 0.249
     - 0.192
     - 16
     - 1.415
     - 1.643
     - 1.666
     - 1.639
   * - ff_low_vdd_hot
     - 2.5745
     - 2.2625
     - 0.245
     - 0.173
     - 16
     - 1.426
     - 1.639
     - 1.660
     - 1.639
   * - ff_cold_high_passives
     - 2.5793
     - 2.1964
     - 0.309
     - 0.222
     - 16
     - 1.756
     - 2.008
     - 2.008
     - 1.996
   * - ss_hot
     - 2.5929
     - 2.2699
     - 0.253
     - 0.184
     - 16
     - 1.425
     - 1.643
     - 1.672
     - 1.642
   * - ff_hot_high_passives
     - 2.5442
     - 2.1738
     - 0.305
     - 0.202
     - 16
     - 1.443
     - 1.641
     - 1.668
     - 1.639

The limits are at least 2.5235 GHz for the top, at most 2.3765 GHz for the bottom and at most
0.4 % for a step. The top at ff_hot_high_passives has 0.82 % of margin, the least of any corner:
high MIM and the hot, low supply together lower the whole band. The bottom at ss_cold_low_passives
has 0.44 %, because low MIM lifts the band. The bank's fixed MIM of 4.8 um, which followed a first cut of
4.2 um (Design failures), leaves these two margins; no other size was run at the crossings.

The oxide row misses at ff_cold_high_passives: 2.008 V in the driver at code 0 and 2.008 V in the
bank at code 63, where every bank switch is on with its gate at vdd. The bank's off switches stay
at or under 1.756 V with their middle nodes at vmid. signoff/pending lists the row. The run of the
same day with every code started from its operating point had read 2.018, 2.010 and 1.876 V: its
records, saved from 4 ns, still held the off middle nodes and the coupled gates settling from the
tank's common-mode step (CI time), and the settled records no longer do.

Keying (commit ffdfbb8, not rerun)
----------------------------------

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

Trim and idle (commit ffdfbb8, not rerun)
-----------------------------------------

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

On the current design only the tuning bench ran at the crossings; the keying, trim and idle
figures above are those of commit ffdfbb8. The calibration, cosim, noise,
drift and bias benches and the mismatch samples were not run there.

A first tuning and trim run at ff_hot_high_passives was made in a worktree that still held the
planted bank fault (bit 4 gated from the first driver inverter) from a hand check of the fault. It
read a step of 3.99 % and a reversal of 3.87 % at the carry from code 15 to 16, and was discarded
and rerun on a clean checkout, which gave the figures above.
