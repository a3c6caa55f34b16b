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

Tuning
------

The tuning bench ran at the first four crossings on commit eaac6ce (``make crossings`` with
``CROSSING_BENCHES=tuning``, 2026-12-24), with the core and the bank extracted. Every tuning row is
met. That commit had bank bit 5 at 2 um plates, where the final design has 2.03 um, which raises the
step from code 31 to 32 by about half a unit. The same crossings on the final commit were started
and stopped before they finished, to leave the cores to the CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Top (GHz)
     - Bottom (GHz)
     - Largest step (%)
     - Smallest step (%)
     - Division
     - Bank oxide, code 0 (V)
   * - ss_cold_low_passives
     - 2.6446
     - 2.3622
     - 0.229
     - 0.100
     - 16
     - 2.07
   * - ff_low_vdd_hot
     - 2.5604
     - 2.2568
     - 0.252
     - 0.066
     - 16
     - 2.02
   * - ff_cold_high_passives
     - 2.5608
     - 2.1865
     - 0.307
     - 0.140
     - 16
     - 2.50
   * - ss_hot
     - 2.5805
     - 2.2633
     - 0.255
     - 0.111
     - 16
     - 2.07

The bottom of the band at ss_cold_low_passives has 0.6 % of margin, the least of any corner,
because low MIM lifts the whole band. The largest gate-oxide voltage of an off bank switch, 2.50 V,
is at ff_cold_high_passives (Design review, R16).

Loop current
------------

The review of the changes beyond revision 2 measured the loop current at the code that calibrates
each case, in short ngspice decks of its own with the extracted core and bank and the schematic
driver and keying circuit: 10.9 mA rms at slow (code 16), 11.2 mA at slow transistors with low MIM
(code 53, the ss_cold_low_passives crossing at 0 C), 10.2 mA at ff, 1.62 V, 70 C (code 41) and
11.3 mA at fast (code 41), against the specification's 4 mA.

Trim and idle
-------------

On commit 834c0f9, whose circuits and benches are those of 703c255, the trim bench at
ss_cold_low_passives (``signoff sim tools/crossings.toml trim --corner ss_cold_low_passives``)
found code 41, a carrier of 2.4488 GHz (0.048 % from 2.45 GHz) and 11.14 mA rms in the loop. The
idle bench read 0.0006 uA at ss_cold_low_passives, 0.652 uA at ff_low_vdd_hot, 0.041 uA at
ff_cold_high_passives, 0.009 uA at ss_hot and 0.652 uA at ff_hot_high_passives, against 5 uA.

The keying bench at ss_cold_low_passives on commit 834c0f9 met every keying row: rises of 9.05 ns
after enable and 9.16 ns after data, falls of 0.65 ns and 0.80 ns, an on/off ratio of 30.66 dB and
10.96 mA rms over the on bits.

Not run
-------

The keying and trim benches were started at every crossing, on commit eaac6ce and again on commit
5512557, and each time they were stopped before they finished, to leave the cores to the CI runs.
Apart from the trim and keying runs above, no keying or trim figure exists for a crossing yet, and
signoff/pending lists them.
