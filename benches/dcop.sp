giecol core operating point with outn at 0.275 V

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
* Summing nodes sit at the common mode stored in reset, and the outputs are held at the
* ends of the swing, so mirror b (outn) is the one at the output floor.
vsump cinp 0 0.4
vsumn cinn 0 0.4
voutp outp 0 0.525
voutn outn 0 0.275

.control
set num_threads=1
op
let vd_mv = 1000*v(xo.vdb)
let vd2_mv = 1000*v(xo.vd2b)
let m1_margin_mv = 1000*(v(xo.vdb) - @n.xo.xm1b1.nsg13_lv_nmos[vdss])
let m2_margin_mv = 1000*(v(xo.vd2b) - @n.xo.xm2b1.nsg13_lv_nmos[vdss])
let m4_margin_mv = 1000*(v(outn) - v(xo.vd2b) - @n.xo.xm4b.nsg13_lv_nmos[vdss])
let mirror_ratio = @n.xo.xm2b1.nsg13_lv_nmos[ids]/@n.xo.xm1b1.nsg13_lv_nmos[ids]
let tail_margin_mv = 1000*(v(vdd) - v(xo.vsp) - @n.xo.xmt.nsg13_lv_pmos[vdss])
let source_margin_mv = 1000*(v(vdd) - v(xo.vsa) - @n.xo.xmoa1.nsg13_lv_pmos[vdss])
let cascode_margin_mv = 1000*(v(xo.vsa) - v(outp) - @n.xo.xmca.nsg13_lv_pmos[vdss])
echo "vd_mv = $&vd_mv"
echo "vd2_mv = $&vd2_mv"
echo "m1_margin_mv = $&m1_margin_mv"
echo "m2_margin_mv = $&m2_margin_mv"
echo "m4_margin_mv = $&m4_margin_mv"
echo "mirror_ratio = $&mirror_ratio"
echo "tail_margin_mv = $&tail_margin_mv"
echo "source_margin_mv = $&source_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
.endc
.end
