keying of the carrier by enable and 2 mb/s data
.include ../spice/pesca_tx.spice
.include pesca_fixture.spice

.param code=63
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vbias vbias 0 {vdd}

* enable at 20 ns, done 60 ns later as the logic raises it, then one off bit between two on bits
ven en_drive 0 pwl(0 0 20n 0 20.1n {vdd} 1520n {vdd} 1520.1n 0)
vdata data_drive 0 pwl(0 {vdd} 520n {vdd} 520.1n 0 1020n 0 1020.1n {vdd})
vdone done_source 0 pwl(0 0 80n 0 80.1n {vdd})
xdone done_source 0 0 vdig vdig done_drive sky130_fd_sc_hd__buf_1
vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}

xdut en_drive data_drive done_drive c0 c1 c2 c3 c4 c5 en data drive div vdd vdig vbias 0 pesca_fixture

* 8 fC across the tank, about 10 mV of imbalance, 1.6 ns after the pin edges, once the
* hold switches and the tank short have let go of it (they open 0.9 ns after the pin at slow)
ikick xdut.xtx.outp xdut.xtx.outn pwl(0 0 21.6n 0 21.61n 800u 21.62n 0 1021.6n 0 1021.61n 800u 1021.62n 0)

.control
set num_threads=1
save i(l.xdut.xtx.xloop.lloop) xdut.xtx.outp xdut.xtx.outn en data drive vdd i(vdd)
tran 10p 1600n 0 5p

* settled second half of the first on bit
meas tran supply_a avg i(vdd) from=270n to=520n
meas tran supply_v avg v(vdd) from=270n to=520n
let active_mw = -supply_a*supply_v*1e3
echo "active_mw = $&active_mw"

linearize i(l.xdut.xtx.xloop.lloop) xdut.xtx.outp xdut.xtx.outn en data drive
let iloop = i(l.xdut.xtx.xloop.lloop)
let vd = v(xdut.xtx.outp) - v(xdut.xtx.outn)
let en = v(en)
let data = v(data)
let drive = v(drive)
set wr_singlescale
set wr_vecnames
wrdata keying.txt iloop vd en data drive
.endc
.end
