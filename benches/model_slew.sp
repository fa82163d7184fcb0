giecol model slew rate: reset, then a 0.5 V differential pixel step that drives the OTA into slewing
.include $ROOT/ip/giecol.sp

* DUT
xdut vdd 0 inp inn vcm ibias rst 0 0 outp outn tbusp tbusn giecol

* SUPPLY AND BENCH REFERENCES
vdd vdd 0 {vdd}
vvcm vcmsrc 0 0.4
rvcm vcmsrc vcm 100
iib ibias 0 10u
rib ibias 0 10meg

* PIXEL, 2 KOHM A SIDE, 1 NS EDGES
* Four times the full-scale step, so the summing nodes stay more than 0.2 V apart while the
* output crosses the middle of its swing and the pair is fully steered.
vsp sp 0 pwl(0 0.4 310n 0.4 311n 0.65)
vsn sn 0 pwl(0 0.4 310n 0.4 311n 0.15)
rsp sp inp 2k
rsn sn inn 2k

* RESET 200 NS, NORMAL MODE
vrst rst 0 pwl(0 0 10n 0 11n {vdd} 210n {vdd} 211n 0)

* LOADS
xclp outp 0 cap_cmim w=36.51u l=36.51u
xcln outn 0 cap_cmim w=36.51u l=36.51u
cbp tbusp 0 10p
cbn tbusn 0 10p

.options method=gear reltol=1e-4
.nodeset v(outp)=0.4 v(outn)=0.4 v(xdut.cinp)=0.4 v(xdut.cinn)=0.4
.save v(sp) v(sn) v(outp) v(outn)

.control
set num_threads=1
optran 0 0 0 1n 1u 0
tran 0.05n 360n 0 0.05n
write model_slew.raw
.endc
.end
