giecol local shifter loop of OTA mirror a

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcm vcm 0 0.4
iref ibias 0 10u
rref ibias 0 100meg

* BLOCKS
xb vdd 0 ibias vbp vbc vbp_rep vd_rep giecol_bias
xo vdd 0 cinp cinn outp outn vbp vbc vcmfb giecol_ota
xc vdd 0 outp outn vcm vbp vbc vcmfb giecol_cmfb
xla outp 0 cap_cmim w=36.51u l=36.51u
xlb outn 0 cap_cmim w=36.51u l=36.51u

* AMPLIFY-PHASE OPERATING POINT
* The summing nodes are set by a DC-only servo (time constant 1e9 s) that centres the outputs,
* so the AC run sees fixed summing nodes.
eservo servo 0 vol='100*(v(outn) - v(outp))'
rservo servo servof 1e6
cservo servof 0 1e3
ep cinp 0 vol='0.4 + v(servof)/2'
en cinn 0 vol='0.4 - v(servof)/2'
.nodeset v(servo)=0 v(outp)=0.4 v(outn)=0.4

* LOOP BREAK
* XM3A inside the OTA is switched off with alter (mult) and this copy of it, with the same
* geometry and terminals, takes its place with its gate fed through the break. Keep it equal
* to XM3A in giecol_ota.
XM3T 0 gate3 xo.vga xo.vda sg13_lv_pmos w=2000u l=0.5u ng=400 as=301.5p ad=300p ps=2131u pd=2120u
lbreak xo.vda gate3 1meg
cbreak gate3 inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
alter @n.xo.xm3a.nsg13_lv_pmos[mult]=1e-6
op
ac dec 50 1e4 1e10
let loop = -v(xo.vda)/v(gate3)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let freq = real(frequency)

* FIRST 0 DB CROSSING
let points = length(loop_db)
let index = 0
let found = -1
while index < points - 1
  if found < 0
    if loop_db[index] >= 0
      if loop_db[index+1] < 0
        let found = index
      end
    end
  end
  let index = index + 1
end
if found < 0
  echo "mirror: the local loop gain never crosses 0 dB"
  quit 1
end
let fraction = loop_db[found]/(loop_db[found] - loop_db[found+1])
let fu = freq[found] + fraction*(freq[found+1] - freq[found])
let phu = loop_ph[found] + fraction*(loop_ph[found+1] - loop_ph[found])

* Q of the equivalent two-pole loop with this phase margin: Q = sqrt(cos PM)/sin PM.
* A margin of 90 deg or more has no second pole near the crossing, and prints Q = 0.
let pm = 180 + phu
if pm >= 90
  let q = 0
else
  let q = sqrt(cos(pm*pi/180))/sin(pm*pi/180)
end
echo "pm_local_deg = $&pm"
echo "q_local = $&q"
let fu_mhz = fu/1e6
echo "fu_local_mhz = $&fu_mhz"
.endc
.end
