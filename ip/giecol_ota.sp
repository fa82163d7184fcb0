.subckt giecol_ota vdd vss cinp cinn outp outn vbp vbc vcmfb

* TAIL
XMT vsp vbp vdd vdd sg13_lv_pmos w=672u l=0.5u ng=168 as=102p ad=100.8p ps=731u pd=722.4u $ 168 fingers of the vbp unit, about 340 uA

* INPUT PAIR
* Short L puts 256 um2 a side in weak inversion. A larger pair lowers beta below what the
* gain rows allow, and its overlap tunnelling current adds shot noise on the summing nodes
* at ff_hot (see the note on input-referred noise).
XMPA1 vda cinp vsp vsp sg13_lv_pmos w=256u l=0.25u ng=32 as=40.8p ad=38.4p ps=282.2u pd=265.6u $ ABBA, 256 um2 a side
XMPB1 vdb cinn vsp vsp sg13_lv_pmos w=256u l=0.25u ng=32 as=40.8p ad=38.4p ps=282.2u pd=265.6u $ ABBA
XMPB2 vdb cinn vsp vsp sg13_lv_pmos w=256u l=0.25u ng=32 as=40.8p ad=38.4p ps=282.2u pd=265.6u $ ABBA
XMPA2 vda cinp vsp vsp sg13_lv_pmos w=256u l=0.25u ng=32 as=40.8p ad=38.4p ps=282.2u pd=265.6u $ ABBA
XMPB3 vdb cinn vsp vsp sg13_lv_pmos w=256u l=0.25u ng=32 as=40.8p ad=38.4p ps=282.2u pd=265.6u $ BAAB
XMPA3 vda cinp vsp vsp sg13_lv_pmos w=256u l=0.25u ng=32 as=40.8p ad=38.4p ps=282.2u pd=265.6u $ BAAB
XMPA4 vda cinp vsp vsp sg13_lv_pmos w=256u l=0.25u ng=32 as=40.8p ad=38.4p ps=282.2u pd=265.6u $ BAAB
XMPB4 vdb cinn vsp vsp sg13_lv_pmos w=256u l=0.25u ng=32 as=40.8p ad=38.4p ps=282.2u pd=265.6u $ BAAB

* MIRROR A
* M1 and M2 run at 1.7 times the first cut's current per W/L. The higher VGS1 lifts VD by
* 29 to 43 mV, so M1 stays near saturation at fs_cold, and the 1.2 um length keeps the
* mirrors' flicker current below that of 60u/1u devices (see the note on the mirror rows). The
* cap from VD to the gate drives the gate above a few MHz, so the starved shifter only sets
* the DC level (see the note on the shifter headroom).
XM1A1 vda vga vss vss sg13_lv_nmos w=42u l=1.2u ng=6 as=8.4p ad=6.3p ps=58.4u pd=43.8u $ diode side, half a
XM1A2 vda vga vss vss sg13_lv_nmos w=42u l=1.2u ng=6 as=8.4p ad=6.3p ps=58.4u pd=43.8u $ diode side, half b
XM2A1 vd2a vga vss vss sg13_lv_nmos w=42u l=1.2u ng=6 as=8.4p ad=6.3p ps=58.4u pd=43.8u $ output, interdigitated with M1A
XM2A2 vd2a vga vss vss sg13_lv_nmos w=42u l=1.2u ng=6 as=8.4p ad=6.3p ps=58.4u pd=43.8u $ output, interdigitated with M1A
XM3A vss vda vga vda sg13_lv_pmos w=2000u l=0.5u ng=400 as=301.5p ad=300p ps=2131u pd=2120u $ shifter, 5 um fingers, well on VD
XMS3A vga vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u $ about 2.5 uA, long so its flicker stays off the gate
XM5A vss vda vca vda sg13_lv_pmos w=2880u l=0.35u ng=576 as=433.5p ad=432p ps=3063.4u pd=3052.8u $ companion, sets VD2 near VD; six times the first width at six times the current, so VSG5 and its well bias stay under 0.3 V
XMS5A vca vbp vdd vdd sg13_lv_pmos w=216u l=2u ng=24 as=35.1p ad=32.4p ps=241.8u pd=223.2u $ about 30 uA, recharges M4's gate within a reset after a clipped row; long for the same reason
XM4A outp vca vd2a vss sg13_lv_nmos w=1224u l=2u ng=204 as=185.4p ad=183.6p ps=1297.8u pd=1285.2u $ wide cascode, weak inversion and a low VGS4 at the 0.275 V floor; no wider, so the companion recharges its gate after a clip
XCXA vda vga cap_cmim w=51.6u l=51.6u $ 4 pF, carries the fast gate drive around the shifter

* MIRROR B
XM1B1 vdb vgb vss vss sg13_lv_nmos w=42u l=1.2u ng=6 as=8.4p ad=6.3p ps=58.4u pd=43.8u $ as XM1A1
XM1B2 vdb vgb vss vss sg13_lv_nmos w=42u l=1.2u ng=6 as=8.4p ad=6.3p ps=58.4u pd=43.8u $ as XM1A2
XM2B1 vd2b vgb vss vss sg13_lv_nmos w=42u l=1.2u ng=6 as=8.4p ad=6.3p ps=58.4u pd=43.8u $ as XM2A1
XM2B2 vd2b vgb vss vss sg13_lv_nmos w=42u l=1.2u ng=6 as=8.4p ad=6.3p ps=58.4u pd=43.8u $ as XM2A2
XM3B vss vdb vgb vdb sg13_lv_pmos w=2000u l=0.5u ng=400 as=301.5p ad=300p ps=2131u pd=2120u $ as XM3A
XMS3B vgb vbp vdd vdd sg13_lv_pmos w=16u l=2u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u $ as XMS3A
XM5B vss vdb vcb vdb sg13_lv_pmos w=2880u l=0.35u ng=576 as=433.5p ad=432p ps=3063.4u pd=3052.8u $ as XM5A
XMS5B vcb vbp vdd vdd sg13_lv_pmos w=216u l=2u ng=24 as=35.1p ad=32.4p ps=241.8u pd=223.2u $ as XMS5A
XM4B outn vcb vd2b vss sg13_lv_nmos w=1224u l=2u ng=204 as=185.4p ad=183.6p ps=1297.8u pd=1285.2u $ as XM4A
XCXB vdb vgb cap_cmim w=51.6u l=51.6u $ as XCXA

* OUTPUT SOURCES
* The kit resistor in each source takes about 0.17 V, so the source's flicker is divided
* by 1 + gm R and what is left is the resistor's own thermal noise.
XRSA vdd vra vss rppd w=2u l=7.2u $ 1 kohm, small enough that the source and its cascode both keep VDSAT at sf_hot and 0.525 V
XMOA1 vsa vcmfb vra vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=7.2p ad=7.2p ps=49.8u pd=49.8u $ 5 of the vcmfb diode's 8 um fingers
XMOA2 vsa vcmfb vra vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=7.2p ad=7.2p ps=49.8u pd=49.8u $ 5 of the vcmfb diode's 8 um fingers
XMOA3 vsa vcmfb vra vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=7.2p ad=7.2p ps=49.8u pd=49.8u $ 5 of the vcmfb diode's 8 um fingers
XMOA4 vsa vcmfb vra vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=7.2p ad=7.2p ps=49.8u pd=49.8u $ 5 of the vcmfb diode's 8 um fingers
XMCA outp vbc vsa vdd sg13_lv_pmos w=320u l=0.5u ng=40 as=50.4p ad=48p ps=348.6u pd=332u $ cascode, ten times the CMFB diode's
XRSB vdd vrb vss rppd w=2u l=7.2u $ as XRSA
XMOB1 vsb vcmfb vrb vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=7.2p ad=7.2p ps=49.8u pd=49.8u $ as XMOA1
XMOB2 vsb vcmfb vrb vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=7.2p ad=7.2p ps=49.8u pd=49.8u $ as XMOA2
XMOB3 vsb vcmfb vrb vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=7.2p ad=7.2p ps=49.8u pd=49.8u $ as XMOA3
XMOB4 vsb vcmfb vrb vdd sg13_lv_pmos w=40u l=0.5u ng=5 as=7.2p ad=7.2p ps=49.8u pd=49.8u $ as XMOA4
XMCB outn vbc vsb vdd sg13_lv_pmos w=320u l=0.5u ng=40 as=50.4p ad=48p ps=348.6u pd=332u $ as XMCA

.ends giecol_ota
