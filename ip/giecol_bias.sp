.subckt giecol_bias vdd vss ibias vbp vbc vbp_rep vd_rep

* REFERENCE
XMPIN ibias ibias vdd vdd sg13_lv_pmos w=24u l=2u ng=6 as=7.2p ad=7.2p ps=36u pd=36u $ pin diode, the bench draws 10 uA
XMPC vnr ibias vdd vdd sg13_lv_pmos w=24u l=2u ng=6 as=7.2p ad=7.2p ps=36u pd=36u $ copy keeps the pin off the OTA gate line
XMNR vnr vnr vss vss sg13_lv_nmos w=12u l=2u ng=6 as=3.6p ad=3.6p ps=18u pd=18u $ 1.67 uA a finger

* VBP
XMNB vbp vnr vss vss sg13_lv_nmos w=12u l=2u ng=6 as=3.6p ad=3.6p ps=18u pd=18u $ 10 uA
XMPB vbp vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 as=7.2p ad=7.2p ps=36u pd=36u $ 1.67 uA a 4 um finger, the unit of every vbp source
* The tail's gate-drain capacitance carries the pair's common source, which follows the
* outputs in reset, into vbp and back into the tail current, which cost the CM loop about
* 5 deg in reset. 20 pF holds vbp at a few MHz. It goes to vss, because to vdd it held every
* vbp source off after power-up until the 10 uA sink had discharged it.
XCBP vbp vss cap_cmim w=115.4u l=115.4u $ 20 pF

* VBC
XMNC vbc vnr vss vss sg13_lv_nmos w=6u l=2u ng=3 as=1.8p ad=1.8p ps=9u pd=9u $ 5 uA
XRBC vdd vrbc vss rppd w=0.5u l=51.5u $ 27 kohm, puts vbc where the output source and its cascode share the headroom at sf_hot
XMPBC vbc vbc vrbc vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ narrow long diode; with XRBC it sets vbc for the output sources and cascodes

* REPLICAS
XMNRP vbp_rep vnr vss vss sg13_lv_nmos w=12u l=2u ng=6 as=3.6p ad=3.6p ps=18u pd=18u $ 10 uA, a full copy of XMNR, so the replica charges the 10 pF bus in time
XMPRP vbp_rep vbp_rep vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 as=7.2p ad=7.2p ps=36u pd=36u $ vbp diode density
XMPRS vd_rep vbp vdd vdd sg13_lv_pmos w=56u l=0.5u ng=14 as=16.8p ad=16.8p ps=84u pd=84u $ 14 of the tail's 168 fingers, one sixth of a pair side
XM1R vd_rep vgr vss vss sg13_lv_nmos w=14u l=1.2u ng=2 as=4.2p ad=2.1p ps=29.2u pd=14.6u $ one sixth of M1, same fingers
XM3R vss vd_rep vgr vd_rep sg13_lv_pmos w=335u l=0.5u ng=67 as=51p ad=51p ps=360.4u pd=360.4u $ one sixth of M3, same fingers
XMS3R vgr vbp vdd vdd sg13_lv_pmos w=2.67u l=2u ng=1 as=0.8p ad=0.8p ps=5.94u pd=5.94u $ one sixth of the shifter bias

* WIRE LOADS
XCW1 vbp vss cparasitic c=30f $ estimated wire load
XCW2 vbc vss cparasitic c=20f $ estimated wire load
XCW3 vnr vss cparasitic c=5f $ estimated wire load
.ends giecol_bias
