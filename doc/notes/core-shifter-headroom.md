# Level shifter headroom in the OTA mirrors

## What was seen

The first mirror trial used M1 at L=0.5u and a PMOS shifter M3 with its n-well on its source. With 70 uA in M1 and 20 uA in M3, VD sat at 30 mV at tt and 16 mV at fs_cold, so M1 was deep in triode. We ran it as a bare mirror (ideal 70 uA and 20 uA sources) at tt, fs_cold and sf_hot.

## Cause

In the sg13_lv models the long-channel PMOS threshold (about 0.36 V) is well above the long-channel NMOS threshold (about 0.22 V at L=1u). With M1 near VDSAT of 0.13 V its VGS is only about 0.3 V, and a PMOS follower at 20 uA needs more than that unless it is very wide and deep in subthreshold. This is the case that Rajput and Jamuar warn about in Section 3, where VGS1 - VSG3 must stay positive.

A second effect hid the first for a while. PMOS devices with fingers much wider than 10 um show a threshold of 0.5 to 0.7 V in the model, so widening M3 with a fixed finger count made VD worse. Every wide device now uses fingers of 4 to 8 um.

## Fix

The first fix (M1 and M2 at 48u/0.18u, where the NMOS threshold is near 0.36 V) gave VD of 119 to 229 mV, but M2 at L=0.18u had too little output resistance for the gain rows (see the note on the gain budget). The design now uses:

- M1 and M2 at 60u/1u, each split in two instances, which keeps the mirror ratio near 1 while VGS1 stays near 0.32 V at tt.
- M3 at 2000u/0.5u in 5 um fingers, starved at 5 uA, so VSG3 sits near 0.2 V.
- The n-wells of M3 and M5 tied to VD (their gate), which lowers the PMOS threshold through forward body bias while the junction stays below 0.25 V.

PMOS devices with fingers much wider than 10 um show a threshold of 0.5 to 0.7 V in the models, so every wide device uses fingers of 4 to 8 um.

## Cost

- VD is near 0.13 V at tt and lower at fs_cold, where M1 leaves saturation and the mirror ratio grows (see the dcop rows).
- The 5 uA shifter and the large shifter and mirror gates put poles near 30 to 50 MHz, which the reset-phase margin feels.

## Mirror at twice the current

The noise work (see the note on input-referred noise) doubled the current per side to about 173 uA and grew the mirror gates. Three problems came up on the way.

- With M1 and M2 at 120u/2u the gate carried about 3.3 pF a side, and the mirror bench read a local-loop Q of 0.83 at sf_hot and 0.72 at ff_hot (`signoff sim` on a scratch configuration of that cut).
- The companion's source-well forward bias reached 0.317 V at ss_cold and fs_cold with M5 at 200u/0.35u on 10 uA (scratch operating-point deck of the OTA, bias and CMFB with the summing nodes servoed, one run a corner).
- Halving the shifter and companion currents again (about 1 and 2.5 uA) raised VD at fs_cold to 93 mV, but the row bench then settled in 198 ns at tt and 265 ns at sf_hot: the slower shifter left a slow tail after the step.

The design now uses:

- M1 and M2 at 2 instances of 60u/1u each, the first cut's current density, so VGS1 and the VD window stay where the first cut had them.
- A 4 pF cap_cmim from VD to the mirror gate on each side. It carries the fast part of the gate drive around the shifter, so the shifter only sets the DC level and the mirror behaves as a diode above a few MHz. The 1.5 pF at VD was removed.
- The shifter bias on a 16u/2u source (about 2.5 uA) and the companion bias on 36u/2u (about 5 uA). The long sources make less flicker than the 0.5 um vbp units, whose noise reached the output through M2's drain conductance.
- M5 at 480u/0.35u.

The wells of M3 and M5 stay on VD, because with them on their sources VSG3 would leave VD near zero at fs_cold. Their source-well forward bias is VSG3 and VSG5 (scratch operating-point deck, outputs at 0.4 V):

| Corner | VD | VD2 | VSG3 | VSG5 |
|---|---|---|---|---|
| tt | 141 mV | 144 mV | 0.163 V | 0.219 V |
| ss_cold | 116 mV | 129 mV | 0.248 V | 0.298 V |
| ff_hot | 177 mV | 163 mV | 0.058 V | 0.123 V |
| sf_hot | 213 mV | 164 mV | 0.075 V | 0.140 V |
| fs_cold | 77 mV | 126 mV | 0.229 V | 0.279 V |

Every forward bias stays at or below 0.3 V, with 2 mV to spare for M5 at ss_cold. VD2 minus VD is VSG5 minus VGS4, a PMOS against an NMOS, so it moves with the N/P skew (-49 to +49 mV), and the mirror ratio reads 1.117 at fs_cold and 0.956 at sf_hot on the dcop bench. Those rows stay on the pending list as before.

The mirror bench breaks the loop only at the shifter's gate, and the 4 pF closes the local loop around that break, so its q_local (0 at every corner, pm_local_deg 112 to 126) describes the shifter path alone. A scratch .ac of the closed mirror (current into VD, outputs held at 0.4 V, through the OTA, bias and CMFB blocks) shows no peaking at tt, ff_hot and sf_hot, with a -3 dB bandwidth of 59 to 70 MHz.
