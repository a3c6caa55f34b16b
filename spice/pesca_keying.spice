.subckt pesca_keying iref en data drive tail_osc tail_drv tail_buf bias_drv hold_n key key_drv damp vmid vhigh vdd vss

* oscillator key = en and data
xnop1 stop en vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ drives the tail gate line switches
xnop2 stop data vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xnon1 stop en stop_mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnon2 stop_mid data vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ narrow, because the data pin is driven by a small gate
xkeyn key stop vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xkeyp key stop vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ narrow, it leaks while disabled

* driver key = en and drive, damp = not key_drv straight from the gate
* Every off bit starts with full loop current until damp rises, so damp is the
* nand output itself and key_drv comes one inverter later.
xnap1 damp en vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ drives the loop clamps
xnap2 damp drive vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xnan1 damp en damp_mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnan2 damp_mid drive vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xkdn key_drv damp vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=27.48 ps=36.64
xkdp key_drv damp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* hold_n = en
xenn en_n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenp en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xholdn hold_n en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdp hold_n en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode branch switch, open while en is low
xsrn iref en diode vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=27.48 ps=36.64  $ both halves have about 0.1 v of overdrive at slow, and 8 um starved the reference
xsrp iref en_n diode vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* reference unit
xref diode diode vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06  $ 0.12 v overdrive at 0.4 mA; l short to charge the gate lines in 3 ns

* oscillator gate line, transmission gate and pull-down
xtgn diode key gate_osc vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=27.48 ps=36.64  $ little overdrive at slow, where 4 um left the gate line 5 ns behind the diode
xtgp diode stop gate_osc vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpd gate_osc stop vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ stops the tail within about 0.1 ns

* oscillator tail, 5 units
xto1 tail_osc gate_osc vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xto2 tail_osc gate_osc vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xto3 tail_osc gate_osc vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xto4 tail_osc gate_osc vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xto5 tail_osc gate_osc vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* driver gate line, transmission gate and pull-down
* The driver's tail swings at twice the carrier, and through its gates and the
* diode that ripple reached the oscillator's tail and moved the carrier by 0.1 %
* at fast whenever the driver keyed. The resistor keeps it off the diode.
xrdrv diode diode_drv vss sky130_fd_pr__res_high_po w=0.69 l=4  $ about 2 kohm, with the gate line a pole near 130 mhz
xtdn diode_drv key_drv gate_drv vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=27.48 ps=36.64
xtdp diode_drv damp gate_drv vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpdd gate_drv damp vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* driver tail, 5 units
xtd1 tail_drv gate_drv vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xtd2 tail_drv gate_drv vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xtd3 tail_drv gate_drv vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xtd4 tail_drv gate_drv vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xtd5 tail_drv gate_drv vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* buffer gate line, on while en is high
xtbn diode en gate_buf vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtbp diode en_n gate_buf vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpdb gate_buf en_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* buffer tail, 6 units
xtu1 tail_buf gate_buf vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xtu2 tail_buf gate_buf vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xtu3 tail_buf gate_buf vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xtu4 tail_buf gate_buf vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xtu5 tail_buf gate_buf vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
xtu6 tail_buf gate_buf vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* driver pmos reference, 1 unit
xtb bias_drv gate_drv vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* vhigh feeds the gate drivers of the bank's and the loop's on switches. vmid's
* current through the resistor keeps it about 50 mV under vdd while enabled, and
* it rests at vdd while disabled.
xvhi vdd vhigh vss sky130_fd_pr__res_high_po w=5.73 l=0.8  $ about 120 ohm

* Off-bit middle nodes of the bank and the loop MIMs sit at vmid, so the carrier's
* peaks stay under 1.98 V across every switch oxide. vmid is held at vdd while
* disabled, because at enable the tank falls by up to 1 V and carries the off
* nodes of the bank down with it, which from 0 V forward-biased their junctions.
* Its source is about 0.9 kohm, because at fast the off nodes start above vmid and
* a softer vmid let the small bits meet the carrier's first full swing above 1.98 V.
xvtop vhigh vmid vss sky130_fd_pr__res_high_po w=2.07 l=8
xvbot vmid vmid_foot vss sky130_fd_pr__res_high_po w=2.07 l=18.6  $ 0.7 vdd, about 0.4 ma while enabled
xvsw vmid_foot en vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xvdec vmid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire load estimate
cwg gate_osc vss 10f
cwgd gate_drv vss 10f
cwd diode vss 5f
cwo tail_osc vss 10f
cwt tail_drv vss 10f
cwb gate_buf vss 10f
.ends pesca_keying
