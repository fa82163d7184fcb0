# Input-referred noise, attempt 2

The noise and loop figures come from the decks described in the note on input-referred noise, section How the attempts were run. The shares in the second table are of summed amplitudes, not of power, and understate the pair (same section).

| Block | Size |
|---|---|
| tail | 672u/0.5u, 168 fingers of the vbp unit, 346 uA at tt |
| pair | 4 + 4 instances of 384u/0.25u (384 um2 a side) |
| M1, M2 | 2 instances of 60u/2u each |
| shifter, companion | as attempt 1, 1.5 pF at VD |
| output sources | 4 instances of 40u/1u a side on a 1.3 kohm rppd (0.22 V), cascode 320u/0.5u |
| CMFB diode | 16u/1u on 13 kohm, cascode from vbc; vbc diode on 44 kohm |

| Figure | tt | ff_hot |
|---|---|---|
| vn_in_nv | 15.56 | 21.89 |
| pair | 43.7 % | 48.5 % |
| M1 | 12.0 % | 10.1 % |
| M2 | 13.9 % | 11.7 % |
| output sources | 8.8 % | 8.6 % |
| other | 21.6 % | 21.0 % |

The supply current was 0.883 mA (row bench, tt). The same run read a gain of 3.927 at tt, below the function row, and this cut was not taken further. Variants of the pair on the same cut, each one noise run at ff_hot, show that its area moves little at ff_hot: 1536u/0.25u a side 21.9, 768u/0.5u 20.8, 512u/0.5u 20.5, 1024u/0.25u 20.4, 384u/0.5u 20.9 and 384u/1u 25.6 nV/rtHz.
