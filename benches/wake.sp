off-bit middle nodes after a wake-up, when the first window opens
.include ../spice/pesca_tx.spice
.include pesca_fixture.spice

* a cold wake-up holds the reset code until START and then 32; a warm one keeps its code
.param code_reset=0 code_start=32
vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vbias vbias 0 {vdd}

* enable at 2 ns, START at its earliest phase 62.5 ns later, done low
ven en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
vdata data_drive 0 {vdd}
vdone done_drive 0 0
vc0 c0 0 pwl(0 {vdd*(floor(code_reset/1)-2*floor(code_reset/2))} 64.5n {vdd*(floor(code_reset/1)-2*floor(code_reset/2))} 64.6n {vdd*(floor(code_start/1)-2*floor(code_start/2))})
vc1 c1 0 pwl(0 {vdd*(floor(code_reset/2)-2*floor(code_reset/4))} 64.5n {vdd*(floor(code_reset/2)-2*floor(code_reset/4))} 64.6n {vdd*(floor(code_start/2)-2*floor(code_start/4))})
vc2 c2 0 pwl(0 {vdd*(floor(code_reset/4)-2*floor(code_reset/8))} 64.5n {vdd*(floor(code_reset/4)-2*floor(code_reset/8))} 64.6n {vdd*(floor(code_start/4)-2*floor(code_start/8))})
vc3 c3 0 pwl(0 {vdd*(floor(code_reset/8)-2*floor(code_reset/16))} 64.5n {vdd*(floor(code_reset/8)-2*floor(code_reset/16))} 64.6n {vdd*(floor(code_start/8)-2*floor(code_start/16))})
vc4 c4 0 pwl(0 {vdd*(floor(code_reset/16)-2*floor(code_reset/32))} 64.5n {vdd*(floor(code_reset/16)-2*floor(code_reset/32))} 64.6n {vdd*(floor(code_start/16)-2*floor(code_start/32))})
vc5 c5 0 pwl(0 {vdd*(floor(code_reset/32)-2*floor(code_reset/64))} 64.5n {vdd*(floor(code_reset/32)-2*floor(code_reset/64))} 64.6n {vdd*(floor(code_start/32)-2*floor(code_start/64))})

xdut en_drive data_drive done_drive c0 c1 c2 c3 c4 c5 en data drive div vdd vdig vbias 0 pesca_fixture

ikick xdut.xtx.outp xdut.xtx.outn pwl(0 0 3.6n 0 3.61n 800u 3.62n 0)

.control
set num_threads=1

* cold wake-up, code 0 until START, then 32
save xdut.xtx.vmid @m.xdut.xtx.xkeying.xvsw.msky130_fd_pr__nfet_01v8[vds]
save xdut.xtx.xbank.sp0 xdut.xtx.xbank.sp1 xdut.xtx.xbank.sp2 xdut.xtx.xbank.sp3 xdut.xtx.xbank.sp4 xdut.xtx.xbank.sp5
save xdut.xtx.xbank.sn0 xdut.xtx.xbank.sn1 xdut.xtx.xbank.sn2 xdut.xtx.xbank.sn3 xdut.xtx.xbank.sn4 xdut.xtx.xbank.sn5
save xdut.xtx.xdriver.sw2p xdut.xtx.xdriver.sw3p xdut.xtx.xdriver.sw4p
save xdut.xtx.xdriver.sw2n xdut.xtx.xdriver.sw3n xdut.xtx.xdriver.sw4n
tran 10p 400n 0 10p

meas tran vmid_disabled find v(xdut.xtx.vmid) at=1.9n
meas tran vmid_settled avg v(xdut.xtx.vmid) from=350n to=400n
meas tran vmid_before avg v(xdut.xtx.vmid) from=300n to=350n
meas tran switch_vds avg @m.xdut.xtx.xkeying.xvsw.msky130_fd_pr__nfet_01v8[vds] from=350n to=400n
let cold_drift = abs(vmid_settled - vmid_before)

* extremes of every off bank middle node, bit 5 until START and the others to the window
let cold_low = 10
let cold_high = 0
foreach node sp0 sp1 sp2 sp3 sp4 sn0 sn1 sn2 sn3 sn4
  meas tran low min v(xdut.xtx.xbank.$node) from=2n to=132n
  meas tran high max v(xdut.xtx.xbank.$node) from=2n to=132n
  let cold_low = (cold_low + low - abs(cold_low - low)) / 2
  let cold_high = (cold_high + high + abs(cold_high - high)) / 2
end
foreach node sp5 sn5
  meas tran low min v(xdut.xtx.xbank.$node) from=2n to=64.5n
  meas tran high max v(xdut.xtx.xbank.$node) from=2n to=64.5n
  let cold_low = (cold_low + low - abs(cold_low - low)) / 2
  let cold_high = (cold_high + high + abs(cold_high - high)) / 2
end

* Each off pair is judged by its common mode, because a 10 ns mean of one node keeps a few mV of
* the carrier's differential swing from the partial cycle at its ends.
let pair0 = (v(xdut.xtx.xbank.sp0) + v(xdut.xtx.xbank.sn0)) / 2
let pair1 = (v(xdut.xtx.xbank.sp1) + v(xdut.xtx.xbank.sn1)) / 2
let pair2 = (v(xdut.xtx.xbank.sp2) + v(xdut.xtx.xbank.sn2)) / 2
let pair3 = (v(xdut.xtx.xbank.sp3) + v(xdut.xtx.xbank.sn3)) / 2
let pair4 = (v(xdut.xtx.xbank.sp4) + v(xdut.xtx.xbank.sn4)) / 2
let loop2 = (v(xdut.xtx.xdriver.sw2p) + v(xdut.xtx.xdriver.sw2n)) / 2
let loop3 = (v(xdut.xtx.xdriver.sw3p) + v(xdut.xtx.xdriver.sw3n)) / 2
let loop4 = (v(xdut.xtx.xdriver.sw4p) + v(xdut.xtx.xdriver.sw4n)) / 2

* off pairs against vmid's settled level as the first window opens, 62.5 ns after START
let cold_worst = 0
foreach pair pair0 pair1 pair2 pair3 pair4 loop2 loop3 loop4
  meas tran mean avg $pair from=122n to=132n
  let offset = abs(mean - vmid_settled)
  let cold_worst = (cold_worst + offset + abs(cold_worst - offset)) / 2
end
set cold_plot = $curplot

* warm wake-up at code 18, the slow corner's calibrated code, with bit 5 and three others clear
alterparam code_reset = 18
alterparam code_start = 18
reset
save xdut.xtx.vmid
save xdut.xtx.xbank.sp0 xdut.xtx.xbank.sp2 xdut.xtx.xbank.sp3 xdut.xtx.xbank.sp5
save xdut.xtx.xbank.sn0 xdut.xtx.xbank.sn2 xdut.xtx.xbank.sn3 xdut.xtx.xbank.sn5
save xdut.xtx.xdriver.sw2p xdut.xtx.xdriver.sw3p xdut.xtx.xdriver.sw5p
save xdut.xtx.xdriver.sw2n xdut.xtx.xdriver.sw3n xdut.xtx.xdriver.sw5n
tran 10p 400n 0 10p

meas tran vmid_settled avg v(xdut.xtx.vmid) from=350n to=400n
meas tran vmid_before avg v(xdut.xtx.vmid) from=300n to=350n
let warm_drift = abs(vmid_settled - vmid_before)

let warm_low = 10
let warm_high = 0
foreach node sp0 sp2 sp3 sp5 sn0 sn2 sn3 sn5
  meas tran low min v(xdut.xtx.xbank.$node) from=2n to=132n
  meas tran high max v(xdut.xtx.xbank.$node) from=2n to=132n
  let warm_low = (warm_low + low - abs(warm_low - low)) / 2
  let warm_high = (warm_high + high + abs(warm_high - high)) / 2
end

let pair0 = (v(xdut.xtx.xbank.sp0) + v(xdut.xtx.xbank.sn0)) / 2
let pair2 = (v(xdut.xtx.xbank.sp2) + v(xdut.xtx.xbank.sn2)) / 2
let pair3 = (v(xdut.xtx.xbank.sp3) + v(xdut.xtx.xbank.sn3)) / 2
let pair5 = (v(xdut.xtx.xbank.sp5) + v(xdut.xtx.xbank.sn5)) / 2
let loop2 = (v(xdut.xtx.xdriver.sw2p) + v(xdut.xtx.xdriver.sw2n)) / 2
let loop3 = (v(xdut.xtx.xdriver.sw3p) + v(xdut.xtx.xdriver.sw3n)) / 2
let loop5 = (v(xdut.xtx.xdriver.sw5p) + v(xdut.xtx.xdriver.sw5n)) / 2
let warm_worst = 0
foreach pair pair0 pair2 pair3 pair5 loop2 loop3 loop5
  meas tran mean avg $pair from=122n to=132n
  let offset = abs(mean - vmid_settled)
  let warm_worst = (warm_worst + offset + abs(warm_worst - offset)) / 2
end

let wake_cold_mv = 1e3 * {$cold_plot}.cold_worst
let wake_warm_mv = 1e3 * warm_worst
let wake_offset_mv = (wake_cold_mv + wake_warm_mv + abs(wake_cold_mv - wake_warm_mv)) / 2
let vmid_drift_mv = 1e3 * ({$cold_plot}.cold_drift + warm_drift + abs({$cold_plot}.cold_drift - warm_drift)) / 2
let cold_low_v = {$cold_plot}.cold_low
let vmid_v = {$cold_plot}.vmid_settled
let vmid_disabled_v = {$cold_plot}.vmid_disabled
let vmid_switch_mv = 1e3 * {$cold_plot}.switch_vds
echo "vmid_disabled_v = $&vmid_disabled_v"
echo "vmid_v = $&vmid_v"
echo "vmid_switch_mv = $&vmid_switch_mv"
let off_node_low_v = (cold_low_v + warm_low - abs(cold_low_v - warm_low)) / 2
echo "off_node_low_cold_v = $&cold_low_v"
echo "off_node_low_warm_v = $&warm_low"
echo "off_node_low_v = $&off_node_low_v"
let cold_high_v = {$cold_plot}.cold_high
let off_node_high_v = (cold_high_v + warm_high + abs(cold_high_v - warm_high)) / 2
echo "off_node_high_v = $&off_node_high_v"
echo "vmid_drift_mv = $&vmid_drift_mv"
echo "wake_cold_mv = $&wake_cold_mv"
echo "wake_warm_mv = $&wake_warm_mv"
echo "wake_offset_mv = $&wake_offset_mv"
.endc
.end
