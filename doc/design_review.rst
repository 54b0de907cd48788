Design review
=============

Before design work, the plan was reviewed by reviewers who had only the requirements and the plan. They worked concrete cases through it and reported faults 1 to 12, each with its failing case. A second reading of the plan gave cases 13 to 15, and case 16 was found in simulation. The table gives the fix as built, the test or run that covers it, and its result at this landing. Every result comes from ``make check`` (``signoff run signoff/readout.toml``, schematic netlists at tt, ss_cold, ss_hot and ff_hot). A part that is not built yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 14 16

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Test or run
     - Result
   * - 1
     - A 5 ns RST_N edge leaves 30 to 47 mV on FD, the pixel integrates at 60 to 115 nA and CG falls below 500 uV/e- at ss_hot.
     - breaks conversion_gain and dark_output
     - RST and RST_N ramp over 0.5 us (``benches/rowclocks.py``); budgets are taken at the post-reset current.
     - cg at every corner, which prints ``post_over_az``
     - met: CG 787 to 1108 uV/e-; post-reset over auto-zero current 1.19 (ff_hot) to 1.60 (ss_cold)
   * - 2
     - At ff_hot the PARK and CB2 edges at t3 conduct before the reset opens and pull FD, so the dark output clips.
     - breaks dark_output at ff_hot
     - PARK and CB2 close 0.5 us after the reset has ramped off; ``tests/test_rowclocks.py`` holds the rule.
     - dark at ff_hot
     - met: dark output 0.67 to 1.14 V over 16 samples at each corner
   * - 3
     - A widened M4r auto-zeroes the replica at the current it later reports, so I_net is about 0.
     - breaks dark_output margin
     - M4r is exactly 32 separate M4 copies; three more copies join through a source switch only while CB2 is high, so I_net = 3/35 of I_p.
     - dark prints ``i_net_r_na`` and ``i_net_s_na`` at every corner
     - met: I_net 20 to 29 nA at tt, 64 to 66 nA at ff_hot
   * - 4
     - At ss_cold the lvt M1 needs 0.81 to 0.86 V of V_SG, so M1 has no V_SD and FD sits below the pMOS reset's threshold.
     - breaks the design at ss_cold
     - VBP comes from a triode standard-V_t pMOS under an M2 copy in comp; an nfet_01v8_lvt sits beside the pMOS reset. Simulation put the lvt V_SG at 0.47 to 0.53 V at ss_cold, milder than estimated, and M1 is now a standard-V_t device (case 16).
     - azloop and cg at ss_cold; startup prints VBP and M1's V_SD
     - met: phase margin 87.5 deg at ss_cold; M1 keeps 0.09 V of V_SD at ss_cold, 0.12 V at tt
   * - 5
     - At ff_hot 127 deselected lvt selects leak 60 to 190 nA into COL.
     - breaks conversion_gain at ff_hot
     - M2 is a standard-V_t pfet_01v8, 2 um long.
     - dark prints ``leak_col_na``; cg at ff_hot
     - met: leakage of the deselected pixels under 1 fA at ff_hot
   * - 6
     - From power-up IBIAS alone charges the 6 pF VB node, and VB1 settles only at 90 to 99 us.
     - degrades comp_settling margin
     - While CB2 is low, VB is driven by eight copies of the bias branch into eight sink-copy diodes (8 x IBIAS), so VB slews at power-up, and recovers from C_CS each row, eight times faster.
     - startup at every corner, six rows from a 10 us VDD ramp
     - met: 55 us at every corner
   * - 7
     - The kit's flicker parameters put M1's flicker noise near 1.0 e- and the floor near 0.8 e-.
     - degrades read_noise margin
     - M1 is sized near the flicker optimum; the stretch rows stay printed as unmet with their figure.
     - noise prints each contributor
     - met at tt: 1.17 e- (M1 flicker 0.87, M4 thermal 0.51); stretch rows open
   * - 8
     - The transconductor's curvature makes an 80 e- step 1.8 to 2.4% larger than four 20 e- steps.
     - breaks readout_typical
     - The readout rows compare 40 e- with four times 10 e-; M1 sits at IC 1 to 2.
     - readout at every corner
     - met: 0.41% at tt, at most 0.71% over the corners
   * - 9
     - FD has no DC path once the reset opens, so an operating point reports a gm that the windows never see.
     - breaks model_agreement and iir_gain
     - Each bench that needs the integration bias point runs its own one-row transient, then holds FD and M4's gate with DC sources.
     - model, iir and noise
     - met: model within 0.5% over the corners, iir 0.93% at tt, noise 1.17 e-
   * - 10
     - CI holds about 120 row-equivalents, so the 30 min aim is lost at 1.3 min a row.
     - degrades CI time
     - Decks stop at their last measure; the planted fault aims at the two-row cg bench, never at the dark row.
     - CI wall time in the README
     - 3.7 min for the signoff run on 8 cores
   * - 11
     - At ss_cold the lvt transmission gates have a dead band from 0.72 to 0.97 V.
     - degrades readout at ss_cold
     - Chain switches are sized for under 1 Mohm across 0.4 to 1.4 V at ss_cold.
     - readout at ss_cold
     - met: readout 0.13% at ss_cold; select under 20 kohm over 0.3 to 1.5 V at ss_cold
   * - 12
     - M1 sized for 2.3 uS puts C_FD,eff at 4.2 fF, and a kit MIM bench FD would be 2.65 to 3.46 fF.
     - degrades conversion_gain margin
     - The bench FD is an ideal 2.5 fF capacitor; C_A is 1.2 pF and C_B 1.8 pF.
     - cg at ss_hot
     - met: CG 787 uV/e- at ss_hot
   * - 13
     - PARK turns on as a chain select turns off, so a late select discharges the held output through PARK.
     - breaks every row under clock skew
     - PARK turns on 0.1 us after each select turns off in every bench; the gap is a timing requirement in the README.
     - ``tests/test_rowclocks.py``; every transient bench
     - met: every transient bench uses the 0.1 us gap
   * - 14
     - With three rows the start-up bench takes its final values at 99 us, so it can never report more than 99 us.
     - hides an unsettled comp_settling
     - The bench runs six rows, takes the final values from the last one, and fails when the last two rows differ by more than 0.1%.
     - startup at every corner
     - met: 55 us at every corner, last two rows within 0.1%
   * - 15
     - No configuration checks the drawn column core or simulates its extracted netlist, so extra layout capacitance could drop CG below 500 uV/e- unseen.
     - hides a conversion_gain and DRC or LVS failure
     - Not built yet: the drawn core gets a configuration of kind analog with DRC, LVS and extraction, and cg then uses the extracted core at every corner.
     - listed in ``signoff/pending``
     - not built
   * - 16
     - Found in simulation after the review: an lvt M1 needs only 0.07 to 0.13 V of V_SG at ff_hot, so FD sits near VDD, M1 and M2 run in triode, the open pMOS reset leaks FD down, the auto-zero loop gain falls to -7 dB and CG to 110 uV/e-.
     - breaks conversion_gain, dark_output, model_agreement and autozero_stability at ff_hot
     - M1 is a standard-V_t pfet_01v8 (0.8/0.35 um). FD sits at 0.60 V (ss_cold) to 1.28 V (ff_hot) during auto-zero, where the nMOS of the reset conducts.
     - cg, dark, model and azloop at every corner
     - met at every corner
