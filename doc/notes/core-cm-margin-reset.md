# Common-mode loop margin in reset and in input-short mode

## What was seen

The common-mode loop was read only in the amplify phase of normal mode. The loop bench's reset phase injected differentially, and the drawn CMFB's own bench ran the amplify phase alone. With common-mode injection added to the reset phase, and to both phases of the input-short copy, the landed design read at ff_hot (extracted core as `make layout` builds it):

| Phase and mode | CM margin | Crossing |
|---|---|---|
| amplify, normal | 50.1 deg | 13.5 MHz |
| reset, normal | 40.5 deg | 4.7 MHz |
| amplify, input-short (10 pF bus on each output) | 40.5 deg | 7.0 MHz |
| reset, input-short | 41.0 deg | 3.9 MHz |

`signoff sim signoff/giecol.toml loop --corner ff_hot` with the extended bench printed cm_pm_deg = 40.53, and `signoff sim signoff/giecol_cmfb.toml cmfb_loop --corner ff_hot` printed 43.30 deg (52.73 in the amplify phase). A scratch copy of the loop bench's circuit, one configuration a run, read 44.8 deg at tt and 40.3 deg at ff_cold in reset. The transient rows still settled, so the fault was a missed stability row, not a failed row.

## Cause

Two things add up.

- In reset the switch across each Cf ties the OTA's gates to its outputs, so the output common mode reaches the pair in full, and the pair's common source follows it. The tail's gate-drain capacitance carries that node into vbp, and the tail's own gm turns the move of vbp back into tail current, which the mirrors deliver to the outputs with a phase that takes margin from the CMFB. A scratch deck that holds the outputs and drives the gates in common mode (OTA, CMFB and bias, ff_hot) read 98 uS of output common-mode current per volt at 4.5 MHz against the CMFB's own 853 uS, 94 deg apart, with vbp moving by 3.2 % of the gate voltage. With vbp held by 100 pF the path fell to 27 uS. With only the tail's gate held (1 kohm and 100 pF between vbp and the tail) it fell to 23 uS and vbp moved by 0.47 %, so the tail is both the coupling and the gain.
- The CMFB's transfer from the outputs to vcmfb is 2.7 at DC and falls to the feedforward's capacitive division, about 0.6, above the vcmfb node's pole. That lag network has a ratio of 4.5 and takes up to 40 deg, 42 deg at 4.5 MHz. A heavy output load (25 pF in reset, the 10 pF bus wires in input-short mode) moves the crossing down into it, which is why the input-short amplify phase, where the gates see only a sixth of the output common mode, read as low as reset.

## Attempts

Each step is a scratch copy of the loop bench's circuit on the extracted core with one configuration a run, at the corners named, unless it says otherwise.

| Change | Worst CM margin | Cost |
|---|---|---|
| vbp held by an ideal 30 pF, CMFB as landed; ff_hot | 42.0 deg (input-short amplify), 44.9 deg in normal reset | none, but short of 45 |
| difference term 2.0 and 0.85 (40 and 17 unit fingers) and 20 pF from vbp to vdd; nine corners | 50.4 deg (ff_cold) | the row bench's 1 us transient operating point did not settle: vbp started at vdd and only the 10 uA sink discharged it, so at ss_cold the reset ended 32.8 mV low and settling read 205 ns; start-up 0.85 us |
| the same with the 20 pF to vss; row at the five corners | as above | common-mode error -17.5 mV (fs_cold) to +16.0 mV (ff_hot); supply rejection about 5 dB lower than with the capacitor to vdd at samples 5 and 20 |
| difference term 2.25 and 1.05 (45 and 21), 20 pF to vss; ff_hot and ff_cold | 46.3 deg (ff_hot, input-short amplify) | common-mode error -13.0 mV (fs_cold) to +17.7 mV (ff_hot) |
| the same without XCRD; twelve corners | 48.2 deg (ff_hot, input-short amplify) | none |

The scratch copy had no nodesets on the tie cells (see below), and at ss_cold its input-short copy came up in normal mode, so its twelve corners hold eleven in input-short mode; the loop bench itself read 57.7 deg at ss_cold.

The 2 pF across XRD raised the vcmfb diode's conductance above a few MHz, which also lowered the feedforward's share there. Without it the margin rose by 1.8 to 2.7 deg. The capacitor on vbp goes to vss, so vbp starts with the supply through the diode's own current. The lower difference term costs about 1 dB of the common-mode loop's DC gain, and XRD at 65.5 um recentres the error.

## Fix

- giecol_bias holds vbp with 20 pF (cap_cmim) to vss.
- The CMFB's difference term is 2.25 and 1.05 (XMNM 45, XMNMY 21 unit fingers), XCRD is gone and XRD is 65.5 um. The layout's load rows take the odd fingers at the ends of the middle row again.
- The loop bench injects in common mode in both phases and both modes, and cm_pm_deg is the worst of them. The drawn CMFB's bench reads the reset phase as well.

The clean-clone CI run of commit 5755814 read cm_pm_deg at 48.8 deg at ff_hot, in the input-short amplify phase, with 50.7 deg in reset there, and 53.1 deg at tt. The drawn CMFB's bench read 52.6 deg at ff_hot, in reset. `make crossings` read 49.2 deg or more at the seven crossings, worst at ff_cold. Against the run of the landed design, noise, settling, the differential margins and the mirror rows moved by less than 0.1 nV/rtHz, 1 ns, 0.1 deg and 0.001 at each corner. Other figures that moved:

| Row | Landed | Now |
|---|---|---|
| output common mode, worst | 13.9 mV (ff_hot) | 15.7 mV (ff_hot) |
| supply current at tt | 0.956 mA | 0.947 mA |
| start-up | 0.26 us | 0.45 us (ff_hot) |
| next row after a clipped row | 0.31 mV | 0.26 mV |
| vbp kick through mode changes | 1.45 mV | 0.53 mV |
| output offset sigma, 30 samples | 0.47 mV | 0.53 mV |
| supply rejection, worst of 30 samples | 69.8 dB | 64.0 dB |

The capacitor added to giecol_bias and the one removed from giecol_cmfb give the kit's mismatch draws to other devices, so the offset and supply-rejection samples are new draws. About 5 dB of the supply rejection is the capacitor's return to vss, as the two samples compared above show.

## Operating point of the input-short copy

With the capacitor on vbp, the loop bench's input-short copy came out in normal mode at ss_cold: its flop's slave held 0 although the nodesets set it to 1. The flops' reset comes from tie cells that had no nodesets. With the tie cells' output and internal nets set as well, the copy held its mode, and the loop bench read op_faults = 0 at ss_cold. Every deck that holds the flops by nodeset sets the tie cells too.
