* giecol memory: a first row dark, at full scale or clipped, then a normal row after a 200 ns reset
.include $ROOT/ip/giecol.sp

* DUT
xdut vdd 0 inp inn vcm ibias rst tm0 tm1 outp outn tbusp tbusn giecol

* SUPPLY AND BENCH REFERENCES
vdd vdd 0 {vdd}
vvcm vcmsrc 0 0.4
rvcm vcmsrc vcm 100
iib ibias 0 10u
rib ibias 0 10meg

* PIXEL, 2 KOHM A SIDE, 1 NS EDGES
* The first row's step is a unit pulse times the gain of esp and esn, set for each run
* below. It starts 100 ns after the first release and ends as the second reset starts,
* when the next pixel's reset level arrives. The second row's step is that of the row
* bench, 300 ns after its release.
vfirst first 0 pwl(0 0 310n 0 311n 1 560n 1 561n 0)
esp sp spx first 0 0
esn sn snx first 0 0
vsp spx 0 pwl(0 0.4 1060n 0.4 1061n 0.4625)
vsn snx 0 pwl(0 0.4 1060n 0.4 1061n 0.3375)
rsp sp inp 2k
rsn sn inn 2k

* TWO ROWS, 200 NS RESETS, NORMAL MODE
vrst rst 0 pwl(0 0 10n 0 11n {vdd} 210n {vdd} 211n 0 560n 0 561n {vdd} 760n {vdd} 761n 0)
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
.save v(sp) v(sn) v(outp) v(outn) v(rst) v(xdut.xota.vca) v(xdut.xota.vcb)

.control
set num_threads=1
optran 0 0 0 1n 1u 0

* FIRST ROW DARK, AT FULL SCALE, CLIPPED BY 0.4 V AND 1 V DIFFERENTIAL OF EITHER SIGN
* Each run starts again from the operating point, so each loads its mode at its own first
* rising edge of rst. Each run's raw file is named by its first step in mV.
foreach step_mv 0 125 400 1000 -400 -1000
  let half = $step_mv/2000
  let minus = -half
  alter esp gain=$&half
  alter esn gain=$&minus
  tran 0.2n 1330n 0 1n
  write memory_{$step_mv}.raw
end
.endc
.end
