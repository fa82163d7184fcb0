* giecol bias-observe: input-short, bias-observe and normal rows; the bus against the OTA's own bias
.include $ROOT/ip/giecol.sp

* DUT
xdut vdd 0 inp inn vcm ibias rst tm0 tm1 outp outn tbusp tbusn giecol

* SUPPLY AND BENCH REFERENCES
vdd vdd 0 {vdd}
vvcm vcmsrc 0 0.4
rvcm vcmsrc vcm 100
iib ibias 0 10u
rib ibias 0 10meg

* PIXEL AT ITS RESET LEVEL
vsp sp 0 0.4
vsn sn 0 0.4
rsp sp inp 2k
rsn sn inn 2k

* MODES 01, 10, 00, EACH LOADED AT A RISING EDGE OF RST, 200 NS RESETS
vrst rst 0 pwl(0 0 10n 0 11n {vdd} 210n {vdd} 211n 0 400n 0 401n {vdd} 600n {vdd} 601n 0
+ 800n 0 801n {vdd} 1000n {vdd} 1001n 0)
vtm0 tm0 0 pwl(0 {vdd} 350n {vdd} 351n 0)
vtm1 tm1 0 pwl(0 0 350n 0 351n {vdd} 750n {vdd} 751n 0)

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
.save v(tbusp) v(tbusn) v(xdut.vbp) v(xdut.xota.vda) v(xdut.xota.vdb)

.control
set num_threads=1
optran 0 0 0 1n 1u 0
tran 0.5n 1200n 0 2n

* bus against the OTA in bias-observe mode
meas tran bus_p avg v(tbusp) from=780n to=800n
meas tran bus_n avg v(tbusn) from=780n to=800n
meas tran vbp_ota avg v(xdut.vbp) from=780n to=800n
meas tran vda_ota avg v(xdut.xota.vda) from=780n to=800n
meas tran vdb_ota avg v(xdut.xota.vdb) from=780n to=800n
let vd_ota = (vda_ota + vdb_ota)/2
let vbp_err = 1000*abs(bus_p - vbp_ota)
let vd_err = 1000*abs(bus_n - vd_ota)
echo "bus_vbp_err_mv = $&vbp_err"
echo "bus_vd_err_mv = $&vd_err"

* vbp kept off the bus through every mode change
meas tran vbp_ref avg v(xdut.vbp) from=300n to=350n
meas tran vbp_hi max v(xdut.vbp) from=350n to=1200n
meas tran vbp_lo min v(xdut.vbp) from=350n to=1200n
let kick_hi = abs(vbp_hi - vbp_ref)
let kick_lo = abs(vbp_lo - vbp_ref)
let kick = 500*(kick_hi + kick_lo + abs(kick_hi - kick_lo))
echo "vbp_kick_mv = $&kick"
.endc
.end
