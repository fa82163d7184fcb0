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
