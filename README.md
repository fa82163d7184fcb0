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

## Results

RESULTS_TABLE

## Quick start

    make table      # typical characterisation of the row bench, prints the table
    make test       # every test, as CI runs it: pytest, then signoff on each configuration

`make row CORNER=sf_hot` (and likewise for every bench) runs one bench at one corner.

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3 with numpy, scipy and pytest. The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list in `signoff/pending`, which CI prints.
