PESCA datasheet
===============

PESCA is a duty-cycled 2.45 GHz on-off-keyed beacon transmitter for a SKY130 microcontroller. A
complementary cross-coupled LC oscillator drives an on-chip loop antenna through a buffered
complementary differential driver. Data keys the oscillator and the driver by switching their NMOS tails through
1:5 current mirrors from a 0.4 mA reference, and the driver stays quiet until the carrier is
calibrated. The carrier is tuned by a 6-bit binary
MIM bank, and at every wake-up the calibration logic counts the prescaler's output against the
32 MHz reference clock and searches the bank code, so the carrier is set on chip before the first
bit is sent. While disabled the transmitter draws only leakage from its supply.

The IP consists of the transistor-level transmitter pesca_tx, of which the oscillator core and the
capacitor bank are drawn so far, and the calibration logic pesca_cal, a SystemVerilog module for
the microcontroller's digital flow.

Block diagram
-------------

::

    iref   en   data  drive             clk 32 MHz   win[1:0]   target[11:0]
      |     |     |     |                  |           |           |
      |     |     |     |  tx_drive  +-----v-----------v-----------v-----+
      |     |     |     +<-----------+ pesca_cal (rtl)                    |<---- div
      |     |     |        tx_data   | window, edge counter, SAR          |       |
      |     |     +<-----------------+                                    |       |
    +-v-----v-----v-----v---+        +---------------+--------------------+       |
    | pesca_keying          |                        | code[5:0]                  |
    | 1:5 mirror, hold, damp|               +--------v--------+          +-------+--------+
    +--+---------+---+---+--+               | pesca_cap_bank  |          | pesca_prescaler|
       |tail_osc |   |   |damp              | 6-bit MIM bank  |          | TSPC /16       |
    +--v---------+-+ |   |                  +----+-------+----+          +---+--------+---+
    | pesca_osc_core |   |                       |       |                   |        |
    +--+---------+---+   |       outp ===========+=======|===================+        |
       |         |       |       outn ====================+============================+
       |  2 x 2.6 nH coils (lumped)
    +--v---------v-------v--+
    | pesca_driver          +---- loopp ---- loop 5.6 nH, 5 ohm ---- loopn
    +-----------------------+

The two 2.6 nH coils of the tank and the loop antenna are lumped outside the drawn core in every
simulation.

Pins
----

The digital pins of pesca_tx swing between vss and vdd. Every testbench drives them from
sky130_fd_sc_hd cells supplied at vdd and loads div with one flip-flop clock pin.

.. list-table:: pesca_tx
   :header-rows: 1
   :widths: 12 10 22 56

   * - Pin
     - Direction
     - Domain
     - Function
   * - iref
     - input
     - analog
     - Reference current, 0.4 mA into the pin from a PMOS source on vdd. It sets both tails
       through the 1:5 mirror. The branch is open while en is low.
   * - en
     - input
     - asynchronous
     - Enable. While en is low the tank and the loop are held at vdd and the prescaler is
       static, so no path from vdd conducts. Connect it to en of pesca_cal.
   * - data
     - input
     - asynchronous
     - Oscillator key. The oscillator runs while en and data are both high. Connect it to
       tx_data of pesca_cal, which is high through the search.
   * - drive
     - input
     - asynchronous
     - Driver key. The driver drives the loop while en and drive are both high, and the loop is
       clamped near vdd otherwise. Connect it to tx_drive of pesca_cal, which is low through the
       search, so the loop never radiates a trial code.
   * - b0 .. b5
     - input
     - clk (from code[5:0])
     - Bank code, b0 the least significant bit. A higher code adds capacitance and lowers the
       carrier. Bits 2 to 5 also switch part of the loop's resonating MIM.
   * - div
     - output
     - div, carrier / 16
     - Prescaler output, full swing on vdd, about 135 to 162 MHz over the band. Static while en
       is low.
   * - vdd
     - supply
     -
     - Transmitter supply, 1.62 to 1.98 V.
   * - vss
     - supply
     -
     - Ground.

.. list-table:: pesca_cal
   :header-rows: 1
   :widths: 12 10 22 56

   * - Pin
     - Direction
     - Domain
     - Function
   * - clk
     - input
     - clk
     - Reference clock, 32 MHz. The window and the search run on it.
   * - rst_n
     - input
     - asynchronous
     - Reset, active low. It acts together with en and is released through a synchroniser in
       each clock domain.
   * - en
     - input
     - asynchronous
     - Enable, the same net as en of pesca_tx. Low resets the logic, and its rising edge starts
       a search.
   * - data
     - input
     - asynchronous
     - Data to send, passed to tx_data and tx_drive once the search is done.
   * - div
     - input
     - div
     - Prescaler output of pesca_tx. Its rising edges are counted while the window is open.
   * - win[1:0]
     - input
     - static
     - Window length: 0 selects 256 reference cycles, 1 selects 128, 2 selects 32 and 3 selects
       8. It must not change during a search.
   * - target[11:0]
     - input
     - static
     - Expected count of div edges in one window at the wanted carrier. It must not change during
       a search.
   * - tx_data
     - output
     - combinational
     - Oscillator key to pesca_tx data, data or not done. It is high until done, so the carrier
       runs during the whole search.
   * - tx_drive
     - output
     - combinational
     - Driver key to pesca_tx drive, data and done. It is low until done, so the loop is quiet
       during the whole search.
   * - code[5:0]
     - output
     - clk
     - Bank code to b0 .. b5 of pesca_tx. It is held from done until en falls and is 0 while
       the logic is reset.
   * - busy
     - output
     - clk
     - High while a search runs.
   * - done
     - output
     - clk
     - High from the end of the search until en falls.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Reference current into iref
     -
     - 0.4
     -
     - mA
   * - Reference clock clk
     -
     - 32
     -
     - MHz

Only the reference current and the reference clock at their typical values have been simulated.
The loop antenna is simulated as 5.6 nH in series with 5 ohm, and each tank coil as 2.6 nH with a
Q of 4.7 at 2.5 GHz.

The characteristics below are given at the specification's three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - MIM and poly
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.62 V
     - 0 C
     - high
   * - fast
     - ff
     - 1.98 V
     - 70 C
     - low

Electrical characteristics
--------------------------

Every figure below comes from the CI run of 2026-12-25 on commit 3a799a9 (``bash .ci/run`` in a
clean clone), as ``signoff run`` printed them and its run folders hold them. Its spec check ended
OPEN with every failure listed in signoff/pending. Every transistor figure is from the whole
transmitter in ngspice with the oscillator core and the capacitor bank extracted from their
layouts, the parallel fingers of each transistor joined and the computed gate resistance of the
core's pairs in series with their gates, and the keying circuit, the driver with its buffer and the
prescaler as schematics, written "extracted core and bank" below. The calibration figures come from the
real-number model, whose parameters the calibration bench fits at each corner and mismatch sample
from runs of the extracted core and bank, around the RTL of pesca_cal. A corner left empty is one
at which the specification does not set the row. Limits are the specification's unless the row is
marked as the project's own or as a stretch row, which is printed and gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 20 22 8 8 8 12 14 8

   * - Figure
     - Condition
     - tt
     - slow
     - fast
     - Limit
     - Source
     - Run
   * - Highest carrier (GHz), tuning_top
     - code 0
     - 2.5966
     - 2.5800
     - 2.5839
     - at least 2.5235
     - extracted core and bank
     - CI 3a799a9
   * - Lowest carrier (GHz), tuning_bottom
     - code 63
     - 2.2716
     - 2.1747
     - 2.3327
     - at most 2.3765
     - extracted core and bank
     - CI 3a799a9
   * - Largest step between adjacent codes (%), step_max
     - adjacent pairs among codes 0 to 4, 7 and 8, 15 and 16, 31 and 32
     - 0.254
     - 0.345
     - 0.197
     - at most 0.4
     - extracted core and bank
     - CI 3a799a9
   * - Smallest step between adjacent codes (%), step_min
     - as step_max, signed along the code
     - 0.192
     - 0.287
     - 0.123
     - at least 0
     - extracted core and bank
     - CI 3a799a9
   * - Largest step with mismatch (%), step_max_mismatch
     - worst of 5 mismatch samples
     - 0.258
     - 0.354
     - 0.199
     - at most 0.4
     - extracted core and bank
     - CI 3a799a9
   * - Smallest step with mismatch (%), step_min_mismatch
     - worst of 5 mismatch samples
     - 0.193
     - 0.285
     - 0.123
     - at least 0
     - extracted core and bank
     - CI 3a799a9
   * - Prescaler division, divide_min and divide_max
     - codes 0 and 63
     - 16
     - 16
     - 16
     - exactly 16
     - extracted core and bank
     - CI 3a799a9
   * - Carrier error after calibration (%), carrier_error
     - 2.45 GHz, target 1225, 256-cycle window
     - 0.0213
     - 0.0638
     - 0.0321
     - at most 0.5
     - model fitted to the extracted core and bank
     - CI 3a799a9
   * - Carrier error after calibration with mismatch (%), carrier_error_mismatch
     - worst of 5 mismatch samples, each fitted on its own
     - 0.1164
     - 0.1049
     - 0.0402
     - at most 0.5
     - model fitted to the extracted core and bank
     - CI 3a799a9
   * - Calibration time (us), calibration_time
     - from the rise of en to done, 256-cycle window
     - 49.243
     - 49.243
     - 49.243
     - at most 60
     - model and pesca_cal RTL
     - CI 3a799a9
   * - Model against transistors (%), model_agreement
     - frequency at codes 21 and 42, which the fit does not use
     - 0.0785
     - 0.0437
     - 0.0134
     - at most 0.5
     - model and extracted core and bank
     - CI 3a799a9
   * - Failed checks of the logic bench, logic_bench
     - every case of the bench around the model
     - 0
     - 0
     - 0
     - 0
     - model and pesca_cal RTL
     - CI 3a799a9
   * - Checks of the logic bench, logic_bench_checks
     - as logic_bench
     - 125
     - 125
     - 125
     - at least 7
     - model and pesca_cal RTL
     - CI 3a799a9
   * - Keyed envelope's spread before data falls (%), keyed_settle
     - calibration bench, code 32
     - 1.062
     - 1.934
     - 0.039
     - at most 3 (project)
     - extracted core and bank
     - CI 3a799a9
   * - Carrier error at the code found on transistors (%), carrier_on_transistors
     - 2.45 GHz, code searched with the driver quiet, carrier read with it driving
     - 0.0337
     - 0.0507
     - 0.0536
     - at most 0.5
     - extracted core and bank
     - CI 3a799a9
   * - Quiet against driving carrier at the found code (%), search_offset
     - as carrier_on_transistors
     - 0.0087
     - 0.0116
     - 0.0038
     - at most 0.1 (project)
     - extracted core and bank
     - CI 3a799a9
   * - Quiet against driving carrier with mismatch (%), search_offset_mismatch
     - worst of 3 mismatch samples
     -
     - 0.0115
     -
     - at most 0.1 (project)
     - extracted core and bank
     - CI 3a799a9
   * - Loop current during the search below the keyed level (dB), search_quiet
     - largest trial code against the found code driving
     - 57.65
     - 55.75
     - 57.28
     - at least 40 (project)
     - extracted core and bank
     - CI 3a799a9
   * - Search decisions right, closed_loop
     - two steps of pesca_cal through d_cosim, 8-cycle window
     - 2
     -
     -
     - at least 2
     - extracted core and bank, pesca_cal RTL
     - CI 3a799a9
   * - Loop current (mA rms), loop_current
     - at the code found on transistors
     -
     - 10.28
     -
     - at least 4
     - extracted core and bank
     - CI 3a799a9
   * - Rise after enable (ns), rise_enable
     - code 0 until START, tank envelope to 90 % of code 0's level from a 10 mV differential imbalance
     - 3.64
     - 6.35
     - 3.08
     - at most 40
     - extracted core and bank
     - CI 3a799a9
   * - Loop rise at done (ns), rise_done
     - code 63, loop envelope to 90 % from the drive edge at done
     - 8.97
     - 12.20
     - 6.16
     - at most 40 (project)
     - extracted core and bank
     - CI 3a799a9
   * - Rise after data (ns), rise_data
     - code 63, loop envelope to 90 %
     - 7.97
     - 11.15
     - 6.17
     - at most 40
     - extracted core and bank
     - CI 3a799a9
   * - Fall after data (ns), fall_data
     - code 63, envelope down 20 dB
     - 0.54
     - 0.76
     - 0.50
     - at most 40
     - extracted core and bank
     - CI 3a799a9
   * - Fall after enable (ns), fall_enable
     - as fall_data
     - 0.70
     - 1.00
     - 0.59
     - at most 40
     - extracted core and bank
     - CI 3a799a9
   * - Loop current on/off ratio (dB), on_off
     - code 63, 2 Mb/s, whole bits with their ring-down
     - 36.44
     - 34.30
     - 38.54
     - at least 30
     - extracted core and bank
     - CI 3a799a9
   * - Active power (mW), active_power
     - code 63, keyed on, from vdd with the iref source
     - 14.79
     -
     -
     - at most 35
     - extracted core and bank
     - CI 3a799a9
   * - Disabled supply current (uA), idle_current
     - en low, code 0, from vdd with the iref source
     -
     -
     - 1.73
     - at most 5
     - extracted core and bank
     - CI 3a799a9
   * - Largest gate-oxide voltage (V), oxide
     - codes 0 and 63, driver keyed, bank, core and driver
     - 1.779
     - 1.630
     - 1.947
     - at most 1.98 (project)
     - extracted core and bank
     - CI 3a799a9
   * - Largest gate-oxide voltage during the search (V), search_oxide
     - quiet driver, its buffer and its clamps
     - 1.762
     - 1.587
     - 1.936
     - at most 1.98 (project)
     - extracted core and bank
     - CI 3a799a9
   * - Off middle nodes against vmid at the first window (mV), wake_offset
     - 125 ns after enable, cold and warm wake-up
     - 0.25
     - 0.26
     - 0.04
     - at most 10 (project)
     - extracted core and bank
     - CI 3a799a9
   * - vmid's drift between the last two 50 ns spans of the wake records (mV), wake_settled
     - cold and warm wake-up
     - 0.001
     - 0.000
     - 0.000
     - at most 1 (project)
     - extracted core and bank
     - CI 3a799a9
   * - Lowest off middle node of the bank from enable to the first window (V), wake_junction
     - cold and warm wake-up
     - 0.854
     - 0.719
     - 0.987
     - at least 0 (project)
     - extracted core and bank
     - CI 3a799a9
   * - Bias settled from either rail (mV), bias_startup
     - code 32, 30 ns after enable
     - 1.23
     - 14.09
     - 0.29
     - at most 10 (project), missed at slow
     - extracted core and bank
     - CI 3a799a9
   * - Buffer's common-mode loop gain, peak (dB), buffer_loop_gain
     - loop broken at both gates
     - -17.5
     - -7.7
     - -19.1
     - at most 0 (project)
     - extracted core and bank
     - CI 3a799a9
   * - Tail headroom, Vds less Vdsat (mV), tail_headroom
     - code 32, oscillating
     - 400
     - 270
     - 611
     - at least 50 (project)
     - extracted core and bank
     - CI 3a799a9
   * - Oscillator tail current (mA), osc_tail
     - code 32, oscillating
     - 1.90
     - 1.66
     - 2.12
     - 1.6 to 2.4 (project)
     - extracted core and bank
     - CI 3a799a9
   * - Prescaler input stages settled from either rail (mV), prescaler_startup
     - 30 ns after enable
     - 0.0035
     - 0.0334
     - 0.0005
     - at most 10 (project)
     - schematic prescaler
     - CI 3a799a9
   * - Prescaler input stages' phase margin (degrees), prescaler_phase_margin
     - worst of five loops, each broken at its gate
     - 68.8
     - 68.3
     - 78.3
     - at least 45 (project)
     - schematic prescaler
     - CI 3a799a9
   * - Phase noise (dBc/Hz), phase_noise
     - 1 MHz offset, code 32, estimate from .noise
     - -114.7
     - -114.2
     - -114.2
     - at most -100 (stretch)
     - extracted core and bank
     - CI 3a799a9
   * - Carrier drift (%), drift
     - 0 to 70 C, code 32
     - 0.89
     - 0.24
     - 1.37
     - at most 0.3 (stretch)
     - extracted core and bank
     - CI 3a799a9
   * - Area (um2), core_area and bank_area
     - oscillator core, capacitor bank
     - 10462, 12635
     -
     -
     - none
     - drawn layout
     - CI 3a799a9

Every row is met except bias_startup at slow and the drift stretch row. From the low rail the
core's own bias starves its pair and the oscillator starts late, and the output common mode of the
driver's buffer follows the tank's as it settles, so at slow the runs from the two rails are still
14 mV apart 30 ns after enable and meet within 1 mV after about 40 ns (Design failures). A real
wake-up starts every bias node from the high rail, where it sits while disabled. The calibration at
every wake-up removes the drift. The crossings of process, supply, temperature and passives beyond
these corners are given in Crossings.

Calibration logic
~~~~~~~~~~~~~~~~~

pesca_cal was taken through the stock OpenROAD flow on sky130_fd_sc_hd in the same CI run (the
flow bench) and timed with parasitics from its routed wires, each Liberty corner alone with a 5 %
derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Run
   * - Routing violations, route_violations
     - 0
     - 0
     - CI 3a799a9
   * - Setup and hold slack at the slow Liberty corner (ns)
     - 2.172, 0.302
     - at least 0
     - CI 3a799a9
   * - Setup and hold slack at the fast Liberty corner (ns)
     - 4.431, 0.085
     - at least 0
     - CI 3a799a9
   * - Flip-flops
     - 78
     -
     - CI 3a799a9
   * - Unknown output bits after reset, reset_unknowns, with 10 bits checked
     - 0
     - 0
     - CI 3a799a9

The reference clock is constrained at 32 MHz and div at 5.5 ns, the period of a 2.9 GHz carrier
divided by 16. Calibration logic flow gives the constraints.

Calibration
-----------

Wake-up
~~~~~~~

win and target are set before en rises and must hold until done. A wake-up runs as follows.

#. en rises. The oscillator starts, and because tx_data is high and tx_drive low until done, the
   carrier runs during the whole search while the loop stays clamped. The driver's buffer runs
   from en on and loads the tank alike whether the driver is keyed or quiet, so the search sees
   the carrier that the keyed transmitter will send. The prescaler starts with the oscillator.
#. pesca_cal leaves reset through its synchroniser and raises busy. Both stored counts are
   cleared and the search starts at code 32.
#. Each of the six steps tests one bit, from bit 5 down to bit 0. It waits two reference cycles for
   the bank to settle, opens the window, counts div edges, waits three cycles for the count to
   come back to the clk domain and decides in the fourth. The bit is kept when the count exceeds
   target, which means that the carrier is still too high. A count is read only when the
   window's gate was seen to come back through the div domain; otherwise it reads 0 and the bit
   is cleared, so a div that stops never leaves a stale count (Design review, R17).
#. After the last step the counts of the two codes on either side of target have both been
   measured, and the code whose count lies nearer target is kept. busy falls and done rises.
#. From then on tx_data and tx_drive follow data, and every data edge reaches the keying circuit
   through one gate. The loop starts at the first high data after done. code holds until en
   falls.

When en falls the transmitter stops and pesca_cal is reset at once: busy and done fall, code
returns to 0, and the counter and the synchronisers of the div domain are cleared. The next
rising edge of en starts a new search from its beginning, also when en fell during a search.

Target
~~~~~~

The target is the number of div edges in one window at the wanted carrier::

    target = f_carrier / 16 x window cycles / 32 MHz

For a 2.45 GHz carrier and the 256-cycle window the target is 2.45 GHz / 16 x 256 / 32 MHz = 1225.
A target that is not a whole number is rounded, which adds up to half a count of carrier error. A
target beyond the top of the band gives code 0, and one beyond its bottom gives code 63.

Window
~~~~~~

Each step takes 2 + window + 4 reference cycles, and a search takes six steps and four cycles to
start and finish. The window sets the calibration time against the count's resolution.

.. list-table::
   :header-rows: 1

   * - win[1:0]
     - Window (cycles)
     - Step (cycles)
     - Calibration time (us)
     - Target at 2.45 GHz
     - One count at 2.45 GHz (%)
   * - 0
     - 256
     - 262
     - 49.25
     - 1225
     - 0.082
   * - 1
     - 128
     - 134
     - 25.25
     - 612.5
     - 0.163
   * - 2
     - 32
     - 38
     - 7.25
     - 153.1
     - 0.65
   * - 3
     - 8
     - 14
     - 2.75
     - 38.3
     - 2.6

The table is computed from the cycle counts of the logic and a 32 MHz reference. The 256-cycle
window counts in steps finer than the bank's steps (0.181 to 0.254 % at tt) and is the
setting for a normal wake-up. The logic bench around the model measured 49.243 us from the rise of
en to done at every corner, and a carrier error of at most 0.1473 % at the nominal corners and
0.1865 % over the mismatch samples (Electrical characteristics). The bench also runs each of the
other window settings to done, and checks their time and that each ends on the code nearest its
target within one count; their carrier error grows with the coarser count and is not a row of the
specification. The 8-cycle window serves the closed-loop run of the logic on
the transistor transmitter (the closed_loop row).

Curves
------

Both curves come from the run folders of the CI run of 2026-12-25 on commit 3a799a9, the run of
the table above.

.. figure:: pesca_tuning.png

   Carrier frequency against bank code. The points are the twelve codes of the tuning bench at
   each corner, as its zero-crossing counter read them (f_cN_ghz of its post log). The line is the
   model, omega^2 = 1/(L C) - (R/L)^2 with C the capacitance at code 0 plus that of every set bit,
   from the parameters that the calibration bench fitted at tt in the same run (L = 5.2 nH,
   R = 17.38 ohm). The line passes through the tt points at codes 0 and 2^k, which the fit uses,
   lies within 0.08 % of the transistors at codes 21 and 42 (model_agreement) and 0.19 % above
   them at code 63 (2.2760 GHz against 2.2716 GHz).

.. figure:: pesca_keying.png

   Loop current of the keying bench at tt. The bench raises en at 20 ns and drives the code as the
   logic does: 0 until START at 82.5 ns, 32, and 63 when done rises at 160 ns from a kit buffer and
   raises drive. Data falls at 520 ns and rises again at 1020 ns, and en falls at 1520 ns. The
   dashed and dotted lines mark the edges of en, data and drive at half the supply. The loop stays
   quiet while the oscillator runs from en to done, and the lower panels show the loop's rise at
   done and its fall after the first data edge. That run printed a tank rise of 3.64 ns after
   enable, a loop rise of 8.97 ns at done and 7.97 ns after data, falls of 0.54 ns after data and
   0.70 ns after enable, and an on/off ratio of 36.44 dB.

Both curves are drawn by tools/plot_curves.py (``make plots``, with TUNING_TT, TUNING_SLOW,
TUNING_FAST, MODEL_TT and KEYING_TT naming the run folders and the parameter file).

Layout
------

.. figure:: pesca_osc_core.png

   Oscillator core, 10462 um2.

.. figure:: pesca_cap_bank.png

   Capacitor bank, 12635 um2.

The layout pictures are drawn by layout/plot.py (``make plots``) from the GDS that ``make layout``
builds.
