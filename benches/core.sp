tail current of the oscillator core on a kit mirror
.include ../spice/pesca_osc_core.spice
.include ../spice/pesca_passives.spice

vdd vdd 0 {vdd}

* 0.4 ma reference through a pmos mirror on vdd, as the microcontroller's bias block
ibias pbias 0 0.4m
xbias_master pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=8 ad=13.92 as=15.66 pd=103.48 ps=116.39
xbias_out iref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=8 ad=13.92 as=15.66 pd=103.48 ps=116.39

* 1:5 tail mirror of the keying block
xref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xt1 tail_mirror iref 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xt2 tail_mirror iref 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xt3 tail_mirror iref 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xt4 tail_mirror iref 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xt5 tail_mirror iref 0 0 sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
vtail tail tail_mirror 0

* enable with real edges
vhold hold_n 0 pwl(0 0 1n 0 1.1n {vdd})
vkey key 0 pwl(0 0 1n 0 1.1n {vdd})

xdut outp outn tail hold_n key vdd 0 pesca_osc_core
xcoils outp outn pesca_coils

* fixed tank capacitance in place of the bank, driver and prescaler, near 2.45 ghz
ctankp outp 0 1.2p
ctankn outn 0 1.2p

* start-up imbalance of 8 fc, about 10 mv across the tank
ikick outp outn pwl(0 0 3n 0 3.01n 800u 3.02n 0)

.control
set num_threads=1
save i(vtail) outp outn
tran 2p 40n 0 2p
meas tran tail_a avg i(vtail) from=30n to=40n
meas tran swing_max max v(outp) from=30n to=40n
meas tran swing_min min v(outp) from=30n to=40n
let tail_ma = abs(tail_a)*1e3
let swing_v = swing_max - swing_min
echo "tail_ma = $&tail_ma"
echo "swing_v = $&swing_v"
.endc
.end
