# PESCA

PESCA is a duty-cycled 2.45 GHz on-off-keyed beacon transmitter for a SKY130 microcontroller. A
complementary cross-coupled LC oscillator drives an on-chip loop antenna through a complementary
differential driver, and data keys both by switching their NMOS tails through a 1:5 current
mirror. At every wake-up the calibration logic counts prescaler edges against the 32 MHz reference
clock and binary-searches a 6-bit MIM bank, so the carrier is set on chip before the first bit is
sent.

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
 +-----------------------+
```

The PESCA datasheet in doc/ gives the pins, the operating conditions, the electrical
characteristics, the calibration procedure and the curves.

## Results

The table comes from spec/table.md and the run folders of the CI run of 2026-12-24 on commit
ffdfbb8 (`bash .ci/run` in a clean clone with an empty HOME, 28 min 20 s of wall time and 146 CPU
minutes on 8 cores), which ended with SIGNOFF PASS for signoff/pesca.toml and both drawn blocks. The CI run on commit
9f2335a (29 min 44 s, 156 CPU minutes) wrote the same table to every digit.
The oscillator core and the capacitor bank are simulated as extracted layouts with the parallel
fingers of each transistor joined (CI time), and the keying circuit, the driver, the prescaler and
the kit cells of the benches from their netlists. signoff marks each transistor row "met on the
schematic", its word for a simulated row; the core and the bank in them are the extracted ones. A
mismatch row is the worst of five samples at each corner. The model rows come from the real-number
model fitted at each corner and sample by the calibration bench.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| tuning_top | at least 2.5235 GHz | 2.5915 | 2.5647 | 2.5794 | extracted | met |
| tuning_bottom | at most 2.3765 GHz | 2.2710 | 2.1643 | 2.3363 | extracted | met |
| step_max | at most 0.4 % | 0.260 | 0.348 | 0.206 | extracted | met |
| step_min | at least 0 % | 0.149 | 0.294 | 0.067 | extracted | met |
| step_max_mismatch | at most 0.4 % | 0.263 | 0.351 | 0.207 | extracted | met, 5 samples each |
| step_min_mismatch | at least 0 % | 0.144 | 0.289 | 0.064 | extracted | met, 5 samples each |
| divide_min, divide_max | 16 | 16 | 16 | 16 | extracted | met |
| carrier_error | at most 0.5 % | 0.0459 | 0.0095 | 0.0029 | model | met |
| carrier_error_mismatch | at most 0.5 % | 0.1302 | 0.0909 | 0.0901 | model | met, 5 samples each |
| calibration_time | at most 60 us | 49.243 | 49.243 | 49.243 | model | met |
| model_agreement | at most 0.5 % | 0.1013 | 0.0549 | 0.0350 | model and extracted | met, codes 21 and 42 |
| logic_bench | 0 failures | 0 of 100 | 0 of 100 | 0 of 100 | model and RTL | met |
| logic_bench_checks | at least 7 | 100 | 100 | 100 | model and RTL | met |
| carrier_on_transistors | at most 0.5 % | 0.0438 (code 26) | 0.1125 (code 15) | 0.0122 (code 32) | extracted | met |
| closed_loop | at least 2 | 2 | | | extracted and RTL | met |
| loop_current | at least 4 mA | | 10.62 | | extracted | met |
| rise_enable | at most 40 ns | 6.74 | 10.00 | 5.31 | extracted | met |
| rise_data | at most 40 ns | 7.75 | 10.89 | 5.91 | extracted | met |
| fall_data | at most 40 ns | 0.71 | 0.87 | 0.81 | extracted | met |
| fall_enable | at most 40 ns | 0.79 | 0.92 | 0.83 | extracted | met |
| on_off | at least 30 dB | 31.76 | 30.38 | 32.68 | extracted | met |
| active_power | at most 35 mW | 10.14 | | | extracted | met |
| idle_current | at most 5 uA | | | 1.37 | extracted | met |
| reset_unknowns | 0 | 0 | | | RTL | met |
| reset_outputs_checked (project) | at least 9 | 9 | | | RTL | met |
| route_violations | 0 | 0 | | | routed pesca_cal | met |
| setup and hold slack, slow Liberty, 5 % derate | at least 0 ns | | 2.138, 0.240 | | routed pesca_cal | met |
| setup and hold slack, fast Liberty, 5 % derate | at least 0 ns | | | 4.424, 0.093 | routed pesca_cal | met |
| bias_startup (project) | at most 10 mV | 1.26 | 2.48 | 0.25 | extracted | met |
| tail_headroom (project) | at least 50 mV | 370 | 278 | 534 | extracted | met |
| osc_tail (project) | 1.6 to 2.4 mA | 1.90 | 1.66 | 2.11 | extracted | met |
| phase_noise (stretch) | at most -100 dBc/Hz | -115.0 | -114.6 | -114.6 | extracted | met, an estimate from .noise |
| drift (stretch) | at most 0.3 % | 0.96 | 0.13 | 1.50 | extracted | missed, listed in signoff/pending |
| core_area, bank_area (stretch) | no limit | 9708 um2, 12677 um2 | | | drawn layout | measured |

The flow runs once and times its own slow and fast Liberty corners, and the reset test is an RTL
simulation that no corner bears on, so their figures stand in one column. The three planted faults
of signoff/pesca.toml were caught in the same run: the diode branch switch of the reference with
the wrong polarity (idle_current 401.5 uA at fast), the code register without its reset
(reset_unknowns 6) and bank bit 4's switches gated from the first driver inverter, which leaves
them off (carrier_error 1.29 % at tt). The drawn blocks' own configurations ended with SIGNOFF PASS: DRC, LVS, the carry
steps of the bank (bank_dnl, at most 0.34 off one unit), the core's tail current from a kit mirror
(1.65 to 2.13 mA), and the planted open unit of the bank, which LVS catches.

The on/off ratio has 0.4 dB of margin at slow, and it moves by about that much with the phase of
the carrier at the data edges (Design failures). The gate oxide of an off bank switch sees up to
2.38 V at fast and code 0 (Design review, R16). The crossings of process, supply, temperature and
passives beyond these corners are given in Crossings.

## Commands

```
make test    # build, run the project's tests, sign off every configuration, print signoff/pending
make sim     # search the bank code on the transistor transmitter at typical
make layout  # draw the core and the bank into build/gds/ (Magic)
make plots   # pictures of both layouts and the tuning and keying curves in doc/ (KLayout)
make crossings  # tuning, keying, trim and idle at the crossing corners, outside CI
make flow    # the calibration logic from RTL to a routed layout in build/flow/ (OpenROAD)
```

`make crossings` runs each bench once at every corner of tools/crossings.toml, which adds the
crossings of process, supply, temperature and passives to the specification's corners, and writes
every figure, row verdict and failure to build/crossings/results.tsv. `CROSSING_CORNERS` and
`CROSSING_BENCHES` narrow it (`make crossings CROSSING_CORNERS=ss_hot CROSSING_BENCHES=idle`).

`make sim` prints the calibrated code, the carrier and the loop current. Both commands need
ngspice with its Icarus Verilog co-simulation library, Icarus Verilog, tclsh, Magic, the sky130A PDK under
`PDK_ROOT` and `signoff`, the sign-off command of the project, which judges each figure against the
specification's limits. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failure is listed in signoff/pending.

## Calibration logic flow

The calibration logic goes from rtl/pesca_cal.sv to a routed and finished layout through the stock
OpenROAD-flow-scripts in `$FLOW_HOME` on sky130hd, with flow/config.mk and the constraints in
flow/pesca_cal.sdc. `make flow` runs it on two cores with a fixed seed in about two minutes, and
always starts from an empty build/flow/. The results lie in build/flow/results/sky130hd/pesca_cal/base/
(6_final.odb, 6_final.gds, 6_final.v, 6_final.spef), the router's DRC report and the stage reports
in build/flow/reports/sky130hd/pesca_cal/base/, and the stage logs in
build/flow/logs/sky130hd/pesca_cal/base/. The whole output of the flow is in build/flow/flow.log.

The bench `flow` of signoff/pesca.toml (benches/flow.tcl) runs `make flow`, which does nothing when
the layout is newer than the RTL, the SDC and the configuration. It counts the router's violations
and times the routed database in OpenROAD's OpenSTA (flow/timing.tcl) at the slow and the fast
Liberty corner, each loaded alone, with parasitics extracted from the routed wires. `signoff sim
signoff/pesca.toml flow --corner tt` prints its figures. The flow needs openroad, yosys and klayout.
Calibration logic flow in doc/ gives the constraints, the corners and the figures of the last run.

## Blocks

| Block | File | Contents |
|---|---|---|
| pesca_osc_core | spice/pesca_osc_core.spice | DC cross-coupled PMOS pair, NMOS pair cross-coupled through MIM with its poly gate bias, switches that hold the coupled gates and the tank at vdd |
| pesca_cap_bank | spice/pesca_cap_bank.spice | fixed centring capacitance and 63 MIM units in six binary bits, each with its switch, gate driver and poly bias resistors |
| pesca_keying | spice/pesca_keying.spice | 0.4 mA reference branch with its enable switch, 1:5 tails for the oscillator and the driver, one reference unit for the driver's PMOS bias, transmission gate on the mirror gate line, hold_n, key and damp logic |
| pesca_driver | spice/pesca_driver.spice | complementary branches whose gates are coupled from the tank through MIM, their bias, MIM that resonates the loop (part of it switched by code bits 2 to 5), damping of the loop and the tank while key is low |
| pesca_prescaler | spice/pesca_prescaler.spice | input buffer with a matched dummy, four TSPC divide-by-2 stages, output buffer |
| pesca_tx | spice/pesca_tx.spice | top level with the coils and the loop of spice/pesca_passives.spice |
| pesca_cal | rtl/pesca_cal.sv | calibration logic, with rtl/pesca_cal_cosim.sv as its d_cosim wrapper |

The benches are in benches/, and tools/pesca_measure.tcl is the zero-crossing counter that every
bench uses to measure a frequency.

## Layout

The oscillator core and the capacitor bank are drawn, each by a short Magic script from the kit's
device generators, and signoff/pesca.toml simulates the transmitter with both extracted. The coils
and the loop stay lumped outside the drawn core. The core (layout/pesca_osc_core.tcl,
signoff/pesca_osc_core.toml) has each pair in one finger row, interdigitated with a shorted dummy
pair at each end, outp and outn on mirrored metal4 straps, and the coupling capacitors and gate
resistors outside the straps. Its own configuration checks DRC and LVS and the tail current of a kit
mirror (benches/core.sp).

The capacitor bank is drawn by layout/pesca_cap_bank.tcl from Magic's sky130 device generators.
Its own configuration, signoff/pesca_cap_bank.toml, checks DRC and LVS, plants an open unit
(tests/faults/bank_unit_open.patch) and judges the carry steps of benches/bank.sp, and
signoff/pesca.toml simulates the transmitter with the extracted bank.

The 126 units form one array of 16 by 8 places inside a ring of dummy units whose plates are
shorted to vss. The n half is the mirror image of the p half about the axis. In each half the
units of bits 0 to 3 fill the two columns next to the axis, bit 4 the next two and bit 5 the outer
four, and every bit is centred on the middle of the array except bit 0, whose single unit is at the
bottom. Top plates join on metal4 columns and metal5 bars, and bottom plates reach their bit through
metal2 tracks in the channels. Under the array every bit has a row of its own with its bus, its
switch fingers at the axis and its two bias resistors lying along the row. The rows are nested, so
the bits with the fewest units have the shortest middle nodes. The gate drivers share one row at
the bottom. The fixed MIM and the two MOS capacitors are drawn above the array from `fixed_mim` and
`fixed_mos` at the top of the script, which must follow xcf, xmcp and xmcn of the schematic. The unit plates of bits 0, 1, 2 and 5 are wider
than 2 um (`plates` at the top of the script), so that every carry step stays near one unit.

| Figure | tt | slow | fast |
|---|---|---|---|
| largest carry step, in steps from code 0 to 1 (bank_dnl, at most 0.5 off one) | 1.31 | 1.29 | 1.34 |
| smallest carry step, in steps from code 0 to 1 | 0.98 | 0.95 | 0.98 |
| step from code 0 to 1, differential | 3.62 fF | 4.53 fF | 2.85 fF |
| span from code 0 to 63, differential | 222 fF | 277 fF | 175 fF |

The figures come from benches/bank.sp in the CI run of commit ffdfbb8 (the bank's own
configuration, an AC run of the extracted bank alone). The bank takes 12,677 um2 and the core
9,708 um2 (the bank_area and core_area rows of the same run, each the bounding box of the drawn
cell).

The extracted core and bank carry their wiring in place of the schematic's estimated wire loads.
With them the band of the transmitter is 2.5915 to 2.2710 GHz at tt in the same run, and it holds
2.45 GHz with at least 3 % on either side at every corner (Results).
