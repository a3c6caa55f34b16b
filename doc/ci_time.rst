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
     - 10 codes of 30 ns, codes 0 and 63 of 38 ns (30 ns in a mismatch sample), 4 ps step
     - 15 to 30 ns, prescaler periods from 5 ns
   * - trim
     - six or seven search runs of 30 ns, and the final code again to 60 ns, 4 ps step
     - carrier 15 to 30 ns, loop current 45 to 60 ns
   * - calibration
     - codes 0 and 2^k of 30 ns, one keyed run of 54 ns and, at the nominal corners only, codes 21
       and 42 of 30 ns, 4 ps step; then the logic bench around the model in Icarus
     - carrier 15 to 30 ns; the keyed run's whole envelope
   * - cosim
     - 0.98 us at a 5 ps maximum step
     - the two 8-cycle windows of the logic
   * - keying
     - 1.6 us at a 5 ps maximum step
     - the whole record
   * - drift
     - two runs of 50 ns, 4 ps step
     - 35 to 50 ns
   * - noise
     - 50 ns and .noise at one frequency, 4 ps step
     - 35 to 50 ns
   * - bias
     - three runs of 30 ns at a 5 ps step
     - 25 to 30 ns
   * - idle
     - 0.3 us at a 1 ns step
     - 200 to 300 ns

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
their post prints no division (it reads ``SIGNOFF_SEED``). A mismatch sample of the calibration
bench runs only what carrier_error_mismatch needs: it leaves out codes 21 and 42.

Simulated netlists and step
---------------------------

Magic extracts every finger of a drawn transistor as a device of its own, 210 fingers in the core
and 88 in the bank. tools/join_fingers.tcl (``make joined``) joins the parallel fingers of each
device into one kit device with the finger's width and length, the mean junction areas and
perimeters, and ``mult`` and ``m`` set to the number of fingers, so that a mismatch sample draws
for the device's whole area. signoff/pesca.toml simulates these joined netlists. Against the
whole extraction, on the same commit and at tt (single-bench runs of 2026-12-24):

.. list-table::
   :header-rows: 1

   * - Run
     - Whole extraction
     - Joined fingers
   * - tuning at tt, 2 ps step
     - 11.8 min
     - 4.7 min; every frequency 0.008 % higher, every step within 0.0002 points
   * - step from code 15 to 16 at tt
     - 0.1551 % at 2 ps
     - 0.1553 % at 4 ps; the frequencies 0.026 % lower than at 2 ps
   * - keying ring-down deck at tt
     - on and off rms
     - the same within 0.1 %

The tuning, trim, calibration, drift and noise records then moved from a 2 ps to a 4 ps maximum
step, which moves every frequency by about the same amount and leaves the steps as they were. The
keying and cosim records stay at 5 ps. A cosim record at a 10 ps step read the carrier 0.17 % low
and moved the second count from 36 to 37, while 5 ps moved the carrier by 0.04 % and left both
counts as at 2 ps.

Whole run
---------

The CI run of 2026-12-24 on commit ffdfbb8 (``HOME=$(mktemp -d) bash .ci/run`` in a clean clone,
timed by ``/usr/bin/time -v``) took 28 min 20 s of wall time and 146 CPU minutes (8700 s of user
and 75 s of system time) on 8 cores, and ended with SIGNOFF PASS for all three configurations. The
CPU minutes of each bench below are the spans of the files in its run folders, from the first
file written to the last, each run on one ngspice thread while others shared the eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - tuning
     - 3 corners and 3 x 5 mismatch samples, 2.4 to 2.7 min each
     - 45
   * - calibration
     - 3 corners (2.5 to 2.7 min) and 3 x 5 mismatch samples (2.0 to 2.4 min)
     - 41
   * - keying
     - 3 corners, 8.8 to 10.0 min each
     - 29
   * - cosim
     - tt
     - 8
   * - trim
     - 3 corners, 1.9 to 2.2 min each
     - 6
   * - noise and drift
     - 3 corners each
     - 4
   * - flow
     - once (OpenROAD on two cores, both Liberty corners)
     - 2.5
   * - bias
     - 3 corners
     - 1
   * - idle and reset
     - fast; once
     - under 0.1
   * - the three planted faults of signoff/pesca.toml
     - the bank fault rebuilds the layout and runs the calibration bench at three corners
     - about 6 of wall time
   * - drawn blocks (DRC, LVS, extraction, their benches and the bank's planted fault)
     - once each
     - under 1 of wall time
   * - layout, RTL build and the project's tests
     - once
     - about 1

The spec check of signoff/pesca.toml took 1303 s and its faults 338 s. The keying runs are the
longest single runs and started after the first tuning and calibration runs, so they set the end
of the spec check.

The CI run of the same day on commit 9f2335a, whose benches differ from those of ffdfbb8 only in
shared procedures that write the same decks, took 29 min 44 s of wall time and 156 CPU minutes
(9376 s of user and 79 s of system time), ended with SIGNOFF PASS for all three configurations,
and wrote a spec/table.md identical to that of ffdfbb8. Its spec check took 1383 s and its faults
332 s, and the file spans of its run folders add to 49 CPU minutes for tuning, 44 for calibration
and 31 for keying. The two runs lie 1 min 24 s apart, so the whole run sits just under the aim of
30 minutes, with the keying runs, which start late, setting its end.

The last clean-clone run, on commit cc53f0c (the same benches, with the calibration bench's own
errors no longer caught and raised again), took 31 min 39 s of wall time and 162 CPU minutes
(9615 s of user and 80 s of system time), ended with SIGNOFF PASS for all three configurations and
wrote the same spec/table.md. Its spec check took 1435 s and its faults 376 s. Three runs of the
same benches took 28 min 20 s, 29 min 44 s and 31 min 39 s, so the CI sits at the aim of 30
minutes, not safely under it, and signoff/pending lists it.

Before the joined fingers and the 4 ps step, the CI run of 2026-12-24 on commit 5512557 took 67
minutes of wall time and 393 CPU minutes, of which the tuning runs took 222 (12 to 13 min each) and
the keying runs 85.
