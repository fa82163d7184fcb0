.subckt giecol_fbnet vdd vss inp inn cinp cinn outp outn vcm reset reset_b pedestal pedestal_b input_on input_on_b short short_b

* INPUT CAPACITORS
* Four unit cells per side, so Cin and Cf share one shape and the perimeter term cancels in the gain.
XCINP1 cinp plate_p cap_cmim w=25.82u l=25.82u $ 1 pF unit, one of the four that make Cin
XCINP2 cinp plate_p cap_cmim w=25.82u l=25.82u $ 1 pF unit, one of the four that make Cin
XCINP3 cinp plate_p cap_cmim w=25.82u l=25.82u $ 1 pF unit, one of the four that make Cin
XCINP4 cinp plate_p cap_cmim w=25.82u l=25.82u $ 1 pF unit, one of the four that make Cin
XCINN1 cinn plate_n cap_cmim w=25.82u l=25.82u $ 1 pF unit, one of the four that make Cin
XCINN2 cinn plate_n cap_cmim w=25.82u l=25.82u $ 1 pF unit, one of the four that make Cin
XCINN3 cinn plate_n cap_cmim w=25.82u l=25.82u $ 1 pF unit, one of the four that make Cin
XCINN4 cinn plate_n cap_cmim w=25.82u l=25.82u $ 1 pF unit, one of the four that make Cin

* FEEDBACK CAPACITORS
XCFP cinp outn cap_cmim w=25.82u l=25.82u $ Cf, one 1 pF unit of the same shape, gain 4
XCFN cinn outp cap_cmim w=25.82u l=25.82u $ Cf, one 1 pF unit of the same shape, gain 4

* PEDESTAL CAPACITORS
* 14.41 um gives 0.3125 x Cf including the perimeter term, for a 0.25 V differential pedestal.
XCPEDP cinp ped_p cap_cmim w=14.41u l=14.41u $ 0.3125 x Cf, 0.125 V a side at the output
XCPEDN cinn ped_n cap_cmim w=14.41u l=14.41u $ 0.3125 x Cf, 0.125 V a side at the output

* RESET SWITCHES
* The PMOS half is nearly off at 0.4 V with its well on vdd, so the NMOS alone is sized for 500 ohm at ss_cold.
XMRNP cinp reset outn vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.1u pd=15.5u     $ 400 ohm at ss_cold
XMRPP cinp reset_b outn vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u    $ partial overlap cancellation
XMRNN cinn reset outp vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.1u pd=15.5u     $ 400 ohm at ss_cold
XMRPN cinn reset_b outp vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.4u pd=6.76u    $ partial overlap cancellation

* SERIES INPUT SWITCHES
XMINP plate_p input_on inp vss sg13_lv_nmos w=96u l=0.13u ng=16 as=20p ad=18.2p ps=115u pd=102u  $ 220 ohm at ss_cold and 0.5 V
XMIPP plate_p input_on_b inp vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ helps above 0.5 V when hot
XMINN plate_n input_on inn vss sg13_lv_nmos w=96u l=0.13u ng=16 as=20p ad=18.2p ps=115u pd=102u  $ 220 ohm at ss_cold and 0.5 V
XMIPN plate_n input_on_b inn vdd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u $ helps above 0.5 V when hot

* INPUT SHORT SWITCHES
XMSNP plate_p short vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u    $ 680 ohm at ss_cold, 3 ns into Cin
XMSPP plate_p short_b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   $ complement, small
XMSNN plate_n short vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u    $ 680 ohm at ss_cold, 3 ns into Cin
XMSPN plate_n short_b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   $ complement, small

* PEDESTAL SWITCHES
* Each side carries the same devices with the controls swapped, so both plates move through matched switches.
XMPVNP ped_p pedestal_b vcm vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ fast against Cped, no precision need
XMPVPP ped_p pedestal vcm vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ complement, small
XMPGNP ped_p pedestal vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ ground leg needs no PMOS
XMPVNN ped_n pedestal vcm vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u    $ fast against Cped, no precision need
XMPVPN ped_n pedestal_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ complement, small
XMPGNN ped_n pedestal_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u  $ ground leg needs no PMOS

* RESET-PHASE COMPENSATION
* In reset beta is 1 and the pixel's 2 kohm hides Cin above 20 MHz, so the loop crossed
* close to the mirror poles. 25 pF a side during reset only brings the crossing down; the
* switches open with the reset switch, so the amplify phase never sees it. Between resets each
* capacitor is held at vcm, so a reset does not start with a common-mode step on the outputs.
XMCRP outp reset crp vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.1u pd=15.5u $ as the reset switch, 400 ohm at ss_cold
XCRP crp vss cap_cmim w=129.1u l=129.1u $ 25 pF on outp in reset only
XMCVP crp reset_b vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ holds XCRP at vcm between resets
XMCRN outn reset crn vss sg13_lv_nmos w=14u l=0.13u ng=4 as=3.71p ad=2.66p ps=23.1u pd=15.5u $ as XMCRP
XCRN crn vss cap_cmim w=129.1u l=129.1u $ 25 pF on outn in reset only
XMCVN crn reset_b vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ as XMCVP

* WIRE LOADS
* Estimated wire loads until the block is drawn. The plates include the MIM bottom plate to substrate.
XCW1 cinp vss cparasitic c=20f    $ estimated wire load
XCW2 cinn vss cparasitic c=20f    $ estimated wire load
XCW3 plate_p vss cparasitic c=50f $ estimated wire load
XCW4 plate_n vss cparasitic c=50f $ estimated wire load
XCW5 ped_p vss cparasitic c=5f    $ estimated wire load
XCW6 ped_n vss cparasitic c=5f    $ estimated wire load

.ends giecol_fbnet
