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
     - six or seven search runs of 30 ns with the driver quiet, and the found code again driving
       to 60 ns, 4 ps step
     - carrier 15 to 30 ns, loop current 45 to 60 ns
   * - calibration
     - codes 0 and 2^k of 30 ns, one keyed run of 54 ns and, at the nominal corners only, codes 21
       and 42 of 30 ns, 4 ps step; then the logic bench around the model in Icarus
     - carrier 15 to 30 ns; the keyed run's whole envelope
   * - cosim
     - 0.98 us at a 5 ps maximum step
     - the two 8-cycle windows of the logic
   * - keying
     - 1.6 us at a 5 ps maximum step, done 60 ns after en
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
   * - wake
     - 200 ns at a 10 ps step
     - 190 ns
   * - prescaler_bias
     - two runs of 30 ns at a 5 ps step
     - 25 to 30 ns
   * - prescaler_loop
     - operating points and AC runs of the five broken loops
     - 100 kHz to 100 GHz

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

The CI run of 2026-12-24 on commit 835fa6c (``HOME=$(mktemp -d) bash .ci/run`` in a clean clone,
timed by ``/usr/bin/time -v``) took 40 min 36 s of wall time and 217 CPU minutes (12944 s of user
and 97 s of system time) on 8 cores. Its spec check of signoff/pesca.toml took 1919 s and ended
OPEN, and its fault check took 442 s. The CPU minutes of each bench below are the spans of the
files in its run folders, from the first file written to the last, each run on one ngspice thread
while others shared the eight cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
     - Start and end in the spec check (min)
   * - tuning
     - 3 corners and 3 x 5 mismatch samples, about 3.6 min each
     - 65
     - 0.6 to 11.5
   * - calibration
     - 3 corners and 3 x 5 mismatch samples
     - 61
     - 7.6 to 17.8
   * - keying
     - 3 corners, 13.5 to 14.8 min each
     - 43
     - 17.4 to 32.5
   * - cosim
     - tt
     - 27
     - 0.0 to 26.8
   * - trim
     - 3 corners
     - 9
     - 14.5 to 17.9
   * - noise, drift and wake
     - 3 corners each
     - 10
     - 17.8 to 21.1
   * - flow
     - once (OpenROAD on two cores, both Liberty corners)
     - 3
     - 17.8 to 20.6
   * - bias, prescaler_bias and prescaler_loop
     - 3 corners each
     - 2
     - 20.6 to 21.5
   * - idle and reset
     - fast; once
     - under 0.1
     -
   * - the three planted faults of signoff/pesca.toml
     - the bank fault rebuilds the layout and runs the calibration bench at three corners
     - 7 of wall time
     -
   * - drawn blocks (DRC, LVS, extraction, their benches and the bank's planted fault)
     - once each
     - about 1 of wall time
     -

The CI run of the same day on commit 4d147cf, which lists the bank fault's miss in
signoff/pending and changes no circuit or bench, took 40 min 45 s of wall time and 221 CPU minutes
(13137 s of user and 97 s of system time), wrote a spec/values.csv identical to that of 835fa6c,
and ended with SIGNOFF OPEN for signoff/pesca.toml (spec check 1924 s, faults 424 s) and SIGNOFF
PASS for both drawn blocks.

Against the CI run of commit ffdfbb8 (146 CPU minutes, 28 min 20 s), every transient record is
slower: a tuning run takes about 3.6 min against 2.4 to 2.7 min, and one 30 ns tuning code took
20.6 s of CPU at tt with nothing else running on this machine. The gate resistance is not the
cause: the same code with the four series resistors removed took 22.9 s and 7520 time points, as
with them. The circuit holds more devices (the quiet search's compensation, vmid and its
inverters, the driver's own gate line and key). The cosim run took 27 min against 8. The keying
runs start after the tuning and calibration runs and set the end of the spec check.

The record that the tuning and calibration benches both need (codes 0 and 2^k) is still made by
each of them: signoff names every figure by the bench that prints it, and the rows of both benches
are locked, so one bench cannot print the other's figures. The CI run is therefore over the aim of
30 minutes and 180 CPU minutes, and signoff/pending lists it.

Before the joined fingers and the 4 ps step, the CI run of 2026-12-24 on commit 5512557 took 67
minutes of wall time and 393 CPU minutes, of which the tuning runs took 222 (12 to 13 min each) and
the keying runs 85.
