carrier drift over temperature at a fixed code
.include ../spice/pesca_tx.spice
.include pesca_fixture.spice

.param code=32
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vbias vbias 0 {vdd}

ven en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
vdata data_drive 0 {vdd}
vdone done_drive 0 {vdd}
vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}

xdut en_drive data_drive done_drive c0 c1 c2 c3 c4 c5 en data drive div vdd vdig vbias 0 pesca_fixture

ikick xdut.xtx.outp xdut.xtx.outn pwl(0 0 4n 0 4.01n 800u 4.02n 0)

.control
* set temp takes effect only without a reset, which would restore the header's .temp
set wr_singlescale
set wr_vecnames
foreach celsius 0 70
  set temp = $celsius
  save xdut.xtx.outp xdut.xtx.outn
  tran 4p 50n 30n 4p
  let vd = v(xdut.xtx.outp) - v(xdut.xtx.outn)
  wrdata drift_t{$celsius}.txt vd
  destroy all
end
.endc
.end
