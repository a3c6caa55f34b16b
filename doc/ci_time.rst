CI time
=======

The CI time is set by the transient benches of the whole transmitter, each run on one ngspice
thread. The tuning, calibration and trim benches measure a settled carrier, so they start the
transmitter enabled from its operating point and kick the tank with 0.6 pC (about 0.7 V across
it), which brings the carrier near its settled amplitude at once. The tuning and calibration
benches also start each code with its tank held at the common mode that it oscillates at (below).
Only the keying bench simulates start-up, because its rise rows are timed from a 10 mV imbalance at
the pin edge.

Records
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Record per run
     - Measuring window
   * - tuning
     - codes 0 and 63 primed for 10 ns each; then 10 codes of 18 ns and codes 0 and 63 of 38 ns
       (18 ns in a mismatch sample), each from its oscillating common mode, 4 ps step
     - 6 to 18 ns, prescaler periods from 6 ns
   * - trim
     - six or seven search runs of 30 ns with the driver quiet, and the found code again driving
       to 60 ns (to 30 ns in a mismatch sample, three at slow), 4 ps step
     - carrier 15 to 30 ns, loop current 45 to 60 ns
   * - calibration
     - codes 0 and 63 primed for 10 ns each; codes 0 and 2^k of 18 ns from their oscillating common
       mode, codes 16 and 32 again with the driver quiet, one keyed run of 54 ns and, at the nominal
       corners only, codes 21 and 42 of 18 ns, 4 ps step; then the logic bench around the model in
       Icarus
     - carrier 6 to 18 ns; the keyed run's whole envelope
   * - cosim
     - 0.98 us at a 5 ps maximum step
     - the two 8-cycle windows of the logic
   * - keying
     - 1.6 us at a 5 ps maximum step, code 0 until START 62.5 ns after en, then 32, and 63 with
       done 140 ns after en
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
     - two runs of 400 ns at a 10 ps step, a cold wake-up (code 0, then 32 at START) and a warm
       one at code 18
     - 120 to 130 ns after en; vmid 300 to 400 ns
   * - prescaler_bias
     - two runs of 30 ns at a 5 ps step
     - 25 to 30 ns
   * - prescaler_loop
     - operating points and AC runs of the five broken loops
     - 100 kHz to 100 GHz
   * - buffer_loop
     - operating points and two AC runs of the buffer's broken common-mode loop
     - 100 kHz to 100 GHz

An oscillating tank sits above its operating point in common mode, by about 0.17 V at slow and code
32 (0.70 V at the operating point, 0.876 V oscillating), and the coupling capacitors carry that step
into the core's coupled gates and the middle nodes of the bank and the loop MIMs, which then settle
through their bias resistors. The carrier settles with them: from a kick at the operating point its
frequency still moves with a time constant of about 4 ns at tt and 5 ns at slow after the envelope
is flat. Against the 40 to 60 ns window of a 60 ns record at code 32, a window of 15 to 30 ns read
the carrier 0.007 % low at tt, 0.018 % low at slow and 0.002 % low at fast (scratch decks of
2026-12-24 on commit e7fba69).

The tuning and calibration benches therefore first run codes 0 and 63 for 10 ns from the operating
point, kicked at 1 ns, and take the tank's mean common mode from 5 to 10 ns. Every code then starts
with its tank held by ``.ic`` at the common mode interpolated over the code between those two, and
is kicked at 20 ps. Its carrier is flat from about 5 ns: at slow, a window of 6 to 18 ns read codes
1, 16 and 32 within 0.004 % of a 25 to 40 ns window of the same record (scratch decks of
2026-12-24). Every window is still checked twice: the envelope must be flat within 3 % and the
frequencies of the two halves must agree within 0.05 %, so a record that is too short fails. The
trim bench keeps the 30 ns records with a window of 15 to 30 ns. The loop current settles with a
time constant of about 11 ns at tt, which is why only the final trim code runs to 60 ns, with the
halves of its window agreeing within 0.1 %; the calibration bench's loop currents, which only the
model's loop output uses, are read in its 6 to 18 ns window and are not settled.

The prescaler starts from an arbitrary state and may count 17 in its first period after the kick.
The division is counted from 6 ns on, over at least three periods. Mismatch samples judge only the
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
keying and cosim records stay at 5 ps. Keying records at a 10 ps step took half the time, and their
rise times and active power agreed with the 5 ps records within 3 % and fall_data within 6 %, but at
fast they read on_off 2.5 dB higher (36.21 against 33.67 dB) and fall_enable 0.65 against 0.49 ns,
and at slow on_off 0.45 dB higher (single-bench runs of 2026-12-24 on commit e7fba69, against the CI
run of 835fa6c on the same circuits). A cosim record at a 10 ps step read the carrier 0.17 % low and
moved the second count from 36 to 37, while 5 ps moved the carrier by 0.04 % and left both counts as
at 2 ps.

Whole run
---------

The CI run of 2026-12-25 on commit 3a799a9 (``HOME=$(mktemp -d) bash .ci/run`` in a clean clone,
timed by ``/usr/bin/time -v``) took 25 min 54 s of wall time and 154 CPU minutes (9135 s of user
and 98 s of system time) on 8 cores, and exited 0. Its spec check of signoff/pesca.toml took
1216 s and ended OPEN, and its fault check took 273 s and caught all four faults. signoff starts
the runs in the order of the rows that first name their bench, so the keying runs, whose rows come
after those of the tuning, calibration, trim and cosim benches, start when those runs have left a
core free, and they set the end of the spec check. The CPU minutes of each bench below are the sums
over its run folders of the span from the first file written to the last, each run on one ngspice
thread while others shared the eight cores. The cosim run's folder is written when the spec check
starts, so its span is its wall time, not its CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
     - Start and end in the spec check (min)
   * - calibration
     - 3 corners and 3 x 5 mismatch samples
     - 38.8
     - 4.4 to 10.9
   * - tuning
     - 3 corners and 3 x 5 mismatch samples
     - 35.4
     - 0.6 to 6.3
   * - keying
     - 3 corners
     - 28.9
     - 10.6 to 20.9
   * - cosim
     - tt
     - at most 17.4 (wall time of its folder)
     - to 17.4
   * - trim
     - 3 corners and 3 mismatch samples at slow
     - 11.2
     - 9.0 to 14.3
   * - wake
     - 3 corners
     - 8.9
     - 13.0 to 17.0
   * - drift and noise
     - 3 corners each
     - 3.9
     - 10.9 to 12.4
   * - flow
     - once (OpenROAD on two cores, both Liberty corners)
     - 2.1
     - 10.9 to 13.0
   * - bias, buffer_loop, prescaler_bias and prescaler_loop
     - 3 corners each
     - 1.7
     - 14.3 to 15.9
   * - idle and reset
     - fast; once
     - under 0.1
     -
   * - the four planted faults of signoff/pesca.toml
     - the two bank faults rebuild the layout and run the calibration bench at three corners
     - 4.6 of wall time
     -
   * - drawn blocks (DRC, LVS, extraction, their benches and the bank's planted fault)
     - once each
     - about 1 of wall time
     -

Against the run of f981039 before this work (116 CPU minutes, 21 min 23 s), the calibration bench
grew by its two quiet records, the trim bench by its mismatch samples, the wake bench by its
longer cold and warm records, and every record by the driver's buffer. On a machine with 2 cores,
154 CPU minutes come to about 77 minutes of wall time.

The CI run of 2026-12-25 on commit 6500700, one commit earlier with the same circuits but for the
position of the vias on the bank's vhigh line, took 26 min 34 s and 149 CPU minutes. Its spec check
wrote the same figures but one (carrier_on_transistors at tt, 0.0336 against 0.0337 %). Its fault
check failed, because the planted fault of bank bit 4 then shorted the inverter's riser to vhigh and
its build did not pass LVS, so the vias were moved (Design failures).
