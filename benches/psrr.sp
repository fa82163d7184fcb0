* giecol supply rejection at 100 kHz, referred to the input

* The blocks are wired as the top level wires them. The only bench elements between
* blocks are the noiseless bleeds across each Cf, 1 kohm at DC and 1 Tohm in the
* small-signal analyses. Each bleed returns through a bench offset, so the OTA itself
* holds the outputs at the balanced point or at either end of the swing while the
* summing nodes stay at the common mode, as they do after reset release. The mode flops
* are set to normal by .nodeset, and the operating point is found by a transient from
* those values (optran), because a plain DC solve of the cells needs gmin stepping,
* which drops the nodesets.

* BLOCKS
xbias vdd 0 ibias vbp vbc vbp_rep vd_rep giecol_bias
xota vdd_ota 0 cinp cinn outp outn vbp vbc vcmfb giecol_ota
xcmfb vdd 0 outp outn vcm vbp vbc vcmfb giecol_cmfb
xfbnet vdd 0 inp inn cinp cinn outp outn vcm reset reset_b pedestal pedestal_b
+ input_on input_on_b short short_b giecol_fbnet
xmux vdd 0 outp outn vbp_rep vd_rep tbusp tbusn bus_out bus_out_b bus_bias bus_bias_b giecol_mux
xctrl vdd 0 rst tm0 tm1 reset reset_b pedestal pedestal_b input_on input_on_b short short_b
+ bus_out bus_out_b bus_bias bus_bias_b giecol_ctrl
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
vdd vdd 0 dc {vdd} ac 0
vidd_ota vdd vdd_ota 0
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

* BALANCED, LOW END, HIGH END
* Each point moves the bleed offsets by half the differential output, so outp - outn
* ends at twice the offset. The differential output may differ from its target by the
* OTA's own offset, which the bleeds return with unity gain.
* Point k runs ac(2k+1) with the pixel driven and ac(2k+2) with the supply driven. The
* measure is taken in a fresh plot every time, so one that fails leaves no old value.
set index = 0
set psrr = 1000
foreach half 0 -0.125 0.125
  let minus = -$half
  set minus = "$&minus"
  alter vswingp dc=$half
  alter vswingn dc=$minus
  tran 0.1n 20n
  let vs = v(vdd)[0]
  let target = 2*$half
  let cm = (v(outp)[0] + v(outn)[0])/2
  let dm = v(outp)[0] - v(outn)[0]
  let vsg_cmfb = v(vdd)[0] - v(vcmfb)[0]
  let idd_ota = 0
  meas tran idd_ota avg i(vidd_ota) from=10n to=20n
  let bad = (abs(cm - 0.4) gt 0.02) + (abs(dm - target) gt 0.01)
  let bad = bad + outside(vsg_cmfb, $vsg_cmfb_min, $vsg_cmfb_max) + outside(idd_ota, $idd_ota_min, $idd_ota_max)
  let bad = bad + railbad(v(reset)[0], vs) + railbad(v(reset_b)[0], vs) + railbad(v(pedestal)[0], vs) + railbad(v(pedestal_b)[0], vs)
  let bad = bad + railbad(v(input_on)[0], vs) + railbad(v(input_on_b)[0], vs) + railbad(v(short)[0], vs) + railbad(v(short_b)[0], vs)
  let bad = bad + railbad(v(bus_out)[0], vs) + railbad(v(bus_out_b)[0], vs) + railbad(v(bus_bias)[0], vs) + railbad(v(bus_bias_b)[0], vs)
  let bad = bad + (v(input_on)[0] lt 0.5*vs) + (v(pedestal)[0] lt 0.5*vs)
  set target = "$&target"
  echo "operating point at $target V: common mode $&cm V, differential $&dm V, vdd - vcmfb $&vsg_cmfb V, OTA supply $&idd_ota A, $&bad faults"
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
  alter vdd acmag=0
  let signal_run = 2*$index + 1
  set signal_run = "$&signal_run"
  let rejection = db(ac{$signal_run}.v(outp) - ac{$signal_run}.v(outn)) - db(v(outp) - v(outn))
  meas ac psrr_point_db find rejection at=100k
  echo "supply rejection at $target V: $&psrr_point_db dB"
  if psrr_point_db lt $psrr
    set psrr = "$&psrr_point_db"
  end
  let index = $index + 1
  set index = "$&index"
end
echo "op_faults = 0"
echo "psrr_db = $psrr"
.endc
.end
