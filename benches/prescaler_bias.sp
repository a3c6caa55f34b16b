start-up of the prescaler's self-biased input stages from both rails
.include ../spice/pesca_tx.spice

.param rail=0
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

* From vss the holds release the gates at the enable edge, as at every wake-up. From vdd
* enable is already high, or the holds would pull the gates down before their loops close.
ven en_drive 0 pwl(0 {rail*vdd} 20p {vdd})
xen en_drive 0 0 vdig vdig en sky130_fd_sc_hd__buf_2

* The inputs see the tank through its coils, with no carrier. The tank is held at vdd until
* enable and then falls to its common mode, which the coupled gates follow down.
vtank xcoils.centre 0 pwl(0 {vdd} 0.1n {vdd} 2.1n {vdd-0.65})  $ near the common mode, which the coupled gates never see at DC
xcoils inp inn pesca_coils
ctankp inp 0 1.5p  $ the tank's capacitance per side at mid code
ctankn inn 0 1.5p

xdut inp inn en div vdd 0 pesca_prescaler
xload div 0 0 0 vdig vdig load_q sky130_fd_sc_hd__dfxtp_1

* every coupled gate starts at one rail
.ic v(xdut.in_gate)={rail*vdd} v(xdut.mid_gate)={rail*vdd} v(xdut.last_gate)={rail*vdd}
+ v(xdut.dummy_gate)={rail*vdd} v(xdut.dummy_mid_gate)={rail*vdd}

.control
set num_threads=1
save xdut.in_gate xdut.mid_gate xdut.last_gate xdut.dummy_gate xdut.dummy_mid_gate
tran 5p 30n 0 5p
meas tran in_gate_low_v avg v(xdut.in_gate) from=25n to=30n
meas tran mid_gate_low_v avg v(xdut.mid_gate) from=25n to=30n
meas tran last_gate_low_v avg v(xdut.last_gate) from=25n to=30n
meas tran dummy_gate_low_v avg v(xdut.dummy_gate) from=25n to=30n
meas tran dummy_mid_gate_low_v avg v(xdut.dummy_mid_gate) from=25n to=30n
set low_plot = $curplot

alterparam rail = 1
reset
save xdut.in_gate xdut.mid_gate xdut.last_gate xdut.dummy_gate xdut.dummy_mid_gate
tran 5p 30n 0 5p
meas tran in_gate_high_v avg v(xdut.in_gate) from=25n to=30n
meas tran mid_gate_high_v avg v(xdut.mid_gate) from=25n to=30n
meas tran last_gate_high_v avg v(xdut.last_gate) from=25n to=30n
meas tran dummy_gate_high_v avg v(xdut.dummy_gate) from=25n to=30n
meas tran dummy_mid_gate_high_v avg v(xdut.dummy_mid_gate) from=25n to=30n

* largest step between the two starts over the five stages
let steps = vector(5)
let steps[0] = abs(in_gate_high_v - {$low_plot}.in_gate_low_v)
let steps[1] = abs(mid_gate_high_v - {$low_plot}.mid_gate_low_v)
let steps[2] = abs(last_gate_high_v - {$low_plot}.last_gate_low_v)
let steps[3] = abs(dummy_gate_high_v - {$low_plot}.dummy_gate_low_v)
let steps[4] = abs(dummy_mid_gate_high_v - {$low_plot}.dummy_mid_gate_low_v)
let spread = 1e3 * vecmax(steps)
echo "prescaler_spread_mv = $&spread"
.endc
.end
