* pair_fingers, two fingers for each pair device as Magic writes them
.subckt pair_fingers outp outn gate1 tail vdd vss
X0 outp gate1 tail vss sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X1 outn outp vdd vdd sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 tail gate1 outp vss sky130_fd_pr__nfet_01v8 ad=0.4125 pd=2.83 as=0.4125 ps=2.83 w=2.5 l=0.15
X3 vdd outp outn vdd sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
C0 outp outn 5.3e-14
.ends pair_fingers
