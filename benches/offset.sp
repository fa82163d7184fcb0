* giecol offset: a normal row, then an input-short row read on the test bus
.include $ROOT/ip/giecol.sp

* DUT
xdut vdd 0 inp inn vcm ibias rst tm0 tm1 outp outn tbusp tbusn giecol

* SUPPLY AND BENCH REFERENCES
vdd vdd 0 {vdd}
vvcm vcmsrc 0 0.4
rvcm vcmsrc vcm 100
iib ibias 0 10u
rib ibias 0 10meg

* PIXEL
* At its reset level, then a -125 mV differential step 200 ns into the input-short
* amplify phase. The shunt switches must keep it off Cin, so the bus must not move.
vsp sp 0 pwl(0 0.4 900n 0.4 901n 0.3375)
vsn sn 0 pwl(0 0.4 900n 0.4 901n 0.4625)
rsp sp inp 2k
rsn sn inn 2k

* NORMAL ROW, THEN INPUT-SHORT ROW, 200 NS RESETS
vrst rst 0 pwl(0 0 10n 0 11n {vdd} 210n {vdd} 211n 0 500n 0 501n {vdd} 700n {vdd} 701n 0)
vtm0 tm0 0 pwl(0 0 450n 0 451n {vdd})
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
.save v(outp) v(outn) v(tbusp) v(tbusn) v(rst) v(sp) v(sn)

.control
set num_threads=1
optran 0 0 0 1n 1u 0
tran 0.5n 1000n 0 2n
write offset.raw
.endc
.end
