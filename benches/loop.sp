* giecol loop gain: Tian probes in the OTA output lines, amplify and reset phases, normal and input-short modes

* Two copies of the blocks, wired as the top level wires them, differ only in the mode
* held in their flops: normal (suffix none) and input-short (suffix _s). Each copy has its
* own vcm resistor, so the copies share only ideal sources and both can be driven in one
* analysis. The only bench elements between blocks are the probes and a noiseless bleed
* across each Cf, 1 kohm at DC and 1 Tohm in the small-signal analyses. Each bleed returns
* through a bench offset, so the OTA itself holds the outputs at the balanced point or at
* either end of the swing while the summing nodes stay at the common mode.
*
* The operating point is found by a transient from the .nodeset values (optran with every
* other method off). A plain DC solve of these cells needs gmin stepping, which drops the
* nodesets and leaves both flops at 0 whatever mode was set.

* NORMAL MODE
xbias vdd 0 ibias vbp vbc vbp_rep vd_rep giecol_bias
xota vdd_ota 0 cinp cinn outp_o outn_o vbp vbc vcmfb giecol_ota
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
rbleedp cinp bleedp 1k ac=1e12 noisy=0
rbleedn cinn bleedn 1k ac=1e12 noisy=0
vswingp bleedp outn dc 0
vswingn bleedn outp dc 0
.nodeset v(xctrl.mode_0)=0 v(xctrl.xmode_0_dff_p.net5)=0 v(xctrl.xmode_0_dff_p.net2)={vdd} v(xctrl.xmode_0_dff_p.net1)={vdd}
+ v(xctrl.xmode_0_dff_p.net4)=0 v(xctrl.xmode_0_dff_p.net6)={vdd} v(xctrl.xmode_0_dff_p.db)={vdd} v(xctrl.xmode_0_dff_p.clkneg)={vdd} v(xctrl.xmode_0_dff_p.clkpos)=0
+ v(xctrl.mode_1)=0 v(xctrl.xmode_1_dff_p.net5)=0 v(xctrl.xmode_1_dff_p.net2)={vdd} v(xctrl.xmode_1_dff_p.net1)={vdd}
+ v(xctrl.xmode_1_dff_p.net4)=0 v(xctrl.xmode_1_dff_p.net6)={vdd} v(xctrl.xmode_1_dff_p.db)={vdd} v(xctrl.xmode_1_dff_p.clkneg)={vdd} v(xctrl.xmode_1_dff_p.clkpos)=0
* The tie cells hold the flops' reset off. Without their nets set, an input-short flop
* came out cleared at ss_cold, so they are set as well.
.nodeset v(xctrl.net)={vdd} v(xctrl.xmode_0_dff_p__1.net2)={vdd} v(xctrl.xmode_0_dff_p__1.net3)=0
+ v(xctrl.net1)={vdd} v(xctrl.xmode_1_dff_p__2.net2)={vdd} v(xctrl.xmode_1_dff_p__2.net3)=0
.nodeset v(outp)=0.4 v(outn)=0.4 v(cinp)=0.4 v(cinn)=0.4

* INPUT-SHORT MODE
xbias_s vdd 0 ibias_s vbp_s vbc_s vbp_rep_s vd_rep_s giecol_bias
xota_s vdd_ota_s 0 cinp_s cinn_s outp_o_s outn_o_s vbp_s vbc_s vcmfb_s giecol_ota
xcmfb_s vdd 0 outp_s outn_s vcm_s vbp_s vbc_s vcmfb_s giecol_cmfb
xfbnet_s vdd 0 inp_s inn_s cinp_s cinn_s outp_s outn_s vcm_s reset_s reset_b_s pedestal_s pedestal_b_s
+ input_on_s input_on_b_s short_s short_b_s giecol_fbnet
xmux_s vdd 0 outp_s outn_s vbp_rep_s vd_rep_s tbusp_s tbusn_s bus_out_s bus_out_b_s bus_bias_s bus_bias_b_s giecol_mux
xctrl_s vdd 0 rst tm0_s tm1 reset_s reset_b_s pedestal_s pedestal_b_s input_on_s input_on_b_s short_s short_b_s
+ bus_out_s bus_out_b_s bus_bias_s bus_bias_b_s giecol_ctrl
vprobep_s outp_o_s outp_s dc 0 ac 0
vproben_s outn_o_s outn_s dc 0 ac 0
iprobep_s 0 outp_o_s dc 0 ac 0
iproben_s 0 outn_o_s dc 0 ac 0
rbleedp_s cinp_s bleedp_s 1k ac=1e12 noisy=0
rbleedn_s cinn_s bleedn_s 1k ac=1e12 noisy=0
vswingp_s bleedp_s outn_s dc 0
vswingn_s bleedn_s outp_s dc 0
.nodeset v(xctrl_s.mode_0)={vdd} v(xctrl_s.xmode_0_dff_p.net5)={vdd} v(xctrl_s.xmode_0_dff_p.net2)=0 v(xctrl_s.xmode_0_dff_p.net1)=0
+ v(xctrl_s.xmode_0_dff_p.net4)={vdd} v(xctrl_s.xmode_0_dff_p.net6)=0 v(xctrl_s.xmode_0_dff_p.db)=0 v(xctrl_s.xmode_0_dff_p.clkneg)={vdd} v(xctrl_s.xmode_0_dff_p.clkpos)=0
+ v(xctrl_s.mode_1)=0 v(xctrl_s.xmode_1_dff_p.net5)=0 v(xctrl_s.xmode_1_dff_p.net2)={vdd} v(xctrl_s.xmode_1_dff_p.net1)={vdd}
+ v(xctrl_s.xmode_1_dff_p.net4)=0 v(xctrl_s.xmode_1_dff_p.net6)={vdd} v(xctrl_s.xmode_1_dff_p.db)={vdd} v(xctrl_s.xmode_1_dff_p.clkneg)={vdd} v(xctrl_s.xmode_1_dff_p.clkpos)=0
.nodeset v(xctrl_s.net)={vdd} v(xctrl_s.xmode_0_dff_p__1.net2)={vdd} v(xctrl_s.xmode_0_dff_p__1.net3)=0
+ v(xctrl_s.net1)={vdd} v(xctrl_s.xmode_1_dff_p__2.net2)={vdd} v(xctrl_s.xmode_1_dff_p__2.net3)=0
.nodeset v(outp_s)=0.4 v(outn_s)=0.4 v(cinp_s)=0.4 v(cinn_s)=0.4

* SUPPLY, REFERENCES, PIXEL AND LOADS
vdd vdd 0 {vdd}
vidd_ota vdd vdd_ota 0
vidd_ota_s vdd vdd_ota_s 0
vvcm vcmsrc 0 0.4
rvcm vcmsrc vcm 100
rvcm_s vcmsrc vcm_s 100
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
optran 0 0 0 1n 2u 0
define railbad(x, s) (x gt 0.05*s) * (x lt 0.95*s)
define outside(x, low, high) (x lt low) + (x gt high)

* OPERATING POINT WINDOWS
* The OTA's own supply current (vidd_ota) holds its tail, both output sources and the four
* shifter and companion biases. While the CMFB holds the outputs, each source carries half
* the tail, so the current is about twice the tail. The design reads vdd - vcmfb of 0.655
* to 0.774 V and 0.618 to 0.785 mA over the five corners, at every point of the swing. The
* windows add about 90 mV and 25 % to that, so a railed CMFB or a starved tail stops the
* bench. A new OTA sizing needs new windows.
set vsg_cmfb_min = 0.56
set vsg_cmfb_max = 0.87
set idd_ota_min = 0.46e-3
set idd_ota_max = 0.98e-3

* Node voltages are read at the first point of a short transient, which is the operating
* point. The supply current is its mean over the last 10 ns, because branch currents in
* the op plot after optran are wrong (1.81 mA against 0.62 mA at ss_cold).

* AMPLIFY PHASE: BALANCED, LOW END, HIGH END
* Each point moves the bleed offsets by half the differential output, so outp - outn
* ends at twice the offset. Point k runs four analyses, ac(4k+1) to ac(4k+4): voltage and
* current injection differentially in both copies at once, then in common mode in both
* copies at once. Its loop gains go to loop_k.raw.
set index = 0
foreach half 0 -0.125 0.125
  let minus = -$half
  set minus = "$&minus"
  alter vswingp dc=$half
  alter vswingn dc=$minus
  alter vswingp_s dc=$half
  alter vswingn_s dc=$minus
  tran 0.1n 20n
  let vs = v(vdd)[0]
  set vsup = "$&vs"
  let target = 2*$half
  let cm = (v(outp)[0] + v(outn)[0])/2
  let dm = v(outp)[0] - v(outn)[0]
  let vsg_cmfb = v(vdd)[0] - v(vcmfb)[0]
  let idd_ota = 0
  meas tran idd_ota avg i(vidd_ota) from=10n to=20n
  let cm_s = (v(outp_s)[0] + v(outn_s)[0])/2
  let dm_s = v(outp_s)[0] - v(outn_s)[0]
  let vsg_cmfb_s = v(vdd)[0] - v(vcmfb_s)[0]
  let idd_ota_s = 0
  meas tran idd_ota_s avg i(vidd_ota_s) from=10n to=20n
  let bad = (abs(cm - 0.4) gt 0.02) + (abs(dm - target) gt 0.01)
  let bad = bad + outside(vsg_cmfb, $vsg_cmfb_min, $vsg_cmfb_max) + outside(idd_ota, $idd_ota_min, $idd_ota_max)
  let bad = bad + (abs(cm_s - 0.4) gt 0.02) + (abs(dm_s - target) gt 0.01)
  let bad = bad + outside(vsg_cmfb_s, $vsg_cmfb_min, $vsg_cmfb_max) + outside(idd_ota_s, $idd_ota_min, $idd_ota_max)
  let bad = bad + railbad(v(reset)[0], vs) + railbad(v(reset_b)[0], vs) + railbad(v(pedestal)[0], vs) + railbad(v(pedestal_b)[0], vs)
  let bad = bad + railbad(v(input_on)[0], vs) + railbad(v(input_on_b)[0], vs) + railbad(v(short)[0], vs) + railbad(v(short_b)[0], vs)
  let bad = bad + railbad(v(bus_out)[0], vs) + railbad(v(bus_out_b)[0], vs) + railbad(v(bus_bias)[0], vs) + railbad(v(bus_bias_b)[0], vs)
  let bad = bad + railbad(v(short_s)[0], vs) + railbad(v(short_b_s)[0], vs) + railbad(v(input_on_s)[0], vs) + railbad(v(bus_out_s)[0], vs)
  let bad = bad + (v(input_on)[0] lt 0.5*vs) + (v(short_s)[0] lt 0.5*vs) + (v(pedestal)[0] lt 0.5*vs)
  echo "operating point at $&target V: common mode $&cm and $&cm_s V, differential $&dm and $&dm_s V, vdd - vcmfb $&vsg_cmfb and $&vsg_cmfb_s V, OTA supply $&idd_ota and $&idd_ota_s A, $&bad faults"
  if bad gt 0
    echo "operating point check failed, no loop gain written"
    quit 1
  end

  alter vprobep acmag=1
  alter vproben acmag=1
  alter vproben acphase=180
  alter vprobep_s acmag=1
  alter vproben_s acmag=1
  alter vproben_s acphase=180
  ac dec 40 100 1g
  alter vprobep acmag=0
  alter vproben acmag=0
  alter vprobep_s acmag=0
  alter vproben_s acmag=0
  alter iprobep acmag=1
  alter iproben acmag=1
  alter iproben acphase=180
  alter iprobep_s acmag=1
  alter iproben_s acmag=1
  alter iproben_s acphase=180
  ac dec 40 100 1g
  alter iprobep_s acmag=0
  alter iproben_s acmag=0
  alter iproben acphase=0
  alter vproben acphase=0
  alter iproben_s acphase=0
  alter vproben_s acphase=0
  alter iprobep acmag=0
  alter iproben acmag=0
  alter vprobep acmag=1
  alter vproben acmag=1
  alter vprobep_s acmag=1
  alter vproben_s acmag=1
  ac dec 40 100 1g
  alter vprobep acmag=0
  alter vproben acmag=0
  alter vprobep_s acmag=0
  alter vproben_s acmag=0
  alter iprobep acmag=1
  alter iproben acmag=1
  alter iprobep_s acmag=1
  alter iproben_s acmag=1
  ac dec 40 100 1g
  alter iprobep acmag=0
  alter iproben acmag=0
  alter iprobep_s acmag=0
  alter iproben_s acmag=0

  * LOOP GAINS, T = (Tv Ti - 1)/(Tv + Ti + 2)
  let run = 4*$index
  let vrun = run + 1
  let irun = run + 2
  let cvrun = run + 3
  let cirun = run + 4
  set vrun = "$&vrun"
  set irun = "$&irun"
  set cvrun = "$&cvrun"
  set cirun = "$&cirun"
  let tv = -(ac{$vrun}.v(outp_o) - ac{$vrun}.v(outn_o))/(ac{$vrun}.v(outp) - ac{$vrun}.v(outn))
  let il = (ac{$irun}.i(vprobep) - ac{$irun}.i(vproben))/2
  let ti = (1 - il)/il
  let t_dm = (tv*ti - 1)/(tv + ti + 2)
  let tv = -(ac{$vrun}.v(outp_o_s) - ac{$vrun}.v(outn_o_s))/(ac{$vrun}.v(outp_s) - ac{$vrun}.v(outn_s))
  let il = (ac{$irun}.i(vprobep_s) - ac{$irun}.i(vproben_s))/2
  let ti = (1 - il)/il
  let t_short = (tv*ti - 1)/(tv + ti + 2)
  let tv = -(ac{$cvrun}.v(outp_o) + ac{$cvrun}.v(outn_o))/(ac{$cvrun}.v(outp) + ac{$cvrun}.v(outn))
  let il = (ac{$cirun}.i(vprobep) + ac{$cirun}.i(vproben))/2
  let ti = (1 - il)/il
  let t_cm = (tv*ti - 1)/(tv + ti + 2)
  let tv = -(ac{$cvrun}.v(outp_o_s) + ac{$cvrun}.v(outn_o_s))/(ac{$cvrun}.v(outp_s) + ac{$cvrun}.v(outn_s))
  let il = (ac{$cirun}.i(vprobep_s) + ac{$cirun}.i(vproben_s))/2
  let ti = (1 - il)/il
  let t_cm_short = (tv*ti - 1)/(tv + ti + 2)
  let a_ol = (ac{$vrun}.v(outp_o) - ac{$vrun}.v(outn_o))/(ac{$vrun}.v(cinp) - ac{$vrun}.v(cinn))
  settype notype t_dm t_short t_cm t_cm_short a_ol
  write loop_{$index}.raw t_dm t_short t_cm t_cm_short a_ol
  let index = $index + 1
  set index = "$&index"
end

* RESET PHASE, BALANCED
* The reset switch ties the OTA's gates to its outputs, so the output common mode reaches
* the input pair in full. The common-mode loop is read here as well as in the amplify phase.
alter vswingp dc=0
alter vswingn dc=0
alter vswingp_s dc=0
alter vswingn_s dc=0
alter vrst dc=$vsup
tran 0.1n 20n
let cm = (v(outp)[0] + v(outn)[0])/2
let dm = v(outp)[0] - v(outn)[0]
let vsg_cmfb = v(vdd)[0] - v(vcmfb)[0]
let idd_ota = 0
meas tran idd_ota avg i(vidd_ota) from=10n to=20n
let cm_s = (v(outp_s)[0] + v(outn_s)[0])/2
let dm_s = v(outp_s)[0] - v(outn_s)[0]
let vsg_cmfb_s = v(vdd)[0] - v(vcmfb_s)[0]
let idd_ota_s = 0
meas tran idd_ota_s avg i(vidd_ota_s) from=10n to=20n
let bad = (abs(cm - 0.4) gt 0.02) + (abs(dm) gt 0.01)
let bad = bad + outside(vsg_cmfb, $vsg_cmfb_min, $vsg_cmfb_max) + outside(idd_ota, $idd_ota_min, $idd_ota_max)
let bad = bad + (abs(cm_s - 0.4) gt 0.02) + (abs(dm_s) gt 0.01)
let bad = bad + outside(vsg_cmfb_s, $vsg_cmfb_min, $vsg_cmfb_max) + outside(idd_ota_s, $idd_ota_min, $idd_ota_max)
let bad = bad + (v(reset)[0] lt 0.95*$vsup) + (v(pedestal)[0] gt 0.05*$vsup)
let bad = bad + (v(reset_s)[0] lt 0.95*$vsup) + (v(pedestal_s)[0] gt 0.05*$vsup) + (v(short_s)[0] lt 0.95*$vsup)
echo "reset-phase operating point: common mode $&cm and $&cm_s V, differential $&dm and $&dm_s V, vdd - vcmfb $&vsg_cmfb and $&vsg_cmfb_s V, OTA supply $&idd_ota and $&idd_ota_s A, $&bad faults"
if bad gt 0
  echo "reset-phase operating point check failed, no loop gain written"
  quit 1
end
echo "op_faults = 0"

* DIFFERENTIAL, NORMAL COPY
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=180
ac dec 40 100 1g
alter vprobep acmag=0
alter vproben acmag=0
alter vproben acphase=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=180
ac dec 40 100 1g
alter iprobep acmag=0
alter iproben acmag=0
alter iproben acphase=0

* COMMON MODE, BOTH COPIES AT ONCE
alter vprobep acmag=1
alter vproben acmag=1
alter vprobep_s acmag=1
alter vproben_s acmag=1
ac dec 40 100 1g
alter vprobep acmag=0
alter vproben acmag=0
alter vprobep_s acmag=0
alter vproben_s acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iprobep_s acmag=1
alter iproben_s acmag=1
ac dec 40 100 1g

let tv = -(ac13.v(outp_o) - ac13.v(outn_o))/(ac13.v(outp) - ac13.v(outn))
let il = (ac14.i(vprobep) - ac14.i(vproben))/2
let ti = (1 - il)/il
let t_reset = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac15.v(outp_o) + ac15.v(outn_o))/(ac15.v(outp) + ac15.v(outn))
let il = (ac16.i(vprobep) + ac16.i(vproben))/2
let ti = (1 - il)/il
let t_cm_reset = (tv*ti - 1)/(tv + ti + 2)
let tv = -(ac15.v(outp_o_s) + ac15.v(outn_o_s))/(ac15.v(outp_s) + ac15.v(outn_s))
let il = (ac16.i(vprobep_s) + ac16.i(vproben_s))/2
let ti = (1 - il)/il
let t_cm_reset_short = (tv*ti - 1)/(tv + ti + 2)
settype notype t_reset t_cm_reset t_cm_reset_short
write loop_reset.raw t_reset t_cm_reset t_cm_reset_short
.endc
.end
