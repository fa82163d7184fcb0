* giecol common-mode loop gain with the drawn CMFB: Tian probes in the OTA output lines, amplify and reset phases
.include $ROOT/ip/giecol_bias.sp
.include $ROOT/ip/giecol_ota.sp
.include $ROOT/ip/giecol_fbnet.sp
.include $ROOT/ip/giecol_mux.sp
.include $ROOT/ip/giecol_ctrl.sp

* The CMFB comes from the sign-off's extraction of its layout, the other blocks from
* their schematics. The probes, the bleed and the loads are those of the loop bench.

* BLOCKS
xbias vdd 0 ibias vbp vbc vbp_rep vd_rep giecol_bias
xota vdd 0 cinp cinn outp_o outn_o vbp vbc vcmfb giecol_ota
xcmfb vdd 0 outp outn vcm vbp vbc vcmfb giecol_cmfb
xfbnet vdd 0 inp inn cinp cinn outp outn vcm reset reset_b pedestal pedestal_b
+ input_on input_on_b short short_b giecol_fbnet
xmux vdd 0 outp outn vbp_rep vd_rep tbusp tbusn bus_out bus_out_b bus_bias bus_bias_b giecol_mux
xctrl vdd 0 rst tm0 tm1 reset reset_b pedestal pedestal_b input_on input_on_b short short_b
+ bus_out bus_out_b bus_bias bus_bias_b giecol_ctrl

* PROBES AND BLEED
vprobep outp_o outp dc 0 ac 0
vproben outn_o outn dc 0 ac 0
iprobep 0 outp_o dc 0 ac 0
iproben 0 outn_o dc 0 ac 0
rbleedp cinp outn 1k ac=1e12 noisy=0
rbleedn cinn outp 1k ac=1e12 noisy=0
.nodeset v(xctrl.mode_0)=0 v(xctrl.xmode_0_dff_p.net5)=0 v(xctrl.xmode_0_dff_p.net2)={vdd} v(xctrl.xmode_0_dff_p.net1)={vdd}
+ v(xctrl.xmode_0_dff_p.net4)=0 v(xctrl.xmode_0_dff_p.net6)={vdd} v(xctrl.xmode_0_dff_p.db)={vdd} v(xctrl.xmode_0_dff_p.clkneg)={vdd} v(xctrl.xmode_0_dff_p.clkpos)=0
+ v(xctrl.mode_1)=0 v(xctrl.xmode_1_dff_p.net5)=0 v(xctrl.xmode_1_dff_p.net2)={vdd} v(xctrl.xmode_1_dff_p.net1)={vdd}
+ v(xctrl.xmode_1_dff_p.net4)=0 v(xctrl.xmode_1_dff_p.net6)={vdd} v(xctrl.xmode_1_dff_p.db)={vdd} v(xctrl.xmode_1_dff_p.clkneg)={vdd} v(xctrl.xmode_1_dff_p.clkpos)=0
* The tie cells hold the flops' reset off. Without their nets set, an input-short flop
* came out cleared at ss_cold, so they are set as well.
.nodeset v(xctrl.net)={vdd} v(xctrl.xmode_0_dff_p__1.net2)={vdd} v(xctrl.xmode_0_dff_p__1.net3)=0
+ v(xctrl.net1)={vdd} v(xctrl.xmode_1_dff_p__2.net2)={vdd} v(xctrl.xmode_1_dff_p__2.net3)=0
.nodeset v(outp)=0.4 v(outn)=0.4 v(cinp)=0.4 v(cinn)=0.4

* SUPPLY, REFERENCES, PIXEL AND LOADS
vdd vdd 0 {vdd}
vvcm vcmsrc 0 0.4
rvcm vcmsrc vcm 100
iib ibias 0 10u
rib ibias 0 10meg
vpix pix 0 0.4
rsp pix inp 2k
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
* Summing nodes within 10 mV of the outputs they face, the amplify phase's switches at their rails.
optran 0 0 0 1n 2u 0
op
let vs = v(vdd)
set vsup = "$&vs"
let bad = (abs(v(cinp) - v(outn)) gt 0.01) + (abs(v(cinn) - v(outp)) gt 0.01)
let bad = bad + (v(reset) gt 0.05*vs) + (v(pedestal) lt 0.95*vs) + (v(input_on) lt 0.95*vs)
echo "op_faults = $&bad"
if bad gt 0
  echo "operating point check failed, no loop gain written"
  quit 1
end

* AMPLIFY PHASE, COMMON MODE
alter vprobep acmag=1
alter vproben acmag=1
ac dec 40 100 1g
set amplify_v = "$curplot"
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
ac dec 40 100 1g
set amplify_i = "$curplot"
alter iprobep acmag=0
alter iproben acmag=0

* RESET PHASE
* The reset switch ties the OTA's gates to its outputs, so the output common mode reaches
* the input pair in full. The operating point is the first point of a short transient.
alter vrst dc=$vsup
tran 0.1n 20n
let cm = (v(outp)[0] + v(outn)[0])/2
let bad = (abs(cm - 0.4) gt 0.02) + (abs(v(cinp)[0] - v(outn)[0]) gt 0.01) + (abs(v(cinn)[0] - v(outp)[0]) gt 0.01)
let bad = bad + (v(reset)[0] lt 0.95*$vsup) + (v(pedestal)[0] gt 0.05*$vsup)
echo "reset_op_faults = $&bad"
if bad gt 0
  echo "reset-phase operating point check failed, no loop gain written"
  quit 1
end
alter vprobep acmag=1
alter vproben acmag=1
ac dec 40 100 1g
set reset_v = "$curplot"
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
ac dec 40 100 1g
set reset_i = "$curplot"

* LOOP GAINS, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -({$amplify_v}.v(outp_o) + {$amplify_v}.v(outn_o))/({$amplify_v}.v(outp) + {$amplify_v}.v(outn))
let il = ({$amplify_i}.i(vprobep) + {$amplify_i}.i(vproben))/2
let ti = (1 - il)/il
let t_cm = (tv*ti - 1)/(tv + ti + 2)
let tv = -({$reset_v}.v(outp_o) + {$reset_v}.v(outn_o))/({$reset_v}.v(outp) + {$reset_v}.v(outn))
let il = ({$reset_i}.i(vprobep) + {$reset_i}.i(vproben))/2
let ti = (1 - il)/il
let t_cm_reset = (tv*ti - 1)/(tv + ti + 2)
settype notype t_cm t_cm_reset
write loop.raw t_cm t_cm_reset
.endc
.end
