.subckt giecol vdd vss inp inn vcm ibias rst tm0 tm1 outp outn tbusp tbusn

* BIAS
xbias vdd vss ibias vbp vbc vbp_rep vd_rep giecol_bias

* AMPLIFIER CORE
xota vdd vss cinp cinn outp outn vbp vbc vcmfb giecol_ota
xcmfb vdd vss outp outn vcm vbp vbc vcmfb giecol_cmfb

* SWITCHED FEEDBACK NETWORK
xfbnet vdd vss inp inn cinp cinn outp outn vcm reset reset_b pedestal pedestal_b
+ input_on input_on_b short short_b giecol_fbnet

* TEST BUS
xmux vdd vss outp outn vbp_rep vd_rep tbusp tbusn bus_out bus_out_b bus_bias bus_bias_b giecol_mux

* MODE REGISTER AND SWITCH DRIVERS
xctrl vdd vss rst tm0 tm1 reset reset_b pedestal pedestal_b input_on input_on_b short short_b
+ bus_out bus_out_b bus_bias bus_bias_b giecol_ctrl

.ends giecol
