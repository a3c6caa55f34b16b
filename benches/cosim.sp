closed calibration loop of the logic on the transistor transmitter
.include ../spice/pesca_tx.spice
.include pesca_fixture.spice

* With the 8-cycle window (250 ns) a count is f / 16 x 250 ns. At tt this bench read 2.4294 GHz
* at code 32 and 2.3499 GHz at code 48 with the driver quiet (CI run of 2026-12-24 on 835fa6c),
* or 37.96 and 36.72 counts, so a target of 37 keeps bit 5 in the first step and clears bit 4
* in the second. The first count is within 0.04 of the boundary: a count of 37 there would
* clear bit 5, and the bench would read one decision wrong.
.param target=37

vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vbias vbias 0 {vdd}

* reference clock and enable through kit cells
* The reference is a sine, which the buffer squares. The corners of a pulse or PWL clock
* are breakpoints, and at some of them ngspice stops with a timestep too small.
vclock clock_drive 0 sin({vdd/2} {vdd/2} 32meg 0 0 -90)
xclock clock_drive 0 0 vdig vdig clk sky130_fd_sc_hd__clkbuf_1
xclock_load clk 0 0 0 vdig vdig clock_load_q sky130_fd_sc_hd__dfxtp_1
ven en_drive 0 pwl(0 0 5n 0 5.1n {vdd})

* The fixture's kit gates stand for the logic's output gates, fed with the logic's
* own data pin (low) and its done.
vdata data_drive 0 0
xdut en_drive data_drive done_drive c0 c1 c2 c3 c4 c5 en data drive div vdd vdig vbias 0 pesca_fixture

* start-up imbalance of 8 fC, about 10 mV across the tank, placed after the hold switches open
ikick xdut.xtx.outp xdut.xtx.outn pwl(0 0 7n 0 7.01n 800u 7.02n 0)

* target pins
vtarget11 target11 0 {vdd*(floor(target/2048)-2*floor(target/4096))}
vtarget10 target10 0 {vdd*(floor(target/1024)-2*floor(target/2048))}
vtarget9 target9 0 {vdd*(floor(target/512)-2*floor(target/1024))}
vtarget8 target8 0 {vdd*(floor(target/256)-2*floor(target/512))}
vtarget7 target7 0 {vdd*(floor(target/128)-2*floor(target/256))}
vtarget6 target6 0 {vdd*(floor(target/64)-2*floor(target/128))}
vtarget5 target5 0 {vdd*(floor(target/32)-2*floor(target/64))}
vtarget4 target4 0 {vdd*(floor(target/16)-2*floor(target/32))}
vtarget3 target3 0 {vdd*(floor(target/8)-2*floor(target/16))}
vtarget2 target2 0 {vdd*(floor(target/4)-2*floor(target/8))}
vtarget1 target1 0 {vdd*(floor(target/2)-2*floor(target/4))}
vtarget0 target0 0 {vdd*(floor(target/1)-2*floor(target/2))}

* logic inputs, with rst_n high, data low and win = 3 for the 8-cycle window
ainputs [clk vdig en 0 div vdig vdig target11 target10 target9 target8 target7 target6
+ target5 target4 target3 target2 target1 target0]
+ [clk_d rst_n_d en_d data_d div_d win1_d win0_d target11_d target10_d target9_d target8_d
+ target7_d target6_d target5_d target4_d target3_d target2_d target1_d target0_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* d_cosim delays every output by 300 ps, about a flip-flop's clock-to-output delay
acal [clk_d rst_n_d en_d data_d div_d win1_d win0_d target11_d target10_d target9_d target8_d
+ target7_d target6_d target5_d target4_d target3_d target2_d target1_d target0_d]
+ [tx_data_d tx_drive_d code5_d code4_d code3_d code2_d code1_d code0_d busy_d done_d gate_d decide_d
+ step2_d step1_d step0_d count11_d count10_d count9_d count8_d count7_d count6_d count5_d
+ count4_d count3_d count2_d count1_d count0_d] pesca_cal_cosim
.model pesca_cal_cosim d_cosim simulation="ivlng" delay=300p sim_args=["$ROOT/build/rtl/pesca_cal_cosim.vvp"]

* code into the fixture's bank buffers, done into its key gates
aoutputs [done_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [done_drive c5 c4 c3 c2 c1 c0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.xtx.outp xdut.xtx.outn

* The second decision falls at 945 ns, as the logic counts its steps in reference cycles.
* A 5 ps step reads the carrier 0.04 % lower than a 2 ps step and leaves every count as it was.
tran 5p 0.98u 0 5p
let vd = v(xdut.xtx.outp) - v(xdut.xtx.outn)
wrdata cosim_tank.txt vd
eprvcd clk_d en_d gate_d decide_d step2_d step1_d step0_d
+ count11_d count10_d count9_d count8_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d
+ code5_d code4_d code3_d code2_d code1_d code0_d
+ target11_d target10_d target9_d target8_d target7_d target6_d target5_d target4_d target3_d target2_d target1_d target0_d > cosim_logic.vcd
.endc
.end
