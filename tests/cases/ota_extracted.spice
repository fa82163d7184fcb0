* OTA roles, extraction style
.subckt giecol_ota vdd vss cinp cinn outp outn vbp vbc vcmfb
X0 vdb vgb vss vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=10u l=1u pre_layout=0
X1 vss vgb vdb vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=10u l=1u pre_layout=0
X2 vss vdb vgb vdb sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=5u l=0.5u pre_layout=0
X3 vd2b vgb vss vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=10u l=1u pre_layout=0
X4 vsp vbp vdd vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=4u l=0.5u pre_layout=0
X5 vss vss vdb vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=10u l=1u pre_layout=0
X6 vss vgb vd2b vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=10u l=1u pre_layout=0
X7 vd2b vcb outn vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=6u l=2u pre_layout=0
X8 outn vcb vd2b vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=6u l=2u pre_layout=0
X9 vdd vbp vsp vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=4u l=0.5u pre_layout=0
X10 vgb vdb vss vdb sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=5u l=0.5u pre_layout=0
X11 vra vcmfb vsa vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=8u l=0.5u pre_layout=0
X12 vsa vcmfb vra vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=8u l=0.5u pre_layout=0
X13 vdb vgb vss vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=10u l=1u pre_layout=0
X14 outp vbc vsa vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=8u l=0.5u pre_layout=0
X15 vsa vbc outp vdd sg13_lv_pmos ad=1p pd=6u as=1p ps=6u w=8u l=0.5u pre_layout=0
X16 vda vga vss vss sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=10u l=1u pre_layout=0
X17 vdd vra vss rppd l=9.6u w=2u
X18 vdb vgb cap_cmim l=10u w=10u
Cw0 vgb vss 1.5e-15
Cw1 vdb vsa 2e-18
.ends giecol_ota
