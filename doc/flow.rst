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
     - a die of 91.7 um square, which routes clean in four passes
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

The figures below come from ``signoff sim signoff/pesca.toml flow --corner tt`` from an empty
build/flow/, run on 2026-12-24 on commit 324ef0d. The flow took 2.2 min of wall time and 3.0 CPU
minutes, most of it in global (24 s) and detailed (63 s) routing. A second run from an empty folder
gave the same databases and figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - route_violations
     - 0
     - at most 0
   * - setup_slack_slow_ns
     - 2.0695
     - at least 0
   * - hold_slack_slow_ns
     - 0.4656
     - at least 0
   * - setup_slack_fast_ns
     - 4.3903
     - at least 0
   * - hold_slack_fast_ns
     - 0.1085
     - at least 0

The worst setup path at slow ends on count[10], the carry chain of the edge counter, with 2.07 ns
of slack in the 5.5 ns div period. The worst hold paths at fast are the second stages of the
synchronisers of the clk domain (gate_return[1] and clk_reset_sync[1]), at 0.11 ns. The flow's own
final report, which times both corners in one session, read 2.0695 ns of setup and 0.1069 ns of
hold slack.

.. list-table::
   :header-rows: 1

   * - Layout
     - Value
   * - die
     - 91.715 um by 91.715 um (8412 um2), core 7767 um2
   * - cells after synthesis
     - 447 (4427 um2), 76 of them flip-flops
   * - cells after routing
     - 495 logic cells (39 of them added by timing repair, 20 in the clock trees) and 102 tap cells
