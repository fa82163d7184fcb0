.subckt giecol_cmfb vdd vss outp outn vcm vbp vbc vcmfb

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
* The vcmfb diode carries 2.25 times the output-side sum less 1.05 times the reference side.
* The difference term raises the CM loop's transconductance without moving its balance
* point. The 1.2 left between them, with XRD, centres the common-mode error over the five
* corners. More of the difference term costs CM phase margin where the outputs are heavily
* loaded (reset, and the bus in input-short mode), and with 3 pF of feedforward it raised a
* resonance near 500 kHz in the broken common-mode loop (note on the CMFB balance).
XMNX vx vx vss vss sg13_lv_nmos w=20u l=2u ng=20 as=6p ad=6p ps=40u pd=40u $ output-side sum, 20 unit fingers of 1 um
XMNY vy vy vss vss sg13_lv_nmos w=20u l=2u ng=20 as=6p ad=6p ps=40u pd=40u $ reference-side sum, 20 unit fingers of 1 um
XMNM vcmfb vx vss vss sg13_lv_nmos w=45u l=2u ng=45 as=13.5p ad=13.5p ps=90u pd=90u $ 45 of 20 unit fingers into the vcmfb diode
XMNMY vw vy vss vss sg13_lv_nmos w=21u l=2u ng=21 as=6.3p ad=6.3p ps=42u pd=42u $ 21 of 20 unit fingers, taken back out of the vcmfb diode
XMPW vw vw vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=9.6p ad=9.6p ps=48u pd=48u $ folds the reference-side copy up
XMPWM vcmfb vw vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=9.6p ad=9.6p ps=48u pd=48u $ sources it into vcmfb
XRD vdd vrd vss rppd w=2u l=65.5u $ ten times the OTA source resistor less 9 %, which centres the common-mode error
XMPD vsd vcmfb vrd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u $ same finger and L as the OTA sources, 2 against their 20
XMPDC vcmfb vbc vsd vdd sg13_lv_pmos w=32u l=0.5u ng=4 as=9.6p ad=9.6p ps=48u pd=48u $ one tenth of the OTA cascode at vbc, so the diode sees the sources' VSD

* START-UP CLAMP
XMNS vz vx vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.6p ad=0.6p ps=3u pd=3u $ one tenth of the output-side sum by width
XMPZ vz vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ weak pull-up, wins only when the output-side sum has nearly vanished
XMKA outp vz vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ off across the normal output range
XMKB outn vz vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ off across the normal output range

* CM FEEDFORWARD
* A fast path from the outputs to vcmfb around the DDA, its loads and the vx pole. The
* output sources' gates put about 2 pF on vcmfb, so 2 pF a side is needed for 54 deg or more.
XCFA outp vcmfb cap_cmim w=36.5u l=36.5u $ 2 pF, outp side of the feedforward
XCFB outn vcmfb cap_cmim w=36.5u l=36.5u $ 2 pF, outn side, equal so the difference cancels

.ends giecol_cmfb
