Design review
=============

The plan was reviewed before design work by reading and hand calculation, and a second
review of the plan added four cases (C1 to C4). The first landing and the plan revised for
noise were read again, which added D1 to D12. The drawn core and the plan for the
programmable gain were read with runs, which added D13 to D25. D21, D22, D24 and D25 belong
to the programmable gain, which is not built yet and stands on the pending list, so they
have no row here. Runs of the repaired design added L1. Of the review of the repaired design
(D26 to D36) only D26 has a row here, and the others are not taken up yet. The table keeps each failing case, its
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
       (row ``mirror_ratio``), ``loop`` (row ``swing_end_loop_gain``, see D6).
   * - R2
     - The shifter's local loop (VD, shifter, VG, M1) rings with Q of 2 to 12 and lifts
       the main loop above 0 dB near -180 degrees, while the first crossing still reads
       85 degrees.
     - serious
     - A wide shifter in weak inversion, and 4 pF cap_cmim from VD to the mirror gate, which
       carries the fast gate drive around the shifter (note on the shifter headroom). The
       phase margin is the smallest over every unity crossing, and a gain-margin row exists.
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
     - ``dcop`` at the five corners (rows ``mirror_vd``, ``mirror_vd_match``,
       ``mirror_ratio``), and at sf_cold and fs_hot by ``make crossings``.
   * - R5
     - With the reset switch open the summing nodes have no DC path, and the mode flops
       see no clock edge, so small-signal benches would run at a bias and mode that the
       row never runs.
     - serious
     - A noiseless bleed across each Cf (1 kohm at DC, 1 Tohm in the small-signal
       analyses), the mode set by .nodeset and the operating point taken by a transient
       from those values. Each deck prints ``op_faults`` and stops unless every control is
       within 5 % of a rail and the operating point passes the checks of D4.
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
       degenerated and cascoded as the output sources are, and 2 pF from each output to
       vcmfb holds the CM loop's margin (note on the CMFB balance).
     - ``row`` (``output_common_mode`` at full scale, every corner), ``loop``
       (``cmfb_phase_margin``).
   * - R7
     - In the reset phase beta is near 1, and the NMOS-only reset switch of 1 to 2 kohm
       at ss_cold leaves a gain margin between -5 and +5 dB.
     - serious
     - Reset switch NMOS of 14 um, 398 ohm at ss_cold. On the reworked OTA the switch
       was no longer the limit but the mirror poles were, so giecol_fbnet switches 5 pF
       onto each output during reset only, and 25 pF since the redesign for noise (D7,
       and the note on the reset-phase margin).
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
     - The shifter bias is about 2.5 uA for VD headroom, and the 4 pF from VD to the mirror
       gate drives the gate's fast edges, so the shifter bias no longer slews it. The row's
       settling time and common mode are the check.
     - ``row`` (``settling``, ``output_common_mode``), and ``model``, whose slew term
       reads the slew rate from a transient that steers the pair fully (44.5 V/us at tt,
       which the row's output never reaches).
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
   * - D1
     - At fs_cold VD read 75 mV and M1 sat inside triode, with a mirror ratio of 1.14. A
       noise-sized mirror has VGS1 near 0.28 V, so VD falls further.
     - serious
     - The mirror is judged by what it must deliver: ratio 0.97 to 1.03 and VD against VD2
       within 30 mV with the output at 0.275 V and at 0.525 V, VD at least 50 mV. The
       redesign keeps M1 and M2 at the first cut's current density. The ratio and the VD
       match still miss at the skewed and cold corners and stand on the pending list.
     - ``dcop`` (rows ``mirror_ratio``, ``mirror_vd_match``, ``mirror_vd``) at the five
       corners and the crossings.
   * - D2
     - The shifter and companion wells sit on VD, forward biased by up to 335 mV at
       ss_cold.
     - serious
     - A row bounds the largest source-to-well forward bias of every PMOS whose well is not
       on its source at 300 mV, computed from the node voltages and the netlist. The
       companion was widened to keep it inside (note on the shifter headroom).
     - ``dcop`` (row ``pmos_well_forward_bias``), ``tests/test_netlist.py``.
   * - D3
     - The bus-agreement row passed with the short switches dead, because the pixel sat at
       vcm through the input-short row.
     - serious
     - The input-short row steps the pixel by -125 mV in its amplify phase, and the bus
       must move by less than 1 mV. A scratch copy with the short switches dead read 379
       to 383 mV there (note on the input-short isolation).
     - ``offset`` (row ``short_isolation``, 30 samples at tt), ``tests/test_post.py``.
   * - D4
     - The operating-point checks of the small-signal benches could not fail, because the
       bleed forces each summing node to its output.
     - serious
     - Each deck checks the output common mode and differential, vdd - vcmfb and the
       OTA's current against stated windows. A scratch run with vcmfb tied to a rail
       stopped (note on the bench operating point).
     - ``noise``, ``loop``, ``psrr`` (the check inside each deck).
   * - D5
     - The small-signal benches saw only a balanced output, while the amplify phase starts
       with one output at 0.275 V.
     - serious
     - noise, loop and psrr run at the balanced output and at -0.25 V and +0.25 V
       differential, held by the OTA through a bleed returned through a bench offset,
       and report the worse figure.
     - ``noise``, ``loop``, ``psrr``, ``tests/test_bench_wiring.py``.
   * - D6
     - M2 and M4 cannot both keep VDS above VDSAT in 0.275 V at 187 uA, so VDSAT rows on
       them can never pass.
     - serious
     - The VDSAT rows gave way to what they stood for, the loop gain A beta with one
       output at 0.275 V, at least 40 dB at every corner. The margins are still printed.
     - ``loop`` (row ``swing_end_loop_gain``), ``dcop`` (printed margins).
   * - D7
     - With the larger pair the reset-phase crossing rises past the switch pole, 14 to 18
       degrees with 5 pF.
     - serious
     - 25 pF a side in reset only, held at vcm between resets (note on the reset-phase
       margin).
     - ``loop`` (row ``reset_phase_margin``), ``row`` at ss_cold for the reset settling.
   * - D8
     - The mirrors' noise was budgeted at 6.5 nV/rtHz, barely above their thermal floor.
     - serious
     - The budget carries 9 nV/rtHz. Two further attempts are recorded with their
       per-device split, and gate tunnelling shot noise of the pair was found on top
       (note on input-referred noise). The row stays on the pending list.
     - ``noise`` with the per-device listing at every corner.
   * - D9
     - The supply table was about 100 uA short of the first cut's measured branches.
     - serious
     - Every cut's supply current comes from the row transient, attempts included.
     - ``row`` (row ``supply_current`` at tt).
   * - D10
     - A Q read from the closed mirror's peaking cannot go below 0.707, and the loop break
       at the shifter's gate left its well closed.
     - moderate
     - The mirror gate's response to a current into VD is fitted with two poles and one
       zero (one more pair where the fit leaves over 1 % error), and the pole pair's Q is
       printed. The gate replaced the output current once the larger companion's path
       through the cascode gate crowded the fit (note on the Q of the shifter loop).
     - ``mirror`` (row ``mirror_local_q``), ``tests/test_measure.py`` (known Q above and
       below 0.707), ``tests/test_post.py``.
   * - D11
     - 0.2 nA of summing-node leakage drifts the output 0.30 mV between the settling point
       and the final window.
     - moderate
     - The leakage row is 80 pA, read with the outputs at the ends of the swing.
     - ``switch`` (row ``summing_node_leakage``).
   * - D12
     - The settling band was 0.1 % of the step where the specification says 0.1 % of the
       final value.
     - moderate
     - The band is 0.1 % of the final differential value, 0.25 mV at +0.25 V.
     - ``row`` (row ``settling``), ``tests/test_measure.py`` (note on the settling band).
   * - D13
     - The mismatch figures changed with every build although the seeds are fixed, because
       the extraction's merge ordered its devices by the text of a frozenset, which
       follows Python's per-process string hash.
     - serious
     - The merge writes named devices in the schematic's order and the rest by sorted
       tuples, and sums Magic's capacitors with ``math.fsum`` in sorted order (note on the
       extraction).
     - ``tests/test_extraction.py`` (one merge under two ``PYTHONHASHSEED`` values, compared
       byte for byte); two builds from an empty ``build/layout`` gave identical netlists.
   * - D14
     - The extraction wrote pre_layout=0 on every MOS, which cut the pair's gate tunnelling
       current by a third and its overlap capacitance by about 100 fF, and flattered noise
       and settling.
     - serious
     - The extraction keeps the kit's default. The single-device figures are in the note on
       the extraction, and every figure was retaken.
     - ``tests/test_extraction.py`` (no MOS line sets pre_layout), ``layout/decks/pre_layout.sp``.
   * - D15
     - The extraction had no n-well to substrate capacitance.
     - moderate
     - Each well's area and perimeter are read from the GDS, its net from its taps, and a
       capacitor to vss at the kit's zero-bias junction capacitance is added. The kit's
       diode model was refused by the sign-off's pex (note on the extraction).
     - ``tests/test_wells.py``, ``tests/test_extraction.py``.
   * - D16
     - The summing-node wires were not mirror images: C(cinn, vda) 12.7 fF against 1.5 fF
       for C(cinp, vdb).
     - moderate
     - The second pair row runs its buses in the mirrored order; the couplings now read
       7.09 and 7.00 fF.
     - ``tests/test_extraction.py`` (each coupling within 10 % of its twin).
   * - D17
     - The output common mode failed at fs_cold with slow passives (25.4 mV), because the
       mirror ratio reached 1.125 there, and the plan's claim that VD2 - VD cancels the
       N/P skew was wrong.
     - serious
     - fs_cold carries wcs passives. Narrower, longer mirror devices lift VD by 29 to 43 mV
       and the mirror ratio at fs_cold falls to 1.061. The VD rows stay missed, with their
       attempts and the analysis (note on the mirror rows).
     - ``row`` (row ``output_common_mode``), ``dcop`` (rows ``mirror_ratio``,
       ``mirror_vd_match``) at the five corners.
   * - D18
     - The PMOS output cascode was 63 mV inside its VDSAT at sf_hot with outp at 0.525 V.
     - moderate
     - The source resistor went from 1.3 to 1 kohm and vbc up by about 30 mV, which leaves
       the cascode 6 mV above its VDSAT there. The pending reason for the loop gain at the
       swing end names M4 as well (note on the gain budget).
     - ``dcop`` (printed ``cascode_margin_mv``), ``loop`` (``a0_db``, row
       ``swing_end_loop_gain``).
   * - D19
     - The reset did not forget the last row in 100 ns, and the offset bench used 100 ns
       resets, so bus agreement partly measured the bench's history.
     - serious
     - Every bench that resets a row does so for at least 200 ns, the datasheet states that
       minimum, and a reset-memory row holds the difference of the next black levels after
       a +0.25 V and a dark row to 0.25 mV (note on the memory bench).
     - ``memory`` (row ``reset_memory``) at the five corners, ``offset`` with 200 ns resets,
       ``tests/test_post.py`` (a reset under 200 ns stops the post scripts).
   * - D20
     - A clipped row left 3.7 mV (tt) to 20.3 mV (sf_hot) on the next row, because only the
       companion's 5 uA recharged M4's gate.
     - serious
     - The companion runs at six times its current and width and M4 is 1224u instead of
       1536u, so the gate recovers within the 200 ns reset (note on over-range recovery).
     - ``memory`` (row ``overrange_memory``, steps of +-0.4 and +-1 V) at the five corners.
   * - D23
     - No centring fit the common-mode error, which spanned -25.0 mV (fs_cold, wcs) to
       +17.7 mV (ff_hot).
     - serious
     - The mirror was mended first, the common-mode loop's DC gain raised by 1.44 times at
       ss_cold with wcs passives, and the balance centred with XRD (note on the CMFB
       balance).
     - ``row`` (row ``output_common_mode``) at the five corners.
   * - D26
     - The locked noise row listed its three attempts as text, and signoff reads each
       out_of_reach entry as a file of the project, so the row failed as unable to run.
     - serious
     - The lock names three records, one note an attempt, split out of the note on
       input-referred noise.
     - ``signoff run signoff/giecol.toml`` (row ``noise``).
   * - L1
     - The common-mode margin was read in the amplify phase only. Reset and input-short
       mode read 40.5 deg at ff_hot.
     - serious
     - 20 pF on vbp, CMFB term 2.25 and 1.05, no XCRD.
     - ``loop`` and ``cmfb_loop``, row ``cmfb_phase_margin``.

The reviewers also worked through cases that they found sound: the tail and pair headroom at
ss_cold, the NMOS half of each switch at ss_cold, the reset switch's leakage at ff_hot, the
two-pole settling arithmetic, the decoding of every mode code, the bus's DC accuracy and the
supply current. Of these, the decoding is now run by the ``logic`` bench (every code loaded at
a rising edge of rst, tm changes away from that edge ignored, the pedestal never before
reset_b, every complement pair opposite), and the two-pole settling arithmetic by the
``model`` bench against the transistor row.
