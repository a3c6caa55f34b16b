supply current of the disabled transmitter
.include ../spice/pesca_tx.spice
.include pesca_fixture.spice

vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vbias vbias 0 {vdd}

* enable low and data high, with the reset code that the calibration logic holds while disabled
ven en_drive 0 0
vdata data_drive 0 {vdd}
* done is low while disabled, because en low resets the logic
vdone done_drive 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

xdut en_drive data_drive done_drive c0 c1 c2 c3 c4 c5 en data drive div vdd vdig vbias 0 pesca_fixture

.control
set num_threads=1
save i(vdd) xdut.xtx.vmid
tran 100p 300n 0 1n

* a failed operating point falls back to a transient, so the current is read late
meas tran supply_a avg i(vdd) from=200n to=300n
meas tran vmid_disabled_v avg v(xdut.xtx.vmid) from=200n to=300n
let idle_ua = abs(supply_a)*1e6
echo "vmid_disabled_v = $&vmid_disabled_v"
echo "idle_ua = $&idle_ua"
.endc
.end
