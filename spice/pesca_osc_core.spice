.subckt pesca_osc_core outp outn tail hold_n key vdd vss

* pmos cross-coupled pair, sets the tank common mode
xmp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=0.15 nf=56 ad=40.6 as=42.05 pd=296.2 ps=306.8  $ wide for low |vgs| at slow
xmp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=280 l=0.15 nf=56 ad=40.6 as=42.05 pd=296.2 ps=306.8

* nmos pair, cross-coupled through mim
xmn1 outp gate1 tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=40 ad=14.5 as=15.22 pd=111.6 ps=117.2
xmn2 outn gate2 tail vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=40 ad=14.5 as=15.22 pd=111.6 ps=117.2
xcc1 outn gate1 sky130_fd_pr__cap_mim_m3_1 w=17 l=17  $ 0.6 pf, 4x the gate
xcc2 outp gate2 sky130_fd_pr__cap_mim_m3_1 w=17 l=17
xrb1 gate1 bias vss sky130_fd_pr__res_high_po w=0.69 l=4
xrb2 gate2 bias vss sky130_fd_pr__res_high_po w=0.69 l=4

* gate bias near 0.68 vdd while enabled
xrtop vdd bias vss sky130_fd_pr__res_high_po w=0.69 l=1
xrbot bias bias_foot vss sky130_fd_pr__res_high_po w=0.69 l=7
xcdec bias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmbias bias_foot hold_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Both coupled gates are held at vdd while key is low. The enable edge pulls the
* tank down by about 1 V, and from vdd the gates land near their bias instead of
* cutting the pair off.
xmg1 gate1 key vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmg2 gate2 key vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold switches
xmh1 outp hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmh2 outn hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends pesca_osc_core
