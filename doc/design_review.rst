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
     - wake_again of the logic testbench around the model
     - Met. The calibration bench runs the case on the parameters that it fits at tt, slow and
       fast, with no failure, and the search after the second rise ends 49.25 us after it (CI run
       of commit ffdfbb8).
   * - R6
     - With targets beyond the band the nearest-code choice reads a count that was never taken.
     - moderate
     - Both counts are cleared at every wake-up. No bit kept gives code 0, none cleared gives 63.
     - band_top and band_bottom of the logic testbench, with targets 1400 and 1000
     - Met at tt, slow and fast, with codes 0 and 63 (the calibration bench in the CI run of
       commit ffdfbb8).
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
     - Met. The gate line now settles within 3 ns of the edge at slow (R12 below), and the rises
       at slow with code 63 are about 10 ns after enable and 11 ns after data (Results in the
       README).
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
     - Met. The reset test reads 0 unknown of 9 output bits checked, and its script fails on a
       missing compile, simulation or figure (tests/reset.test). The flow bench exits non-zero
       when the routed database or a report is missing (tests/flow.test), and reads 0 routing
       violations (CI run of commit ffdfbb8).
   * - R11
     - The CI time rested on an assumed simulation rate.
     - moderate
     - The rate of one tuning run is measured and the CI table rebuilt (CI time).
     - the CI wall time at every landing
     - Measured. The CI run of commit ffdfbb8 took 28 min 20 s and 146 CPU minutes on 8 cores,
       with the core and the bank extracted (CI time).

Review of the first schematic
-----------------------------

The first whole schematic was read as netlists and waveforms by one fresh reviewer. Its findings
follow in the same form. Their figures come from single-bench runs
(``signoff sim signoff/pesca.toml BENCH --corner CORNER --samples 0``) of 2026-12-24 with the core
and the bank drawn and extracted, on the commits named, unless a row says otherwise. R17 concerns
the calibration logic, and its figures come from the logic testbench around the real-number model
(Real-number model).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R12
     - The DC-coupled complementary stack needs 1.78 V at ss, 1.62 V, 0 C. The tail sits at 40 to
       50 mV, code 63 does not start within 60 ns, and the rises take 83 to 95 ns.
     - serious
     - The NMOS pair is cross-coupled through MIM with its gates biased from a poly divider at
       0.8 vdd, the PMOS pair stays DC cross-coupled and sets the common mode, and the coupled
       gates are held at vdd while key is low. The reference switch, the gate-line transmission
       gate and the bench's bias source were widened for slow (Design failures).
     - tuning, keying and trim rows at slow; the bias bench's rows tail_headroom, osc_tail and
       bias_startup
     - Met. At slow the oscillator's tail has 0.46 V of Vds against 0.09 V of Vdsat, the
       driver's 0.36 V against 0.09 V, and the oscillator current is 1.66 mA (1.90 mA at tt,
       2.11 mA at fast). Code 63 starts at every corner.
   * - R13
     - The loop's 26 x 26 um shunt MIM resonates the loop away from the calibrated carrier at
       slow and fast, and the weak driver gives 3.09 mA at slow.
     - serious
     - A fixed 23.5 x 23.5 um MIM per terminal and four MIMs switched by code bits 2 to 5,
       about 10 fF per code, so the calibrated code carries the MIM corner to the loop.
     - loop_current at slow, and the crossing of slow transistors with low MIM (Crossings)
     - Met. The trim bench finds code 13 at slow with about 10 mA rms in the loop.
   * - R14
     - The CI would take about 50 minutes on 8 cores with the model, the flow and the drawn
       blocks.
     - serious
     - The tuning and trim benches start enabled and kick the tank near its settled amplitude,
       and check that the envelope and the frequency are settled in their windows. The cosim
       deck runs at a 5 ps step (CI time).
     - the CI wall time of every landing
     - Met. The extracted core and bank made every run two to three times slower, and the CI run
       of commit 5512557 took 67 minutes. The parallel fingers of each extracted transistor are
       now joined into one kit device and the settled records step at 4 ps, and the CI run of
       commit ffdfbb8, with the model, the reset test and the flow, took 28 min 20 s (CI time).
   * - R15
     - The idle bench held code 63, where the logic leaves code 0 while disabled.
     - minor
     - The idle bench holds code 0.
     - idle_current at fast
     - Met, 1.37 uA at fast.
   * - R16
     - An off bank switch sees 2.41 V between its gate and its middle nodes at fast and code 0.
     - moderate
     - Not changed. The tuning bench prints the largest gate-oxide voltage at both ends of the
       band. The reason is given below the table.
     - bank_oxide_c0_v and pair_oxide_c0_v of the tuning bench
     - Recorded. 2.38 V on the bank switches and 1.11 V on the pair devices at fast and code 0,
       2.00 V and 1.03 V at code 63 (tuning at fast in the CI run of commit ffdfbb8). The most at
       a crossing is 2.50 V, at ff_cold_high_passives (Crossings).
   * - R17
     - A window in which div stops reads the previous window's count.
     - moderate
     - A decision reads the count only when the window's open gate was seen to come back through
       the synchroniser and the closed gate is back by the decision, and reads 0 otherwise. The
       drain lasts a fixed three cycles, so a step stays 262 cycles, and a div that stops with the
       gate open can no longer hold the search in the drain.
     - dead_window and stopped_window of the logic testbench
     - Fixed. The decision with div held low reads 0, clears its bit and records 0 as its
       neighbour count, and done comes 49.25 us after en with div stopped in a window, on the
       parameters of tt, slow and fast (CI run of commit ffdfbb8). The logic before the fix fails
       both cases.

The off bank switch at code 0 holds its middle nodes at vdd through 25 kohm, and the tank swing
reaches them through the unit MIM, so its gate oxide sees vdd plus about 0.4 V at the peaks of the
carrier. Biasing the middle nodes of an off bit nearer vdd/2 would take a divider on every bit,
which draws current while disabled, or a supply that the block does not have. The figure is
therefore recorded and not fixed. It is the peak of a 2.4 GHz swing on the drain side of an off
device, not a DC stress, and it stays within 2.0 V from code 63 on.

Review of revision 2
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R18
     - With the PMOS pair AC-coupled, two current sources stand in series and nothing fixes the
       tank common mode.
     - serious
     - The NMOS pair is the coupled one, and the DC cross-coupled PMOS pair sets the common mode.
     - tail_headroom and osc_tail at every corner
     - Met. The tank's common mode settles at about 0.71 V at slow and 1.33 V at fast.
   * - R19
     - At enable the falling tank carries the coupled gates below cut-off, and the bias recovers
       in about 29 ns.
     - serious
     - The coupled gates are held at vdd while key is low, and the divider is about 0.7 kohm with
       a 30 x 30 um MIM on its node.
     - rise_enable and rise_data at slow
     - Met. A first divider of about 3 kohm still let the gates fall to 0.86 V, and code 63 took
       33 ns to start (Design failures).
   * - R20
     - The driver's clauses contradict each other, and as a weak current source it gives about
       2.3 mA in the crossing of slow transistors with low MIM.
     - serious
     - The driver keeps its tail. Both its NMOS and PMOS gates are coupled from the tank, the
       NMOS gates biased at 0.85 vdd and the PMOS gates from a diode fed by one reference unit, so
       each PMOS can carry about 1.6 times its half of the tail and sits at the edge of triode.
     - loop_current, and the crossings
     - Met. The loop's common mode sits at 1.36 V at slow and 1.68 V at fast, with 0.26 V and
       0.29 V across the PMOS devices.
   * - R21
     - A self-bias through the loop terminals fights the damp clamp with about 2 mA per branch.
     - serious
     - The driver's bias never reaches the loop terminals. While key is low its string is open,
       the PMOS gates are pulled to vdd and the loop is clamped to vss.
     - idle_current, active_power, rise_data
     - Met. 1.37 uA while disabled at fast.

Review of the changes beyond revision 2
---------------------------------------

One fresh reviewer read the specification, revision 2 and the changes made while building it (the
coupled gates of the driver's PMOS and their mirrored bias, damp taken from the key gate, the
switched loop MIM). It worked cases in its own ngspice decks with the extracted core and bank.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R22
     - The on/off ratio at slow has 0.2 to 0.5 dB of margin. Loop current stays above 1 mA for
       0.66 to 0.78 ns after the data edge, and each 0.1 ns of it costs about 0.6 dB.
     - moderate
     - The nand's data input was narrowed, the gate line and the driver's PMOS bias are released
       harder, the loop gets a damping gate across its terminals, and the tank is shorted while
       key is low.
     - on_off at every corner
     - Met with little margin: 30.38 dB at slow, 31.76 dB at tt and 32.68 dB at fast in the CI
       run of commit ffdfbb8. The tank short lowered the figure, and the figure moves by about
       0.4 dB with the carrier's phase at the data edges (Design failures).
   * - R23
     - The bank's step from code 15 to 16 at slow is 0.415 to 0.424 %, over the 0.4 % limit.
     - moderate
     - Wider plates on bank bits 0 to 2 and bit 5 (Design failures, carry steps).
     - step_max and step_max_mismatch at slow
     - Met. The largest step at slow is 0.348 %, and 0.351 % over five samples, in the CI run of
       commit ffdfbb8.
   * - R24
     - About 1 mm of off channel does not keep the disabled current under 5 uA. One 60 um
       pfet_01v8 at 0.15 um leaks 1.51 uA at fast.
     - minor
     - The driver's PMOS devices and their diode are 0.18 um long.
     - idle_current at fast
     - Met, 1.37 uA (4.37 uA before).
   * - R25
     - Figures quoted for the schematic hold only with the extracted core and bank, because the
       drawn blocks carry their wiring in place of the estimates.
     - minor
     - Every figure names the netlists it comes from, and the extraction is rebuilt before each
       run.
     - this document and the README
     - Done.

Review of the landed specification and of revision 3
----------------------------------------------------

One fresh reviewer read the landed netlists, layouts, benches and logic, and worked its cases in
short decks of its own on the extracted core and bank; a second read revision 3 of the plan, in
which the driver gets a key of its own. Their findings that belong to the quiet search, the gate
resistance, the oxide stress and the keying margin follow. R35 and R36 (the FSK tones and the warm
start) belong to the modes that come later and stand in signoff/pending under fsk_mode.

Figures marked CI come from the CI run of 2026-12-24 on commit 03d8944, whose circuits are those
of commit 835fa6c and whose tuning and calibration records start each code at its oscillating
common mode (CI time); the others come from single-bench runs of the same day on the same design
(``signoff sim`` at one corner and the codes given), from ``make crossings CROSSING_BENCHES=tuning``
on commit 03d8944, or from scratch decks of the trim bench's runs (Design failures).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R26
     - tx_data is data or not done, so the driver is keyed through the whole 49 us search, and
       about 10 mA rms flows in the loop at trial codes some 40 MHz below the band.
     - serious
     - The driver has a key of its own, drive, which pesca_cal drives from tx_drive (data and
       done). While it is low the loop is clamped to vdd, and the oscillator's key, the tank
       short and the core's gate holds stay on tx_data.
     - search_quiet, carrier_on_transistors and loop_current (trim), rise_done (keying), the
       logic bench, the reset test and the cosim bench
     - Met. The loop current of every trial code is 55.3 to 56.1 dB below the keyed level at
       the three corners (trim, CI), and the keying bench reads 0.014 mA rms in the loop
       between enable and done at slow and code 63.
   * - R27
     - The pairs' gate resistance, about 16 ohm per device with one contact per island, is in no
       simulation; 20 ohm moves the top of the band below its limit at ff, 1.62 V, 70 C with high
       passives.
     - serious
     - Every island is contacted at both ends and the gates are strapped on metal2, so each pair
       device has 8.3 to 9.1 ohm (Gate resistance), which tools/join_fingers.tcl puts in series
       with each joined pair gate. The band is re-centred with a 4.8 um fixed MIM in place of
       6 um.
     - tuning_top and tuning_bottom at every corner (CI) and at every crossing
     - Met. At the crossings the top is at least 2.5442 GHz (ff_hot_high_passives, limit
       2.5235) and the bottom at most 2.3661 GHz (ss_cold_low_passives, limit 2.3765).
   * - R28
     - An off bank switch sees 2.38 V across its oxide at fast and 2.50 V at ff, 1.98 V, 0 C
       with high passives.
     - moderate
     - The middle nodes of every off bit of the bank and the driver sit at vmid, 0.7 vdd from
       about 3 kohm, switched off with en. They are back within 2.4 mV of vmid when the first
       window opens (wake_offset at slow).
     - oxide (tuning, fast), wake_offset, and the crossings
     - Met. An on switch's gate is now driven from vhigh, a few tens of mV under vdd while
       enabled, because the carrier's ripple takes its channel below vss (Design failures, oxide of
       the on switches). oxide reads 1.9471 V at fast (CI) and at most 1.9565 V at the crossings.
   * - R29
     - on_off has 0.4 dB of margin at slow and code 63; loop current rings down through a series
       circuit of about 25 ohm.
     - moderate
     - Each terminal is clamped to vdd through a 96 um PMOS, about 21 ohm, near half the loop's
       characteristic impedance, with a 48 um PMOS and an 8 um NMOS across the terminals; the
       driver's key has its own gate line.
     - on_off at every corner (CI, code 63) and at the calibrated code at slow
     - Met the 33 dB aim at slow: 33.01 dB at code 63 and 33.87 dB at code 18, the code that the
       quiet search finds at slow (single-bench keying runs).
   * - R30
     - The driver's switched loop MIMs float while their switch is off; sw2p reaches -0.36 V at
       fast.
     - minor
     - Each middle node is biased from vmid through 25 kohm by an inverter whose PMOS has its own
       well on vmid.
     - wake_offset, and the driver's switch oxides in the tuning bench
     - Met.
   * - R31
     - The keying bench's 8 fC kick at the pin edge is absorbed by the hold switches and the tank
       short.
     - minor
     - The kick is applied 1.6 ns after the enable and data edges, once the holds have let go.
     - rise_enable and rise_data
     - Done.
   * - R32
     - The core's tank wiring is uneven: outp carries 92.9 fF to vdd against 81.4 fF on outn.
     - minor
     - The tank tracks change places at the centre of each row.
     - the core's extraction (Gate resistance, Wiring of the two tank halves)
     - Met: 77.9 and 77.1 fF.
   * - R33
     - No bench shows the start-up or the loop stability of the prescaler's self-biased input
       stages.
     - moderate
     - benches/prescaler_bias.sp starts every stage from both rails, and
       benches/prescaler_loop.sp breaks each stage's loop at its gate.
     - prescaler_startup and prescaler_phase_margin
     - Met: at most 0.033 mV of spread 30 ns after enable, and at least 68.3 degrees of phase
       margin (single-bench runs at the three corners).
   * - R34
     - A quiet driver loads the tank less than a driving one, 1.3 % of carrier at fast to 1.6 % at
       slow, so a quiet search finds a code off the carrier used in transmission.
     - serious
     - nfet_01v8_lvt gate capacitors (4.55 x 1 um per side) and a 3.05 um MIM per side are
       switched onto the tank while the driver is quiet. The gate capacitors take out about the
       same share at every corner and the MIM more at slow; their sizes are the fit of both
       (Design failures). The loop's fixed MIM went from 23.5 to 22.9 um to keep the loop on the
       carrier at the codes that calibration now finds.
     - search_offset and carrier_on_transistors (trim)
     - Replaced: the compensation held at the three corners but not at the crossings (R39), and
       the driver's buffer took its place.
   * - R37
     - CI is at its limits, 146 to 162 CPU minutes and 28 to 32 min.
     - serious
     - The trim bench runs each trial code once, quiet, from a kicked operating point, and only
       the found code again driving. The tuning and calibration benches start every code with
       its tank held at its oscillating common mode, from codes 0 and 63 primed for 10 ns, and
       read it in 18 ns records in place of 30 ns. The sharing of one record between the tuning
       and the calibration benches is not built: signoff gives each bench's figures under its own
       name, benches share no results, and both names are locked rows.
     - the CPU minutes of every clean-clone run (CI time)
     - Met: 22 min 26 s of wall time and 121 CPU minutes on 8 cores (CI of 03d8944). The
       shared record is not built, because which bench a locked row names is the lock's choice,
       and the CI meets its time without it.
   * - R38
     - With the loop quiet until done, rise_enable read on the loop would read the whole search.
     - serious
     - rise_enable is read on the tank's envelope, rise_done on the loop from the drive edge at
       done, and the keying bench drives done from a kit buffer 60 ns after en.
     - rise_enable and rise_done (keying)
     - Met: rise_done 8.8 ns at slow and code 63, 8.0 ns at code 18 (single-bench keying runs).

Review of the quiet search and of revision 4
--------------------------------------------

The quiet search, the gate resistance, the oxide bias and the keying margin landed with every locked
row met at the three corners. One fresh reviewer read the landed netlists, benches, logic and
configurations and ran short decks on the extracted core and bank, including two of the crossings
(R39 to R43), and one fresh reviewer read revision 4 of the architecture by hand calculation
(R44 to R48). R42 and R46 belong to the FSK mode, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R39
     - The quiet search's switched compensation fits a passive capacitance to an offset that
       follows the device corner. At ff, 1.98 V, 0 C with high passives the trim bench read
       search_offset 0.2286 %, and at ss, 1.62 V, 0 C with low passives 0.1222 %.
     - serious
     - A buffer between the tank and the driver's coupled gates runs from enable on, so the tank
       sees the same load whether the driver is keyed or quiet, and the varactors and the switched
       MIM are gone. A 2 kohm resistor feeds the driver's gate line from the mirror's diode, because
       the driver's tail ripple reached the oscillator's tail through it (Design failures, quiet
       search offset through the mirror's diode).
     - search_offset at the three corners, search_offset_mismatch at slow, the trim bench at the
       five crossings
     - Met: search_offset 0.0087, 0.0116 and 0.0038 % at tt, slow and fast, at most 0.0115 % over three samples at slow (CI), and at most 0.0197 % at the five crossings (Crossings).
   * - R40
     - The model was fitted from records with the driver driving, while the search runs quiet.
     - moderate
     - The model's search reads the quiet carrier, f (1 + q0 + q1 code), and its error is read at
       the driving carrier. The calibration bench fits q0 and q1 from quiet records of codes 16 and
       32 at each corner and mismatch sample (Real-number model).
     - carrier_error and carrier_error_mismatch
     - Met: carrier_error 0.0213, 0.0638 and 0.0321 %, and at most 0.1164 % over five samples at each corner (CI). The fitted quiet offset is about -0.01 % at tt.
   * - R41
     - The keying bench held code 63 from enable, while the logic holds code 0 until START. At
       slow and code 0 the off middle nodes of bit 5 fell to -0.69 V after enable, and the tank
       reached 90 % at 24.3 ns.
     - moderate
     - vmid is held at vdd while disabled (its divider is switched at its foot), so the enable step
       brings the off middle nodes down to about vmid rather than below vss. The keying and wake
       benches drive the code as the logic does.
     - rise_enable, wake_offset and the new wake_junction row
     - Met: rise_enable 3.64, 6.35 and 3.08 ns at code 0, wake_offset at most 0.26 mV, and the lowest off middle node 0.72 V at slow (CI).
   * - R42
     - FSK with a deviation of 3 codes leaves the band at slow.
     - serious
     - A deviation of at most 2 codes and a band row for both tones.
     - the FSK band row
     - Open: the FSK mode is not built (signoff/pending, fsk_mode).
   * - R43
     - The planted bank fault stopped the calibration bench on an unsettled envelope, which signoff
       counts as no catch.
     - minor
     - The bench prints every figure before it judges the keyed run, and the keyed envelope's
       spread is the project row keyed_settle. A second bank fault, bit 5's switch row driven from
       bit 4's driver, is planted beside it.
     - the faults bank_bit4_inverter and bank_bit5_row
     - Met: both bank faults are caught. bank_bit4_inverter moves carrier_error at tt to 1.35 % (0.32 % at slow, single-bench runs on a patched copy of 3a799a9), and the CI run's fault check caught both, with bank_bit5_row also failing carrier_error.
   * - R44
     - A reset code of 63 would break rise_enable, because the current-limited oscillator settles
       9 to 14 % lower at code 63 than at code 32.
     - serious
     - The reset code stays 0. rise_enable is read against the level of the code held from reset,
       before START at its earliest phase, and wake_offset is read when the first window opens, for
       a cold wake-up and for a warm code (18) with most bits clear.
     - rise_enable and wake_offset
     - Met: the reset code is 0, and the keying bench reads rise_enable against code 0's level before START (CI).
   * - R45
     - A buffer lighter than the driving driver moves the band up by 1.2 to 1.8 % and breaks
       tuning_bottom at fast and at ss, 1.62 V, 0 C with low passives.
     - serious
     - 11.5 x 1 um of nfet_01v8 gate capacitance per side on the tank, sized at the crossings so
       that the top at ff, 1.62 V, 70 C with high passives and the bottom at ss, 1.62 V, 0 C with
       low passives keep about the same margin.
     - tuning_top and tuning_bottom at the three corners and at the five crossings
     - Met: the band is 2.5966 to 2.2716 GHz at tt, 2.5800 to 2.1747 at slow and 2.5839 to 2.3327 at fast (CI), and the crossings keep 0.67 % at the bottom and 0.60 % at the top (Crossings).
   * - R46
     - An FSK bench at the calibrated code toggles too few units to fail.
     - moderate
     - Step the FSK bench across the top carry at slow and fast.
     - the FSK settling and dip rows
     - Open: the FSK mode is not built.
   * - R47
     - A buffer that swings with the supply drives the driver's gates rail to rail at fast.
     - moderate
     - The buffer's swing is its 2.4 mA tail from the mirror into 300 ohm poly loads, 0.31 to
       0.33 V a side at every corner. The driver's oxide was traced device by device at fast and at
       ff, 1.98 V, 0 C with high passives.
     - the driver's oxide figure of the tuning bench
     - Met: the driver's branches see at most 1.35 V at fast and 1.49 V at the crossing, and the driver's largest oxide is 1.9962 V on an on loop switch before vhigh (traced in scratch decks) and after it 1.947 V at fast (tuning, CI) and 1.9515 V at the crossing (Crossings), against today's 2.008 V.
   * - R48
     - The new records would take CI from about 116 to 200 CPU minutes.
     - moderate
     - The trim bench's mismatch samples stop the driving record at the carrier window, the
       calibration bench adds two 18 ns quiet records, and the keying bench keeps its 1.6 us.
     - the CPU minutes of the clean-clone run (CI time)
     - Met: 25 min 54 s of wall time and 154 CPU minutes on 8 cores for the run of 3a799a9 (CI time).
