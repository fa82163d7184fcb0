* giecol loop gain: Tian probes in the OTA output lines, amplify and reset phases, normal and input-short modes

* Two copies of the blocks, wired as the top level wires them, differ only in the mode
* held in their flops: normal (suffix none) and input-short (suffix _s). The only bench
* elements between blocks are the probes and a noiseless bleed across each Cf, 1 kohm at
* DC and 1 Tohm in the small-signal analyses, which holds each summing node at the output
* it faces as the reset phase leaves it.
*
* The operating point is found by a transient from the .nodeset values (optran with every
* other method off). A plain DC solve of these cells needs gmin stepping, which drops the
* nodesets and leaves both flops at 0 whatever mode was set.

* NORMAL MODE
xbias vdd 0 ibias vbp vbc vbp_rep vd_rep giecol_bias
xota vdd 0 cinp cinn outp_o outn_o vbp vbc vcmfb giecol_ota
xcmfb vdd 0 outp outn vcm vbp vbc vcmfb giecol_cmfb
xfbnet vdd 0 inp inn cinp cinn outp outn vcm reset reset_b pedestal pedestal_b
+ input_on input_on_b short short_b giecol_fbnet
xmux vdd 0 outp outn vbp_rep vd_rep tbusp tbusn bus_out bus_out_b bus_bias bus_bias_b giecol_mux
xctrl vdd 0 rst tm0 tm1 reset reset_b pedestal pedestal_b input_on input_on_b short short_b
+ bus_out bus_out_b bus_bias bus_bias_b giecol_ctrl
vprobep outp_o outp dc 0 ac 0
vproben outn_o outn dc 0 ac 0
iprobep 0 outp_o dc 0 ac 0
iproben 0 outn_o dc 0 ac 0
rbleedp cinp outn 1k ac=1e12 noisy=0
rbleedn cinn outp 1k ac=1e12 noisy=0
.nodeset v(xctrl.q0)=0 v(xctrl.q0_n)={vdd} v(xctrl.xflop0.net5)=0 v(xctrl.xflop0.net2)={vdd} v(xctrl.xflop0.net1)={vdd}
+ v(xctrl.q1)=0 v(xctrl.q1_n)={vdd} v(xctrl.xflop1.net5)=0 v(xctrl.xflop1.net2)={vdd} v(xctrl.xflop1.net1)={vdd}
.nodeset v(outp)=0.4 v(outn)=0.4 v(cinp)=0.4 v(cinn)=0.4

* INPUT-SHORT MODE
xbias_s vdd 0 ibias_s vbp_s vbc_s vbp_rep_s vd_rep_s giecol_bias
xota_s vdd 0 cinp_s cinn_s outp_o_s outn_o_s vbp_s vbc_s vcmfb_s giecol_ota
xcmfb_s vdd 0 outp_s outn_s vcm vbp_s vbc_s vcmfb_s giecol_cmfb
xfbnet_s vdd 0 inp_s inn_s cinp_s cinn_s outp_s outn_s vcm reset_s reset_b_s pedestal_s pedestal_b_s
+ input_on_s input_on_b_s short_s short_b_s giecol_fbnet
xmux_s vdd 0 outp_s outn_s vbp_rep_s vd_rep_s tbusp_s tbusn_s bus_out_s bus_out_b_s bus_bias_s bus_bias_b_s giecol_mux
xctrl_s vdd 0 rst tm0_s tm1 reset_s reset_b_s pedestal_s pedestal_b_s input_on_s input_on_b_s short_s short_b_s
+ bus_out_s bus_out_b_s bus_bias_s bus_bias_b_s giecol_ctrl
vprobep_s outp_o_s outp_s dc 0 ac 0
vproben_s outn_o_s outn_s dc 0 ac 0
iprobep_s 0 outp_o_s dc 0 ac 0
iproben_s 0 outn_o_s dc 0 ac 0
rbleedp_s cinp_s outn_s 1k ac=1e12 noisy=0
rbleedn_s cinn_s outp_s 1k ac=1e12 noisy=0
.nodeset v(xctrl_s.q0)={vdd} v(xctrl_s.q0_n)=0 v(xctrl_s.xflop0.net5)={vdd} v(xctrl_s.xflop0.net2)=0 v(xctrl_s.xflop0.net1)=0
+ v(xctrl_s.q1)=0 v(xctrl_s.q1_n)={vdd} v(xctrl_s.xflop1.net5)=0 v(xctrl_s.xflop1.net2)={vdd} v(xctrl_s.xflop1.net1)={vdd}
.nodeset v(outp_s)=0.4 v(outn_s)=0.4 v(cinp_s)=0.4 v(cinn_s)=0.4

* SUPPLY, REFERENCES, PIXEL AND LOADS
vdd vdd 0 {vdd}
vvcm vcmsrc 0 0.4
rvcm vcmsrc vcm 100
iib ibias 0 10u
rib ibias 0 10meg
iib_s ibias_s 0 10u
rib_s ibias_s 0 10meg
vpix pix 0 0.4
rsp pix inp 2k
rsn pix inn 2k
rsp_s pix inp_s 2k
rsn_s pix inn_s 2k
vrst rst 0 0
vtm0 tm0 0 0
vtm0_s tm0_s 0 {vdd}
vtm1 tm1 0 0
xclp outp 0 cap_cmim w=36.51u l=36.51u
xcln outn 0 cap_cmim w=36.51u l=36.51u
xclp_s outp_s 0 cap_cmim w=36.51u l=36.51u
xcln_s outn_s 0 cap_cmim w=36.51u l=36.51u
cbp tbusp 0 10p
cbn tbusn 0 10p
cbp_s tbusp_s 0 10p
cbn_s tbusn_s 0 10p

.control
set num_threads=1

* OPERATING POINT CHECK
* Summing nodes within 10 mV of the outputs they face, every switch control within 5 % of a rail.
optran 0 0 0 1n 2u 0
define railbad(x, s) (x gt 0.05*s) * (x lt 0.95*s)
op
let vs = v(vdd)
set vsup = $&vs
let bad = (abs(v(cinp) - v(outn)) gt 0.01) + (abs(v(cinn) - v(outp)) gt 0.01)
let bad = bad + (abs(v(cinp_s) - v(outn_s)) gt 0.01) + (abs(v(cinn_s) - v(outp_s)) gt 0.01)
let bad = bad + railbad(v(reset), vs) + railbad(v(reset_b), vs) + railbad(v(pedestal), vs) + railbad(v(pedestal_b), vs)
let bad = bad + railbad(v(input_on), vs) + railbad(v(input_on_b), vs) + railbad(v(short), vs) + railbad(v(short_b), vs)
let bad = bad + railbad(v(bus_out), vs) + railbad(v(bus_out_b), vs) + railbad(v(bus_bias), vs) + railbad(v(bus_bias_b), vs)
let bad = bad + railbad(v(short_s), vs) + railbad(v(short_b_s), vs) + railbad(v(input_on_s), vs) + railbad(v(bus_out_s), vs)
let bad = bad + (v(input_on) lt 0.5*vs) + (v(short_s) lt 0.5*vs) + (v(pedestal) lt 0.5*vs)
echo "op_faults = $&bad"
if bad gt 0
  echo "operating point check failed, no loop gain written"
  quit 1
end

* DIFFERENTIAL, AMPLIFY PHASE, NORMAL MODE
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=180
ac dec 40 100 1g
let a_ol = (v(outp_o) - v(outn_o))/(v(cinp) - v(cinn))
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=180
ac dec 40 100 1g

* COMMON MODE, AMPLIFY PHASE
alter iprobep acmag=0
alter iproben acmag=0
alter iproben acphase=0
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=0
ac dec 40 100 1g
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
ac dec 40 100 1g
alter iprobep acmag=0
alter iproben acmag=0

* DIFFERENTIAL, AMPLIFY PHASE, INPUT-SHORT MODE
alter vprobep_s acmag=1
alter vproben_s acmag=1
alter vproben_s acphase=180
ac dec 40 100 1g
alter vprobep_s acmag=0
alter vproben_s acmag=0
alter iprobep_s acmag=1
alter iproben_s acmag=1
alter iproben_s acphase=180
ac dec 40 100 1g
alter iprobep_s acmag=0
alter iproben_s acmag=0

* DIFFERENTIAL, RESET PHASE
alter vrst dc=$vsup
op
let bad = (abs(v(cinp) - v(outn)) gt 0.01) + (abs(v(cinn) - v(outp)) gt 0.01) + (v(reset) lt 0.95*$vsup) + (v(pedestal) gt 0.05*$vsup)
if bad gt 0
  echo "reset-phase operating point check failed, no loop gain written"
  quit 1
end
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=180
ac dec 40 100 1g
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=180
ac dec 40 100 1g

* LOOP GAINS, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -(ac1.v(outp_o) - ac1.v(outn_o))/(ac1.v(outp) - ac1.v(outn))
let il = (ac2.i(vprobep) - ac2.i(vproben))/2
let ti = (1 - il)/il
let t_dm = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac3.v(outp_o) + ac3.v(outn_o))/(ac3.v(outp) + ac3.v(outn))
let il = (ac4.i(vprobep) + ac4.i(vproben))/2
let ti = (1 - il)/il
let t_cm = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac5.v(outp_o_s) - ac5.v(outn_o_s))/(ac5.v(outp_s) - ac5.v(outn_s))
let il = (ac6.i(vprobep_s) - ac6.i(vproben_s))/2
let ti = (1 - il)/il
let t_short = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac7.v(outp_o) - ac7.v(outn_o))/(ac7.v(outp) - ac7.v(outn))
let il = (ac8.i(vprobep) - ac8.i(vproben))/2
let ti = (1 - il)/il
let t_reset = (tv*ti - 1)/(tv + ti + 2)
let a_ol = ac1.a_ol
settype notype t_dm t_cm t_short t_reset a_ol
write loop.raw t_dm t_reset t_cm t_short a_ol
.endc
.end
