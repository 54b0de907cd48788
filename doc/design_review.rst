Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. They worked concrete cases through it and reported the faults below, each with its failing case. The plan was fixed before the first circuit, and the table gives the fix as built, the test or run that covers it, and its result at this landing. "tt" results come from ``signoff run signoff/readout.toml`` on the schematic; a corner marked "open" is listed in ``signoff/pending``.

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
     - RESULT_1
   * - 2
     - At ff_hot the PARK and CB2 edges at t3 conduct before the reset opens and pull FD, so the dark output clips.
     - breaks dark_output at ff_hot
     - PARK and CB2 close 0.5 us after the reset has ramped off; ``tests/test_rowclocks.py`` holds the rule.
     - dark at ff_hot
     - RESULT_2
   * - 3
     - A widened M4r auto-zeroes the replica at the current it later reports, so I_net is about 0.
     - breaks dark_output margin
     - M4r is exactly 32 separate M4 copies; three more copies join through a source switch only while CB2 is high, so I_net = 3/35 of I_p.
     - dark prints ``i_net_r_na`` and ``i_net_s_na`` at every corner
     - RESULT_3
   * - 4
     - At ss_cold the lvt M1 needs 0.81 to 0.86 V of V_SG, so M1 has no V_SD and FD sits below the pMOS reset's threshold.
     - breaks the design at ss_cold
     - VBP comes from a triode lvt pMOS under an M2 copy in comp; an nfet_01v8_lvt sits beside the pMOS reset. Simulation puts V_SG at 0.47 to 0.53 V at ss_cold, so the case is milder than estimated (``doc/design_notes.md``).
     - azloop and cg at ss_cold; startup prints VBP and M1's V_SD
     - RESULT_4
   * - 5
     - At ff_hot 127 deselected lvt selects leak 60 to 190 nA into COL.
     - breaks conversion_gain at ff_hot
     - M2 is a standard-V_t pfet_01v8, 2 um long.
     - dark prints ``leak_col_na``; cg at ff_hot
     - RESULT_5
   * - 6
     - From power-up IBIAS alone charges the 6 pF VB node, and VB1 settles only at 90 to 99 us.
     - degrades comp_settling margin
     - A start-up kick precharges VB.
     - startup at every corner, six rows from a 10 us VDD ramp
     - RESULT_6
   * - 7
     - The kit's flicker parameters put M1's flicker noise near 1.0 e- and the floor near 0.8 e-.
     - degrades read_noise margin
     - M1 is sized near the flicker optimum; the stretch rows stay printed as unmet with their figure.
     - noise prints each contributor
     - RESULT_7
   * - 8
     - The transconductor's curvature makes an 80 e- step 1.8 to 2.4% larger than four 20 e- steps.
     - breaks readout_typical
     - The readout rows compare 40 e- with four times 10 e-; M1 sits at IC 1 to 2.
     - readout at every corner
     - RESULT_8
   * - 9
     - FD has no DC path once the reset opens, so an operating point reports a gm that the windows never see.
     - breaks model_agreement and iir_gain
     - Each bench that needs the integration bias point runs its own one-row transient, then holds FD and M4's gate with DC sources.
     - model, iir and noise
     - RESULT_9
   * - 10
     - CI holds about 120 row-equivalents, so the 30 min aim is lost at 1.3 min a row.
     - degrades CI time
     - Decks stop at their last measure; the planted fault aims at the two-row cg bench, never at the dark row.
     - CI wall time in the README
     - RESULT_10
   * - 11
     - At ss_cold the lvt transmission gates have a dead band from 0.72 to 0.97 V.
     - degrades readout at ss_cold
     - Chain switches are sized for under 1 Mohm across 0.4 to 1.4 V at ss_cold.
     - readout at ss_cold
     - RESULT_11
   * - 12
     - M1 sized for 2.3 uS puts C_FD,eff at 4.2 fF, and a kit MIM bench FD would be 2.65 to 3.46 fF.
     - degrades conversion_gain margin
     - The bench FD is an ideal 2.5 fF capacitor; C_A is 1.2 pF and C_B 1.8 pF.
     - cg at ss_hot
     - RESULT_12
   * - 13
     - PARK turns on as a chain select turns off, so a late select discharges the held output through PARK.
     - breaks every row under clock skew
     - PARK turns on 0.1 us after each select turns off in every bench; the gap is a timing requirement in the README.
     - ``tests/test_rowclocks.py``; every transient bench
     - RESULT_13
   * - 14
     - With three rows the start-up bench takes its final values at 99 us, so it can never report more than 99 us.
     - hides an unsettled comp_settling
     - The bench runs six rows, takes the final values from the last one, and fails when the last two rows differ by more than 0.1%.
     - startup at every corner
     - RESULT_14
   * - 15
     - No configuration checks the drawn column core or simulates its extracted netlist, so extra layout capacitance could drop CG below 500 uV/e- unseen.
     - hides a conversion_gain and DRC or LVS failure
     - Not built yet: the drawn core gets a configuration of kind analog with DRC, LVS and extraction, and cg then uses the extracted core at every corner.
     - listed in ``signoff/pending``
     - not built
