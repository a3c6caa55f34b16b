differential capacitance of the bank over the bank code
.include ../spice/pesca_cap_bank.spice

.param code=0
vdd vdd 0 {vdd}
vb0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb5 b5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* vmid at 0.6 vdd from a divider of 25 kohm poly resistors, two above and three below
xrv0 vdd rv1 0 sky130_fd_pr__res_high_po w=0.35 l=27.3
xrv1 rv1 vmid 0 sky130_fd_pr__res_high_po w=0.35 l=27.3
xrv2 vmid rv2 0 sky130_fd_pr__res_high_po w=0.35 l=27.3
xrv3 rv2 rv3 0 sky130_fd_pr__res_high_po w=0.35 l=27.3
xrv4 rv3 0 0 sky130_fd_pr__res_high_po w=0.35 l=27.3

* tank driven differentially at its common mode through 50 ohm per side
vp srcp 0 dc {0.55*vdd} ac 0.5
vn srcn 0 dc {0.55*vdd} ac 0.5 180
rsp srcp outp 50
rsn srcn outn 50

xdut outp outn b0 b1 b2 b3 b4 b5 vmid vdd vdd 0 pesca_cap_bank

.control
set num_threads=1
foreach code 0 1 2 3 4 7 8 15 16 31 32 63
  alterparam code = $code
  reset
  save outp outn vp#branch
  ac lin 1 2.45g 2.45g
  let cdiff = imag(-i(vp)/(v(outp)-v(outn)))/(2*pi*2.45g)
  set c{$code} = $&cdiff
  destroy all
end

* carry steps in units of the step from code 0 to 1
let unit = $c1 - $c0
let steps = vector(6)
let steps[0] = ($c2 - $c1)/unit
let steps[1] = ($c3 - $c2)/unit
let steps[2] = ($c4 - $c3)/unit
let steps[3] = ($c8 - $c7)/unit
let steps[4] = ($c16 - $c15)/unit
let steps[5] = ($c32 - $c31)/unit
let dnl_max = vecmax(abs(steps - 1))
let unit_ff = unit*1e15
let span_ff = ($c63 - $c0)*1e15
let low_units = vecmin(steps)
let high_units = vecmax(steps)
echo "unit_ff = $&unit_ff"
echo "span_ff = $&span_ff"
echo "step_low_units = $&low_units"
echo "step_high_units = $&high_units"
echo "dnl_max = $&dnl_max"
let step_c2 = steps[0]
let step_c3 = steps[1]
let step_c4 = steps[2]
let step_c8 = steps[3]
let step_c16 = steps[4]
let step_c32 = steps[5]
echo "step_c2_units = $&step_c2"
echo "step_c3_units = $&step_c3"
echo "step_c4_units = $&step_c4"
echo "step_c8_units = $&step_c8"
echo "step_c16_units = $&step_c16"
echo "step_c32_units = $&step_c32"
.endc
.end
