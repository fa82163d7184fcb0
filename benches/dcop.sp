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
* giecol.dcop writes the current of every finger of M1B and M2B and the VDSAT of one
* finger of each role in place of the probe comment, after it has found the fingers by
* their nets in the netlist of the run. Node voltages and well biases come from the raw
* files.
op
* DEVICE PROBES
write dcop_low.raw all

* MIRROR B AT 0.525 V
alter voutp dc=0.275
alter voutn dc=0.525
op
* DEVICE PROBES
write dcop_high.raw all
.endc
.end
