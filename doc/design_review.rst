Design review
=============

The architecture was reviewed before any circuit was drawn, by working concrete cases through it
at the worst corner. The table keeps each finding with its failing case, its severity, the fix and
the test or run that covers it, with its status in this revision. The figures come from
single-bench schematic runs (``signoff sim signoff/pesca.toml BENCH --corner CORNER --samples 0``)
of 2026-12-23 with the circuits of commit 8abdecd. The CI run named in the README repeats them at
every corner with the mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - A band sized as a lossless LC with an 11.5 % MIM corner puts the slow top at 2.49 GHz and
       the fast bottom at 2.39 GHz, and a larger unit pushes the slow step to 0.43 %.
     - serious
     - Sized with the coils' loss and the MIM edge term. Part of the fixed capacitance is device
       and gate capacitance.
     - tuning_top and step_max at slow, tuning_bottom at fast
     - Slow top 2.588 GHz and fast bottom 2.342 GHz, both met. The slow step from code 0 to 1 is
       0.339 %, but steps at slow reach 0.61 % (15 to 16) and code 63 does not oscillate at slow,
       so the slow tuning rows are pending (see Design failures, oscillator stack starved).
   * - R2
     - One hold net on both the PMOS hold switches and the loop pull-downs stops the oscillator
       while enabled and leaves the tank free while disabled.
     - serious
     - Separate nets: hold_n follows en, damp is not key.
     - rise_enable at every corner, idle_current at fast
     - Built. Rise after enable 7.3 ns at tt, 6.1 ns at fast and 94.8 ns at slow (pending,
       starved stack). Idle current 3.0 uA at fast.
   * - R3
     - A registered tx_data delays the first rise by 62 to 94 ns and each data edge by up to
       31 ns.
     - moderate
     - tx_data is the single gate data or not done. The keying bench drives data through the kit
       gate that stands for it and times from the pin edges.
     - rise_enable, rise_data, closed_loop
     - Built. Rise after data 7.1 ns at tt, 6.1 ns at fast and 83.1 ns at slow (pending).
       closed_loop met at tt.
   * - R4
     - A free loop rings down on its own Q in each off bit, about 26.4 dB on whole bits.
     - serious
     - Loop pull-downs on damp. on_off_db is taken over whole bits.
     - on_off at every corner
     - Built. On/off ratio 31.8 dB at tt, 31.6 dB at slow and 33.7 dB at fast, met.
   * - R5
     - En falling and rising during a search leaves stale counts and a code up to 12 steps low.
     - serious
     - En low resets pesca_cal asynchronously, including the div-domain counter, released through
       a synchroniser.
     - a case of the model's self-checking bench
     - Built in the logic. The model's bench is not built yet and is listed in signoff/pending.
   * - R6
     - With targets beyond the band the nearest-code choice reads a count that was never taken.
     - moderate
     - Both counts are cleared at every wake-up. No bit kept gives code 0, none cleared gives 63.
     - cases of the model's self-checking bench with targets 1400 and 1000
     - Built in the logic. The model's bench is not built yet and is listed in signoff/pending.
   * - R7
     - A target two counts from both decisions makes both go the same way, so logic that always
       keeps its bit passes.
     - moderate
     - The target makes the first decision keep and the second clear. Each decision is judged
       against its own count and the Tcl-measured frequency.
     - closed_loop at tt
     - Built and met at tt with a target of 37. The first decision, at code 32 (2.4501 GHz, 39
       counted against 38.3 implied), keeps bit 5, and the second, at code 48 (2.3593 GHz, 37
       counted against 36.9 implied), clears bit 4.
   * - R8
     - A slow mirror gate line lets the 10 mV imbalance decay before the tails conduct, and the
       rise at slow with code 63 comes to 31 to 36 ns.
     - moderate
     - Short tail devices, imbalance placed at the edge.
     - rise_enable and rise_data at slow
     - Open. The imbalance is placed at the pin edges, and the rises at slow with code 63 are
       94.8 ns and 83.1 ns. The cause is the starved oscillator stack, not the gate line, and
       the rows are pending.
   * - R9
     - The diode branch sinks 0.4 mA while disabled once iref comes from a PMOS source.
     - moderate
     - A series switch opens the diode branch while en is low. Every bench feeds iref from a
       PMOS source on vdd.
     - idle_current at fast, the planted idle fault
     - Built. Idle current 3.0 uA at fast. The planted fault (diode branch switch driven with the
       wrong polarity) is run by the faults check of every CI run.
   * - R10
     - A reset test or flow that stops early reads zero unknowns and zero violations.
     - moderate
     - The reset test prints outputs_checked, and both scripts exit non-zero when their results
       are missing.
     - reset_unknowns with its project row, route_violations
     - Not built yet. Listed in signoff/pending.
   * - R11
     - The CI time rested on an assumed simulation rate.
     - moderate
     - The rate of one tuning run is measured and the CI table rebuilt (CI time).
     - the CI wall time at every landing
     - Measured. One tuning run took 7.8 to 9.3 minutes, and 3.6 to 3.9 CPU minutes since its
       records were shortened. The table is rebuilt in CI time. The wall time of each CI run is
       recorded with its landing.
