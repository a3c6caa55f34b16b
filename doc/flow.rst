Calibration logic flow
======================

The calibration logic (module pesca_cal in rtl/pesca_cal.sv) is synthesised by Yosys with its
slang front end and placed, clock-tree built, routed and finished by OpenROAD, all through the
stock OpenROAD-flow-scripts on platform sky130hd with the cells of sky130_fd_sc_hd. flow/flow.mk
calls the flow's own Makefile with flow/config.mk, always in an empty build/flow/, and the make
target ``flow`` builds build/flow/results/sky130hd/pesca_cal/base/6_final.odb. The flow's own
``make lvs`` fails as installed, so the flow stops at the finished database and its GDS.

The logic has two clock domains. The window timer, the search sequence and the neighbour counts
run on the 32 MHz reference (clk). The edge counter runs on the prescaler output (div). The gate
and its return cross through two-stage synchronisers, and each domain releases its reset through
its own two-stage synchroniser.

The logic keys the oscillator and the driver separately. The oscillator's key tx_data is data or
not done, so the carrier runs through the search and the prescaler counts. The driver's key
tx_drive is data and done, so the loop stays quiet until the search has ended. Both are
combinational from the data pin and the done register, and are timed as outputs against clk like
code, busy and done.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - clk
     - 31.25 ns, uncertainty 0.25 ns for setup and 0.1 ns for hold
   * - div
     - 5.5 ns (2.9 GHz divided by 16 is 5.52 ns), uncertainty 0.1 ns for setup and 0.05 ns for hold
   * - clk and div
     - asynchronous clock groups
   * - inputs and outputs
     - 6.25 ns against clk, inputs driven by sky130_fd_sc_hd__buf_2, outputs loaded with 10 fF
   * - derate
     - 0.95 early and 1.05 late, on cells and nets, data and clocks

No path between the two clocks is timed. The count of the div domain is read by the clk domain
only after the closed gate has come back through both synchronisers, so it is stable when read.

The flow is given both corners together (``CORNERS = slow fast``) and repairs hold at both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty of sky130_fd_sc_hd
   * - slow
     - ss_100C_1v60
   * - fast
     - ff_n40C_1v95

The kit has no view at the specification's slow corner (1.62 V, 0 C) or fast corner (1.98 V, 70 C).
The slow view is at a lower supply and a higher temperature than the slow corner. The fast view is
30 mV below the fast supply.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Variable
     - Value
     - Reason
   * - SYNTH_ARGS
     - -noabc
     - Yosys's generic synth step skips its own abc pass, which gave 447 cells of 4427 um2 against 467 cells of 4337 um2 without it
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 55 %, 0.6
     - a die of 95.4 um square, which routes clean in four passes
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold repaired with some margin over the difference between the flow's parasitics and the extracted ones
   * - NUM_CORES, OR_SEED
     - 2, 7
     - two cores, and the same layout from every run
   * - TMPDIR
     - /tmp
     - Yosys's abc hangs under a long TMPDIR

Bench
-----

The bench ``flow`` of signoff/pesca.toml runs benches/flow.tcl once, with no corner of its own
(its rows are at tt). It runs ``make flow`` and reads the flow's folders and Liberty files from the
flow itself (``make flow-settings``). The routing violations are those of the router's last report,
which must agree with the last count in its log, and a log with no count (a flow that stopped
before detailed routing) fails. flow/timing.tcl then loads 6_final.odb in OpenROAD once for each
corner, with that corner's Liberty alone, reads flow/pesca_cal.sdc, propagates the clocks, extracts
the parasitics with OpenRCX and the platform's rules, and prints the worst setup and hold slack,
recovery and removal included. The bench fails when the database, the report or the log is
missing, when a figure is missing or is not a number, when a signal net has no wire, when a
register is clocked by neither clock, and when a slack is so large that no path was timed.
tests/flow.test checks these cases on short texts in the tools' formats.

Results
-------

The figures below come from ``make flow`` from an empty build/flow/ and then
``signoff sim signoff/pesca.toml flow --corner tt``, run on 2026-12-24 on commit 5b757bc.
The flow took 2.4 min of wall time and 3.4 CPU minutes, most of it in global (31 s) and detailed
(61 s) routing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - route_violations
     - 0
     - at most 0
   * - setup_slack_slow_ns
     - 2.1722
     - at least 0
   * - hold_slack_slow_ns
     - 0.3024
     - at least 0
   * - setup_slack_fast_ns
     - 4.431
     - at least 0
   * - hold_slack_fast_ns
     - 0.0848
     - at least 0

The worst setup path at slow ends on count[10], the carry chain of the edge counter, with 2.17 ns
of slack in the 5.5 ns div period. The worst hold check at both corners is the removal of the
synchronised clk reset at the timer registers, 0.08 ns at fast, and the next are the second stages
of the clk domain's synchronisers (clk_reset_sync[1] and gate_return_last), at 0.11 and 0.14 ns.
Both keys leave more than 17 ns of setup slack at either corner.

.. list-table::
   :header-rows: 1

   * - Layout
     - Value
   * - die
     - 95.43 um by 95.43 um (9107 um2), core 8341 um2
   * - cells after synthesis
     - 496 (4801 um2), 78 of them flip-flops
   * - cells after routing
     - 535 logic cells (37 of them added by timing repair, 20 in the clock trees) and 105 tap cells
