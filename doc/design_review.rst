Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second
review of the plan added four cases (C1 to C4). The table keeps each failing case, its
severity, what the design does about it, and the run or test in this repository that
shows it. Every bench named here is run by ``signoff run signoff/giecol.toml`` at the
five corners unless a row says otherwise. Figures live in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Run or test
   * - R1
     - A 0.5 V differential step moves each side 0.25 V, to 0.15 and 0.65 V, where the
       NMOS cascode and M2 are in triode at every corner and the gain row fails.
     - serious
     - Pedestal capacitors (0.3125 pF a side, moved between vcm and vss a few gate delays
       after reset release) start the output at -0.25 V, so each side stays within 0.275
       to 0.525 V.
     - ``row`` (gain, output common mode at full scale), ``dcop`` with outn held at 0.275 V
       (rows ``mirror_m4_headroom``, ``mirror_m2_headroom``, ``mirror_ratio``).
   * - R2
     - The shifter's local loop (VD, shifter, VG, M1) rings with Q of 2 to 12 and lifts
       the main loop above 0 dB near -180 degrees, while the first crossing still reads
       85 degrees.
     - serious
     - 1.5 pF cap_cmim at VD, a wide shifter in weak inversion. The phase margin is the
       smallest over every unity crossing, and a gain-margin row exists.
     - ``mirror`` (row ``mirror_local_q``), ``loop`` (``phase_margin``, ``gain_margin``),
       ``tests/test_measure.py`` (margin over several crossings).
   * - R3
     - The noise budget left out the mirrors' gm, which put the total at 16.5 to
       18.4 nV/rtHz.
     - serious
     - Budget corrected in the plan. On the kit's models the 100 kHz noise is dominated
       by flicker of every device in the signal path, and the row is still missed (see the
       note on noise).
     - ``noise`` with the per-device listing written to ``noise_devices.txt`` in each
       run folder; row ``noise`` on the pending list.
   * - R4
     - VD = VGS1 - VSG3 moves about 0.25 V from fs_cold to sf_hot, which pushes M1 into
       triode at fs_cold and loses the output floor at sf_hot.
     - serious
     - VD2 set by the companion follower from VD, the shifter starved and wide, M1 and
       M2 long enough for a ratio near 1.
     - ``dcop`` at the five corners (rows ``mirror_vd``, ``mirror_m1_headroom``,
       ``mirror_ratio``). The crossings sf_cold and fs_hot have not been run yet and are
       on the pending list.
   * - R5
     - With the reset switch open the summing nodes have no DC path, and the mode flops
       see no clock edge, so small-signal benches would run at a bias and mode that the
       row never runs.
     - serious
     - A noiseless bleed across each Cf (1 kohm at DC, 1 Tohm in the small-signal
       analyses), the mode set by .nodeset and the operating point taken by a transient
       from those values. Each deck prints ``op_faults`` and stops unless the summing
       nodes are within 10 mV of their outputs and every control is within 5 % of a rail.
     - ``loop``, ``noise``, ``psrr`` (the check inside each deck),
       ``tests/test_bench_wiring.py`` (the decks wire the blocks as the top level does,
       and a miswired deck is caught), and one run of ``loop`` at tt without the bleed,
       which stopped with four operating-point faults (note on the bench operating point;
       not repeated in CI).
   * - R6
     - The CMFB pairs do not fit in 1.08 V with a 0.2 V linear range, and in weak
       inversion the CM gain falls to 6 % at full swing.
     - serious
     - Split tails with a 24 kohm rppd between them, so 8 uA times R covers 0.125 V a
       side, and a difference term in the vcmfb diode for loop gain. The vcmfb diode is
       cascoded as the output sources are, and 0.3 pF from each output to vcmfb holds
       the CM loop's margin (note on the CMFB balance).
     - ``row`` (``output_common_mode`` at full scale, every corner), ``loop``
       (``cmfb_phase_margin``).
   * - R7
     - In the reset phase beta is near 1, and the NMOS-only reset switch of 1 to 2 kohm
       at ss_cold leaves a gain margin between -5 and +5 dB.
     - serious
     - Reset switch NMOS of 14 um, 398 ohm at ss_cold. On the reworked OTA the switch
       was no longer the limit but the mirror poles were, so giecol_fbnet switches 4 pF
       onto each output during reset only (see the note on the reset-phase margin).
     - ``switch`` (row ``reset_switch_resistance``), ``loop`` (``reset_phase_margin``).
   * - R8
     - Entering bias-observe after input-short tied the 10 pF bus at 0.4 V to vbp.
     - moderate
     - The bus reads replicas only (vbp_rep, vd_rep).
     - ``biasobs`` (row ``bias_line_kick``: vbp through input-short, bias-observe and
       normal rows).
   * - R9
     - A 2 uA shifter slews the mirror gate at about 1 uA/ns, and the lagging side kicks
       the output common mode.
     - moderate
     - The shifter bias was cut to 5 uA for VD headroom. The mirror gate is slewed by
       the shifter bias, so the row's settling time and common mode are the check.
     - ``row`` (``settling``, ``output_common_mode``). The model's slew term is not
       built yet.
   * - R10
     - 30 offset samples of a 3.7 us whole-circuit transient take 25 to 30 minutes on
       8 cores.
     - moderate
     - The offset row lasts 800 ns (each mode about 300 ns after its reset).
     - The timed full run in the note on CI time.
   * - C1
     - At sf_hot with rst high and outputs and summing nodes at the supply, the pair is
       off, nothing pulls the outputs down, and recovery takes about 70 us.
     - serious
     - Start-up clamp in giecol_cmfb: output pull-downs that conduct only when the DDA's
       output-side current has collapsed.
     - ``startup`` (third copy: rst high, outputs and summing nodes at the supply).
   * - C2
     - The gain's sign was undefined. A user applying +125 mV would drive the output from
       -0.25 V towards -0.75 V and lose the pixel.
     - serious
     - Positive inp - inn raises outp - outn. Cf runs from outn to cinp and from outp to
       cinn, the pedestal steps the output to -0.25 V, and the row steps the input by
       +125 mV. The gain figure keeps its sign.
     - ``row`` (``function_typical``, ``function``), ``tests/test_post.py`` (swapped
       outputs read -4).
   * - C3
     - No bench exercised bias-observe mode on transistors, so a dead replica or a mux
       switch that never closes would ship.
     - serious
     - A whole-circuit row in mode 10 compares the settled bus with the OTA's own vbp and
       VD. The row first failed at ss_cold on the bus's settling, and the vbp replica and
       the bias switches were made stronger (note on the bias-observe bus settling).
     - ``biasobs`` (rows ``bias_observe_vbp``, ``bias_observe_vd``).
   * - C4
     - Uncascoded PMOS output sources cannot give 66 dB, and the fix changes the output
       branch, its bias and the layout.
     - serious
     - PMOS cascodes on the output sources, biased from vbc in giecol_bias. The NMOS side
       still limits the gain, so the stretch row stays unmet.
     - ``loop`` (``open_loop_gain`` at every corner).
