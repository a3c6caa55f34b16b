phase noise estimate from .noise at the balanced operating point
.include ../spice/pesca_tx.spice
.include pesca_fixture.spice

.param code=32 en_start=0
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vbias vbias 0 {vdd}

ven en_drive 0 pwl(0 {en_start*vdd} 2n {en_start*vdd} 2.1n {vdd})
vdata data_drive 0 {vdd}
vdone done_drive 0 {vdd}
vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}

xdut en_drive data_drive done_drive c0 c1 c2 c3 c4 c5 en data drive div vdd vdig vbias 0 pesca_fixture

* test current across the tank, and the start-up kick
itest xdut.xtx.outp xdut.xtx.outn dc 0 ac 1
ikick xdut.xtx.outp xdut.xtx.outn pwl(0 0 4n 0 4.01n 800u 4.02n 0)

.control
set wr_singlescale
set wr_vecnames

* carrier and amplitude from a settled transient
save xdut.xtx.outp xdut.xtx.outn
tran 4p 50n 30n 4p
let vd = v(xdut.xtx.outp) - v(xdut.xtx.outn)
wrdata noise_carrier.txt vd
destroy all

* enabled at the operating point, balanced and not oscillating
alterparam en_start = 1
reset
noise v(xdut.xtx.outp,xdut.xtx.outn) itest lin 26 2.0e9 2.75e9
setplot noise1
let inoise = inoise_spectrum
let onoise = onoise_spectrum
wrdata noise_density.txt inoise onoise
.endc
.end
