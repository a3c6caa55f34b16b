start-up of the gate bias networks from both rails, and the tails they leave
.include ../spice/pesca_tx.spice
.include pesca_fixture.spice

.param code=32 rail=0
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vbias vbias 0 {vdd}

ven en_drive 0 {vdd}
vdata data_drive 0 {vdd}
vdone done_drive 0 {vdd}
vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}

xdut en_drive data_drive done_drive c0 c1 c2 c3 c4 c5 en data drive div vdd vdig vbias 0 pesca_fixture

* every bias node starts at one rail
.ic v(xdut.xtx.xosc.bias)={rail*vdd} v(xdut.xtx.xdriver.nbias)={rail*vdd} v(xdut.xtx.bias_drv)={rail*vdd}
.ic v(xdut.xtx.xdriver.buf_cm)={rail*vdd} v(xdut.xtx.xdriver.gateb1)={rail*vdd} v(xdut.xtx.xdriver.gateb2)={rail*vdd}

ikick xdut.xtx.outp xdut.xtx.outn pwl(0 0 1n 0 1.01n 800u 1.02n 0)

.control
set num_threads=1
save xdut.xtx.xosc.bias xdut.xtx.xdriver.nbias xdut.xtx.bias_drv xdut.xtx.xdriver.buf_cm
tran 5p 30n 0 5p
meas tran core_low avg v(xdut.xtx.xosc.bias) from=25n to=30n
meas tran buffer_low avg v(xdut.xtx.xdriver.buf_cm) from=25n to=30n
meas tran nbias_low avg v(xdut.xtx.xdriver.nbias) from=25n to=30n
meas tran pbias_low avg v(xdut.xtx.bias_drv) from=25n to=30n
set low_plot = $curplot

alterparam rail = 1
reset
save xdut.xtx.xosc.bias xdut.xtx.xdriver.nbias xdut.xtx.bias_drv xdut.xtx.xdriver.buf_cm
save @m.xdut.xtx.xkeying.xtu1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtx.xkeying.xtu1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xtx.xkeying.xto1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtx.xkeying.xto1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xtx.xkeying.xtd1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xtx.xkeying.xtd1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xtx.xkeying.xto1.msky130_fd_pr__nfet_01v8[id]
tran 5p 30n 0 5p
meas tran core_high avg v(xdut.xtx.xosc.bias) from=25n to=30n
meas tran nbias_high avg v(xdut.xtx.xdriver.nbias) from=25n to=30n
meas tran pbias_high avg v(xdut.xtx.bias_drv) from=25n to=30n
meas tran buffer_high avg v(xdut.xtx.xdriver.buf_cm) from=25n to=30n

let core_step = abs(core_high - {$low_plot}.core_low)
let nbias_step = abs(nbias_high - {$low_plot}.nbias_low)
let pbias_step = abs(pbias_high - {$low_plot}.pbias_low)
let larger = (core_step + nbias_step + abs(core_step - nbias_step)) / 2
let larger = (larger + pbias_step + abs(larger - pbias_step)) / 2
let buffer_step = abs(buffer_high - {$low_plot}.buffer_low)
let spread = 1e3 * (larger + buffer_step + abs(larger - buffer_step)) / 2
* tail headroom and oscillator current, settled
meas tran osc_vds avg @m.xdut.xtx.xkeying.xto1.msky130_fd_pr__nfet_01v8[vds] from=25n to=30n
meas tran osc_vdsat avg @m.xdut.xtx.xkeying.xto1.msky130_fd_pr__nfet_01v8[vdsat] from=25n to=30n
meas tran driver_vds avg @m.xdut.xtx.xkeying.xtd1.msky130_fd_pr__nfet_01v8[vds] from=25n to=30n
meas tran driver_vdsat avg @m.xdut.xtx.xkeying.xtd1.msky130_fd_pr__nfet_01v8[vdsat] from=25n to=30n
meas tran osc_unit avg @m.xdut.xtx.xkeying.xto1.msky130_fd_pr__nfet_01v8[id] from=25n to=30n
let osc_headroom = osc_vds - osc_vdsat
meas tran buffer_vds avg @m.xdut.xtx.xkeying.xtu1.msky130_fd_pr__nfet_01v8[vds] from=25n to=30n
meas tran buffer_vdsat avg @m.xdut.xtx.xkeying.xtu1.msky130_fd_pr__nfet_01v8[vdsat] from=25n to=30n
let driver_headroom = driver_vds - driver_vdsat
let buffer_headroom = buffer_vds - buffer_vdsat
let smaller = (osc_headroom + driver_headroom - abs(osc_headroom - driver_headroom)) / 2
let tail_headroom_mv = 1e3 * (smaller + buffer_headroom - abs(smaller - buffer_headroom)) / 2
let osc_tail_ma = 5e3 * osc_unit
echo "osc_tail_vds = $&osc_vds"
echo "osc_tail_vdsat = $&osc_vdsat"
echo "driver_tail_vds = $&driver_vds"
echo "driver_tail_vdsat = $&driver_vdsat"
echo "buffer_tail_vds = $&buffer_vds"
echo "buffer_tail_vdsat = $&buffer_vdsat"
echo "tail_headroom_mv = $&tail_headroom_mv"
echo "osc_tail_ma = $&osc_tail_ma"
echo "core_bias_v = $&core_high"
echo "driver_nbias_v = $&nbias_high"
echo "driver_pbias_v = $&pbias_high"
echo "buffer_bias_v = $&buffer_high"
echo "bias_spread_mv = $&spread"
.endc
.end
