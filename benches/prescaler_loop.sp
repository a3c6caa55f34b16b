stability of the prescaler's self-biased input stages, each loop broken at its gate
.include ../spice/pesca_tx.spice

vdd vdd 0 {vdd}
vdig vdig 0 {vdd}

ven en_drive 0 {vdd}
xen en_drive 0 0 vdig vdig en sky130_fd_sc_hd__buf_2

* the tank at its common mode through its coils
vtank xcoils.centre 0 {vdd-0.65}  $ near the common mode, which the coupled gates never see at DC
xcoils inp inn pesca_coils
ctankp inp 0 1.5p  $ the tank's capacitance per side at mid code
ctankn inn 0 1.5p

xdut inp inn en div vdd 0 pesca_prescaler
xload div 0 0 0 vdig vdig load_q sky130_fd_sc_hd__dfxtp_1

* Each loop is broken between its bias resistor and the gates for Middlebrook's double
* injection. The control section opens the resistor's head, from its inner node rb to the
* gate, and gives its value to a copy in series with a probe voltage source and a probe
* current source, both zero at DC, so the operating point and the other loops are kept.
rhead_in xdut.xrin.rb probe_in 1e15
vprobe_in xdut.in_gate probe_in dc 0 ac 0
iprobe_in 0 probe_in dc 0 ac 0
rhead_mid xdut.xrmid.rb probe_mid 1e15
vprobe_mid xdut.mid_gate probe_mid dc 0 ac 0
iprobe_mid 0 probe_mid dc 0 ac 0
rhead_last xdut.xrlast.rb probe_last 1e15
vprobe_last xdut.last_gate probe_last dc 0 ac 0
iprobe_last 0 probe_last dc 0 ac 0
rhead_dummy xdut.xrdumin.rb probe_dummy 1e15
vprobe_dummy xdut.dummy_gate probe_dummy dc 0 ac 0
iprobe_dummy 0 probe_dummy dc 0 ac 0
rhead_dummy_mid xdut.xrdummid.rb probe_dummy_mid 1e15
vprobe_dummy_mid xdut.dummy_mid_gate probe_dummy_mid dc 0 ac 0
iprobe_dummy_mid 0 probe_dummy_mid dc 0 ac 0

.control
set num_threads=1

* operating point before the breaks
save xdut.in_gate xdut.mid_gate xdut.last_gate xdut.dummy_gate xdut.dummy_mid_gate
op
let closed = vector(5)
let closed[0] = v(xdut.in_gate)
let closed[1] = v(xdut.mid_gate)
let closed[2] = v(xdut.last_gate)
let closed[3] = v(xdut.dummy_gate)
let closed[4] = v(xdut.dummy_mid_gate)
set closed_plot = $curplot

* breaks
let head = @r.xdut.xrin.rhead[resistance]
alter @rhead_in[resistance] = $&head
alter @r.xdut.xrin.rhead[resistance] = 1e15
let head = @r.xdut.xrmid.rhead[resistance]
alter @rhead_mid[resistance] = $&head
alter @r.xdut.xrmid.rhead[resistance] = 1e15
let head = @r.xdut.xrlast.rhead[resistance]
alter @rhead_last[resistance] = $&head
alter @r.xdut.xrlast.rhead[resistance] = 1e15
let head = @r.xdut.xrdumin.rhead[resistance]
alter @rhead_dummy[resistance] = $&head
alter @r.xdut.xrdumin.rhead[resistance] = 1e15
let head = @r.xdut.xrdummid.rhead[resistance]
alter @rhead_dummy_mid[resistance] = $&head
alter @r.xdut.xrdummid.rhead[resistance] = 1e15

* the same operating point through the breaks
op
let broken = vector(5)
let broken[0] = v(xdut.in_gate)
let broken[1] = v(xdut.mid_gate)
let broken[2] = v(xdut.last_gate)
let broken[3] = v(xdut.dummy_gate)
let broken[4] = v(xdut.dummy_mid_gate)
let shift = 1e3 * vecmax(abs(broken - {$closed_plot}.closed))
echo "break_shift_mv = $&shift"

* A loop whose gain never reaches 1 has no crossing, so its margin is undefined rather than
* large. For these stages it would mean an inverter with no gain, most likely one pushed off
* its bias, so the worst margin is then left unprinted and the row fails for want of it,
* while each loop's peak gain shows why.
set worst = 1000
set uncrossed = 0

* ngspice's foreach has no keyword, so in is the first stage
foreach stage in mid last dummy dummy_mid
  save probe_{$stage} i(vprobe_{$stage})
  alter @vprobe_{$stage}[acmag] = 1
  ac dec 50 100k 100g
  let voltage_ratio = -v(probe_{$stage}) / (v(probe_{$stage}) + 1)
  set voltage_plot = $curplot
  alter @vprobe_{$stage}[acmag] = 0

  alter @iprobe_{$stage}[acmag] = 1
  ac dec 50 100k 100g
  let current_ratio = (1 + i(vprobe_{$stage})) / -i(vprobe_{$stage})
  alter @iprobe_{$stage}[acmag] = 0

  let ratio = {$voltage_plot}.voltage_ratio
  let loop = (ratio * current_ratio - 1) / (ratio + current_ratio + 2)
  let gain = db(loop)
  let phase = 180 / pi * cph(loop)
  let peak = vecmax(gain)
  let top_gain = gain[length(gain) - 1]
  echo "{$stage}_peak_gain_db = $&peak"
  if peak > 0 & top_gain < 0
    meas ac crossing when gain=0 fall=1
    meas ac crossing_phase find phase at=crossing
    let margin = 180 + crossing_phase
    let crossing_ghz = crossing / 1e9
    echo "{$stage}_crossing_ghz = $&crossing_ghz"
    echo "{$stage}_margin_deg = $&margin"
    let worst = $worst
    if margin < worst
      set worst = "$&margin"
    end
  else
    echo "no unity-gain crossing in the {$stage} loop"
    set uncrossed = 1
  end
end
if $uncrossed = 0
  echo "phase_margin_deg = $worst"
end
.endc
.end
