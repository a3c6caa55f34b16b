# PESCA

PESCA is a duty-cycled 2.45 GHz on-off-keyed beacon transmitter for a SKY130 microcontroller. A
complementary cross-coupled LC oscillator drives an on-chip loop antenna through a buffered
complementary differential driver, and data keys both by switching their NMOS tails through a 1:5
current mirror. At every wake-up the calibration logic counts prescaler edges against the 32 MHz
reference clock and binary-searches a 6-bit MIM bank with the driver quiet, so the carrier is set
on chip before the first bit is sent. A buffer between the tank and the driver's gates runs from
enable on, so the carrier that the search measures is the one that is transmitted.

```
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
 | buffer, branches      |
 +-----------------------+
```

The datasheet (doc/datasheet.rst) gives the pins, the operating conditions, the electrical
characteristics, the calibration procedure and the curves.

## Results

The table comes from the CI run of 2026-12-25 on commit 3a799a9 (`bash .ci/run` in a clean clone with
an empty HOME, 25 min 54 s of wall time and 154 CPU minutes on 8 cores). Its spec check of
signoff/pesca.toml ended OPEN with its one failure, bias_startup at slow, listed in signoff/pending,
its fault check caught all four planted faults, and both drawn blocks ended with SIGNOFF PASS.
"Extracted" marks a figure of the whole transmitter in ngspice with the oscillator core and the
capacitor bank extracted from their layouts, and the keying circuit, the driver with its buffer and
the prescaler from their netlists. "Model" marks a figure of the real-number model, fitted at the
same corner and mismatch sample from transistor runs. An empty corner is one at which no row is set.
The last column links the notes on how each figure is made (doc/results.rst), and doc/crossings.rst
gives the tuning, trim, keying and idle benches at the crossing corners.

| Row | Limit | tt | slow | fast | Source | Notes |
|---|---|---|---|---|---|---|
| tuning_top | at least 2.5235 GHz | 2.5966 | 2.5800 | 2.5839 | extracted | [tuning and oxide](doc/results.rst#tuning-and-oxide) |
| tuning_bottom | at most 2.3765 GHz | 2.2716 | 2.1747 | 2.3327 | extracted | [tuning and oxide](doc/results.rst#tuning-and-oxide) |
| step_max | at most 0.4 % | 0.254 | 0.345 | 0.197 | extracted | [tuning and oxide](doc/results.rst#tuning-and-oxide) |
| step_min | at least 0 % | 0.192 | 0.287 | 0.123 | extracted | [tuning and oxide](doc/results.rst#tuning-and-oxide) |
| step_max_mismatch | at most 0.4 % | 0.258 | 0.354 | 0.199 | extracted, worst of 5 samples | [tuning and oxide](doc/results.rst#tuning-and-oxide) |
| step_min_mismatch | at least 0 % | 0.193 | 0.285 | 0.123 | extracted, worst of 5 samples | [tuning and oxide](doc/results.rst#tuning-and-oxide) |
| divide_min | at least 16 | 16 | 16 | 16 | extracted | [tuning and oxide](doc/results.rst#tuning-and-oxide) |
| divide_max | at most 16 | 16 | 16 | 16 | extracted | [tuning and oxide](doc/results.rst#tuning-and-oxide) |
| carrier_error | at most 0.5 % | 0.0213 | 0.0638 | 0.0321 | model | [calibrated carrier](doc/results.rst#calibrated-carrier) |
| carrier_error_mismatch | at most 0.5 % | 0.1164 | 0.1049 | 0.0402 | model, worst of 5 samples | [calibrated carrier](doc/results.rst#calibrated-carrier) |
| calibration_time | at most 60 us | 49.243 | 49.243 | 49.243 | model | [calibrated carrier](doc/results.rst#calibrated-carrier) |
| model_agreement | at most 0.5 % | 0.0785 | 0.0437 | 0.0134 | model and extracted | [calibrated carrier](doc/results.rst#calibrated-carrier) |
| logic_bench | 0 failures | 0 | 0 | 0 | model and RTL | [calibrated carrier](doc/results.rst#calibrated-carrier) |
| logic_bench_checks | at least 7 | 125 | 125 | 125 | model and RTL | [calibrated carrier](doc/results.rst#calibrated-carrier) |
| carrier_on_transistors | at most 0.5 % | 0.0337 | 0.0507 | 0.0536 | extracted | [calibrated carrier](doc/results.rst#calibrated-carrier) |
| closed_loop | at least 2 | 2 |  |  | extracted and RTL | [logic](doc/results.rst#logic) |
| loop_current | at least 4 mA |  | 10.28 |  | extracted | [calibrated carrier](doc/results.rst#calibrated-carrier) |
| rise_enable | at most 40 ns | 3.64 | 6.35 | 3.08 | extracted | [keying and wake up](doc/results.rst#keying-and-wake-up) |
| rise_data | at most 40 ns | 7.97 | 11.15 | 6.17 | extracted | [keying and wake up](doc/results.rst#keying-and-wake-up) |
| fall_data | at most 40 ns | 0.54 | 0.76 | 0.50 | extracted | [keying and wake up](doc/results.rst#keying-and-wake-up) |
| fall_enable | at most 40 ns | 0.70 | 1.00 | 0.59 | extracted | [keying and wake up](doc/results.rst#keying-and-wake-up) |
| on_off | at least 30 dB | 36.44 | 34.30 | 38.54 | extracted | [keying and wake up](doc/results.rst#keying-and-wake-up) |
| active_power | at most 35 mW | 14.79 |  |  | extracted | [keying and wake up](doc/results.rst#keying-and-wake-up) |
| idle_current | at most 5 uA |  |  | 1.73 | extracted | [keying and wake up](doc/results.rst#keying-and-wake-up) |
| reset_unknowns | 0 | 0 |  |  | RTL | [logic](doc/results.rst#logic) |
| reset_outputs_checked | at least 9 (project) | 10 |  |  | RTL | [logic](doc/results.rst#logic) |
| route_violations | 0 | 0 |  |  | routed pesca_cal | [logic](doc/results.rst#logic) |
| setup_slack_slow | at least 0 ns | 2.172 |  |  | routed pesca_cal | [logic](doc/results.rst#logic) |
| hold_slack_slow | at least 0 ns | 0.302 |  |  | routed pesca_cal | [logic](doc/results.rst#logic) |
| setup_slack_fast | at least 0 ns | 4.431 |  |  | routed pesca_cal | [logic](doc/results.rst#logic) |
| hold_slack_fast | at least 0 ns | 0.085 |  |  | routed pesca_cal | [logic](doc/results.rst#logic) |
| rise_done | at most 40 ns (project) | 8.97 | 12.20 | 6.16 | extracted | [keying and wake up](doc/results.rst#keying-and-wake-up) |
| search_quiet | at least 40 dB (project) | 57.65 | 55.75 | 57.28 | extracted | [calibrated carrier](doc/results.rst#calibrated-carrier) |
| search_offset | at most 0.1 % (project) | 0.0087 | 0.0116 | 0.0038 | extracted | [calibrated carrier](doc/results.rst#calibrated-carrier) |
| search_offset_mismatch | at most 0.1 % (project) |  | 0.0115 |  | extracted, worst of 3 samples | [calibrated carrier](doc/results.rst#calibrated-carrier) |
| search_oxide | at most 1.98 V (project) | 1.7617 | 1.5866 | 1.9356 | extracted | [calibrated carrier](doc/results.rst#calibrated-carrier) |
| oxide | at most 1.98 V (project) | 1.7790 | 1.6296 | 1.9471 | extracted | [tuning and oxide](doc/results.rst#tuning-and-oxide) |
| wake_offset | at most 10 mV (project) | 0.25 | 0.26 | 0.04 | extracted | [keying and wake up](doc/results.rst#keying-and-wake-up) |
| wake_settled | at most 1 mV (project) | 0.001 | 0.000 | 0.000 | extracted | [keying and wake up](doc/results.rst#keying-and-wake-up) |
| wake_junction | at least 0 V (project) | 0.854 | 0.719 | 0.987 | extracted | [keying and wake up](doc/results.rst#keying-and-wake-up) |
| keyed_settle | at most 3 % (project) | 1.062 | 1.934 | 0.039 | extracted | [calibrated carrier](doc/results.rst#calibrated-carrier) |
| bias_startup | at most 10 mV (project) | 1.23 | 14.09 | 0.29 | extracted | [bias start up and stability](doc/results.rst#bias-start-up-and-stability) |
| buffer_loop_gain | at most 0 dB (project) | -17.5 | -7.7 | -19.1 | extracted | [bias start up and stability](doc/results.rst#bias-start-up-and-stability) |
| tail_headroom | at least 50 mV (project) | 400 | 270 | 611 | extracted | [bias start up and stability](doc/results.rst#bias-start-up-and-stability) |
| osc_tail | 1.6 to 2.4 mA (project) | 1.90 | 1.66 | 2.12 | extracted | [bias start up and stability](doc/results.rst#bias-start-up-and-stability) |
| prescaler_startup | at most 10 mV (project) | 0.0035 | 0.0334 | 0.0005 | schematic prescaler | [bias start up and stability](doc/results.rst#bias-start-up-and-stability) |
| prescaler_phase_margin | at least 45 degrees (project) | 68.8 | 68.3 | 78.3 | schematic prescaler | [bias start up and stability](doc/results.rst#bias-start-up-and-stability) |
| phase_noise | at most -100 dBc/Hz (stretch) | -114.7 | -114.2 | -114.2 | extracted, an estimate from .noise | [stretch rows](doc/results.rst#stretch-rows) |
| drift | at most 0.3 % (stretch) | 0.89 | 0.24 | 1.37 | extracted | [stretch rows](doc/results.rst#stretch-rows) |
| core_area | no limit (stretch), um2 | 10462 |  |  | drawn layout | [stretch rows](doc/results.rst#stretch-rows) |
| bank_area | no limit (stretch), um2 | 12635 |  |  | drawn layout | [stretch rows](doc/results.rst#stretch-rows) |

## Commands

```
make test    # build, run the project's tests, sign off every configuration, print signoff/pending
make sim     # search the bank code on the transistor transmitter at typical
make layout  # draw the core and the bank into build/gds/ (Magic)
make plots   # pictures of both layouts and the tuning and keying curves in doc/ (KLayout)
make crossings  # tuning, keying, trim and idle at the crossing corners, outside CI
make flow    # the calibration logic from RTL to a routed layout in build/flow/ (OpenROAD)
```

The commands need ngspice with its Icarus Verilog co-simulation library, Icarus Verilog, tclsh,
Magic, OpenROAD with Yosys, KLayout, the sky130A PDK under `PDK_ROOT`, OpenROAD-flow-scripts under
`FLOW_HOME`, and `signoff`, the sign-off command of the project, which judges each figure against
the specification's limits. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending, which `make test`
prints. .ci/run installs the distribution's packages that the commands use and checks for the
tools of the machine image.

`make crossings` runs each bench once at every corner of tools/crossings.toml, which adds the
crossings of process, supply, temperature and passives to the specification's corners, and writes
every figure, row verdict and failure to build/crossings/results.tsv. `CROSSING_CORNERS` and
`CROSSING_BENCHES` narrow it (`make crossings CROSSING_CORNERS=ss_hot CROSSING_BENCHES=idle`).

## Blocks

| Block | File | Contents |
|---|---|---|
| pesca_osc_core | spice/pesca_osc_core.spice | DC cross-coupled PMOS pair, NMOS pair cross-coupled through MIM with its poly gate bias, switches that hold the coupled gates and the tank at vdd |
| pesca_cap_bank | spice/pesca_cap_bank.spice | fixed centring capacitance and 63 MIM units in six binary bits, each with its switch, gate driver on vhigh and poly bias resistors |
| pesca_keying | spice/pesca_keying.spice | 0.4 mA reference branch with its enable switch, 1:5 tails for the oscillator and the driver and a 6-unit tail for the driver's buffer, one reference unit for the driver's PMOS bias, transmission gates on the three mirror gate lines, hold_n, key (en and data), key_drv (en and drive) and damp logic, vmid, the bias of every off bank and loop switch, and vhigh, the gate supply of every on switch |
| pesca_driver | spice/pesca_driver.spice | buffer from the tank (a resistor-loaded differential pair, AC-coupled and biased at its own output common mode) with the nfet gate capacitance that centres the band, complementary branches whose gates are coupled from the buffer, their bias, MIM that resonates the loop (part of it switched by code bits 2 to 5, with gate inverters on vhigh), the loop clamps to vhigh and the damping while drive is low, and the tank short while key is low |
| pesca_prescaler | spice/pesca_prescaler.spice | input buffer with a matched dummy, four TSPC divide-by-2 stages, output buffer |
| pesca_tx | spice/pesca_tx.spice | top level with the coils and the loop of spice/pesca_passives.spice |
| pesca_cal | rtl/pesca_cal.sv | calibration logic, with rtl/pesca_cal_cosim.sv as its d_cosim wrapper |

The benches are in benches/, and tools/pesca_measure.tcl is the zero-crossing counter that every
bench uses to measure a frequency.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | pins, operating conditions, electrical characteristics, calibration procedure, curves |
| doc/results.rst | how each figure of the results table is made, and what it leaves out |
| doc/layout.rst | the drawn core and bank |
| doc/gate_resistance.rst | the computed gate resistance of the core's pairs |
| doc/model.rst | the real-number model and its fit |
| doc/flow.rst | the calibration logic through the OpenROAD flow |
| doc/crossings.rst | the benches at the crossing corners |
| doc/design_review.rst | the faults found in the plan and in each landed revision, with their fixes |
| doc/failures.rst | design failures met on the way, with their causes and fixes |
| doc/ci_time.rst | the CI's records and the CPU minutes of each bench |
