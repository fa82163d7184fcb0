* giecol start-up: supply ramp, outputs preset at the supply, and reset held with every node high
.include $ROOT/ip/giecol.sp

* Three copies run side by side in one transient, each with its own supply and references.
* Bench switches hold the preset outputs at the supply for 20 ns and then let go. With rst
* high, the reset switches carry the same level onto the summing nodes. The times count
* from 0, so they include the hold and, in the amplify-phase copy, its mode load.

* SUPPLY RAMP OF 1 US, THEN HELD IN RESET
xramp vdd_ramp 0 inp_ramp inn_ramp vcm_ramp ibias_ramp rst_ramp 0 0 outp_ramp outn_ramp tbusp_ramp tbusn_ramp giecol
vdd_ramp vdd_ramp 0 pwl(0 0 1u {vdd})
vvcm_ramp vcm_ramp 0 0.4
iib_ramp ibias_ramp 0 pwl(0 0 1u 10u)
rib_ramp ibias_ramp 0 10meg
rsp_ramp vcm_ramp inp_ramp 2k
rsn_ramp vcm_ramp inn_ramp 2k
vrst_ramp rst_ramp 0 pwl(0 0 1.1u 0 1.101u {vdd})
xclp_ramp outp_ramp 0 cap_cmim w=36.51u l=36.51u
xcln_ramp outn_ramp 0 cap_cmim w=36.51u l=36.51u
cbp_ramp tbusp_ramp 0 10p
cbn_ramp tbusn_ramp 0 10p

* OUTPUTS AT THE SUPPLY, AMPLIFY PHASE
* A rising edge of rst loads normal mode first (1 to 6 ns), while the outputs are still at
* their operating point, so the reset switches leave the summing nodes near 0.4 V. The
* outputs are then held at the supply from 10 to 30 ns in the amplify phase. The 4 ns pulse
* only loads the mode and resets no row, so the 200 ns minimum reset does not apply to it.
xpre vdd 0 inp_pre inn_pre vcm_pre ibias_pre rst_pre 0 0 outp_pre outn_pre tbusp_pre tbusn_pre giecol
vvcm_pre vcm_pre 0 0.4
iib_pre ibias_pre 0 10u
rib_pre ibias_pre 0 10meg
rsp_pre vcm_pre inp_pre 2k
rsn_pre vcm_pre inn_pre 2k
vrst_pre rst_pre 0 pwl(0 0 1n 0 2n {vdd} 5n {vdd} 6n 0)
xclp_pre outp_pre 0 cap_cmim w=36.51u l=36.51u
xcln_pre outn_pre 0 cap_cmim w=36.51u l=36.51u
cbp_pre tbusp_pre 0 10p
cbn_pre tbusn_pre 0 10p

* RESET HELD, OUTPUTS AND SUMMING NODES AT THE SUPPLY
xrst vdd 0 inp_rst inn_rst vcm_rst ibias_rst rst_rst 0 0 outp_rst outn_rst tbusp_rst tbusn_rst giecol
vvcm_rst vcm_rst 0 0.4
iib_rst ibias_rst 0 10u
rib_rst ibias_rst 0 10meg
rsp_rst vcm_rst inp_rst 2k
rsn_rst vcm_rst inn_rst 2k
vrst_rst rst_rst 0 pwl(0 0 1n 0 2n {vdd})
xclp_rst outp_rst 0 cap_cmim w=36.51u l=36.51u
xcln_rst outn_rst 0 cap_cmim w=36.51u l=36.51u
cbp_rst tbusp_rst 0 10p
cbn_rst tbusn_rst 0 10p

vdd vdd 0 {vdd}

* STARTING STATE OF THE AMPLIFY-PHASE COPY, BEFORE ITS MODE LOAD
.nodeset v(xpre.cinp)=0.4 v(xpre.cinn)=0.4 v(outp_pre)=0.4 v(outn_pre)=0.4

* PRESET SWITCHES
.model presw sw vt=0.6 vh=0.05 ron=10 roff=1e13
vhold hold 0 pwl(0 1.2 20n 1.2 21n 0)
vholdpre holdpre 0 pwl(0 0 10n 0 11n 1.2 30n 1.2 31n 0)
sprep vdd outp_pre holdpre 0 presw
spren vdd outn_pre holdpre 0 presw
srstp vdd outp_rst hold 0 presw
srstn vdd outn_rst hold 0 presw

.options method=gear reltol=1e-4
.save v(vdd_ramp) v(outp_ramp) v(outn_ramp) v(outp_pre) v(outn_pre) v(outp_rst) v(outn_rst)

.control
set num_threads=1
optran 0 0 0 1n 1u 0
* The tie cells and flops of the ramp copy regenerate as its supply passes about 0.7 V.
* A step of up to 10 ns let ngspice jump into that event and stop (timestep too small).
tran 2n 12u 0 2n
write startup.raw
.endc
.end
