.subckt giecol_cmfb vdd vss outp outn vcm vbp vcmfb

* SPLIT TAILS
XMTA1 sa1 vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.8p ad=4.8p ps=24u pd=24u $ 6.67 uA
XMTA2 sa2 vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.8p ad=4.8p ps=24u pd=24u $ 6.67 uA
XMTB1 sb1 vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.8p ad=4.8p ps=24u pd=24u $ 6.67 uA
XMTB2 sb2 vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.8p ad=4.8p ps=24u pd=24u $ 6.67 uA

* DDA PAIRS
XMDA1 vx outp sa1 sa1 sg13_lv_pmos w=20u l=0.5u ng=4 as=6p ad=6p ps=42.4u pd=42.4u $ outp against vcm
XMDA2 vy vcm sa2 sa2 sg13_lv_pmos w=20u l=0.5u ng=4 as=6p ad=6p ps=42.4u pd=42.4u $ reference side
XRA sa1 sa2 vss rppd w=0.5u l=10u $ degeneration sets the linear range
XMDB1 vx outn sb1 sb1 sg13_lv_pmos w=20u l=0.5u ng=4 as=6p ad=6p ps=42.4u pd=42.4u $ outn against vcm
XMDB2 vy vcm sb2 sb2 sg13_lv_pmos w=20u l=0.5u ng=4 as=6p ad=6p ps=42.4u pd=42.4u $ reference side
XRB sb1 sb2 vss rppd w=0.5u l=10u $ as XRA

* LOADS
XMNX vx vx vss vss sg13_lv_nmos w=20u l=2u ng=10 as=6p ad=6p ps=30u pd=30u $ sum of the output-side currents
XMNY vy vy vss vss sg13_lv_nmos w=20u l=2u ng=10 as=6p ad=6p ps=30u pd=30u $ sum of the reference-side currents
XMNM vcmfb vx vss vss sg13_lv_nmos w=16u l=2u ng=8 as=4.8p ad=4.8p ps=24u pd=24u $ 8 of 10 fingers, trimmed for the M2 to M1 ratio near 0.91
XMPD vcmfb vcmfb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=9.6p ad=9.6p ps=48u pd=48u $ same finger and L as the OTA sources, 4 against their 21

* START-UP CLAMP
XMNS vz vx vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=3u pd=3u $ one tenth of the output-side sum
XMPZ vz vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ weak pull-up, wins only when the output-side sum has nearly vanished
XMKA outp vz vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ off across the normal output range
XMKB outn vz vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ off across the normal output range

* WIRE LOADS
XCW1 vcmfb vss cparasitic c=20f $ estimated wire load
XCW2 vx vss cparasitic c=5f $ estimated wire load
XCW3 vy vss cparasitic c=5f $ estimated wire load
.ends giecol_cmfb
