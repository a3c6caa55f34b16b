CI time
=======

The CI time is set by the transient benches of the whole transmitter, each run on one ngspice
thread. The tuning and trim benches measure a settled carrier, so they start the transmitter
enabled from its operating point and kick the tank with 0.6 pC at 1 ns, which brings the carrier
near its settled amplitude at once. Only the keying bench simulates start-up, because its rise
rows are timed from a 10 mV imbalance at the pin edge.

Records
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Record per run
     - Measuring window
   * - tuning
     - 10 codes of 30 ns, codes 0 and 63 of 38 ns (30 ns in a mismatch sample)
     - 15 to 30 ns, prescaler periods from 5 ns
   * - trim
     - six or seven search runs of 30 ns, and the final code again to 60 ns
     - carrier 15 to 30 ns, loop current 45 to 60 ns
   * - cosim
     - 0.98 us at a 5 ps maximum step
     - the two 8-cycle windows of the logic
   * - keying
     - 1.6 us at a 5 ps maximum step
     - the whole record
   * - drift
     - two runs of 50 ns
     - 35 to 50 ns
   * - noise
     - 50 ns and .noise at one frequency
     - 35 to 50 ns
   * - idle
     - 0.3 us at a 1 ns step
     - 200 to 300 ns

The tuning and trim decks keep a 2 ps maximum step, which the 0.18 % steps at the carry codes need.
After the kick the envelope is flat within 0.1 % from about 5 ns at tt and 14 ns at slow, but the
carrier frequency still settles with a time constant of about 4 ns. At tt a window of 5 to 20 ns
reads 0.08 % low, and one of 15 to 30 ns reads within 0.01 % of the settled value. Every window is
therefore checked twice: the envelope must be flat within 3 % and the frequencies of the two halves
must agree within 0.05 %, so a record that is too short fails. The loop current settles with a time
constant of about 11 ns at tt, which is why only the final trim code runs to 60 ns, with the halves
of its window agreeing within 0.1 %.

The prescaler starts from an arbitrary state and may count 17 in its first period after the kick.
The division is counted from 5 ns on, over at least three periods. Mismatch samples judge only the
tuning steps, so their decks leave out the prescaler record (the deck reads ``MC_MM_SWITCH``) and
their post prints no division (it reads ``SIGNOFF_SEED``).

A cosim record at a 10 ps step read the carrier 0.17 % low and moved the second count from 36 to
37, while 5 ps moved the carrier by 0.04 % and left both counts as at 2 ps.

CPU time per run
----------------

The times below are the user and system time of ``signoff sim signoff/pesca.toml BENCH --corner
CORNER --samples 0 -j 1`` on the schematic circuits of commit d8c5567, measured with ``time`` on
2026-12-24 while other simulations shared the eight cores. Every pair was run on the same circuit.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Before
     - After
     - Figures
   * - tuning, tt
     - 7.6 min (12 codes of 62 ns)
     - 3.8 min
     - every f_cN_ghz within 0.006 %, steps within 0.0003 points, division 16
   * - tuning, slow
     -
     - 3.6 min
     - every code oscillates, code 63 at 2.1447 GHz
   * - tuning, fast
     -
     - 3.9 min
     - code 63 at 2.3554 GHz
   * - tuning, slow mismatch sample
     -
     - 3.7 to 4.2 min (file times of the run folders)
     - no prescaler record
   * - trim, tt
     - 4.0 min (six runs of 60 ns)
     - 3.1 min
     - same code, carrier within 0.005 %, loop current within 0.05 %
   * - cosim, tt
     - 13.2 min (2 ps to 1.02 us)
     - 6.4 min
     - same codes and counts, carrier within 0.04 %

Whole run
---------

The CPU times below are the wall times of the run folders of the CI run of 2026-12-24 on commit
5512557 (``bash .ci/run`` in a clean clone), taken from the files' times, with eight runs sharing
the eight cores for most of it. That run simulated the core and the bank extracted, which holds
about 500 wiring capacitors more than the schematic and made each run two to three times slower
than the schematic runs above.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - tuning
     - 3 corners and 3 x 5 mismatch samples, 12 to 13 min each
     - 222
   * - keying
     - 3 corners, 26 to 31 min each
     - 85
   * - trim
     - 3 corners, 9 to 10 min each
     - 28
   * - cosim
     - tt
     - 22
   * - noise and drift
     - 3 corners each
     - 21
   * - bias
     - 3 corners
     - 3
   * - idle and the planted idle fault
     - fast
     - under 1
   * - drawn blocks (DRC, LVS, extraction, their benches and the layout fault)
     - once each
     - about 2
   * - layout, RTL build and the project's tests
     - once
     - about 1

That run took 67 minutes of wall time and 393 CPU minutes, over the aim of 30 minutes. Its keying
and cosim runs started only after the tuning runs had taken the cores for about 25 minutes, and
they set the end. Listing the keying and cosim benches first in signoff/pesca.toml (commit 703c255)
did not change that, because signoff still started the tuning runs first. The sum of about 390 CPU
minutes bounds a run on eight cores at about 50 minutes even with the best order. The tuning samples are the largest part, and
shortening their extracted runs is the next step for the CI time.
