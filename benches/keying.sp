keying of the carrier by enable and 2 mb/s data
.include ../spice/pesca_tx.spice
.include pesca_fixture.spice

* the code held from reset, the search's first code from START and the code found at done
.param code_reset=0 code_start=32 code_found=63
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vbias vbias 0 {vdd}

* enable at 20 ns, START at its earliest phase 62.5 ns later, done with the found code at
* 160 ns, then one off bit between two on bits
ven en_drive 0 pwl(0 0 20n 0 20.1n {vdd} 1520n {vdd} 1520.1n 0)
vdata data_drive 0 pwl(0 {vdd} 520n {vdd} 520.1n 0 1020n 0 1020.1n {vdd})
vdone done_source 0 pwl(0 0 160n 0 160.1n {vdd})
xdone done_source 0 0 vdig vdig done_drive sky130_fd_sc_hd__buf_1
vc0 c0 0 pwl(0 {vdd*(floor(code_reset/1)-2*floor(code_reset/2))} 82.5n {vdd*(floor(code_reset/1)-2*floor(code_reset/2))} 82.6n {vdd*(floor(code_start/1)-2*floor(code_start/2))} 160n {vdd*(floor(code_start/1)-2*floor(code_start/2))} 160.1n {vdd*(floor(code_found/1)-2*floor(code_found/2))})
vc1 c1 0 pwl(0 {vdd*(floor(code_reset/2)-2*floor(code_reset/4))} 82.5n {vdd*(floor(code_reset/2)-2*floor(code_reset/4))} 82.6n {vdd*(floor(code_start/2)-2*floor(code_start/4))} 160n {vdd*(floor(code_start/2)-2*floor(code_start/4))} 160.1n {vdd*(floor(code_found/2)-2*floor(code_found/4))})
vc2 c2 0 pwl(0 {vdd*(floor(code_reset/4)-2*floor(code_reset/8))} 82.5n {vdd*(floor(code_reset/4)-2*floor(code_reset/8))} 82.6n {vdd*(floor(code_start/4)-2*floor(code_start/8))} 160n {vdd*(floor(code_start/4)-2*floor(code_start/8))} 160.1n {vdd*(floor(code_found/4)-2*floor(code_found/8))})
vc3 c3 0 pwl(0 {vdd*(floor(code_reset/8)-2*floor(code_reset/16))} 82.5n {vdd*(floor(code_reset/8)-2*floor(code_reset/16))} 82.6n {vdd*(floor(code_start/8)-2*floor(code_start/16))} 160n {vdd*(floor(code_start/8)-2*floor(code_start/16))} 160.1n {vdd*(floor(code_found/8)-2*floor(code_found/16))})
vc4 c4 0 pwl(0 {vdd*(floor(code_reset/16)-2*floor(code_reset/32))} 82.5n {vdd*(floor(code_reset/16)-2*floor(code_reset/32))} 82.6n {vdd*(floor(code_start/16)-2*floor(code_start/32))} 160n {vdd*(floor(code_start/16)-2*floor(code_start/32))} 160.1n {vdd*(floor(code_found/16)-2*floor(code_found/32))})
vc5 c5 0 pwl(0 {vdd*(floor(code_reset/32)-2*floor(code_reset/64))} 82.5n {vdd*(floor(code_reset/32)-2*floor(code_reset/64))} 82.6n {vdd*(floor(code_start/32)-2*floor(code_start/64))} 160n {vdd*(floor(code_start/32)-2*floor(code_start/64))} 160.1n {vdd*(floor(code_found/32)-2*floor(code_found/64))})

xdut en_drive data_drive done_drive c0 c1 c2 c3 c4 c5 en data drive div vdd vdig vbias 0 pesca_fixture

* 8 fC across the tank, about 10 mV of imbalance, 1.6 ns after the pin edges, once the
* hold switches and the tank short have let go of it (they open 0.9 ns after the pin at slow)
ikick xdut.xtx.outp xdut.xtx.outn pwl(0 0 21.6n 0 21.61n 800u 21.62n 0 1021.6n 0 1021.61n 800u 1021.62n 0)

.control
set num_threads=1
save i(l.xdut.xtx.xloop.lloop) xdut.xtx.outp xdut.xtx.outn en data drive vdd i(vdd)
save xdut.b0 xdut.b1 xdut.b2 xdut.b3 xdut.b4 xdut.b5
tran 10p 1600n 0 5p

* settled second half of the first on bit
meas tran supply_a avg i(vdd) from=270n to=520n
meas tran supply_v avg v(vdd) from=270n to=520n
let active_mw = -supply_a*supply_v*1e3
echo "active_mw = $&active_mw"

linearize i(l.xdut.xtx.xloop.lloop) xdut.xtx.outp xdut.xtx.outn en data drive xdut.b0 xdut.b1 xdut.b2 xdut.b3 xdut.b4 xdut.b5
let iloop = i(l.xdut.xtx.xloop.lloop)
let vd = v(xdut.xtx.outp) - v(xdut.xtx.outn)
let en = v(en)
let data = v(data)
let drive = v(drive)
let b0 = v(xdut.b0)
let b1 = v(xdut.b1)
let b2 = v(xdut.b2)
let b3 = v(xdut.b3)
let b4 = v(xdut.b4)
let b5 = v(xdut.b5)
set wr_singlescale
set wr_vecnames
wrdata keying.txt iloop vd en data drive b0 b1 b2 b3 b4 b5
.endc
.end
