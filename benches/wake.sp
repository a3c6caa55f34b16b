off-bit middle nodes after a wake-up, before the first window
.include ../spice/pesca_tx.spice
.include pesca_fixture.spice

.param code=32
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vbias vbias 0 {vdd}

* the search's first code, with done low
ven en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
vdata data_drive 0 {vdd}
vdone done_drive 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 {vdd}

xdut en_drive data_drive done_drive c0 c1 c2 c3 c4 c5 en data drive div vdd vdig vbias 0 pesca_fixture

ikick xdut.xtx.outp xdut.xtx.outn pwl(0 0 3.6n 0 3.61n 800u 3.62n 0)

.control
set num_threads=1
save xdut.xtx.vmid
save xdut.xtx.xbank.sp0 xdut.xtx.xbank.sp1 xdut.xtx.xbank.sp2 xdut.xtx.xbank.sp3 xdut.xtx.xbank.sp4
save xdut.xtx.xbank.sn0 xdut.xtx.xbank.sn1 xdut.xtx.xbank.sn2 xdut.xtx.xbank.sn3 xdut.xtx.xbank.sn4
save xdut.xtx.xdriver.sw2p xdut.xtx.xdriver.sw3p xdut.xtx.xdriver.sw4p
save xdut.xtx.xdriver.sw2n xdut.xtx.xdriver.sw3n xdut.xtx.xdriver.sw4n
tran 10p 200n 0 10p

* mean of each off middle node against vmid as the first window opens
meas tran vmid_early avg v(xdut.xtx.vmid) from=185n to=195n
let worst = 0
foreach node xbank.sp0 xbank.sp1 xbank.sp2 xbank.sp3 xbank.sp4 xbank.sn0 xbank.sn1 xbank.sn2 xbank.sn3 xbank.sn4 xdriver.sw2p xdriver.sw3p xdriver.sw4p xdriver.sw2n xdriver.sw3n xdriver.sw4n
  meas tran mean avg v(xdut.xtx.$node) from=185n to=195n
  let offset = abs(mean - vmid_early)
  let worst = (worst + offset + abs(worst - offset)) / 2
end
let wake_offset_mv = 1e3 * worst
echo "vmid_v = $&vmid_early"
echo "wake_offset_mv = $&wake_offset_mv"
.endc
.end
