giecol local shifter loop of both OTA mirrors, from the mirror gate's response to a current into VD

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
* Summing nodes at the common mode stored in reset, outputs held at the ends of the swing,
* so mirror a is read with its output at 0.525 V and mirror b at 0.275 V.
vsump cinp 0 0.4
vsumn cinn 0 0.4
voutp outp 0 0.525
voutn outn 0 0.275

* DRIVE INTO EACH DIODE SIDE
iinja 0 xo.vda dc 0 ac 0
iinjb 0 xo.vdb dc 0 ac 0

.control
set num_threads=1

* MIRROR A
alter iinja acmag=1
ac dec 20 1e4 1e10

* MIRROR B
alter iinja acmag=0
alter iinjb acmag=1
ac dec 20 1e4 1e10
* The gate is read rather than the output current, because the output current also carries
* the companion's path through the cascode gate, a pole-zero pair near the local loop's
* poles that a low-order fit cannot separate from them.
let gate_a = ac1.v(xo.vga)
let gate_b = v(xo.vgb)

settype notype gate_a gate_b
write mirror.raw gate_a gate_b
.endc
.end
