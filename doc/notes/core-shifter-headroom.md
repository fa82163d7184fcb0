# Level shifter headroom in the OTA mirrors

## What was seen

The first mirror trial used M1 at L=0.5u and a PMOS shifter M3 with its n-well on its source. With 70 uA in M1 and 20 uA in M3, VD sat at 30 mV at tt and 16 mV at fs_cold, so M1 was deep in triode. We ran it as a bare mirror (ideal 70 uA and 20 uA sources) at tt, fs_cold and sf_hot.

## Cause

In the sg13_lv models the long-channel PMOS threshold (about 0.36 V) is well above the long-channel NMOS threshold (about 0.22 V at L=1u). With M1 near VDSAT of 0.13 V its VGS is only about 0.3 V, and a PMOS follower at 20 uA needs more than that unless it is very wide and deep in subthreshold. This is the case that Rajput and Jamuar warn about in Section 3, where VGS1 - VSG3 must stay positive.

A second effect hid the first for a while. PMOS devices with fingers much wider than 10 um show a threshold of 0.5 to 0.7 V in the model, so widening M3 with a fixed finger count made VD worse. Every wide device now uses fingers of 4 to 8 um.

## Fix

- M1 and M2 use L=0.18u, where the NMOS threshold is about 0.36 V, at W=48u in 12 fingers.
- M3 is 1680u wide at L=0.35u in 5 um fingers, so it runs deep in subthreshold at 20 uA.
- The n-well of M3 and M5 is tied to VD (their gate), which lowers the PMOS threshold by about 10 to 40 mV through forward body bias while the junction stays below 0.25 V.

With these, dcop.sp gives VD of 119 mV at fs_cold, 173 mV at tt and 229 mV at sf_hot.

## Cost

- The mirror devices have 8.6 um2 each instead of about 20 um2, so their offset and flicker noise are above the budget.
- At L=0.18u the M2 to M1 ratio follows VD - VD2, from 1.00 at fs_cold to 0.83 at sf_hot.
