.subckt giecol_cmfb vdd vss outp outn vcm vbp vcmfb

* SPLIT TAILS
XMTA1 sa1 vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.8p ad=4.8p ps=24u pd=24u $ 8 uA split tail
XMTA2 sa2 vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.8p ad=4.8p ps=24u pd=24u $ 8 uA split tail
XMTB1 sb1 vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.8p ad=4.8p ps=24u pd=24u $ 8 uA split tail
XMTB2 sb2 vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.8p ad=4.8p ps=24u pd=24u $ 8 uA split tail

* DDA PAIRS
XMDA1 vx outp sa1 sa1 sg13_lv_pmos w=20u l=0.5u ng=4 as=6p ad=6p ps=42.4u pd=42.4u $ outp against vcm
XMDA2 vy vcm sa2 sa2 sg13_lv_pmos w=20u l=0.5u ng=4 as=6p ad=6p ps=42.4u pd=42.4u $ reference side
XRA sa1 sa2 vss rppd w=0.5u l=46u $ 24 kohm, 8 uA x R covers 0.125 V a side with margin
XMDB1 vx outn sb1 sb1 sg13_lv_pmos w=20u l=0.5u ng=4 as=6p ad=6p ps=42.4u pd=42.4u $ outn against vcm
XMDB2 vy vcm sb2 sb2 sg13_lv_pmos w=20u l=0.5u ng=4 as=6p ad=6p ps=42.4u pd=42.4u $ reference side
XRB sb1 sb2 vss rppd w=0.5u l=46u $ as XRA

* LOADS
* The vcmfb diode carries 1.6 times the output-side sum less 0.6 times the reference side.
* The difference term doubles the CM loop's transconductance without moving its balance
* point, which the plain copy left 30 mV high. More of it costs CM phase margin.
XMNX vx vx vss vss sg13_lv_nmos w=20u l=2u ng=10 as=6p ad=6p ps=30u pd=30u $ output-side sum, 10 unit fingers
XMNY vy vy vss vss sg13_lv_nmos w=20u l=2u ng=10 as=6p ad=6p ps=30u pd=30u $ reference-side sum, 10 unit fingers
XMNM vcmfb vx vss vss sg13_lv_nmos w=31u l=2u ng=15 as=9.3p ad=9.3p ps=46u pd=46u $ 15.5 of 10 unit widths into the vcmfb diode
XMNMY vw vy vss vss sg13_lv_nmos w=12u l=2u ng=6 as=3.6p ad=3.6p ps=18u pd=18u $ 6 of 10 fingers, taken back out of the vcmfb diode
XMPW vw vw vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.8p ad=4.8p ps=24u pd=24u $ folds the reference-side copy up
XMPWM vcmfb vw vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.8p ad=4.8p ps=24u pd=24u $ sources it into vcmfb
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
