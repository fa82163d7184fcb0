# Input-referred noise, attempt 1

The reworked OTA traded pair area for gm and a lower Cp, because the gain rows needed it. The noise bench's per-device listing at tt from the clean-clone CI run of the landing with the reset-phase compensation (27.7 nV/rtHz) split the output noise as the pair 40 %, the PMOS output sources 27 %, M2 15 % and M1 14 %, each over 90 % flicker. These shares were taken of summed amplitudes, as in the other two records, not of power (note on input-referred noise, section How the attempts were run). The supply current was 0.548 mA (row bench, tt).
