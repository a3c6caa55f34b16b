.subckt pesca_keying iref en data tail_osc tail_drv bias_drv hold_n key damp vdd vss

* damp = not key, straight from the gate
* Every off bit starts with full loop current until damp rises, so damp is the
* nand output itself and key comes one inverter later.
xnap1 damp en vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ drives the two pull-down gates
xnap2 damp data vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xnan1 damp en nand_mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnan2 nand_mid data vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ narrow, because the data pin is driven by a small gate and its fall starts every off bit
xkeyn key damp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xkeyp key damp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ narrow, it leaks while disabled

* hold_n = en
xenn en_n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdn hold_n en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp hold_n en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode branch switch, open while en is low
xsrn iref en diode vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=27.48 ps=36.64  $ both halves have about 0.1 v of overdrive at slow, and 8 um starved the reference
xsrp iref en_n diode vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* reference unit
xref diode diode vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06  $ 0.12 v overdrive at 0.4 mA; l short to charge the gate line in 3 ns

* gate line transmission gate and pull-down
xtgn diode key gate vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=27.48 ps=36.64  $ little overdrive at slow, where 4 um left the gate line 5 ns behind the diode
xtgp diode damp gate vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpd gate damp vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ stops both tails within about 0.1 ns of damp

* oscillator tail, 5 units
xto1 tail_osc gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xto2 tail_osc gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xto3 tail_osc gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xto4 tail_osc gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xto5 tail_osc gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* driver tail, 5 units
xtd1 tail_drv gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xtd2 tail_drv gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xtd3 tail_drv gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xtd4 tail_drv gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xtd5 tail_drv gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* driver pmos reference, 1 unit
xtb bias_drv gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* wire load estimate
cwg gate vss 20f
cwd diode vss 5f
cwo tail_osc vss 10f
cwt tail_drv vss 10f
.ends pesca_keying
