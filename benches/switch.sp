giecol switch on-resistance and summing node leakage

* SUPPLY AND CONTROLS
VDD vdd 0 {vdd}
VON on 0 {vdd}
VOFF off 0 0
VCM vcm 0 0.4

* ON-RESISTANCE OF THE NETWORK
* Every switch of this copy is closed, so the series input and shunt switches form one path from inp to vcm.
VRO ron_out 0 0.4
VRS ron_sum 0 0.399
VIP ron_in 0 0.401
VRSN ron_sumn 0 0.399
VIPN ron_inn 0 0.401
XON vdd 0 ron_in ron_inn ron_sum ron_sumn ron_out ron_out vcm on off on off on off on off giecol_fbnet

* LEAKAGE INTO CINP
* Every switch on the summing nodes is open and the outputs sit at the ends of the swing,
* so the reset switch sees the 0.125 V it holds off at full scale.
VLS leak_sum 0 0.4
VLSN leak_sumn 0 0.4
VLO leak_out 0 0.525
VLI leak_in 0 0.4
XLEAK vdd 0 leak_in leak_in leak_sum leak_sumn leak_out leak_out vcm off on on off on off off on giecol_fbnet

* BUS SWITCHES
VBO bus_src 0 0.4
VBON bus_srcn 0 0.4
VBB bus_dst 0 0.399
VBBN bus_dstn 0 0.399
XBUS vdd 0 bus_src bus_srcn vdd vdd bus_dst bus_dstn on off off on giecol_mux
VRR rep_src 0 0.4
VRRN rep_srcn 0 0.4
VRB rep_dst 0 0.399
VRBN rep_dstn 0 0.399
XREP vdd 0 vdd vdd rep_src rep_srcn rep_dst rep_dstn off on on off giecol_mux

.control
set num_threads=1

* SWITCHES AT 0.4 V
op
let r_reset_ohm = 1m/i(VRS)
let path_current = -i(VIP)
let r_input_ohm = (v(ron_in) - v(xon.plate_p))/path_current
let r_short_ohm = (v(xon.plate_p) - v(vcm))/path_current
let r_bus_ohm = 1m/i(VBB)
let r_bias_ohm = 1m/i(VRB)
let leak_above = abs(i(VLS))
print r_reset_ohm r_input_ohm r_short_ohm r_bus_ohm r_bias_ohm

* LEAKAGE, OUTPUTS BELOW
alter VLO dc=0.275
op
let leak_above = op1.leak_above
let leak_below = abs(i(VLS))
let i_leak_pa = 1e12*((leak_above gt leak_below)*leak_above + (leak_above le leak_below)*leak_below)
print i_leak_pa

* INPUT AT 0.5 V
alter VIP dc=0.501
alter VCM dc=0.5
alter VRS dc=0.499
alter VRO dc=0.5
op
let path_current = -i(VIP)
let r_input_500_ohm = (v(ron_in) - v(xon.plate_p))/path_current
let r_reset_500_ohm = 1m/i(VRS)
print r_input_500_ohm r_reset_500_ohm

* BUS AT 0.525 V
alter VBO dc=0.525
alter VBB dc=0.524
op
let r_bus_525_ohm = 1m/i(VBB)
print r_bus_525_ohm
.endc

.end
