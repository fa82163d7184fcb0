.subckt giecol_mux vdd vss outp outn vbp_rep vd_rep tbusp tbusn bus_out bus_out_b bus_bias bus_bias_b

* OUTPUT TO BUS
* The bus must settle with outn at 0.525 V at ss_cold, where only the NMOS half conducts.
XMONP outp bus_out tbusp vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u       $ 1 kohm at 0.525 V and ss_cold into 10 pF
XMOPP outp bus_out_b tbusp vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u   $ upper half of the swing when hot
XMONN outn bus_out tbusn vss sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u       $ 1 kohm at 0.525 V and ss_cold into 10 pF
XMOPN outn bus_out_b tbusn vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.1u pd=13.5u   $ upper half of the swing when hot

* REPLICAS TO BUS
XMBNP vbp_rep bus_bias tbusp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   $ DC read, settling only
XMBPP vbp_rep bus_bias_b tbusp vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.6p ad=6.08p ps=40.8u pd=34.3u $ carries vbp_rep (0.6 V at ss_cold, where the 8 um switch was too slow)
XMBNN vd_rep bus_bias tbusn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u    $ carries vd_rep near 0.2 V
XMBPN vd_rep bus_bias_b tbusn vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=7.6p ad=6.08p ps=40.8u pd=34.3u  $ matches the other replica switch

.ends giecol_mux
