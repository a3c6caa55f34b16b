Real-number model
=================

The carrier error after the wake-up calibration is judged on a real-number model of the
transmitter, because the 49 us search is too long for a transistor run. The model
(model/pesca_tx_model.sv) has the pins that the calibration logic sees and runs in Icarus Verilog
(``iverilog -g2012``) with a time precision of 1 fs. Its parameters come from the transistor runs
of the calibration bench at the same corner and mismatch sample, which fits them and writes them
to a parameter file.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Meaning
   * - en
     - input
     - transmitter enable
   * - data
     - input
     - oscillator key, tx_data of pesca_cal
   * - drive
     - input
     - driver key, tx_drive of pesca_cal
   * - code[5:0]
     - input
     - bank code
   * - div
     - output, logic
     - prescaler output, carrier over 16
   * - carrier_hz
     - output, real
     - carrier at the present code, quiet or driving as the driver's key is
   * - envelope_v
     - output, real
     - differential tank amplitude
   * - loop_a
     - output, real
     - loop current rms

Equations
---------

The carrier is that of the lossy tank,

.. math::

   \omega^2 = \frac{1}{L\,C(\mathrm{code})} - \left(\frac{R}{L}\right)^2, \qquad
   C(\mathrm{code}) = C_0 + \sum_{k=0}^{5} b_k(\mathrm{code})\, C_k

where b_k is bit k of the code. This is the carrier that is sent, with the driver's key high. The
driver loads the tank differently while it is quiet, so the carrier that the search counts is
offset from it by a fraction that is linear in the code,

.. math::

   f_q(\mathrm{code}) = f(\mathrm{code}) \left(1 + q_0 + q_1\,\mathrm{code}\right)

and the model runs at f_q whenever the driver's key is low. A code change or an edge of the
driver's key moves the carrier at once, because the bank settles within nanoseconds and the logic
waits two reference cycles before it counts.

The oscillator's key is en and data together. At each rising edge of the key (time t_r) the envelope is zero
for the delay d and then grows from the imbalance v_0 to the settled amplitude A,

.. math::

   a(t) = \frac{A}{1 + (A/v_0 - 1)\, e^{-(t - t_r - d)/\tau_g}}

and at each falling edge (time t_f) it decays as a(t) = a(t_f) exp(-(t - t_f)/tau_d). The loop
current flows only while the driver's key, en and drive together, is high. It is then the settled
current of the code scaled by the envelope,

.. math::

   I(t) = \left(I_0 + \sum_{k=0}^{5} b_k(\mathrm{code})\, \Delta I_k\right) \frac{a(t)}{A}

and it is 0 while the driver's key is low. The loop rings up and down within a few nanoseconds of
the driver's key, far shorter than a reference cycle, so the model switches it at once.

div is a square wave at the carrier over 16. It starts low half a period after the envelope
crosses the div level while en is high, and it is held low while en is low or the envelope is
below that level. The crossing times are solved from the two envelope equations, not sampled.
Every div edge is placed at an absolute time computed from the carrier at that moment, and a code
change between two edges rescales the time left to the next edge, so the phase is kept and
rounding to 1 fs never accumulates. The real outputs are updated every 10 ps while the envelope
moves, and the envelope is held at A or 0 once it is within 1e-9 of it.

Parameters
----------

The parameter file is named by the plusarg ``+params=FILE`` and is read once at time zero. Each
line holds one ``name value`` pair in SI units, ``#`` starts a comment, and blank lines are
allowed. A missing, repeated or unknown name, a value that is not a plain decimal number (a unit
suffix such as ``5.2n`` is refused), and values that cannot describe the oscillator stop the
simulation with ``$fatal``, and vvp then exits with status 1. The latter are a tank that does not
oscillate at some code, a growth or decay time that is not positive, a negative delay, and an
amplitude that does not exceed both the imbalance and the div level, and a quiet offset that
leaves some code with no positive quiet carrier.

.. list-table::
   :header-rows: 1

   * - Name
     - Symbol
     - Meaning
   * - inductance_h
     - L
     - differential tank inductance, both coils in series
   * - resistance_ohm
     - R
     - series resistance of the tank
   * - capacitance_f
     - C_0
     - differential tank capacitance at code 0
   * - bit0_f to bit5_f
     - C_k
     - capacitance added by bit k
   * - imbalance_v
     - v_0
     - differential imbalance from which the envelope grows
   * - delay_s
     - d
     - delay from the key's rising edge to the start of growth
   * - growth_s
     - tau_g
     - growth time constant
   * - decay_s
     - tau_d
     - decay time constant
   * - amplitude_v
     - A
     - settled differential amplitude
   * - loop_a
     - I_0
     - settled loop current rms at code 0
   * - loop_bit0_a to loop_bit5_a
     - Delta I_k
     - loop current added by bit k, which may be negative
   * - div_level_v
     - V_div
     - envelope above which the prescaler runs
   * - quiet_offset
     - q_0
     - quiet carrier against the driving carrier at code 0, less one
   * - quiet_offset_slope
     - q_1
     - change of that offset per code

tests/cases/model_tt.params is written by tests/cases/make_model_params.tcl from the transistor
carriers at tt of codes 0 and 2^k, with the extracted core and bank, and from the coils' 5.2 nH
and 17.38 ohm. Its envelope, loop and quiet offset figures are round values, not a fit, and its
quiet offset is 0. tests/cases/model_round.params holds round values for the model's own tests,
with a quiet carrier 0.2 % above the driving one at code 0 and 0.001 % more per code.

Fit of the quiet offset
-----------------------

The calibration bench fits C_0 and C_k from the carriers of codes 0 and 2^k with the driver
driving, which also give the loop current. It then runs codes 16 and 32 once more with done held
low, so that the driver is quiet as it is through the search. Each record is 18 ns long and starts
at the tank's oscillating common mode, as the others do, and its carrier is read and checked over
the same window of 6 to 18 ns. The offset of each code is its quiet carrier over its driving
carrier, less one, and q_0 and q_1 are the line through the two. Both codes already have driving
records in the fit, so each offset is read between two transistor records of the same code and
never against the model's own error.

With the quiet search's switched compensation, before the driver's buffer, the offset was not one
line over the whole band:

.. list-table::
   :header-rows: 1

   * - Quiet against driving carrier (%)
     - code 0
     - code 16
     - code 32
     - code 63
   * - tt
     - 0.1155
     - 0.0688
     - 0.0367
     - 0.0077
   * - slow
     - 0.0337
     - 0.0147
     - 0.0101
     - 0.0147
   * - fast
     - 0.0904
     - 0.0439
     - 0.0045
     - -0.0367

Codes 16 and 32 come from the single-bench calibration runs of 2026-12-25 on commit ca00d6d, and
codes 0 and 63 from the bench's own records run again outside signoff on the same netlists with
signoff's ngspice settings, which repeat code 16 of those runs exactly. The trim bench then found codes
28, 18 and 35 at tt, slow and fast (CI run of 2026-12-24 on commit 03d8944), between 16 and 32 or
just above, so the line is drawn through codes 16 and 32, which bracket them. Away from those codes
it is off by up to about 0.035 % (code 63 at tt and fast), which moves only decisions far from the
target. A constant offset would not follow the slope between codes 16 and 32 at tt and fast. With
the driver's buffer the tank no longer sees the driver's state, and the offset is small and flat:
the CI run of 2026-12-25 on commit 3a799a9 read -0.0102 and -0.0085 % at codes 16 and 32 at tt,
-0.0117 and -0.0107 % at slow, and -0.0033 and -0.0042 % at fast, so q_1 comes out near 0 and the
same fit reduces to nearly a constant offset.

The two records add about 15 s to a single-bench run that takes about 110 s at tt (7 to 8 s each,
in the single-bench runs below), and they run in every mismatch sample too, because
carrier_error_mismatch needs the offset of its own sample.

The keyed run's envelope must be settled over the 8 ns before data falls, where the model's
amplitude is read. The bench prints the spread of that envelope against its peak as
keyed_settle_pct, judged by the project row keyed_settle (at most 3 %), and goes on to fit the
model and run the logic around it, so a carrier that does not settle fails that row with a value
rather than stopping the bench. Each figure is printed as soon as the bench has it.

Logic testbench
---------------

tb/pesca_cal_tb.sv runs pesca_cal around the model with a 32 MHz clock::

   iverilog -g2012 -o build/tb/pesca_cal_tb rtl/pesca_cal.sv model/pesca_tx_model.sv tb/pesca_cal_tb.sv
   vvp build/tb/pesca_cal_tb +params=FILE [+cases=nominal] [+trace]

``make logic-bench`` does the same on tests/cases/model_tt.params. The testbench first prints the
model's carrier at every code as ``model_f_cN_hz``, then runs its cases, and ends with the figures
below. Every failed check is printed on a line of its own as ``failed: NAME``, and ``+trace``
prints each decision. ``+cases=nominal`` runs the nominal case alone, which is all that a mismatch
sample needs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - bench_checks
     - checks made
   * - bench_failures
     - checks failed
   * - carrier_error_pct
     - distance of the model's driving carrier at the final code from 2.45 GHz, nominal case
   * - done_us
     - time from the rise of en to done, nominal case

A decision is right when the carrier read at it is the model's quiet carrier f_q at the tested
code, the count that the logic read lies within one of floor(f_q / 16 x T_window), and the tested
bit is kept exactly when that count exceeds the target. A final code is right when its count from
the quiet carrier lies within one count as near the target as the nearer of the two codes that
bracket it, because the quiet carrier is all that the logic can see. The carrier error is that of
the driving carrier at the final code. Every search must make six decisions and end with done after
6 (W + 6) + 4 reference cycles for a window of W cycles, give or take one cycle (49.25 us for
256 cycles). In every case tx_drive must stay low and the model's loop current 0 from the fall of
en before the search until done, each change judged 1 fs after it, and a failure is reported as
``failed: CASE_quiet``.

.. list-table::
   :header-rows: 1

   * - Case
     - Setting
     - Checked
   * - nominal
     - 256-cycle window, target 1225
     - every decision, the final code, done time
   * - band_top, band_bottom
     - targets 1400 and 1000, beyond the band
     - every decision, code 0 and code 63
   * - wake_again
     - en falls 20 us after it rose and rises again at 30 us
     - busy and done low while en is low, the new search's decisions, code and done time
   * - window128, window32, window8
     - win 1 to 3, targets 613, 153 and 38
     - every decision, the final code, done time
   * - keyed
     - data high through the search, then toggled every 500 ns
     - tx_data high through the search, tx_data and tx_drive equal to data after done, the
       loop current that of the code while data is high and 0 while it is low, and the carrier
       the driving one while data is high and the quiet one while it is low
   * - toggled
     - data toggled every 650.7 ns through the search
     - tx_data high through the search, the final code and done time
   * - dead_window
     - div held low through the third window
     - that decision reads 0, clears bit 3 and records 0 as the cleared count
   * - stopped_window
     - div held low from the middle of the fourth window
     - that decision reads 0 and clears bit 2, and done comes on time

Results
-------

Run on 2026-12-25 on commit ca00d6d with the commands above on tests/cases/model_tt.params, whose
quiet offset is 0:

.. list-table::
   :header-rows: 1

   * - Figure
     - All cases
     - +cases=nominal
   * - bench_checks
     - 125
     - 11
   * - bench_failures
     - 0
     - 0
   * - carrier_error_pct
     - 0.0238
     - 0.0238
   * - done_us
     - 49.243
     - 49.243

The nominal search ends on code 26 (2.4494 GHz, 1224.7 counts against the target of 1225). With
the logic of commit 3ff277f, before the fix of R17 (Design review), and its counter taken as the
count that a decision reads, the same testbench fails dead_window_decision3, which reads the
previous window's 1251 counts and keeps bit 3, and stopped_window never reaches done.

In the single-bench calibration runs of 2026-12-25 on commit ca00d6d
(``signoff sim signoff/pesca.toml calibration --corner CORNER --samples 0``) the bench fitted the
model with its quiet offset at each corner from the extracted core and bank, and the testbench
around it made 125 checks with no failure:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - carrier_error_pct
     - 0.0343
     - 0.1473
     - 0.0263
   * - model_error_pct, codes 21 and 42
     - 0.0882
     - 0.0421
     - 0.0199
   * - quiet_offset_c16_pct, quiet_offset_c32_pct
     - 0.0688, 0.0367
     - 0.0147, 0.0101
     - 0.0439, 0.0045
   * - model_quiet_offset, model_quiet_offset_slope
     - 1.0094e-3, -2.0068e-5
     - 1.9338e-4, -2.8729e-6
     - 8.3174e-4, -2.4575e-5
   * - keyed_settle_pct
     - 0.2108
     - 0.1030
     - 0.0693
   * - done_us
     - 49.243
     - 49.243
     - 49.243

carrier_error_pct is the same as with the driving fit of the CI run of 03d8944, because the quiet
offsets are small against a step and the search ends on codes with the same carrier. A cut of the
bench that drew the line through codes 0 and 32 instead read 0.1758 % at slow.

Two planted faults of signoff/pesca.toml aim at carrier_error through the bank's layout script,
which the fault's build redraws and extracts. In bank_bit4_inverter bit 4's switches are gated from
the first inverter of the bit's driver. In bank_bit5_row bit 5's switch row takes its gate and its
bias from bit 4's driver, so code bit 4 switches 48 units, code bit 5 none of the bank, and no code
gives 16 to 47 units. Single-bench calibration runs of 2026-12-25 on patched copies of commit
ca00d6d read:

.. list-table::
   :header-rows: 1

   * - Fault
     - Figure
     - tt
     - slow
     - fast
   * - bank_bit4_inverter
     - carrier_error_pct
     - 0.9276
     - 0.7149
     - 0.3448
   * - bank_bit4_inverter
     - keyed_settle_pct
     - 6.8313
     - 0.3015
     - 0.3472
   * - bank_bit5_row
     - carrier_error_pct
     - 3.0847
     - 1.0797
     - 1.8697
   * - bank_bit5_row
     - keyed_settle_pct
     - 0.2279
     - 5.7058
     - 0.1647

bank_bit5_row fails carrier_error at every corner. bank_bit4_inverter fails it at tt and slow but
not at fast, and it is listed as a miss in signoff/pending.

In the CI run of 2026-12-24 on commit ffdfbb8 the calibration bench fitted the model at each
corner from the extracted core and bank, and the testbench around it made 100 checks with no
failure at tt, slow and fast:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - carrier_error_pct, code found
     - 0.0459
     - 0.0095
     - 0.0029
   * - model_error_pct, codes 21 and 42
     - 0.1013
     - 0.0549
     - 0.0350
   * - done_us
     - 49.243
     - 49.243
     - 49.243
   * - delay_s, growth_s, decay_s (ns)
     - 3.56, 0.253, 0.376
     - 6.74, 0.246, 0.536
     - 2.48, 0.246, 0.342
   * - amplitude_v
     - 0.936
     - 0.784
     - 0.983
   * - div_level_v (mV)
     - 10.07
     - 0.21
     - 10.33

At tt and fast the prescaler's first period, counted back from its first edge, opened at or
before the enable edge, so the bench sets the level to the imbalance itself (10.07 and 10.33 mV).
At slow it opened while the envelope read 0.21 mV, below the 9.44 mV imbalance, which the model
reads as a prescaler that runs from the end of the delay. Either way div runs long before the first window,
two reference cycles after the start, so the level moves no calibration figure.

The model's own tests (tests/model.test, run by ``make check``) check the carrier, the div period
and phase over 1000 periods, a code change between edges, the envelope, the div start and stop
times and the loop current, with the driver's key high and low, against their equations on
tests/cases/model_round.params, the quiet carrier at codes 0, 5 and 63 and the div period after
the driver's key falls between two edges, and every refused parameter file. They run the logic
testbench with a quiet carrier 1 % above the driving one, which must end about 0.89 % from 2.45 GHz
with no failed check, and they check the bench's fit of the quiet offset and its reading of the
keyed envelope's spread on inputs with known answers.
