# giecol

giecol is one column of a fully differential capacitive gain stage for a CMOS image sensor, on IHP SG13G2 with sg13_lv devices. Each row sample is amplified by Cin/Cf = 4 pF/1 pF (cap_cmim). In the reset phase a switch across each Cf puts the OTA in unity feedback, and Cin stores the pixel's reset level together with the OTA offset. At reset release a pedestal capacitor on each summing node steps the output to -0.25 V differential, so a positive pixel step of up to +125 mV takes it to +0.25 V and each output stays within 0.275 to 0.525 V around the 0.4 V that a continuous-time CMFB holds.

The OTA is a symmetrical current-mirror OTA with a PMOS input pair. Both NMOS mirrors are level-shifted low-voltage mirrors (Rajput and Jamuar, "A Current Mirror for Low Voltage, High Performance Analog Circuits", Section 4): a PMOS follower biased in subthreshold sits between the diode side's drain and its gate, so the drain sits near 0.2 V instead of one VGS, and the cascoded output gets its gate from a companion PMOS follower. The PMOS output sources are cascoded too.

## Block diagram

```
 inp --[2k]--> +--------------+  cinp/cinn  +-----------------+ outp/outn +--------+
 inn --[2k]--> |  fbnet       |-----------> |  ota            |---------->|  mux   |--> tbusp/tbusn
 vcm --------> |  Cin, Cf,    |<----------- |  level-shifted  |<--+       |  TGs   |
               |  Cped, reset,|  outp/outn  |  NMOS mirrors   |   |       +--------+
               |  in/short TG |             +-----------------+   |          ^ vbp_rep, vd_rep
               +--------------+           vcmfb ^  ^ vbp, vbc     | outp/outn    |
                   ^ controls                   |  |              v              |
 rst, tm0, tm1 --> ctrl (mode register,   +------------+    +---------------+    |
                   decode, pedestal       |  cmfb DDA  |<---|  bias         |----+<-- ibias
                   delay, drivers)        +------------+    +---------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, -20 to 85 C |
| inp, inn | analog in | pixel signal through 2 kohm a side, riding on 0.4 V. A positive inp - inn raises outp - outn, by 4 times |
| vcm | analog in | 0.4 V, CMFB reference, input-short level and pedestal reference |
| ibias | analog in | 10 uA drawn out of the pin by the bench, from a PMOS diode inside |
| rst | digital in | high resets the amplifier, and its rising edge loads the mode |
| tm0, tm1 | digital in | test mode, loaded at each rising edge of rst |
| outp, outn | analog out | -0.25 V differential after reset release, up to +0.25 V for a +125 mV pixel step, around 0.4 V, into 2 pF a side |
| tbusp, tbusn | analog out | test bus, 10 pF a wire, no DC load |

| tm1 tm0 | Mode | Input side of Cin | Test bus |
|---|---|---|---|
| 0 0 | normal | pixel, through the series switch | released |
| 0 1 | input-short | vcm, through the shunt switch | outp, outn |
| 1 0 | bias-observe | pixel | vbp_rep, vd_rep |
| 1 1 | normal | pixel | released |

The blocks are one SPICE subcircuit each under `ip/`, hand-written, and the top level `ip/giecol.sp` only wires them. The control block is transistors too, built from the kit's standard cells. The benches are plain ngspice decks under `benches/`, and the measurement code that reads their raw files is the Python package `giecol/`, with its tests under `tests/`. Design failures met so far, with their causes and fixes, are notes under `doc/notes/`, and the review of the plan is `doc/design_review.rst`.

## Results

Every figure below is the worst over the five corners (or over the 30 mismatch samples at tt, where the row says so) from one full run, `signoff run signoff/giecol.toml`, on 25 December 2026. All blocks are simulated as schematics with estimated wire loads, because nothing is drawn yet. The run ended `SIGNOFF OPEN`, with every miss on the pending list.

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| settling | at most 250 ns | 137.3 ns | sf_hot | row | met |
| noise at 100 kHz | at most 15 nV/rtHz | 31.3 nV/rtHz | ff_hot | noise | missed |
| phase margin | at least 60 deg | 83.9 deg | ff_hot | loop | met |
| output common mode | at most 20 mV | 27.1 mV | ff_hot | row | missed (met at the other corners) |
| output offset, sigma | at most 3 mV | 0.83 mV | tt, 30 samples | offset | met |
| supply current | at most 1.0 mA | 0.538 mA | tt | row | met |
| bus against output offset | at most 1 mV | 0.25 mV | tt, sample 13 | offset | met |
| open-loop gain (stretch) | at least 66 dB | 55.3 dB | sf_hot | loop | missed |
| supply rejection (stretch) | at least 50 dB | 72.4 dB | tt, sample 16 | psrr | met |
| function at tt | gain 3.96 to 4.02 | 3.967 | tt | row | met |
| function at every corner | gain 3.92 to 4.04 | 3.957 | ff_hot | row | met |
| gain margin | at least 10 dB | 14.4 dB | tt | loop | met |
| reset-phase margin | at least 45 deg | 25.3 deg | ss_cold | loop | missed |
| CM loop phase margin | at least 45 deg | 18.9 deg | ff_hot | loop | missed |
| start-up | at most 10 us | 0.17 us | sf_hot | startup | not measured at ff_hot |
| model settling | at most 15 % | | | model | not built |
| logic bench, reset test, routing, slack | | | | logic, flow | not built |

The project's own rows from the same run:

| Row | Limit | Figure | Where | Bench | Status |
|---|---|---|---|---|---|
| local shifter loop Q | at most 0.7 | 0.708 | sf_hot | mirror | missed |
| VD | 100 to 350 mV | 74.7 mV | fs_cold | dcop | missed |
| M4 VDS - VDSAT at 0.275 V | at least 40 mV | -32.7 mV | sf_hot | dcop | missed |
| M2 VDS - VDSAT at 0.275 V | at least 0 mV | -3.9 mV | ff_hot | dcop | missed |
| M1 VDS - VDSAT | at least 0 mV | -48.6 mV | fs_cold | dcop | missed |
| mirror ratio at 0.275 V | 0.97 to 1.03 | 1.142 | fs_cold | dcop | missed |
| tail VSD - VSDSAT | at least 0 mV | 118 mV | ss_cold | dcop | met |
| phase margin, input-short | at least 60 deg | 86.4 deg | ff_hot | loop | met |
| bus against vbp, bias-observe | at most 20 mV | 34.9 mV | ss_cold | biasobs | missed |
| bus against VD, bias-observe | at most 30 mV | 6.2 mV | ss_cold | biasobs | met |
| vbp kick through mode changes | at most 5 mV | 5.18 mV | ss_cold | biasobs | missed |
| reset switch resistance | at most 500 ohm | 398 ohm | ss_cold | switch | met |
| summing-node leakage | at most 200 pA | 45.6 pA | ff_hot | switch | met |

The planted fault (the reset switch's gates swapped) was caught by the function row at tt, with a gain of -1e-7.

## Quick start

    make table      # typical characterisation of the row bench, prints the table
    make test       # every test, as CI runs it: pytest, then signoff on each configuration

`make row CORNER=sf_hot` (and likewise for every bench) runs one bench at one corner.

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3 with numpy, scipy and pytest. The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list in `signoff/pending`, which CI prints.
