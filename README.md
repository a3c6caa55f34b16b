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
03d8944 (`bash .ci/run` in a clean clone with an empty HOME, 22 min 26 s of wall time and 121 CPU
minutes on 8 cores). Its spec check of signoff/pesca.toml and its fault check ended OPEN, every
failure and the one planted fault that was not caught (below) listed in signoff/pending, and both
drawn blocks ended with SIGNOFF PASS (CI time).
The oscillator core and the capacitor bank are simulated as extracted layouts with the parallel
fingers of each transistor joined and the computed gate resistance of the core's pairs in series
with their gates (Gate resistance), and the keying circuit, the driver, the prescaler and the kit
cells of the benches from their netlists. signoff marks each transistor row "met on the schematic",
its word for a simulated row; the core and the bank in them are the extracted ones. A mismatch row
is the worst of five samples at each corner. The model rows come from the real-number model fitted
at each corner and sample by the calibration bench.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| tuning_top | at least 2.5235 GHz | 2.6055 | 2.5822 | 2.5992 | extracted | met |
| tuning_bottom | at most 2.3765 GHz | 2.2801 | 2.1767 | 2.3470 | extracted | met |
| step_max | at most 0.4 % | 0.254 | 0.352 | 0.200 | extracted | met |
| step_min | at least 0 % | 0.181 | 0.243 | 0.109 | extracted | met |
| step_max_mismatch | at most 0.4 % | 0.258 | 0.357 | 0.201 | extracted | met, 5 samples each |
| step_min_mismatch | at least 0 % | 0.176 | 0.243 | 0.104 | extracted | met, 5 samples each |
| divide_min, divide_max | 16 | 16 | 16 | 16 | extracted | met |
| carrier_error | at most 0.5 % | 0.0343 | 0.1473 | 0.0263 | model | met |
| carrier_error_mismatch | at most 0.5 % | 0.1146 | 0.1865 | 0.1180 | model | met, 5 samples each |
| calibration_time | at most 60 us | 49.243 | 49.243 | 49.243 | model | met |
| model_agreement | at most 0.5 % | 0.0882 | 0.0421 | 0.0199 | model and extracted | met, codes 21 and 42 |
| logic_bench | 0 failures | 0 of 124 | 0 of 124 | 0 of 124 | model and RTL | met |
| logic_bench_checks | at least 7 | 124 | 124 | 124 | model and RTL | met |
| carrier_on_transistors | at most 0.5 % | 0.0558 (code 28) | 0.1998 (code 18) | 0.0225 (code 35) | extracted | met, searched with the driver quiet |
| closed_loop | at least 2 | 2 | | | extracted and RTL | met |
| loop_current | at least 4 mA | | 10.90 | | extracted | met |
| rise_enable | at most 40 ns | 3.96 | 7.53 | 3.25 | extracted | met, on the tank |
| rise_data | at most 40 ns | 5.91 | 8.78 | 4.89 | extracted | met |
| fall_data | at most 40 ns | 0.59 | 0.58 | 0.64 | extracted | met |
| fall_enable | at most 40 ns | 0.70 | 0.84 | 0.49 | extracted | met |
| on_off | at least 30 dB | 34.74 | 33.01 | 33.67 | extracted | met, code 63 |
| active_power | at most 35 mW | 10.36 | | | extracted | met |
| idle_current | at most 5 uA | | | 1.93 | extracted | met |
| reset_unknowns | 0 | 0 | | | RTL | met |
| reset_outputs_checked (project) | at least 9 | 10 | | | RTL | met |
| route_violations | 0 | 0 | | | routed pesca_cal | met |
| setup and hold slack, slow Liberty, 5 % derate | at least 0 ns | | 2.172, 0.302 | | routed pesca_cal | met |
| setup and hold slack, fast Liberty, 5 % derate | at least 0 ns | | | 4.431, 0.085 | routed pesca_cal | met |
| rise_done (project) | at most 40 ns | 5.51 | 8.81 | 3.44 | extracted | met, loop from the drive edge at done |
| search_quiet (project) | at least 40 dB | 56.09 | 55.27 | 55.99 | extracted | met |
| search_offset (project) | at most 0.1 % | 0.0448 | 0.0492 | 0.0075 | extracted | met |
| search_oxide (project) | at most 1.98 V | 1.8012 | 1.6211 | 1.9812 | extracted | missed at fast, listed in signoff/pending |
| oxide (project) | at most 1.98 V | 1.8527 | 1.6740 | 1.9982 | extracted | missed at fast, listed in signoff/pending |
| wake_offset (project) | at most 10 mV | 2.32 | 2.36 | 1.16 | extracted | met |
| bias_startup (project) | at most 10 mV | 1.25 | 2.51 | 0.27 | extracted | met |
| tail_headroom (project) | at least 50 mV | 364 | 262 | 547 | extracted | met |
| osc_tail (project) | 1.6 to 2.4 mA | 1.90 | 1.66 | 2.11 | extracted | met |
| prescaler_startup (project) | at most 10 mV | 0.0035 | 0.0334 | 0.0005 | schematic prescaler | met |
| prescaler_phase_margin (project) | at least 45 degrees | 68.8 | 68.3 | 78.3 | schematic prescaler | met |
| phase_noise (stretch) | at most -100 dBc/Hz | -114.6 | -114.1 | -114.2 | extracted | met, an estimate from .noise |
| drift (stretch) | at most 0.3 % | 0.90 | 0.09 | 1.49 | extracted | missed, listed in signoff/pending |
| core_area, bank_area (stretch) | no limit | 10462 um2, 12635 um2 | | | drawn layout | measured |

The flow runs once and times its own slow and fast Liberty corners, and the reset test is an RTL
simulation that no corner bears on, so their figures stand in one column. Of the three planted
faults of signoff/pesca.toml, two were caught in the same run: the diode branch switch of the
reference with the wrong polarity (idle_current 402.1 uA at fast) and the code register without its
reset (reset_unknowns 6). The third, bank bit 4's switches gated from the first driver inverter,
moved carrier_error at slow from 0.1473 to 0.7149 %, but at tt the faulty bank's carrier did not
settle in the calibration bench's keyed run, the bench stopped with that error, and signoff counts
a run with no value as not caught; it stays in as a listed miss in signoff/pending. The drawn
blocks' own configurations ended with SIGNOFF PASS: DRC, LVS, the carry steps of the bank
(bank_dnl), the core's tail current from a kit mirror, and the planted open unit of the bank,
which LVS catches.

The search runs with the driver quiet and the loop clamped, and the carrier is read with the driver
driving at the code that search found. At the codes that the quiet search finds (code 28 at tt, 18
at slow and 35 at fast) the keying bench reads an on/off ratio of 33.35, 33.87 and 34.64 dB, a loop
rise at done of 5.37, 8.01 and 3.20 ns, and a tank rise after enable of 5.42, 19.76 and 3.10 ns
(single-bench keying runs of 2026-12-25 on commit 4b31584, outside CI). At slow and code 18 the tank
grows to about 84 % of its level within 8 ns of enable and then creeps up over some 30 ns more, like
the carrier records that start from the tank's common-mode step (CI time); its nodes were not traced
in this run. At code 63, where every bank switch is on, it rises in 7.53 ns. The oxide rows miss at
fast by up to 18 mV: a switch that is on holds its gate at vdd, 1.98 V at fast, and the carrier's
ripple takes its channel below vss (Design review, R28). The crossings of process, supply,
temperature and passives beyond these corners are given in Crossings.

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
| pesca_keying | spice/pesca_keying.spice | 0.4 mA reference branch with its enable switch, 1:5 tails for the oscillator and the driver, one reference unit for the driver's PMOS bias, transmission gates on the two mirror gate lines, hold_n, key (en and data), key_drv (en and drive) and damp logic, and vmid, the bias of every off bank and loop switch |
| pesca_driver | spice/pesca_driver.spice | complementary branches whose gates are coupled from the tank through MIM, their bias, MIM that resonates the loop (part of it switched by code bits 2 to 5), the loop clamps to vdd and the damping while drive is low, the tank short while key is low, and the gate capacitors and MIM switched onto the tank while the driver is quiet |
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
| largest carry step, in steps from code 0 to 1 (bank_dnl, at most 0.5 off one) | 1.30 | 1.29 | 1.33 |
| smallest carry step, in steps from code 0 to 1 | 0.96 | 0.94 | 0.98 |
| step from code 0 to 1, differential | 3.59 fF | 4.48 fF | 2.82 fF |
| span from code 0 to 63, differential | 219 fF | 273 fF | 173 fF |

The figures come from benches/bank.sp in the CI run of commit 03d8944 (the bank's own
configuration, an AC run of the extracted bank alone). The bank takes 12,635 um2 and the core
10,462 um2 (the bank_area and core_area rows of the same run, each the bounding box of the drawn
cell).

The extracted core and bank carry their wiring in place of the schematic's estimated wire loads.
With them the band of the transmitter is 2.6055 to 2.2801 GHz at tt in the CI run of commit
03d8944, and it holds 2.45 GHz with at least 3 % on either side at every corner (Results).
