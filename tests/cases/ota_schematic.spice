* OTA roles, schematic style
.subckt giecol_ota vdd vss cinp cinn outp outn vbp vbc vcmfb
XMT vsp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1p ad=1p ps=10u pd=10u
XM1A1 vda vga vss vss sg13_lv_nmos w=20u l=1u ng=2 as=1p ad=1p ps=10u pd=10u
XM1B1 vdb vgb vss vss sg13_lv_nmos w=20u l=1u ng=2 as=1p ad=1p ps=10u pd=10u
XM1B2 vdb vgb vss vss sg13_lv_nmos w=10u l=1u ng=1
+ as=1p ad=1p ps=10u pd=10u
XM2B1 vd2b vgb vss vss sg13_lv_nmos w=20u l=1u ng=2 as=1p ad=1p ps=10u pd=10u
XM3B vss vdb vgb vdb sg13_lv_pmos w=10u l=0.5u ng=2 as=1p ad=1p ps=10u pd=10u
XM4B outn vcb vd2b vss sg13_lv_nmos w=12u l=2u ng=2 as=1p ad=1p ps=10u pd=10u
XRSA vdd vra vss rppd w=2u l=9.6u
XMOA1 vsa vcmfb vra vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=1p ad=1p ps=10u pd=10u
XMOA2 vsa vcmfb vra vdd sg13_lv_pmos w=8u l=0.5u ng=1 as=1p ad=1p ps=10u pd=10u
XMCA outp vbc vsa vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=1p ad=1p ps=10u pd=10u
XCXB vdb vgb cap_cmim w=10u l=10u
.ends giecol_ota
