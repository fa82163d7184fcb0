* giecol row: reset, pedestal, +125 mV pixel step, amplify
.include $ROOT/ip/giecol.sp

* DUT
xdut vdd 0 inp inn vcm ibias rst tm0 tm1 outp outn tbusp tbusn giecol

* SUPPLY AND BENCH REFERENCES
vdd vdd 0 {vdd}
vvcm vcmsrc 0 0.4
rvcm vcmsrc vcm 100
iib ibias 0 10u
rib ibias 0 10meg

* PIXEL, 2 KOHM A SIDE, 1 NS EDGES, STEP 300 NS AFTER RELEASE
vsp sp 0 pwl(0 0.4 510n 0.4 511n 0.4625)
vsn sn 0 pwl(0 0.4 510n 0.4 511n 0.3375)
rsp sp inp 2k
rsn sn inn 2k

* RESET AND MODE, NORMAL
vrst rst 0 pwl(0 0 10n 0 11n {vdd} 210n {vdd} 211n 0)
vtm0 tm0 0 0
vtm1 tm1 0 0

* LOADS
xclp outp 0 cap_cmim w=36.51u l=36.51u
xcln outn 0 cap_cmim w=36.51u l=36.51u
cbp tbusp 0 10p
cbn tbusn 0 10p

.options method=gear reltol=1e-4

* Start from the summing nodes and outputs at the common mode. The operating point is a
* short transient from these values, because a DC solve at ss_cold needs gmin and source
* stepping and still fails at -20 C.
.nodeset v(outp)=0.4 v(outn)=0.4 v(xdut.cinp)=0.4 v(xdut.cinn)=0.4
.save v(sp) v(sn) v(outp) v(outn) v(rst) i(vdd)

.control
set num_threads=1
optran 0 0 0 1n 1u 0
tran 0.2n 1510n 0 1n
write row.raw
.endc
.end
