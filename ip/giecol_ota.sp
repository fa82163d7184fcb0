.subckt giecol_ota vdd vss cinp cinn outp outn vbp vbc vcmfb

* TAIL
XMT vsp vbp vdd vdd sg13_lv_pmos w=336u l=0.5u ng=84 as=84p ad=84p ps=504u pd=504u $ 84 fingers of the vbp unit, 170 uA with its VDS

* INPUT PAIR
* Short L buys gm at the pair's current and keeps Cp low, which the gain rows need
* more than the pair's own flicker (see the note on the gain budget).
XMPA1 vda cinp vsp vsp sg13_lv_pmos w=64u l=0.25u ng=16 as=10.8p ad=9.6p ps=77.4u pd=68.8u $ ABBA, 64 um2 a side
XMPB1 vdb cinn vsp vsp sg13_lv_pmos w=64u l=0.25u ng=16 as=10.8p ad=9.6p ps=77.4u pd=68.8u $ ABBA
XMPB2 vdb cinn vsp vsp sg13_lv_pmos w=64u l=0.25u ng=16 as=10.8p ad=9.6p ps=77.4u pd=68.8u $ ABBA
XMPA2 vda cinp vsp vsp sg13_lv_pmos w=64u l=0.25u ng=16 as=10.8p ad=9.6p ps=77.4u pd=68.8u $ ABBA
XMPB3 vdb cinn vsp vsp sg13_lv_pmos w=64u l=0.25u ng=16 as=10.8p ad=9.6p ps=77.4u pd=68.8u $ BAAB
XMPA3 vda cinp vsp vsp sg13_lv_pmos w=64u l=0.25u ng=16 as=10.8p ad=9.6p ps=77.4u pd=68.8u $ BAAB
XMPA4 vda cinp vsp vsp sg13_lv_pmos w=64u l=0.25u ng=16 as=10.8p ad=9.6p ps=77.4u pd=68.8u $ BAAB
XMPB4 vdb cinn vsp vsp sg13_lv_pmos w=64u l=0.25u ng=16 as=10.8p ad=9.6p ps=77.4u pd=68.8u $ BAAB

* MIRROR A
* M1 and M2 are long enough to hold the ratio near 1, and short enough that VGS1 stays
* above the shifter's VSG. M3 is wide and starved so its VSG stays near 0.2 V.
XM1A1 vda vga vss vss sg13_lv_nmos w=30u l=1u ng=6 as=5.4p ad=4.5p ps=37.2u pd=31.8u $ diode side, half a
XM1A2 vda vga vss vss sg13_lv_nmos w=30u l=1u ng=6 as=5.4p ad=4.5p ps=37.2u pd=31.8u $ diode side, half b
XM2A1 vd2a vga vss vss sg13_lv_nmos w=30u l=1u ng=6 as=5.4p ad=4.5p ps=37.2u pd=31.8u $ output, interdigitated with M1A
XM2A2 vd2a vga vss vss sg13_lv_nmos w=30u l=1u ng=6 as=5.4p ad=4.5p ps=37.2u pd=31.8u $ output, interdigitated with M1A
XM3A vss vda vga vda sg13_lv_pmos w=2000u l=0.5u ng=400 as=301.5p ad=300p ps=2131u pd=2120u $ shifter, 5 um fingers, well on VD
XMS3A vga vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 as=2.4p ad=2.4p ps=17.2u pd=17.2u $ 5 uA shifter bias
XM5A vss vda vca vda sg13_lv_pmos w=200u l=0.35u ng=40 as=60p ad=60p ps=424u pd=424u $ companion, sets VD2 near VD
XMS5A vca vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 as=7.2p ad=7.2p ps=36u pd=36u $ 10 uA companion bias
XM4A outp vca vd2a vss sg13_lv_nmos w=384u l=2u ng=64 as=59.4p ad=57.6p ps=415.8u pd=403.2u $ long cascode, weak inversion at the 0.275 V floor
XCDA vda vss cap_cmim w=31.62u l=31.62u $ 1.5 pF at VD damps the shifter loop (row mirror_local_q)

* MIRROR B
XM1B1 vdb vgb vss vss sg13_lv_nmos w=30u l=1u ng=6 as=5.4p ad=4.5p ps=37.2u pd=31.8u $ as XM1A1
XM1B2 vdb vgb vss vss sg13_lv_nmos w=30u l=1u ng=6 as=5.4p ad=4.5p ps=37.2u pd=31.8u $ as XM1A2
XM2B1 vd2b vgb vss vss sg13_lv_nmos w=30u l=1u ng=6 as=5.4p ad=4.5p ps=37.2u pd=31.8u $ as XM2A1
XM2B2 vd2b vgb vss vss sg13_lv_nmos w=30u l=1u ng=6 as=5.4p ad=4.5p ps=37.2u pd=31.8u $ as XM2A2
XM3B vss vdb vgb vdb sg13_lv_pmos w=2000u l=0.5u ng=400 as=301.5p ad=300p ps=2131u pd=2120u $ as XM3A
XMS3B vgb vbp vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 as=2.4p ad=2.4p ps=17.2u pd=17.2u $ as XMS3A
XM5B vss vdb vcb vdb sg13_lv_pmos w=200u l=0.35u ng=40 as=60p ad=60p ps=424u pd=424u $ as XM5A
XMS5B vcb vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 as=7.2p ad=7.2p ps=36u pd=36u $ as XMS5A
XM4B outn vcb vd2b vss sg13_lv_nmos w=384u l=2u ng=64 as=59.4p ad=57.6p ps=415.8u pd=403.2u $ as XM4A
XCDB vdb vss cap_cmim w=31.62u l=31.62u $ as XCDA

* OUTPUT SOURCES
XMOA1 vsa vcmfb vdd vdd sg13_lv_pmos w=56u l=0.5u ng=7 as=16.8p ad=16.8p ps=84u pd=84u $ 7 fingers of the vcmfb diode unit
XMOA2 vsa vcmfb vdd vdd sg13_lv_pmos w=56u l=0.5u ng=7 as=16.8p ad=16.8p ps=84u pd=84u $ 7 fingers of the vcmfb diode unit
XMOA3 vsa vcmfb vdd vdd sg13_lv_pmos w=56u l=0.5u ng=7 as=16.8p ad=16.8p ps=84u pd=84u $ 7 fingers of the vcmfb diode unit
XMCA outp vbc vsa vdd sg13_lv_pmos w=168u l=0.5u ng=21 as=50.4p ad=50.4p ps=252u pd=252u $ cascode, 66 dB needs it
XMOB1 vsb vcmfb vdd vdd sg13_lv_pmos w=56u l=0.5u ng=7 as=16.8p ad=16.8p ps=84u pd=84u $ as XMOA1
XMOB2 vsb vcmfb vdd vdd sg13_lv_pmos w=56u l=0.5u ng=7 as=16.8p ad=16.8p ps=84u pd=84u $ as XMOA2
XMOB3 vsb vcmfb vdd vdd sg13_lv_pmos w=56u l=0.5u ng=7 as=16.8p ad=16.8p ps=84u pd=84u $ as XMOA3
XMCB outn vbc vsb vdd sg13_lv_pmos w=168u l=0.5u ng=21 as=50.4p ad=50.4p ps=252u pd=252u $ as XMCA
.ends giecol_ota
