* Gate tunnelling and overlap capacitance of one pair instance with and without pre_layout=0
.lib cornerMOSlv.lib mos_ff
.temp 85

* Pair in weak inversion: VGS -0.26 V, drain on VD
vs s 0 0.66
vg g 0 0.40
vd d 0 0.14
xkit d g s s sg13_lv_pmos w=256u l=0.25u ng=32 as=40.8p ad=38.4p ps=282.2u pd=265.6u
xzero d g s s sg13_lv_pmos w=256u l=0.25u ng=32 as=40.8p ad=38.4p ps=282.2u pd=265.6u pre_layout=0

.control
set num_threads=1
op
let igs_pa = abs(@n.xkit.nsg13_lv_pmos[igs]) * 1e12
let igd_pa = abs(@n.xkit.nsg13_lv_pmos[igd]) * 1e12
let cgsol_ff = @n.xkit.nsg13_lv_pmos[cgsol] * 1e15
let cgdol_ff = @n.xkit.nsg13_lv_pmos[cgdol] * 1e15
echo "kit: igs $&igs_pa pA, igd $&igd_pa pA, cgsol $&cgsol_ff fF, cgdol $&cgdol_ff fF"
let igs_pa = abs(@n.xzero.nsg13_lv_pmos[igs]) * 1e12
let igd_pa = abs(@n.xzero.nsg13_lv_pmos[igd]) * 1e12
let cgsol_ff = @n.xzero.nsg13_lv_pmos[cgsol] * 1e15
let cgdol_ff = @n.xzero.nsg13_lv_pmos[cgdol] * 1e15
echo "zero: igs $&igs_pa pA, igd $&igd_pa pA, cgsol $&cgsol_ff fF, cgdol $&cgdol_ff fF"
.endc
.end
