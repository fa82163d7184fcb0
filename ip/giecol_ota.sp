.subckt giecol_ota vdd vss cinp cinn outp outn vbp vbc vcmfb

* TAIL
XMT vsp vbp vdd vdd sg13_lv_pmos w=336u l=0.5u ng=84 as=84p ad=84p ps=504u pd=504u $ 140 uA, 84 fingers of the vbp unit, VDSAT near 0.11 V

* INPUT PAIR
XMPA1 vda cinp vsp vsp sg13_lv_pmos w=45u l=0.5u ng=9 as=13.5p ad=13.5p ps=57u pd=57u $ 90 um2 a side in four fingers for flicker and offset
XMPB1 vdb cinn vsp vsp sg13_lv_pmos w=45u l=0.5u ng=9 as=13.5p ad=13.5p ps=57u pd=57u $ ABBA common centroid
XMPB2 vdb cinn vsp vsp sg13_lv_pmos w=45u l=0.5u ng=9 as=13.5p ad=13.5p ps=57u pd=57u $ weak inversion keeps the pair source low at ss_cold
XMPA2 vda cinp vsp vsp sg13_lv_pmos w=45u l=0.5u ng=9 as=13.5p ad=13.5p ps=57u pd=57u $ finger of side a
XMPB3 vdb cinn vsp vsp sg13_lv_pmos w=45u l=0.5u ng=9 as=13.5p ad=13.5p ps=57u pd=57u $ finger of side b
XMPA3 vda cinp vsp vsp sg13_lv_pmos w=45u l=0.5u ng=9 as=13.5p ad=13.5p ps=57u pd=57u $ finger of side a
XMPA4 vda cinp vsp vsp sg13_lv_pmos w=45u l=0.5u ng=9 as=13.5p ad=13.5p ps=57u pd=57u $ finger of side a
XMPB4 vdb cinn vsp vsp sg13_lv_pmos w=45u l=0.5u ng=9 as=13.5p ad=13.5p ps=57u pd=57u $ finger of side b

* MIRROR A
XM1A vda vga vss vss sg13_lv_nmos w=48u l=0.18u ng=12 as=14.4p ad=14.4p ps=72u pd=72u $ L=0.18u for its higher VT, which lifts VD above VDSAT
XM2A vd2a vga vss vss sg13_lv_nmos w=48u l=0.18u ng=12 as=14.4p ad=14.4p ps=72u pd=72u $ copy of M1, ratio 1
XM3A vss vda vga vda sg13_lv_pmos w=1680u l=0.35u ng=336 as=504p ad=504p ps=2016u pd=2016u $ shifter, deep subthreshold at 20 uA, n-well on VD lowers its VT
XMS3A vga vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 as=14.4p ad=14.4p ps=72u pd=72u $ 20 uA shifter bias
XM5A vss vda vca vda sg13_lv_pmos w=200u l=0.35u ng=40 as=60p ad=60p ps=424u pd=424u $ companion follower sets VC
XMS5A vca vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 as=7.2p ad=7.2p ps=36u pd=36u $ 10 uA companion bias
XM4A outp vca vd2a vss sg13_lv_nmos w=96u l=0.5u ng=24 as=28.8p ad=28.8p ps=206.4u pd=206.4u $ cascode, wide for a low VDSAT at the 0.275 V floor
XCDA vda vss cap_cmim w=25.82u l=25.82u $ 1 pF at VD damps the shifter loop

* MIRROR B
XM1B vdb vgb vss vss sg13_lv_nmos w=48u l=0.18u ng=12 as=14.4p ad=14.4p ps=72u pd=72u $ as M1A
XM2B vd2b vgb vss vss sg13_lv_nmos w=48u l=0.18u ng=12 as=14.4p ad=14.4p ps=72u pd=72u $ as M2A
XM3B vss vdb vgb vdb sg13_lv_pmos w=1680u l=0.35u ng=336 as=504p ad=504p ps=2016u pd=2016u $ as M3A
XMS3B vgb vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 as=14.4p ad=14.4p ps=72u pd=72u $ as MS3A
XM5B vss vdb vcb vdb sg13_lv_pmos w=200u l=0.35u ng=40 as=60p ad=60p ps=424u pd=424u $ as M5A
XMS5B vcb vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 as=7.2p ad=7.2p ps=36u pd=36u $ as MS5A
XM4B outn vcb vd2b vss sg13_lv_nmos w=96u l=0.5u ng=24 as=28.8p ad=28.8p ps=206.4u pd=206.4u $ as M4A
XCDB vdb vss cap_cmim w=25.82u l=25.82u $ as XCDA

* OUTPUT SOURCES
XMOA vsa vcmfb vdd vdd sg13_lv_pmos w=168u l=0.5u ng=21 as=50.4p ad=50.4p ps=252u pd=252u $ 70 uA, 21 fingers of the vcmfb diode unit
XMCA outp vbc vsa vdd sg13_lv_pmos w=168u l=0.5u ng=21 as=50.4p ad=50.4p ps=252u pd=252u $ cascode for output resistance
XMOB vsb vcmfb vdd vdd sg13_lv_pmos w=168u l=0.5u ng=21 as=50.4p ad=50.4p ps=252u pd=252u $ as XMOA
XMCB outn vbc vsb vdd sg13_lv_pmos w=168u l=0.5u ng=21 as=50.4p ad=50.4p ps=252u pd=252u $ as XMCA

* WIRE LOADS
XCW1 vda vss cparasitic c=20f $ estimated wire load
XCW2 vdb vss cparasitic c=20f $ estimated wire load
XCW3 vga vss cparasitic c=15f $ estimated wire load
XCW4 vgb vss cparasitic c=15f $ estimated wire load
XCW5 vca vss cparasitic c=5f $ estimated wire load
XCW6 vcb vss cparasitic c=5f $ estimated wire load
XCW7 vsp vss cparasitic c=20f $ estimated wire load
XCW8 outp vss cparasitic c=20f $ estimated wire load
XCW9 outn vss cparasitic c=20f $ estimated wire load
.ends giecol_ota
