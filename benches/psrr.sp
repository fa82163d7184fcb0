* giecol supply rejection at 100 kHz, referred to the input

* The blocks are wired as the top level wires them. The only bench element between
* blocks is a noiseless bleed across each Cf, 1 kohm at DC and 1 Tohm in the small-signal
* analyses, which holds each summing node at the output it faces as the reset phase
* leaves it. The mode flops are set to normal by .nodeset, and the operating point is
* found by a transient from those values (optran), because a plain DC solve of the
* cells needs gmin stepping, which drops the nodesets.

* BLOCKS
xbias vdd 0 ibias vbp vbc vbp_rep vd_rep giecol_bias
xota vdd 0 cinp cinn outp outn vbp vbc vcmfb giecol_ota
xcmfb vdd 0 outp outn vcm vbp vbc vcmfb giecol_cmfb
xfbnet vdd 0 inp inn cinp cinn outp outn vcm reset reset_b pedestal pedestal_b
+ input_on input_on_b short short_b giecol_fbnet
xmux vdd 0 outp outn vbp_rep vd_rep tbusp tbusn bus_out bus_out_b bus_bias bus_bias_b giecol_mux
xctrl vdd 0 rst tm0 tm1 reset reset_b pedestal pedestal_b input_on input_on_b short short_b
+ bus_out bus_out_b bus_bias bus_bias_b giecol_ctrl
rbleedp cinp outn 1k ac=1e12 noisy=0
rbleedn cinn outp 1k ac=1e12 noisy=0
.nodeset v(xctrl.q0)=0 v(xctrl.q0_n)={vdd} v(xctrl.xflop0.net5)=0 v(xctrl.xflop0.net2)={vdd} v(xctrl.xflop0.net1)={vdd}
+ v(xctrl.q1)=0 v(xctrl.q1_n)={vdd} v(xctrl.xflop1.net5)=0 v(xctrl.xflop1.net2)={vdd} v(xctrl.xflop1.net1)={vdd}
.nodeset v(outp)=0.4 v(outn)=0.4 v(cinp)=0.4 v(cinn)=0.4

* SUPPLY, REFERENCES, PIXEL AND LOADS
vdd vdd 0 dc {vdd} ac 0
vvcm vcmsrc 0 0.4
rvcm vcmsrc vcm 100
iib ibias 0 10u
rib ibias 0 10meg
vpix pix 0 0.4
vsig sp pix dc 0 ac 0
rsp sp inp 2k
rsn pix inn 2k
vrst rst 0 0
vtm0 tm0 0 0
vtm1 tm1 0 0
xclp outp 0 cap_cmim w=36.51u l=36.51u
xcln outn 0 cap_cmim w=36.51u l=36.51u
cbp tbusp 0 10p
cbn tbusn 0 10p

.control
set num_threads=1

* OPERATING POINT CHECK
optran 0 0 0 1n 2u 0
define railbad(x, s) (x gt 0.05*s) * (x lt 0.95*s)
op
let vs = v(vdd)
set vsup = $&vs
let bad = (abs(v(cinp) - v(outn)) gt 0.01) + (abs(v(cinn) - v(outp)) gt 0.01)
let bad = bad + railbad(v(reset), vs) + railbad(v(reset_b), vs) + railbad(v(pedestal), vs) + railbad(v(pedestal_b), vs)
let bad = bad + railbad(v(input_on), vs) + railbad(v(input_on_b), vs) + railbad(v(short), vs) + railbad(v(short_b), vs)
let bad = bad + railbad(v(bus_out), vs) + railbad(v(bus_out_b), vs) + railbad(v(bus_bias), vs) + railbad(v(bus_bias_b), vs)
let bad = bad + (v(input_on) lt 0.5*vs) + (v(pedestal) lt 0.5*vs)
echo "op_faults = $&bad"
if bad gt 0
  echo "operating point check failed, no supply rejection measured"
  quit 1
end

* SIGNAL GAIN, THEN SUPPLY GAIN
alter vsig acmag=1
ac dec 10 10k 1meg
alter vsig acmag=0
alter vdd acmag=1
ac dec 10 10k 1meg
let rejection = db(ac1.v(outp) - ac1.v(outn)) - db(v(outp) - v(outn))
meas ac psrr_db find rejection at=100k
echo "psrr_db = $&psrr_db"
.endc
.end
