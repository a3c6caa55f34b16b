.subckt pesca_cap_bank outp outn b0 b1 b2 b3 b4 b5 vmid vhigh vdd vss
* the middle nodes of each bit sit on mK through 25 kohm, 0 V while the bit is on and vmid while it
* is off, so an off switch's gate sees vmid rather than vdd under the carrier's swing
* An on switch's gate is driven to vhigh, a few tens of mV under vdd while enabled, because the
* carrier's ripple takes its channel up to about 30 mV below vss.

* fixed centring capacitance
xcf outp outn sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8  $ 0.05 pf across the tank, sized with both drawn blocks extracted
xmcp vss outp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ gate capacitance moves a few percent where mim moves 12
xmcn vss outn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 0, 1 unit
xcp0_0 outp sp0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2  $ wider plates on bits 0 to 2, which lose part of their step to their own wires and to each other
xcn0_0 outn sn0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2
xms0 sp0 g0 sn0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ unshared diffusions in every bit, so each unit carries the same junction
xrp0 sp0 m0 vss sky130_fd_pr__res_high_po w=0.35 l=27.3  $ 25 kohm on every bit; a longer body's substrate capacitance shrinks the small bits
xrn0 sn0 m0 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xia0n bn0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xia0p bn0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib0n g0 bn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib0p g0 bn0 vhigh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xic0n m0 b0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xic0p m0 b0 vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ source on vmid, body on vdd; wide because the body bias leaves it little overdrive at ss and 0 c

* bit 1, 2 units
xcp1_0 outp sp1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2
xcp1_1 outp sp1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2
xcn1_0 outn sn1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2
xcn1_1 outn sn1 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2
xms1 sp1 g1 sn1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ one finger, the kit's two-finger bin fails its parameter check at ff
xrp1 sp1 m1 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xrn1 sn1 m1 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xia1n bn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xia1p bn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib1n g1 bn1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib1p g1 bn1 vhigh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xic1n m1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xic1p m1 b1 vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bit 2, 4 units
xcp2_0 outp sp2 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2
xcp2_1 outp sp2 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2
xcp2_2 outp sp2 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2
xcp2_3 outp sp2 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2
xcn2_0 outn sn2 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2
xcn2_1 outn sn2 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2
xcn2_2 outn sn2 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2
xcn2_3 outn sn2 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2
xms2 sp2 g2 sn2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=26.32 ps=26.32
xrp2 sp2 m2 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xrn2 sn2 m2 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xia2n bn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xia2p bn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib2n g2 bn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xib2p g2 bn2 vhigh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xic2n m2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xic2p m2 b2 vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bit 3, 8 units
xcp3_0 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_1 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_2 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_3 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_4 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_5 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_6 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp3_7 outp sp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_0 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_1 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_2 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_3 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_4 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_5 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_6 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn3_7 outn sn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xms3 sp3 g3 sn3 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
xrp3 sp3 m3 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xrn3 sn3 m3 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xia3n bn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xia3p bn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib3n g3 bn3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib3p g3 bn3 vhigh vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xic3n m3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xic3p m3 b3 vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bit 4, 16 units
xcp4_0 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_1 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_2 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_3 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_4 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_5 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_6 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_7 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_8 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_9 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_10 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_11 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_12 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_13 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_14 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcp4_15 outp sp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_0 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_1 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_2 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_3 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_4 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_5 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_6 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_7 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_8 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_9 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_10 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_11 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_12 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_13 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_14 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcn4_15 outn sn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xms4 sp4 g4 sn4 vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=13.92 as=13.92 pd=105.28 ps=105.28
xrp4 sp4 m4 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xrn4 sn4 m4 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xia4n bn4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xia4p bn4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib4n g4 bn4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib4p g4 bn4 vhigh vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xic4n m4 b4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xic4p m4 b4 vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bit 5, 32 units
xcp5_0 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_1 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_2 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_3 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_4 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_5 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_6 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_7 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_8 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_9 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_10 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_11 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_12 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_13 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_14 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_15 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_16 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_17 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_18 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_19 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_20 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_21 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_22 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_23 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_24 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_25 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_26 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_27 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_28 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_29 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_30 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcp5_31 outp sp5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_0 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_1 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_2 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_3 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_4 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_5 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_6 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_7 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_8 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_9 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_10 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_11 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_12 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_13 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_14 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_15 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_16 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_17 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_18 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_19 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_20 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_21 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_22 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_23 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_24 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_25 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_26 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_27 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_28 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_29 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_30 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xcn5_31 outn sn5 sky130_fd_pr__cap_mim_m3_1 w=2.03 l=2
xms5 sp5 g5 sn5 vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=32 ad=27.84 as=27.84 pd=210.56 ps=210.56
xrp5 sp5 m5 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xrn5 sn5 m5 vss sky130_fd_pr__res_high_po w=0.35 l=27.3
xia5n bn5 b5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xia5p bn5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xib5n g5 bn5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xib5p g5 bn5 vhigh vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xic5n m5 b5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xic5p m5 b5 vmid vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends pesca_cap_bank
