Design review
=============

Before design work, the plan was reviewed by reviewers who had only the requirements and the plan. They worked concrete cases through it and reported faults 1 to 12, each with its failing case. A second reading of the plan gave cases 13 to 15, and case 16 was found in simulation. The first landing was read again with its netlists and three simulations, which gave cases 17 to 21, and cases 22 to 24 were found while mending them. A reading of the measurement code gave cases 25 to 27, and the plan for the next stages, read with the netlists and the kit's model cards, gave cases 28 to 32. Stage C of the plan, read with the netlists as built and one calculation of the trim range, gave cases 33 to 37, and case 38 was found on the landing of the shared block. The table gives the fix as built, the test or run that covers it, and its result at this landing. Every result comes from ``signoff run signoff/readout.toml`` (schematic pixel, comp, vbbuf, azsw, rowbias, trimdac, wcomp and flagline, extracted column core, at tt, ss_cold, ss_hot and ff_hot, and the logic and flow benches once) unless it names another run. A part that is not built yet is listed in ``signoff/pending``.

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
     - met: CG 554 to 716 uV/e-; post-reset over auto-zero current 0.912 (ss_cold) to 0.929 (ss_hot) with the pMOS-only reset (case 21), dark bench means
   * - 2
     - At ff_hot the PARK and CB2 edges at t3 conduct before the reset opens and pull FD, so the dark output clips.
     - breaks dark_output at ff_hot
     - PARK and CB2 close 0.5 us after the reset has ramped off; ``tests/test_rowclocks.py`` holds the rule.
     - dark at ff_hot
     - met: dark output 0.575 to 0.627 V over 16 samples at each corner
   * - 3
     - A widened M4r auto-zeroes the replica at the current it later reports, so I_net is about 0.
     - breaks dark_output margin
     - M4r is exactly 32 separate M4 copies; three more copies join through a source switch only while CB2 is high, so I_net = 3/35 of I_p. The dark bench scales I_net by the C_FIR,eff it measures.
     - dark prints ``i_net_r_na`` and ``i_net_s_na`` at every corner
     - met: I_net 10.2 to 15.3 nA over 16 samples at every corner
   * - 4
     - At ss_cold the lvt M1 needs 0.81 to 0.86 V of V_SG, so M1 has no V_SD and FD sits below the pMOS reset's threshold.
     - breaks the design at ss_cold
     - VBP comes from a triode standard-V_t pMOS under an M2 copy, now in rowbias (case 17). M1 is a standard-V_t device (case 16). The nfet_01v8_lvt beside the pMOS reset has gone again (case 21): the pMOS reset alone is 0.63 um wide and keeps the loop stable at ss_cold, where FD sits at 0.60 V.
     - azloop and cg at ss_cold; startup prints VBP and M1's V_SD
     - met: phase margin 110.9 deg at least (ff_hot); M1 keeps 0.12 V of V_SD at ss_cold, 0.14 V at tt (startup)
   * - 5
     - At ff_hot 127 deselected lvt selects leak 60 to 190 nA into COL.
     - breaks conversion_gain at ff_hot
     - M2 is a standard-V_t pfet_01v8, 2 um long.
     - dark prints ``leak_col_na``; cg at ff_hot
     - met: leakage of the deselected pixels under 0.11 pA at ff_hot, with all 127 deselected resets in the bench and the deselected FDs 40 mV above the selected one
   * - 6
     - From power-up IBIAS alone charges the 6 pF VB node, and VB1 settles only at 90 to 99 us.
     - degrades comp_settling margin
     - While CB2 is low, comp's VB is driven by eight copies of the bias branch into eight sink-copy diodes (8 x IBIAS), so it slews eight times faster at power-up. Since one comp serves the array, the line buffer carries VB to every C_CS, and its tail of 24 times its bias chain brings 128 C_CS back from the first, unsettled VB2 within one slot.
     - startup at every corner, six rows from a 10 us VDD ramp
     - met: 55 us at every corner
   * - 7
     - The kit's flicker parameters put M1's flicker noise near 1.0 e- and the floor near 0.8 e-.
     - degrades read_noise margin
     - M1 is sized near the flicker optimum; the stretch rows stay printed as unmet with their figure.
     - noise prints each contributor
     - met at tt: 1.23 e- (M1 flicker 0.89, M4 thermal 0.61); stretch rows open
   * - 8
     - The transconductor's curvature makes an 80 e- step 1.8 to 2.4% larger than four 20 e- steps.
     - breaks readout_typical
     - The readout rows compare 40 e- with four times 10 e-; M1 sits at IC 1 to 2.
     - readout at every corner
     - met: 0.29% at tt, at most 1.20% over the corners
   * - 9
     - FD has no DC path once the reset opens, so an operating point reports a gm that the windows never see.
     - breaks model_agreement and iir_gain
     - Each bench that needs the integration bias point runs its own one-row transient, then holds FD and M4's gate with DC sources.
     - model, iir and noise
     - met: model within 1.37% over the corners, iir 1.45% at tt, noise 1.23 e-
   * - 10
     - CI holds about 120 row-equivalents, so the 30 min aim is lost at 1.3 min a row.
     - degrades CI time
     - Decks stop at their last measure; the planted fault aims at the two-row cg bench, never at the dark row.
     - CI wall time in the README
     - CI wall time in the README
   * - 11
     - At ss_cold the lvt transmission gates have a dead band from 0.72 to 0.97 V.
     - degrades readout at ss_cold
     - Chain switches are sized for under 1 Mohm across 0.4 to 1.4 V at ss_cold.
     - readout at ss_cold
     - met: readout 0.31% at ss_cold; the select, now a 1.5 um long lvt pMOS (case 23), drops at most 11 mV at 150 nA over 0.3 to 1.5 V at ss_cold (DC sweep of the chain)
   * - 12
     - M1 sized for 2.3 uS puts C_FD,eff at 4.2 fF, and a kit MIM bench FD would be 2.65 to 3.46 fF.
     - degrades conversion_gain margin
     - The bench FD is an ideal 2.5 fF capacitor; C_A is 1.2 pF and C_B 1.8 pF.
     - cg at ss_hot
     - met: CG 565 uV/e- at ss_hot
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
     - layout/colcore.tcl draws the core; signoff/colcore.toml checks DRC, LVS and extraction, and readout.toml simulates the extracted core in every bench. A planted layout fault leaves one signal-chain C_A unit off OUT_S.
     - ``signoff run signoff/colcore.toml``; cg at every corner in both configurations
     - met: zero DRC errors, LVS match, 855 fF of wiring; CG 554 to 716 uV/e- extracted; the layout fault fails LVS
   * - 16
     - Found in simulation after the review: an lvt M1 needs only 0.07 to 0.13 V of V_SG at ff_hot, so FD sits near VDD, M1 and M2 run in triode, the open pMOS reset leaks FD down, the auto-zero loop gain falls to -7 dB and CG to 110 uV/e-.
     - breaks conversion_gain, dark_output, model_agreement and autozero_stability at ff_hot
     - M1 is a standard-V_t pfet_01v8 (0.8/0.35 um). FD sits at 0.60 V (ss_cold) to 1.28 V (ff_hot) during auto-zero, where the nMOS of the reset conducts.
     - cg, dark, model and azloop at every corner
     - met at every corner
   * - 17
     - Every bench keeps the row selected. In an array the row line is pulled from VDD to VBP at each row start and only 150 nA pulls VBP back, so VB1, whose driver hangs on VBP, is sampled at 0.57 V, the pixel auto-zeroes at 15 nA and the dark outputs fall to 0.04 to 0.07 V.
     - breaks dark_output and conversion_gain in any array
     - rowbias, one per array, makes the select level with a copy of the select-level branch at 32 times its current, and the row driver pulls SEL_N to it. VB1 comes from a private copy of that branch in comp on MREF's mirror.
     - rowsel: the row let go after each row and taken again at every row start, with 127 more M2 gates and 300 fF of row wire; project rows for its dark output, CG and select settling
     - met: dark 0.582 to 0.624 V, CG 554 to 716 uV/e-, auto-zero current 147.8 to 161.8 nA, select level within 1 mV in 0.46 to 0.52 us
   * - 18
     - The replica loop ran at ten times the pixel loop's speed, so the two kept different residues of the reset ramp: at ff_hot the pixel rose by 19% after the reset opened while the replicas fell by 13%, and I_net was 56 nA against a designed 15 nA.
     - degrades dark_output margin
     - With the pMOS-only reset (case 21) the replicas track the pixel within 0.015 of ratio for any COLR from 3.7 to 15 pF. COLR is 9.2 pF, near 32 times the pixel's auto-zero load, and sits behind 31 kohm since case 24. I_net is scaled by the C_FIR,eff that the dark bench measures.
     - dark prints pixel_ratio, replica_ratio and their difference; the project row replica_tracking bounds the difference to -0.1 to 0.2 over the 16 samples at every corner
     - met: difference -0.029 to -0.015; I_net 10.2 to 15.3 nA at C_FIR,eff 1.53 to 1.84 pF
   * - 19
     - At 1.62 V the linear range ends near 1.4 V, and at ff, 1.62 V, 85 C the CDS step falls past about 300 e-, so a bright pixel reads as a dim one.
     - breaks the readout of bright pixels at a fast hot corner at low supply
     - The dark level fell to 0.57 to 0.62 V (cases 18 and 21). Two leaks that folded the output back past saturation were removed (cases 22 and 23).
     - range: dark, 10, 100, 300, 1000 and 3000 e- rows at every corner and at ff_hot with 1.62 V; the project rows range_monotonic and range_monotonic_low_supply fail on a step that falls
     - met: smallest rise 50.3 mV (ss_hot) and 60.8 mV at ff_hot with 1.62 V; gain 2% above the 10 e- value at 82 to 108 e-, against a dark row that follows a start-up row
   * - 20
     - The replicas' reset source was tied to COLR inside comp, so no bench could open the replica loop, and its margin came from a run CI did not repeat.
     - hides a stability failure
     - comp has the ports COLR and AZR, wired together beside comp; azloop opens that joint with a probe of its own.
     - azloop prints replica_phase_margin_deg at every corner (locked row replica_stability)
     - met: 80.1 deg (tt) to 91.5 deg
   * - 21
     - At 85 C FD droops by 0.06 mV/us through the n+ drain of the nMOS reset helper, a dark CDS offset of 18 to 25 mV.
     - degrades the dark level and noise at hot corners
     - The nMOS helper is gone and the pMOS reset is 0.63 um wide. Its p+ drain lifts FD by 0.0145 mV/us at 85 C instead.
     - dark prints dark_cds_mv and fd_droop_mv_per_us at every corner
     - met: mean dark CDS offset -5.0 and -5.1 mV at 85 C, -1.4 and -1.1 mV at 27 and -40 C
   * - 22
     - Found with the range bench: with COL saturated within 0.1 V of VDD, the selected pixel's reset pMOS, source on COL and gate at VDD, leaked about 150 pA into FD, and the output fell from 1.02 V at 2000 e- to 0.89 V at 4000 e- at tt.
     - breaks the readout of bright pixels
     - The reset sources run on a column line of their own, AZL, which azsw joins to COL only during auto-zero and parks at VREF otherwise. Its switch is an lvt nMOS 1 um wide, because a minimum standard one cut the auto-zero margin to 58.9 deg at ss_hot.
     - range at every corner; azloop, which opens the loop between the pixel's AZ and AZL
     - met: see 19 and 20
   * - 23
     - Found with the range bench: at ff, 1.62 V, 85 C the held OUT_R rose from 0.59 to 1.35 V while a saturated COL sat at 1.55 V, through the off lvt select pMOS.
     - breaks the readout of bright pixels at fast hot corners
     - The select pMOS is an lvt device 3/1.5 um. A standard-V_t one stops the leak but leaves a 190 mV dead band at ss_cold.
     - range at ff_hot with 1.62 V
     - met: 60.8 mV of smallest rise there
   * - 24
     - Crossed corners: at sf_cold (pMOS slow, nMOS fast, 1.62 V, -40 C) FD auto-zeroes at 0.555 V and the reset pMOS is barely on, so its resistance with C_FD puts a pole below the crossover of both auto-zero loops.
     - degrades autozero_stability and replica_stability outside the locked corners
     - A zero below each loop's crossover, with the reset and C_FD unchanged: 0.9 pF behind 500 kohm of poly from AZL to VSS in azsw, and 31 kohm in series with COLR's MIM in comp, which an lvt gate lets go while CB2 is high so that the replica diode reaches VB2 within the slot. A wider reset costs conversion gain at ss_hot, the nMOS helper brings back case 21, and plain capacitance needs about 2.6 pF on AZL and 90 pF on COLR (design notes).
     - ``make crossed`` (doc/crossed_corners.txt), ten crossings outside CI; azloop at the locked corners in CI
     - met: 64.5 deg for the pixel loop and 65.6 deg for the replica loop at sf_cold, and every row holds at every crossing but the window comparator's kick on OUT_R at two cold crossings (``make crossed``, with one comp for the array and the search's parts in place). The pixel current ends the reset 1.3 to 5.0% above the column sink's current at the locked corners and 10.9% at ff, 1.98 V, 85 C, cap high (dark bench with the shared block, before the comparators joined the array), against none before
   * - 25
     - A reading of the measurement code with five one-line changes: a doubled CDS measure in cg passed every test and row.
     - hides a wrong figure
     - Every deck's own measures (cg, dark, readout, power, range, rowsel, startup, azloop, the noise deck's control block and the block bench templates) run in a test on a stand-in with a known answer, in ``tests/test_*_measure.py``, ``tests/test_noise_bias.py`` and ``tests/test_block_templates.py``.
     - ``make test``
     - met: 29 one-line changes of swapped times and edges, doubled charges, flipped signs and wrong chains each fail a test
   * - 26
     - The same reading: a chain reset that opens 0.2 us after its window starts went unseen, and rowclocks.py took any mode name.
     - hides a timing fault
     - ``test_chain_reset_open_through_its_window`` holds each chain's reset low from 0.1 us before its window to its end, and ``rowclocks.windows`` refuses a mode other than fir or iir.
     - ``make test``
     - met
   * - 27
     - The same reading: the noise contributors were tested with silent bias branches, so a group counted twice passed.
     - hides a wrong noise figure
     - ``test_bias_branches_count_once`` gives the compensation and row-bias devices their own thermal and flicker generators and checks the bias group and the rest.
     - ``make test``
     - met
   * - 28
     - The plan for the next stages: a trim added to the VB1 driver also moves the replicas, so the charging current only scales and the search ends on its lowest code; a trim of the pixel's own auto-zero current costs CG at ss_hot.
     - breaks conversion_gain at ss_hot
     - One comp serves the array, and its VB reaches the line buffer's input VBS through R_T (100 kohm of poly). The trim DAC (``cells/trimdac.sp``) sources its current into VBS only while CB2 is high, so it moves VB2 and every window current, and leaves the replicas' sinks, VB1 and the pixels' auto-zero current alone.
     - trimdac prints VB1 at full scale against code 0 at every corner (project row trim_vb1_shift); the trim bench, which prints CG and the pixel's auto-zero current at the searched code, is not built
     - part met: VB1 moves by at most 0.023 mV at full scale; CG at the searched code open until the trim bench
   * - 29
     - The same plan: the comparators see single outputs, which carry about 18 mV rms of FD reset noise, and a noiseless transient bench always converges.
     - hides a failure of the search
     - The search logic votes each bit over three rows and takes a margin of 33 codes once, 4 sigma of the single-output noise (18.57 mV at tt from the model's kT/C and window gain), starts after three settle rows, and masks columns. Comparators are clocked only in search rows.
     - logic bench: a behavioural array with seeded Gaussian noise on every output and row, stuck and masked columns, and many seeds; the trim bench with seeded reset steps on transistors is not built
     - part met: the logic bench's checks pass (search_logic), and its seeds give the figures in the datasheet; the trim bench is open
   * - 30
     - The same plan: VTH_LO at 0.3 V puts the searched dark level near M4's saturation edge, and a code searched at 14 us doubles its excursion at 28 us.
     - breaks dark_output after a mode change
     - VTH_LO is 0.45 V, M4's V_DS,sat at ss_hot plus the margin; the search runs in FIR mode and a mode change starts a new search, while FIR+IIR keeps code 0.
     - logic bench (mode changes); cg, readout and range at the searched code need the trim bench, which is not built
     - part met: the logic returns to code 0 in FIR+IIR mode and searches again on return to FIR; the rows at the searched code are open
   * - 31
     - The same plan: an hvt M1 gains little, because its smaller noia comes back through noib, lintnoi and ef, and its higher threshold lowers FD during auto-zero to about 0.47 V at sf_cold, where the reset pMOS's pole falls below the loops' crossover.
     - misleads, and breaks the auto-zero at sf_cold
     - The first stretch-noise attempt starts from a lone-device .noise bench of pfet_01v8, pfet_01v8_lvt and pfet_01v8_hvt at the pixel's bias and over W and L (benches/lone_device.sp and benches/attempts.py), and runs the whole column only where it promises a gain.
     - ``make attempts`` (outside CI); the hvt on the whole column at the four locked corners and azloop at sf_cold (design notes)
     - confirmed: the hvt keeps 0.76 of the standard device's flicker density at 25 kHz and reads 1.076 e- at tt, and FD auto-zeroes at 0.479 V at sf_cold with 16.5 and 16.3 deg of margin; not adopted
   * - 32
     - The same plan: four times the pixel current pushes M4's V_DS,sat above VREF and M2's V_SG into M1's headroom, gains only 1.24 to 1.11 e-, and costs 1.1 to 1.3 uW a column in the scaled branches; the VB line buffer must settle a shared error.
     - misleads, and breaks column_power and M4's headroom at 4x
     - The second attempt stops at 2x, with every sink copy 0.84/18 um so that M4 keeps its gm/I, and counts comp, the buffer and rowbias in power. The VB line settles to 1 mV at every slot, held by a project row.
     - 2x on the whole column at the four locked corners and azloop at sf_cold (design notes); vbline at every corner (project row vb_line_settling) and in ``make crossed``
     - 2x reads 1.052 e- at tt for 1.60 uW a column, and loses replica_stability (55.0 deg at tt, 57.6 deg at ss_hot), so it is not adopted. G4 ends each slot within 0.20 mV of its final value at the locked corners and 0.23 mV at the crossings
   * - 33
     - The search's turn point: LO asserts only below VREF, so the trim must take I_net below zero, about -4 nA in a bench of three columns, and a 120 nA DAC falls short of the 16 to 21 nA needed at tt, ss_hot, ff_hot and the ff, hot, high-cap crossing.
     - breaks the search: no LO at the top code
     - The DAC's full scale is 127 units of IBIAS/76, about 250 nA, sized to the largest untrimmed I_net (20.2 nA at ff, 1.98 V, 85 C, cap high) plus the negative turn point. The search runs in FIR mode and FIR+IIR keeps code 0.
     - trimdac at every corner: VB2's least step per code (trim_least_step) and I_net at full scale (trim_full_scale_net_current, at most -5 nA); trimdac at the ff_hot_highcap crossing in ``make crossed``; the code at which LO first wins on transistors needs the trim bench
     - part met: I_net at full scale -18.3 (ff_hot) to -26.6 nA, and -20.6 nA at the crossing; least step 0.232 to 0.273 mV of VB2; the turn point on transistors is open until the trim bench
   * - 34
     - The search's length: a linear climb from code 0 needs 150 to 190 rows, 40 to 60 minutes of ngspice a corner.
     - the search's only proof on transistors cannot run in CI
     - Successive approximation from the top bit, three rows a bit, and the margin taken once: 3 settle rows and 21 search rows. The logic runs on a 10 MHz master clock with a row strobe.
     - logic bench (rows of a search, known code sequences); the trim bench's rows to converge on transistors is not built
     - part met: 21 search rows in every seed of the logic bench; open on transistors
   * - 35
     - The threshold lines: 128 comparators kick about 88 fC into a shared VTH_LO line of 0.7 to 1.5 pF, 60 to 120 mV at the decision, which a 1 kohm pin cannot answer in nanoseconds.
     - hides a failure: a bench with a source per column shows none of it
     - The comparators are continuous pairs biased only in the search rows' hold slot, with small input devices (8/1.5 um pMOS, 7.5/1 um nMOS) whose gate charges on OUT_R cancel in part. Their tails are boosted until an internal enable, and the flag pull-downs wait for a second enable 0.12 to 0.36 us later, by which time the lines and OUT_R have settled. Sampled at 43.0 us the first build read 0.02 mV on the lines and hid a kick of 4.7 to 15.7 mV at the decision.
     - wcomp at every corner with 126 more comparators as one scaled instance on the same lines, 1.3 mm of line and 1 kohm pins: the lines' kick and OUT_R's at the decision (wcomp_kickback_threshold, wcomp_kickback_out_r) and the static flip level on a slow ramp with the comparator already enabled (wcomp_flip_level)
     - met: at the decision the threshold lines move by 0.01 to 0.25 mV and OUT_R by 0.10 to 0.26 mV, LO reaches the logic by 42.70 us, its static flip level on a slow ramp lies within 1.22 mV of VTH_LO (LO read at the strobe for an output above VTH_LO has no bench), and the offset is 3.30 mV sigma over 16 samples at tt
   * - 36
     - The comparator's inputs load OUT_R alone, so the matched C_FIR pair loses its match and the dark CDS follows the code; its kickback stays on OUT_R when the ADC samples it.
     - breaks the matched C_FIR pair
     - Dummy inputs of the same devices on OUT_S; comparators clocked only in search rows, whose outputs are not image data.
     - dark prints the dark CDS in electrons at every corner with the comparators in place and idle; wcomp prints the kick on OUT_R and OUT_S
     - met: the dark CDS moved by less than 0.2 mV at every corner with the comparators in place (dark CDS -1.93 e- at tt, -1.51 e- at ss_cold, -8.91 e- at ss_hot and -7.33 e- at ff_hot, means of 16 samples); the kick on OUT_S is 0.54 to 1.52 mV, in search rows only; CG fell by about 2% on both chains and every row holds
   * - 37
     - cg, readout and range cannot take the trim bench's code, so the searched code reaches them only through a typed table, and the trim bench's error flag, lowest output and CG gate nothing.
     - hides a failure, and leaves unproven that the circuit does its job with its logic
     - Belongs to the trim bench: after converging it runs rows of 10 e-, 40 e- and a saturating charge at its code, with project rows on them. cg, readout and range stay at code 0, the locked rows without trim.
     - trim bench at the four corners, not built
     - open
   * - 38
     - A VDD step between windows reads as FD charge, and no bench moves the supply.
     - hides a failure
     - No VDD_PIX pin yet. The datasheet asks for a still VDD through both windows.
     - supply bench, not built
     - open
