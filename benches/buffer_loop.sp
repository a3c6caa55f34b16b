stability of the driver buffer's self-biased common mode, the loop broken at its gates
.include ../spice/pesca_tx.spice
.include pesca_fixture.spice

vdd vdd 0 {vdd}
vdig vdig 0 {vdd}
vbias vbias 0 {vdd}

* enabled and searching at code 32, the driver quiet
ven en_drive 0 {vdd}
vdata data_drive 0 {vdd}
vdone done_drive 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 {vdd}

xdut en_drive data_drive done_drive c0 c1 c2 c3 c4 c5 en data drive div vdd vdig vbias 0 pesca_fixture

* Both gates are broken together between their bias resistor and the gate, because the
* loop closes through the common mode only: a differential signal cancels at buf_cm.
* The control section opens each resistor's head and gives its value to a copy in series
* with a probe voltage source and a probe current source, both zero at DC.
rhead1 xdut.xtx.xdriver.xrg1.rb probe1 1e15
vprobe1 xdut.xtx.xdriver.gateb1 probe1 dc 0 ac 0
iprobe1 0 probe1 dc 0 ac 0
rhead2 xdut.xtx.xdriver.xrg2.rb probe2 1e15
vprobe2 xdut.xtx.xdriver.gateb2 probe2 dc 0 ac 0
iprobe2 0 probe2 dc 0 ac 0

.control
set num_threads=1

* operating point before the breaks
save xdut.xtx.xdriver.gateb1 xdut.xtx.xdriver.gateb2 xdut.xtx.xdriver.buf_cm
op
let closed = v(xdut.xtx.xdriver.buf_cm)
set closed_plot = $curplot

* breaks
let head = @r.xdut.xtx.xdriver.xrg1.rhead[resistance]
alter @rhead1[resistance] = $&head
alter @r.xdut.xtx.xdriver.xrg1.rhead[resistance] = 1e15
let head = @r.xdut.xtx.xdriver.xrg2.rhead[resistance]
alter @rhead2[resistance] = $&head
alter @r.xdut.xtx.xdriver.xrg2.rhead[resistance] = 1e15

* the same operating point through the breaks
op
let cm = {$closed_plot}.closed
let shift = 1e3 * abs(v(xdut.xtx.xdriver.buf_cm) - cm)
echo "buffer_cm_v = $&cm"
echo "break_shift_mv = $&shift"

* voltage, then current, injected at both breaks alike
save probe1 i(vprobe1)
alter @vprobe1[acmag] = 1
alter @vprobe2[acmag] = 1
ac dec 50 100k 100g
let voltage_ratio = -v(probe1) / (v(probe1) + 1)
set voltage_plot = $curplot
alter @vprobe1[acmag] = 0
alter @vprobe2[acmag] = 0

alter @iprobe1[acmag] = 1
alter @iprobe2[acmag] = 1
ac dec 50 100k 100g
let current_ratio = (1 + i(vprobe1)) / -i(vprobe1)

let ratio = {$voltage_plot}.voltage_ratio
let loop = (ratio * current_ratio - 1) / (ratio + current_ratio + 2)
let gain = db(loop)
let peak = vecmax(gain)
meas ac peak_hz when gain=peak
echo "buffer_loop_peak_db = $&peak"
.endc
.end
