.subckt pesca_fixture en_drive data_drive done_drive c0 c1 c2 c3 c4 c5 en data drive div vdd vdig vbias vss

* bias block of the microcontroller, a pmos mirror on vdd
ibias pbias vss 0.4m
xbias_master pbias pbias vbias vbias sky130_fd_pr__pfet_01v8 w=192 l=1 nf=16 ad=27.84 as=29.58 pd=206.96 ps=220.87  $ long and wide, so the output holds 0.4 ma within a few percent down to 1.2 v at slow
xbias_out iref pbias vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=1 nf=16 ad=27.84 as=29.58 pd=206.96 ps=220.87

* digital pins from kit cells
xen en_drive vss vss vdig vdig en sky130_fd_sc_hd__buf_2
* the calibration logic's output gates, tx_data = data or not done and tx_drive = data and done
xtx_data data_drive done_drive vss vss vdig vdig data sky130_fd_sc_hd__or2b_1
xtx_drive data_drive done_drive vss vss vdig vdig drive sky130_fd_sc_hd__and2_1
xb0 c0 vss vss vdig vdig b0 sky130_fd_sc_hd__buf_1
xb1 c1 vss vss vdig vdig b1 sky130_fd_sc_hd__buf_1
xb2 c2 vss vss vdig vdig b2 sky130_fd_sc_hd__buf_1
xb3 c3 vss vss vdig vdig b3 sky130_fd_sc_hd__buf_1
xb4 c4 vss vss vdig vdig b4 sky130_fd_sc_hd__buf_1
xb5 c5 vss vss vdig vdig b5 sky130_fd_sc_hd__buf_1

xtx iref en data drive b0 b1 b2 b3 b4 b5 div vdd vss pesca_tx

* prescaler load, one flip-flop clock pin
xload div vss vss vss vdig vdig load_q sky130_fd_sc_hd__dfxtp_1
.ends pesca_fixture
