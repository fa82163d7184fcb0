giecol core operating point with each output at either end of the swing

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcm vcm 0 0.4
iref ibias 0 10u
rref ibias 0 100meg

* BLOCKS
xb vdd 0 ibias vbp vbc vbp_rep vd_rep giecol_bias
xo vdd 0 cinp cinn outp outn vbp vbc vcmfb giecol_ota
xc vdd 0 outp outn vcm vbp vbc vcmfb giecol_cmfb

* AMPLIFY PHASE AT FULL SCALE
* Summing nodes sit at the common mode stored in reset. Mirror b (outn) is read at the
* output floor first, then at the top of the swing.
vsump cinp 0 0.4
vsumn cinn 0 0.4
voutp outp 0 0.525
voutn outn 0 0.275

.control
set num_threads=1

* MIRROR B AT 0.275 V
* The post script reads VD, VD2 and the ratio at both points from the raw files, takes
* the worse of the two, and bounds the well bias of every PMOS from the node voltages.
op
let mirror_ratio = @n.xo.xm2b1.nsg13_lv_nmos[ids]/@n.xo.xm1b1.nsg13_lv_nmos[ids]
let m1_margin_mv = 1000*(v(xo.vdb) - @n.xo.xm1b1.nsg13_lv_nmos[vdss])
let m2_margin_mv = 1000*(v(xo.vd2b) - @n.xo.xm2b1.nsg13_lv_nmos[vdss])
let m4_margin_mv = 1000*(v(outn) - v(xo.vd2b) - @n.xo.xm4b.nsg13_lv_nmos[vdss])
let tail_margin_mv = 1000*(v(vdd) - v(xo.vsp) - @n.xo.xmt.nsg13_lv_pmos[vdss])
let source_margin_mv = 1000*(v(vdd) - v(xo.vsa) - @n.xo.xmoa1.nsg13_lv_pmos[vdss])
let cascode_margin_mv = 1000*(v(xo.vsa) - v(outp) - @n.xo.xmca.nsg13_lv_pmos[vdss])
echo "m1_margin_mv = $&m1_margin_mv"
echo "m2_margin_mv = $&m2_margin_mv"
echo "m4_margin_mv = $&m4_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "source_margin_mv = $&source_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
write dcop_low.raw all

* MIRROR B AT 0.525 V
alter voutp dc=0.275
alter voutn dc=0.525
op
let mirror_ratio = @n.xo.xm2b1.nsg13_lv_nmos[ids]/@n.xo.xm1b1.nsg13_lv_nmos[ids]
write dcop_high.raw all
.endc
.end
