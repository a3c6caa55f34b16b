.subckt pesca_driver inp inn loopp loopn tail tail_buf bias key key_drv damp b2 b3 b4 b5 vmid vhigh vdd vss

* complementary branches
xmn1 loopp gaten1 tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xmn2 loopn gaten2 tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
xmp1 loopp gatep1 vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.18 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38  $ 0.18 um leaks about a third of 0.15 um while disabled
xmp2 loopn gatep2 vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.18 nf=20 ad=8.7 as=9.57 pd=65.8 ps=72.38

* buffer between the tank and the branches
* It runs from enable on, so the tank sees the same load whether the driver is
* keyed or quiet. Its swing is the mirror's tail current into poly loads, which
* follows no supply.
xcb1 inp gateb1 sky130_fd_pr__cap_mim_m3_1 w=9 l=9  $ 4x the gate
xcb2 inn gateb2 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xbn1 bufn gateb1 tail_buf vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xbn2 bufp gateb2 tail_buf vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xrl1 vdd bufn vss sky130_fd_pr__res_high_po w=5.73 l=4  $ about 300 ohm, so the 2.4 ma tail gives 0.31 to 0.33 v a side at every corner
xrl2 vdd bufp vss sky130_fd_pr__res_high_po w=5.73 l=4

* The driving branches loaded the tank by about 55 fF per side more than the
* buffer's input does, and the band was centred with that load.
xmcp vss inp vss vss sky130_fd_pr__nfet_01v8 w=11.5 l=1 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58
xmcn vss inn vss vss sky130_fd_pr__nfet_01v8 w=11.5 l=1 nf=1 ad=3.335 as=3.335 pd=23.58 ps=23.58

* buffer gates at its own output common mode
xrm1 bufp buf_cm vss sky130_fd_pr__res_high_po w=0.69 l=8
xrm2 bufn buf_cm vss sky130_fd_pr__res_high_po w=0.69 l=8
xrg1 gateb1 buf_cm vss sky130_fd_pr__res_high_po w=0.69 l=4  $ about 2 kohm, costs 7 % of the tank conductance
xrg2 gateb2 buf_cm vss sky130_fd_pr__res_high_po w=0.69 l=4

* branch gates coupled from the buffer
xcn1 bufp gaten1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 4x the gate
xcn2 bufn gaten2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcp1 bufp gatep1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcp2 bufn gatep2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrn1 gaten1 nbias vss sky130_fd_pr__res_high_po w=0.69 l=8
xrn2 gaten2 nbias vss sky130_fd_pr__res_high_po w=0.69 l=8
xrp1 gatep1 bias vss sky130_fd_pr__res_high_po w=0.69 l=8
xrp2 gatep2 bias vss sky130_fd_pr__res_high_po w=0.69 l=8

* gate bias while driving
* The pmos gates mirror a diode fed by one reference unit, so each branch's
* pmos can carry about 1.6 times its half of the tail at every corner and sits
* at the edge of triode, where a fixed bias put it in deep triode at fast and
* shunted the loop with about 60 ohm.
xpd bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.18 nf=3 ad=2.175 as=2.9 pd=17.9 ps=23.8
xph bias key_drv vhigh vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ pmos gates to vhigh while quiet, which keeps the pmos off and its own gate oxide under 1.98 v
xra vdd nbias vss sky130_fd_pr__res_high_po w=0.69 l=0.8
xrb nbias bias_foot vss sky130_fd_pr__res_high_po w=0.69 l=9.2
xmf bias_foot key_drv vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* The tank rings on for about 0.7 ns after its tail stops and keeps driving
* the coupled gates, so the tank is shorted too while the oscillator's key is low.
xmq inp key inn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* loop resonating capacitors
xcrp loopp vss sky130_fd_pr__cap_mim_m3_1 w=22.9 l=22.9  $ with the switched part and the drains, 1.5 pf at the code that calibration finds
xcrn loopn vss sky130_fd_pr__cap_mim_m3_1 w=22.9 l=22.9

* The bank's upper bits switch about 10 fF per code onto each loop terminal.
* The code that calibration finds carries the MIM corner, so the loop's MIM
* tracks the tank's and the loop stays centred on the carrier. An off switch's
* middle node sits at vmid, as the bank's do, from an inverter whose pmos has
* its own well on vmid, because on a vdd well it barely turns on at slow.
xc5p loopp sw5p sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
xc5n loopn sw5n sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6
xs5p sw5p on5 vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16 ad=18.56 as=20.88 pd=130.32 ps=146.61
xs5n sw5n on5 vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16 ad=18.56 as=20.88 pd=130.32 ps=146.61
xr5p sw5p off5 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xr5n sw5n off5 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xi5n off5 b5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5p off5 b5 vmid vmid sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ pfet_01v8 gives about 1 ua per um at 0.85 v of vsg at slow
xc4p loopp sw4p sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
xc4n loopn sw4n sky130_fd_pr__cap_mim_m3_1 w=8.9 l=8.9
xs4p sw4p on4 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xs4n sw4n on4 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xr4p sw4p off4 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xr4n sw4n off4 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xi4n off4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4p off4 b4 vmid vmid sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xc3p loopp sw3p sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xc3n loopn sw3n sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3
xs3p sw3p on3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xs3n sw3n on3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xr3p sw3p off3 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xr3n sw3n off3 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xi3n off3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p off3 b3 vmid vmid sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xc2p loopp sw2p sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xc2n loopn sw2n sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xs2p sw2p on2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xs2n sw2n on2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
xr2p sw2p off2 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xr2n sw2n off2 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xi2n off2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p off2 b2 vmid vmid sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* switch gates from vhigh, whose few tens of mv under vdd cover the carrier's
* ripple below vss on an on switch's channel
xga2n bn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xga2p bn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb2n on2 bn2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb2p on2 bn2 vhigh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xga3n bn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xga3p bn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb3n on3 bn3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb3p on3 bn3 vhigh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xga4n bn4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xga4p bn4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb4n on4 bn4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb4p on4 bn4 vhigh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xga5n bn5 b5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xga5p bn5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb5n on5 bn5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgb5p on5 bn5 vhigh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop clamps
* Each terminal goes to vhigh through about 21 ohm, so the clamped loop sees
* about half of sqrt(L/C) across it and rings down within one period. The
* clamp is on vhigh rather than vss, because during the search the tank keeps
* swinging the coupled gates by about 0.4 V around their holds, and with the
* drains near vdd no oxide sees more than that swing. vhigh's few tens of mV
* under vdd take up the ripple that the quiet branches couple onto the loop.
xmd1 loopp key_drv vhigh vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
xmd2 loopn key_drv vhigh vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54

* While the clamps are saturated emptying the loop capacitors they do not
* damp the loop, so a gate across the terminals takes the loop's energy meanwhile.
xmdn loopp damp loopn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmdp loopp key_drv loopn vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* wire load estimate
cwp loopp vss 15f
cwn loopn vss 15f
cwt tail vss 5f
cwb tail_buf vss 5f
.ends pesca_driver
