giecol model parameters in the amplify phase: loop gain, input switch and noise

* The blocks are wired as the top level wires them, in normal mode. As in the loop and
* noise benches, the only bench elements between blocks are the Tian probes in the output
* lines and a noiseless bleed across each Cf (1 kohm at DC, 1 Tohm in the small-signal
* analyses), here returned through offsets held at 0 V, so the outputs sit balanced. The
* operating point is a transient from the nodesets (optran), because a plain DC solve
* needs gmin stepping, which drops them.

* BLOCKS
xbias vdd 0 ibias vbp vbc vbp_rep vd_rep giecol_bias
xota vdd_ota 0 cinp cinn outp_o outn_o vbp vbc vcmfb giecol_ota
xcmfb vdd 0 outp outn vcm vbp vbc vcmfb giecol_cmfb
xfbnet vdd 0 inp inn cinp cinn outp outn vcm reset reset_b pedestal pedestal_b
+ input_on input_on_b short short_b giecol_fbnet
xmux vdd 0 outp outn vbp_rep vd_rep tbusp tbusn bus_out bus_out_b bus_bias bus_bias_b giecol_mux
xctrl vdd 0 rst tm0 tm1 reset reset_b pedestal pedestal_b input_on input_on_b short short_b
+ bus_out bus_out_b bus_bias bus_bias_b giecol_ctrl

* PROBES AND BLEEDS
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

* SUPPLY, REFERENCES, PIXEL AND LOADS
vdd vdd 0 {vdd}
vidd_ota vdd vdd_ota 0
vvcm vcmsrc 0 0.4
rvcm vcmsrc vcm 100
iib ibias 0 10u
rib ibias 0 10meg
vpix pix 0 0.4
vsig sp pix dc 0 ac 0
rsp sp inp 2k noisy=0
rsn pix inn 2k noisy=0
vrst rst 0 0
vtm0 tm0 0 0
vtm1 tm1 0 0
xclp outp 0 cap_cmim w=36.51u l=36.51u
xcln outn 0 cap_cmim w=36.51u l=36.51u
cbp tbusp 0 10p
cbn tbusn 0 10p

* The deck has no .save, because with one ngspice runs no .noise ("no data saved for Noise
* analysis"). Each write below keeps only the vectors that a figure needs.

.control
set num_threads=1
optran 0 0 0 1n 2u 0

* OPERATING POINT
* Node voltages are read at the first point of a short transient, the supply current as its
* mean over the last 10 ns, because branch currents in the op plot after optran are wrong.
tran 0.1n 20n
write model_op.raw v(outp) v(outn) v(vcmfb) v(vdd) v(input_on) v(input_on_b) v(short) v(short_b)
+ v(reset) v(reset_b) v(pedestal) v(pedestal_b) i(vidd_ota)

* NOISE, SOURCE RESISTORS NOISELESS
* The noise plots come first, so they are noise1 (spectrum) and noise2 (integral).
alter vsig acmag=1
noise v(outp,outn) vsig dec 10 1k 10meg
setplot noise1
let vn_in = inoise_spectrum
write model_noise.raw vn_in
alter vsig acmag=0

* LOOP GAIN, T = (Tv Ti - 1)/(Tv + Ti + 2)
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=180
ac dec 20 1k 1g
set vplot = $curplot
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=180
ac dec 20 1k 1g
set iplot = $curplot
alter iprobep acmag=0
alter iproben acmag=0
let tv = -({$vplot}.v(outp_o) - {$vplot}.v(outn_o))/({$vplot}.v(outp) - {$vplot}.v(outn))
let il = ({$iplot}.i(vprobep) - {$iplot}.i(vproben))/2
let ti = (1 - il)/il
let t_dm = (tv*ti - 1)/(tv + ti + 2)
let a_ol = ({$vplot}.v(outp_o) - {$vplot}.v(outn_o))/({$vplot}.v(cinp) - {$vplot}.v(cinn))
let beta = -({$vplot}.v(cinp) - {$vplot}.v(cinn))/({$vplot}.v(outp) - {$vplot}.v(outn))
settype notype t_dm a_ol beta
write model_loop.raw t_dm a_ol beta

* SERIES INPUT SWITCH
* The pixel drives inp alone, so the current in rsp is the current through the switch.
alter vsig acmag=1
ac dec 10 100k 10meg
let i_in = (v(sp) - v(inp))/2e3
let z_switch = (v(inp) - v(xfbnet.plate_p))/i_in
settype notype z_switch
write model_switch.raw z_switch

.endc
.end
