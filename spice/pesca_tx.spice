.include pesca_osc_core.spice
.include pesca_cap_bank.spice
.include pesca_keying.spice
.include pesca_driver.spice
.include pesca_prescaler.spice
.include pesca_passives.spice

.subckt pesca_tx iref en data drive b0 b1 b2 b3 b4 b5 div vdd vss
xkeying iref en data drive tail_osc tail_drv tail_buf bias_drv hold_n key key_drv damp vmid vhigh vdd vss pesca_keying
xosc outp outn tail_osc hold_n key vdd vss pesca_osc_core
xbank outp outn b0 b1 b2 b3 b4 b5 vmid vhigh vdd vss pesca_cap_bank
xdriver outp outn loopp loopn tail_drv tail_buf bias_drv key key_drv damp b2 b3 b4 b5 vmid vhigh vdd vss pesca_driver
xprescaler outp outn en div vdd vss pesca_prescaler

* lumped outside the drawn core
xcoils outp outn pesca_coils
xloop loopp loopn pesca_loop
.ends pesca_tx
