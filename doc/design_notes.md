# Design notes

Each entry is a failure met while building the readout, with its cause and the fix.

## FD drifted by 20 mV over a row in the dark
The first transient showed the selected pixel's FD falling by about 0.5 mV/us after the reset opened, which moved the pixel current by more than the whole dark net current and gave a 50 mV CDS offset in a dark row. The cause was ngspice's default gmin of 1 pS, which it places across every pn junction: 1.5 V across the reset nMOS drain junction leaked 1.5 pA off FD, a dark current of about 10 e-/us. The configuration now sets `gmin=1e-15` for every simulation, and the dark CDS offset fell to -14 mV at tt.

## ngspice 45 has no DERIV measure in transient
`.meas tran ... deriv` fails with "function 'deriv' currently not supported". The dark bench takes the window slope from two FIND points 4 us apart instead.

## The simulated V_SG of M1 is far below the hand estimate
The plan took V_SG of the lvt M1 as 0.84 V at ss_cold, which put FD below the pMOS reset's reach. A DC sweep of a 0.8/0.35 um pfet_01v8_lvt at 150 nA gives 0.20 to 0.26 V at tt and 0.47 to 0.53 V at ss_cold (V_SD 0.5 to 1.5 V). With the lvt M1, FD therefore sat at about 1.49 V at tt and 1.1 V at ss_cold after auto-zero, where the pMOS reset conducts with more than 0.5 V of overdrive. The nMOS beside the pMOS reset was kept, and it carries the reset at ss_cold now that M1 is a standard-V_t device (see below).

## The long sink failed the model check when cold
A 0.42/20 um nfet_01v8 stops ngspice at ss and -40 C with "Fatal: Pclm is not positive" from the BSIM4 parameter check of its bin, and 0.42/19 um does the same. M4, its 35 copies in comp and the reference devices are 0.42/18 um, which passes the check at every corner.

## VBP left M1 in triode
The first VBP generator used a 0.42/8 um lvt pMOS in triode under an M2 copy. It dropped only 0.02 to 0.11 V, so M1 ran at a V_SD below its saturation voltage. That cut the FD-to-COL transconductance from 2.24 to 1.46 uS at tt, and let the VBP branch's noise reach COL through M2's gate, for a read noise of 1.81 e-. A standard-V_t 0.42/6 um pMOS tracks M2 across corners. The startup bench now measures M1's V_SD in the reset window at 0.12 V (ss_cold), 0.14 V (tt), 0.15 V (ff_hot) and 0.17 V (ss_hot), on the schematic pixel with the extracted core. The read noise at tt fell to 1.32 e- at the time.

## VB1 missed its second-row sample after power-up
At row 2, C_CS still held row 1's VB2, taken while VDD was ramping, and it kicked VB up by about 80 mV when PHI_CS closed. At one times IBIAS, VB recovered with a time constant of about 2.5 us and was still 2.4% off at the sample, so VB1 settled only at 90 us. Four copies of the bias branch left it 1.02% off. The VB1 driver is now eight copies of the VBP branch into eight sink-copy diodes, which leaves 0.24% at 46 us for 1.2 uA more supply current.

## VB2 settled slowly at ss_cold
The standard-V_t transmission gates in comp reach 0.6 Mohm near 0.85 V at ss_cold. lvt gates at 0.35 um leaked 17 nA at ff_hot and moved VB1 by 9 mV. lvt gates 1/0.5 um give 22 kohm at ss_cold and about 2 nA of leakage.

## VBP kicked at the start of the reset window
COLR swings by 0.8 V at each CB2 edge, and the replica selects' drain capacitance coupled that into VBP (-41 mV and +24 mV). The replicas now take their select bias from a branch of their own (VBPR), and VBP stays within 0.606 to 0.610 V at tt.

## The replica loop had 55 deg of margin at ss_cold
With little capacitance on COLR the replica auto-zero loop crossed unity near 37 MHz. A 1 pF MIM on COLR brings the margin to 79 to 91 deg over the corners, and improves the replica's tracking of the post-reset current.

## The C_CS sample switch was too slow at ss_cold
The minimum standard-V_t transmission gate is 4.5 Mohm near 0.83 V at ss_cold, so C_CS ended a 2 us sample 12 mV away from VB1 (10% in current). The gate is now a minimum lvt pair. While it holds, both gates sit 0.7 V or more beyond their sources, so the lvt devices do not leak.

## M4's thermal noise is twice the hand budget
The kit's nfet_01v8 uses the holistic thermal noise model, which gives a channel noise of 4kT·γ·gm with γ near 2.1 at M4's bias rather than 2/3. M4 thermal noise referred to FD was 0.51 e- in the first landing and is 0.63 e- now that the pixel runs at a lower post-reset current (noise bench at tt, extracted core), not the 0.3 e- of the hand budget. The read noise still meets 1.5 e- at tt.

## Chain switch sizes
A 3 um MODE switch, off with its gate at 0 V, leaked up to 70 pA from the floating bottom plate of C_B into OUT at ff_hot. The switch is now 1 um (760 ohm with C_B, about 1.4 ns) and the OUT reset 0.42 um (10 kohm at ss_cold).

## The letter's FIR+IIR gain overstates these clocks
The FIR+IIR transfer of the Han and Theuwissen letter (section II) weights the latest period fully, as if each share came at the start of its period. The row clocks end every period with a share while the integration runs on, so the model applies the factor alpha + (1 - alpha)·tail/T_IIR, with the tail taken from the clocks. Without it the iir error at tt was about 2.0%, and with it 0.93% in the first landing (schematic core). The extracted core reads 1.5% at tt.

## Deck details
A node named `temper` crashed ngspice with a malloc error, so the noise deck calls its temperature probe `tprobe`. Vectors do not carry across analysis plots in a `.control` block, so the noise deck passes values between analyses as control variables.

## An lvt transconductor failed at ff_hot
With M1 a pfet_01v8_lvt, ff_hot needed only 0.07 to 0.13 V of V_SG at 150 nA. FD sat near VDD during auto-zero, so M1 and M2 both ran in triode and the auto-zero loop had -7 dB of gain. The pMOS reset, off with its gate at VDD, leaked FD down by 0.17 V within 1 us, and the pixel then ran at 625 nA in the windows. CG fell to 110 uV/e-, the model missed the transistors by 33%, and one dark sample reached 1.53 V. A standard-V_t pfet_01v8 of the same size puts FD at 0.60 V (ss_cold) to 1.28 V (ff_hot) during auto-zero, where the nMOS of the reset conducts. Every row is met at every corner with it, and the read noise at tt fell from 1.32 to 1.17 e-, because gm rose to 3.1 uS.

## The nMOS reset helper leaked FD at 85 C
At ff_hot and ss_hot the selected pixel's FD fell by 0.055 to 0.057 mV/us between the windows, which gave a dark CDS offset of 19 to 21.5 mV (about 20 e-). With the FD-side junction of MRSTN set to zero the droop stopped, and about two thirds of it came from the junction's perimeter, so no layout of that n+ drain can remove it. The nMOS helper was dropped and the pMOS reset widened from 0.42 to 0.63 um. The auto-zero loop keeps 70 deg at ss_cold, where FD sits at 0.60 V and the pMOS is barely on, and the remaining p+ junction lifts FD by 0.014 mV/us at ff_hot, a dark CDS offset of -4.2 mV (droop bench at ff_hot, schematic). The pMOS alone also injects less charge, so the post-reset current is 0.91 to 0.95 of the auto-zero current at every corner instead of 1.19 to 1.60.

## Bright pixels folded back past saturation
With charges up to 4000 e-, the CDS output fell again past saturation at tt (1.02 V at 2000 e-, 0.89 V at 4000 e-) and at ff, 1.62 V, 85 C (0.72 V at 1000 e-, -0.07 V at 4000 e-). Once COL saturates within about 0.1 V of VDD, the selected pixel's reset pMOS, whose source is COL and whose gate is at VDD, leaks about 150 pA into FD. FD then climbs past its reset level, the pixel current drops below the sink current, and the output integrates back down. A 0.7 um long reset cut the leak but left 17 deg of auto-zero margin at ss_cold, and a standard-V_t reset does not conduct at ss_cold at all. The pixels' reset sources now sit on a column line of their own (AZL), which the azsw switch joins to COL only during auto-zero and parks at VREF otherwise.

## The held reset-chain output rose while COL was saturated
With AZL in place, ff at 1.62 V and 85 C still folded back: the held OUT_R rose from 0.59 to 1.35 V while the signal window drove COL to 1.55 V. The chain select's lvt pMOS, off with its gate at VDD, leaked from the saturated COL into the held output. A standard-V_t pMOS of the same size stops the leak (1000 e- 0.856 V, 3000 e- 1.001 V at that corner) but leaves a dead band at ss_cold, where neither half of the gate conducts near 0.9 V and COL sits 190 mV above OUT at 150 nA. Widening it to 6 um still left 174 mV. The select pMOS is now an lvt device 3/1.5 um, whose longer channel cuts the drain-induced leak: COL stays within 11 mV of OUT at ss_cold, and the output still rises by 8 mV from 1000 to 3000 e- at ff, 1.62 V, 85 C (schematic, range bench with the AZ line).

## The select level sat on a 150 nA diode
A 128-column row line (127 more M2 gates and wire, 0.83 pF as simulated) was pulled from VDD to VBP at each row start, and only the 150 nA of the VBP branch pulled it back. VBP was still at 1.30 V when PHI_CS sampled, and the VB1 driver, whose gates sat on VBP, gave 0.57 V instead of 0.78 V. The pixel auto-zeroed at 15 nA and the dark outputs fell to 0.04 to 0.07 V (rowsel bench, tt and ff_hot, schematic). The select level now comes from rowbias, a copy of the column's select-level branch at 32 times its current that serves the whole array, and VB1 comes from a private copy of that branch in comp on MREF's mirror. The row line settles to 1 mV within 0.46 to 0.52 us of the row start at every corner.

## The replica loop ran ten times faster than the pixel's
With 32 replicas on 1 pF of COLR and the nMOS reset helper, the two auto-zero loops kept different residues of the reset ramp: at ff_hot the pixel's current rose to 1.19 times its auto-zero value while the replicas' fell to 0.86 times. A slower reset ramp (2 and 4.5 us) barely changed that, because the residue comes from the end of the ramp. The nMOS helper has since gone, and with the pMOS reset alone the replicas track the pixel within 0.015 of ratio whatever COLR is (3.7 to 15 pF, dark bench). COLR is 9.2 pF so that the replica loop crosses over near the pixel loop's frequency: at 3 pF the replica loop crossed at 3.3 MHz and kept only 51 deg at ss_cold, against the weak reset's pole.

## The replica FD follows the capacitor corner
The replica FDs are 1 x 1 um MIMs, the smallest the rules allow, so at the cap-high corners they are 31% larger than the ideal 2.5 fF bench FD of the pixel. That leaves a ratio difference of about 0.1 at ss_cold with the nMOS helper in place; an ideal 2.5 fF replica FD, tried in a bench only, brought it to 0.0005. In silicon the replica FD should be the pixel's own FD device. The project row replica_tracking bounds the difference.

## The held operating point of the dark bench failed in one sample
The dark bench measures C_FIR,eff from COL at a held operating point. In one ss_cold mismatch sample that operating point did not converge, ngspice fell back to a state with the chain select off, and C_FIR,eff read 0.32 pF. The resets and CB2 now stay on in the held state, so every node has a DC path, and the bench fails when C_FIR,eff lies outside 0.5 to 5 pF.

## The AZ line switch put a pole near crossover at ss_hot
A minimum standard-V_t nMOS between AZL and COL had only about 0.05 V of overdrive at ss_hot, where AZL sits at 0.87 V and the gate at 1.62 V. Its resistance with the line's capacitance cut the auto-zero margin to 58.9 deg (azloop, ss_hot). An lvt nMOS 1 um wide gives 88 deg there, and its gate is 0.5 V below its source once the line is parked.

## Layout script details
Tcl divides integers as integers, so `$w / 2` was 0 for a 1 um device and rows of 1 and 2 um devices overlapped (licon.14, poly.5). Every halving divides by 2.0. The generator's lower gate contact is below the metal1 minimum area on its own (met1.6), so the script paints a 0.32 x 0.26 um metal1 patch on it. No via2 may sit under a MIM (capm.8) and unrelated metal3 must stay 1.34 um from one (capm.11), so top plates reach metal4 rails at the slice edges and come down through via stacks placed clear of every MIM.

## COL coupled into the held gate G4
The first floorplan ran G4's track beside COL with 7.8 fF of coupling, so the held gate followed the column ramp. The transistor CDS gain fell 6.6% below the model, and model_agreement failed on the extracted core. G4 now runs between VDD and VREF with trimmed tracks: COL to G4 is 0.27 fF and the model agrees within 2.1% at tt. The C_CS units beside the OUT_R rail also coupled 2 fF into G4 on one chain only, so the output via stacks now sit between C_CS and the chain units.

## The chains couple through the floating C_B plates
In FIR mode the bottom plates of C_B float and follow their own output, so any coupling between the two chains' C_B plates and tracks couples OUT_R to OUT_S. About 28 fF remains after the choice of C_A units was made to separate the two chains' C_B units everywhere but at the ends, which is about 2% of gain and a dark CDS offset of -1.1 mV at tt (dark bench, extracted core). Less would take more height, or a C_B bottom plate tied to a low-impedance node in FIR mode.

## Magic extracts metal4 over a MIM top plate to its bottom plate
Magic's sky130 rules order the MIM layers so that the metal4 over each top plate is extracted as 0.084 fF/um^2 to the bottom plate, about 11 fF per unit, which in silicon the top plate shields. It accounts for about 82 fF each of OUT to VSS and OUT to CBOT in the extracted core. The conversion gain is judged with it in, so the extracted figures are somewhat low.

## The auto-zero loops lost their margin at sf and -40 C
At the kit's sf corner (pMOS slow, nMOS fast) with 1.62 V and -40 C, FD auto-zeroes at 0.555 V. The lvt reset pMOS then conducts only 6.6 nS (150 Mohm), against 173 nS at ss_cold, and with FD it makes a pole near 0.25 MHz, below both loops' crossovers (0.49 and 0.58 MHz). The margins were 25.7 deg for the pixel loop and 19.4 deg for the replica loop (azloop, sf_cold). A wider reset costs conversion gain at ss_hot and the nMOS helper leaked FD at 85 C, so every attempt below works on the column lines and leaves the reset and C_FD alone. Figures are from azloop at sf_cold unless stated.

- Plain capacitance, as ideal capacitors. 1, 2 and 3 pF on AZL gave 45.7, 56.5 and 63.4 deg; 27, 54 and 81 pF more on COLR gave 40.1, 51.3 and 58.6 deg. About 2.6 pF on AZL and 90 pF on COLR would be needed, and the pixel loop would settle with a time constant near 1 us.
- A resistor R_Z in series with a capacitor C_Z from AZL to VSS. With 0.9 pF, 400, 500, 600 and 700 kohm gave 61.8, 64.5, 66.3 and 67.1 deg, and 1.2 pF gave up to 73.9 deg; 0.6 pF never reached 60. The cost is settling. AZL parks at VREF, so in every reset the loop must carry the capacitor from VREF to the auto-zero level (up to 0.78 V away at ff_hot), and the slow part decays with C_Z(R_Z + 1/gm), about 0.8 us. With 600 kohm the pixel current at the end of the reset (7.4 us) was 3.5% above its settled value at tt and 6.3% at ss_hot (dark bench), against none before. 300 kohm settled better but kept 58.2 deg.
- R_Z made of 200 lvt copies of the reset pMOS, gate on AZSW_N, so that the zero follows the reset's pole. It gave 67.1 deg, but where the reset is strong the capacitor then loads the loop as plain capacitance, and the pixel current was still 1.5% high at 7.4 us at tt, for a device 126 um wide.
- Charging C_Z from COLR, which sits at the replicas' auto-zero level, during the first 2.6 us of the reset, with ideal switches and a new clock. The error at 7.4 us fell to 0.2 to 0.8%, but 20 mV between the pixel's and the replicas' auto-zero levels moved the pixel current by 1.1 to 1.8%, so the threshold spread that the auto-zero removes would partly come back as dark nonuniformity. Not built.
- For the replica loop, resistance in series with the existing 9.2 pF MIM. 20, 30, 40 and 55 kohm gave 53.3, 65.5, 73.7 and 79.9 deg. Above the zero the loop sees only COLR's wiring and crosses at 10 to 47 MHz where the reset is strong, so too much resistance loses margin there: 59.1 deg at tt with 55 kohm and 62.6 deg at ss, 1.98 V, -40 C with 35 kohm. Keeping one of the five MIM units plain capped sf_cold at 52 deg, and 0.6 pF of plain MIM on COLR dropped ss_cold to 50 to 58 deg.

The fix is 0.9 pF (three chain units, 436 um2 of MIM) in series with 500 kohm of high-resistance poly (0.35 x 500 um) from AZL to VSS in azsw, and 31 kohm (0.35 x 30 um) in series with COLR's MIM in comp, which adds no MIM. C_FD, the reset pMOS and C_FIR are unchanged. The runs below are `signoff sim` at the locked corners (signoff/readout.toml) and at sf_cold (benches/crossed.toml), with no mismatch samples unless stated.

| Figure | Bench | Before | After |
|---|---|---|---|
| Pixel loop margin, sf_cold | azloop | 25.7 deg | 64.5 deg |
| Replica loop margin, sf_cold | azloop | 19.4 deg | 65.5 deg |
| Pixel loop margin, locked corners | azloop | 78.8 to 88.7 deg | 111.3 to 119.4 deg |
| Replica loop margin, locked corners | azloop | 71.7 to 87.2 deg | 77.7 to 90.3 deg |
| Lowest margins over the ten crossings | azloop | 19.4 deg | 64.5 deg (pixel, sf_cold), 65.5 deg (replica, sf_cold) |
| Conversion gain, locked corners | cg | 543 to 729 uV/e- | 562 to 735 uV/e- |
| Conversion gain, sf_cold | cg | 796 uV/e- | 796 uV/e- |
| Pixel current at 7.4 us (tt, ss_cold, ss_hot, ff_hot) | dark | 149.3, 147.8, 148.9, 150.3 nA | 153.0, 149.5, 156.1, 154.4 nA |
| Dark output, 16 samples at each locked corner | dark | 0.567 to 0.625 V | 0.597 to 0.618 V |
| Replica tracking, 16 samples at each locked corner | dark | -0.016 to 0.004 | -0.029 to -0.016 |
| Row select dark output, CG, settling | rowsel | 0.574 to 0.619 V, 543 uV/e-, 0.52 us | 0.602 to 0.614 V, 562 uV/e-, 0.52 us |
| Smallest rise of the CDS step | range | 49.5 mV | 51.1 mV |
| comp_settling | startup | 55 us | 55 us |
| Column power, tt | power | 11.66 uW | 11.79 uW |

The pixel loop no longer settles fully within the reset. Its current at 7.4 us is 1.2% (ss_cold) to 4.8% (ss_hot) above the sampled current at the locked corners, and 11% at ff, 1.98 V, 85 C with high capacitors (167 nA, dark bench), where the auto-zero level sits furthest from VREF. The error grows with the distance of the auto-zero level from VREF, about 8 nA per volt at tt, so it is set by the corner rather than by each pixel's threshold. It raises the post-reset current, so the conversion gain rises by up to 3.5% at the locked corners and 7.4% at that crossing, and the pixel's post-reset ratio falls against the replicas', whose loop still settles by 5 us. A smaller R_Z settles better and a larger one gives more margin at sf_cold; 500 kohm keeps 4.5 deg above the limit there.

## The dark bench counted the auto-zero line as C_FIR
The dark bench measures C_FIR,eff from COL with the clocks held in the reset window, and it held the AZ switch closed. AZL's wire and junctions were therefore counted as chain capacitance, 1.84 pF at tt where the chain with COL alone is 1.68 pF, and with the lead network on AZL the figure became 2.74 pF, which scaled I_net 60% high. The held state now parks AZL as the windows do, and the dark measure test holds a line capacitor on a switch that must stay out of C_FIR,eff.

## The model's linear range followed its FD sweep step
The model takes the linear range from the COL current against a DC sweep of FD. With 1 mV between sweep points it read 97 e- at tt, and with 0.1 mV 82 e-. A 10 e- charge moves FD by only 0.38 mV, so the reference step per electron was a chord across the point spacing. A 0.25 mV step everywhere cost 3 minutes a run on the whole column, so the sweep is now 0.1 mV over the 12 mV below the bias and 2 mV beyond, and only the FIR block bench of the model runs it.

## The first mismatch model found a third of the dark spread
With the pixel's ratio against its replicas, M4 against its copies and C_FIR alone, the model gave about a third of the dark bench's spread at every corner. M4 carries I_CS1 at VB1 and I_CS2 at VB2 with offsets that correlate at 0.99998, so its offset nearly cancels in the window current. The missing term was the level of comp's VB1 driver, which differs by 3.6 to 3.8 mV from one comp to the next and moves every sink current by 2.4 to 3.1%. The CDS spread missed the chains' coupling in the drawn core, where OUT_R picks up 1.7 to 2.1% of OUT_S's swing. Block benches of 32 VB1 drivers and of the coupling now supply both terms, and the model's dark spread sat 10 to 16% under the 16 samples of the dark bench, with its CDS spread within 8%.

The lead network on AZL then left each pixel's current a few percent above I_CS1 at the end of the reset. The block bench's pixels auto-zeroed straight onto their columns, so the model's dark level fell 7 to 40 mV below the samples. Each block-bench pixel now auto-zeroes through its own azsw and AZL wire, and the window current starts from the pixel's own current at the end of the reset. The residue also makes the window current follow the current level much less than in proportion, so the level term now comes from a second run of the same columns with both sink gates 4 mV higher. The model's dark level then sits 8 to 13 mV above the samples and its spread at 0.55 to 0.85 of theirs (model bench and dark bench at the four corners), so part of the spread is still not accounted for.

## A planted IIR share fault stopped the block bench
Faults planted in the IIR share gate (its pMOS on IIR_RST, its nMOS on IIR_RST, or the share and C_IIR reset gates swapped) all left the share unable to join C_IIR at the block bench's held bias, so the bench refused C_IIR as a share that reaches no capacitor and iir_gain was not measured rather than missed. The model's planted fault is therefore the signal chain's MODE pin wired to PARK. The block bench holds PARK off and keeps the model's gain, while the transistors lose more than half of the CDS step once PARK joins C_B to the held output.

## G4 ended the second slot up to 5 mV from its final value
Once comp served the array through the line buffer, the buffer had to follow VB2 as the replica diode formed it. At CB2's rising edge COLR still sits at the replicas' auto-zero level (0.6 to 1.28 V), and the diode must take it down to VB2 (0.72 to 0.80 V). COLR's lead network (9.2 pF behind 31 kohm) made that descent decay with about 0.5 us, so VB2 was still moving when the slot closed, and G4 ended the slot 2.3 to 5.0 mV from its final value (vbline at the four locked corners, schematic pixel with the extracted core). Halving the MIM and doubling the resistor brought that to 0.4 to 1.5 mV but cut the replica loop's margin to 57.3 deg at tt and 52.6 deg at fs, 1.62 V, -40 C. The lead network is needed only while the replicas auto-zero, so an lvt transmission gate (4 and 8 um) now lets it go while CB2 is high. G4 then ends each slot within 0.4 mV of its final value, and the replica loop keeps 80 to 91 deg at the locked corners and 65.6 deg at sf_cold.

## The kit's lvt devices ignore an instance's m
The other 127 columns' csrc are one instance with m=127. Its sink, its C_CS and its inverter scaled, but its lvt PHI_CS switch pair did not, because the kit's lvt MOSFET subcircuits do not hand the instance's m to their device. The line therefore carried 115 pF behind one 5 kohm switch, which slowed its recovery to about 0.85 us and put the crossover at the greatest load near 12 MHz instead of 0.8 MHz. The array bench now adds the other 126 switch pairs as one pair 126 times as wide. The same held for the 127 deselected pixels' lvt reset pMOS on AZL, which the bench had modelled as one device since the first landing. The other 126 now stand beside the m instance as one device 126 times as wide.

## The deselected FDs leaked through their resets
With all 127 reset pMOS in the bench, the deselected FDs, held at 1.4 V, leaked about 20 nA into AZL during each auto-zero at fs, 1.62 V, 85 C. The pixel then auto-zeroed at 130 instead of 150 nA, and CG fell to 524 uV/e- with a dark level of 0.387 V (rowsel, `make crossed`). A deselected FD never sits above its own auto-zero level, because its charge only lowers it, so 1.4 V was above anything the array can hold at that corner (the auto-zero level there is 0.97 V). The bench now holds the deselected FDs 40 mV above the selected FD, four sigma of M1's threshold spread, and that crossing reads 630 uV/e- and 0.60 V.

## The line buffer's standard-V_t mirror starved its input pair
With a pfet_01v8 mirror (24/1 um) the diode took 1.25 V of V_SG at ss_cold, which left the input pair 0.14 V of V_DS. The buffer's gain fell and the line sat 7.7 to 9.7 mV below VBS at ss_cold and 4.0 to 5.6 mV below it at ss_hot. I_CS1 fell with it, and CG at ss_hot dropped from 562 to 546 uV/e- (cg, schematic pixel with the extracted core). An lvt mirror (24/2 um) puts the diode within 0.1 V of VB at the slow corners, and the offset there is -1.0 mV (ss_cold) and +1.1 mV (ss_hot).

## The first VB2 after power-up pulled the line down
After power-up the first row's VB2 is taken while the replicas have not yet auto-zeroed on a full supply, so the next row's first slot shares 128 C_CS at about 0.46 V with a line at VB1. With a tail of 16 times the bias chain, VB1 was 1.7% off at the end of that slot at ff, 1.98 V, 85 C with high capacitors, and comp_settling read 90 us there (startup, `make crossed`). A tail of 24 times brings it within 0.03% and 55 us.

## Hand runs of a deck differ from signoff's
ngspice run by hand reads only your own start-up file, while signoff's sets HSPICE compatibility (`ngbehavior=hsa`) and more. Without it, the m=127 instance's C_CS came out at 36 pF and the line settled three times faster than in signoff's runs. To repeat a bench by hand, point ngspice at signoff's start-up folder with `SPICE_USERINIT_DIR=<run folder>/spice`.

## Stretch read noise: three attempts

The stretch row asks for 0.6 e- rms at tt. With the shared compensation block the noise bench reads 1.229 e- at tt, made of M1 flicker 0.890 e-, M4 thermal 0.608 e-, M1 thermal 0.468 e-, M4 flicker 0.342 e-, the chains' kT/C 0.099 e-, the bias blocks 0.050 e- and M2 0.028 e-. Each attempt below was first worked out on lone devices and then, where the lone devices promised a gain, run on the whole column.

### How the attempts were run

`make attempts` runs benches/attempts.py, outside CI. It runs benches/lone_device.sp once for each transistor, or series stack of equal transistors, at the pixel's bias. The deck finds the gate level that carries the target current with the drain held, measures gm and the gate capacitance in an AC run, and writes the drain current noise from .noise. The script refers that noise to FD through the pixel's gm, weights it by the CDS sinc of two 14 us windows 16 us apart (model/noise.py), and converts it to electrons on C_FD,eff, taken as 2.90 fF for the rest of FD plus the device's own gate. The bias is the noise bench's held operating point at tt: M1 carries 144.4 nA at a V_SD of 0.138 V, and M4 carries 131 nA at a V_DS of 0.554 V, for which the deck finds M4's gate at 0.764 V, the noise bench's held G4. The sink, the chains' kT/C and the bias blocks see the column's transconductance, which is 0.964 of M1's own gm because M2 and M1's output conductance take a share. For today's pixel the lone devices add up to 1.229 e-, and each term lies within 0.001 e- of the noise bench.

A full run is `signoff sim signoff/readout.toml noise cg dark range azloop power --corner tt,ss_cold,ss_hot,ff_hot --samples 0`, on a copy of the tree with the change and after `make layout`. The pixel, comp, vbbuf, azsw and rowbias are schematics and the column core is extracted from its layout, with M4 redrawn where an attempt changes it. The margins at slow pMOS, fast nMOS, 1.62 V and -40 C come from `signoff sim benches/crossed.toml azloop --corner sf_cold --samples 0`. The same commands on the unchanged tree give the reference.

| Reference (today) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CG (uV/e-) | 702 | 729 | 565 | 706 |
| Dark output, no mismatch (V) | 0.609 to 0.610 | 0.582 to 0.583 | 0.609 to 0.614 | 0.619 to 0.624 |
| Linear range, 2% of the 10 e- step (e-) | 113 | 102 | 159 | 188 |
| Auto-zero margin (deg) | 116.9 | 116.1 | 117.8 | 110.9 |
| Replica margin (deg) | 80.1 | 88.2 | 81.1 | 91.5 |
| Column power with its share of the shared blocks (uW) | 1.20 | 1.13 | 1.18 | 1.31 |

At sf_cold the margins are 64.5 deg (pixel loop) and 65.6 deg (replica loop), with FD at 0.555 V during auto-zero.

### Attempt 1: M1's device and area

The lone runs cover pfet_01v8, pfet_01v8_lvt and pfet_01v8_hvt, W from 0.42 to 2.8 um and L from 0.35 to 1.0 um, at the pixel's bias with today's M4. The best total of each device is given below, with V_SG at 150 nA and a V_SD of 0.12 V at sf_cold and ff_hot, which sets FD during auto-zero.

| M1 | M1 flicker (e-) | M1 thermal (e-) | Total (e-) | V_SG, sf_cold (V) | FD in auto-zero, sf_cold (V) | V_SG, ff_hot (V) |
|---|---|---|---|---|---|---|
| pfet_01v8 0.8/0.35 (today) | 0.890 | 0.468 | 1.229 | 1.065 | 0.555 | 0.703 |
| pfet_01v8 1.0/0.35 | 0.859 | 0.478 | 1.226 | 1.053 | 0.567 | 0.700 |
| pfet_01v8_lvt 1.4/0.35 | 0.776 | 0.439 | 1.125 | 0.564 | 1.056 | 0.031 |
| pfet_01v8_hvt 0.8/0.35 | 0.742 | 0.351 | 1.070 | 1.141 | 0.479 | 0.782 |

The standard device's flicker term stays between 0.86 and 0.89 e- from 0.8/0.35 to 2.0/0.35 um, because its input-referred density falls more slowly than the gate grows. Where the gate equals the rest of FD (2.0/0.35 um) it is 0.892 e-, and the lower gm over C_FD,eff raises the total to 1.42 e-. The lowest flicker term of each device on the grid is 0.859 e- (standard), 0.649 e- (lvt, 1.0/1.0 um) and 0.693 e- (hvt, 2.0/0.35 um).

The hvt card has a twelfth of the standard device's noia. The lone runs take the rest of its card back towards the standard one, one parameter at a time, at 0.8/0.35 um:

| hvt card | Flicker density at 25 kHz, against pfet_01v8 | M1 flicker (e-) |
|---|---|---|
| as in the kit (noib 2e25, ef 0.88, lintnoi -0.06 um) | 0.760 | 0.742 |
| noib 0 | 0.615 | 0.667 |
| ef 1.0 | 0.225 | 0.411 |
| lintnoi -0.2 um | 0.374 | 0.521 |
| all three | 0.086 | 0.254 |

At 25 kHz, where the CDS weight on flicker noise peaks, ef gives back a factor of 3.4, lintnoi 2.0 and noib 1.2, so the hvt keeps 0.76 of the standard device's density and 0.742 e- of flicker.

The hvt at today's size promised 1.070 e-, so it was run on the whole column, in the pixel and its 32 replicas. The lvt promised 1.125 e- at tt, but it needs only 0.031 V of V_SG at ff_hot, so it was run to record where it fails. The standard device's best size gains 0.003 e- and was not run.

| pfet_01v8_hvt 0.8/0.35 | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CG (uV/e-) | 715 | 715 | 600 | 753 |
| Dark output, no mismatch (V) | 0.604 to 0.605 | 0.572 to 0.573 | 0.593 to 0.598 | 0.611 to 0.617 |
| Linear range (e-) | 110 | 83 | 136 | 125 |
| Auto-zero margin (deg) | 117.5 | 71.5 | 119.8 | 112.6 |
| Replica margin (deg) | 77.5 | 69.1 | 74.9 | 84.7 |
| Column power (uW) | 1.19 | 1.13 | 1.17 | 1.30 |

The read noise at tt is 1.076 e-: M1 flicker 0.745 e-, M4 thermal 0.596 e-, M1 thermal 0.354 e-, M4 flicker 0.334 e-, kT/C 0.097 e-. Every other locked row holds at the four locked corners too: startup, iir, model, readout, rowsel and vbline with no mismatch, and the dark row with 16 samples at each corner (0.537 to 0.938 V). The samples at ss_cold spread much more than the others, though, with the dark output at a sigma of 109 mV and the pixel's post-reset current from 123 to 188 nA, where FD auto-zeroes at 0.50 V. The same samples on today's pixel give a sigma of 2.4 mV at ss_cold and 0.576 to 0.627 V over every corner. At sf_cold FD auto-zeroes at 0.479 V, as the lone runs predicted, and the margins fall to 16.5 deg (pixel loop) and 16.3 deg (replica loop), against the 60 deg of the locked rows. The lead networks on AZL and COLR were sized for FD at 0.555 V there, and at 0.479 V the reset pMOS is weaker still.

The lvt 1.4/0.35 um fails at every corner. It auto-zeroes FD at 1.54 V at tt, so M1 runs in triode, the dark output sits at 1.78 V and the CG is negative (-88 uV/e- at tt). The azloop bench finds no unity crossing at ff_hot.

The hvt is the only device of the kit that lowers M1's flicker noise and still biases the pixel, and it gains 0.15 e- at tt. It is not adopted, because the auto-zero loops lose their margin at the sf crossing, and a wider or faster reset would cost conversion gain at ss_hot.

### Attempt 2: pixel current

IBIAS sets the pixel current, the replicas and the select level. The lone runs scale M1's current with M4's width in proportion, so that M4 keeps today's gm/I and V_DS,sat.

| Pixel current | W4 (um) | M1 flicker | M1 thermal | M4 thermal | M4 flicker | kT/C | Total (e-) | M4 current at V_DS 0.3 V |
|---|---|---|---|---|---|---|---|---|
| 1.00 x | 0.42 | 0.890 | 0.468 | 0.608 | 0.342 | 0.099 | 1.229 | 0.991 |
| 1.25 x | 0.525 | 0.860 | 0.435 | 0.551 | 0.316 | 0.081 | 1.158 | 0.990 |
| 1.50 x | 0.63 | 0.836 | 0.410 | 0.516 | 0.295 | 0.069 | 1.107 | 0.989 |
| 1.75 x | 0.735 | 0.817 | 0.390 | 0.490 | 0.278 | 0.060 | 1.069 | 0.989 |
| 2.00 x | 0.84 | 0.801 | 0.375 | 0.469 | 0.265 | 0.053 | 1.038 | 0.988 |

The last column is M4's current at 0.3 V of V_DS against its current at the mid-window COL level. M1's flicker term falls with current as well in the kit's model, from 0.890 to 0.801 e-.

The full run is at 2x: ibias_a of 300 nA for comp and rowbias, every sink copy 0.84/18 um (M4 redrawn 0.84 um wide, the 32 replica sinks, the three extra fingers, MREF, the VB1 driver's eight diodes and two reference copies in comp, and rowbias's two), and the line buffer on its own 150 nA bias. The pMOS branches carry the doubled current at their own sizes, as M1 and M2 do.

| 2x current, W4 0.84 um | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CG (uV/e-) | 1287 | 1303 | 1011 | 1302 |
| Dark output, no mismatch (V) | 0.690 | 0.653 | 0.653 to 0.660 | 0.706 to 0.714 |
| Linear range (e-) | 108 | 102 | 130 | 111 |
| Auto-zero margin (deg) | 113.0 | 84.3 | 113.8 | 115.5 |
| Replica margin (deg) | 55.0 | 81.0 | 57.6 | 60.7 |
| Column power (uW) | 1.60 | 1.46 | 1.52 | 1.76 |

The read noise at tt is 1.052 e-: M1 flicker 0.824 e-, M4 thermal 0.463 e-, M1 thermal 0.373 e-, M4 flicker 0.262 e-, kT/C 0.053 e-. The column power at tt is 1.60 uW, of which 1.07 uW is its share of comp, the line buffer and rowbias, against 0.92 uW of 1.20 uW today. The CG nearly doubles with the current, so the full well in FIR mode halves. The replica loop, whose lead network (31 kohm in series with 9.2 pF on COLR) was set for today's current, falls to 55.0 deg at tt and 57.6 deg at ss_hot, and at sf_cold both loops fall to 37.4 deg (pixel) and 46.2 deg (replica), with FD at 0.524 V. The attempt gains 0.18 e- but breaks replica_stability at two locked corners, so it is not adopted. A replica network retuned for the higher current would be a new design, and M1's flicker term would still be 0.82 e-.

### Attempt 3: the sink

M4 is already at the longest nfet_01v8 that passes the model's check at ss and -40 C (18 um), so a larger area with a lower gm4/I is a series stack of 18 um devices. The lone runs give M4's terms at today's pixel, gm4/I, and M4's current at 0.3 V of V_DS against its current at the mid-window COL level, at tt and ss_hot (today 0.991 and 0.984).

| M4 | M4 thermal (e-) | M4 flicker (e-) | Total (e-) | gm4/I (1/V) | At 0.3 V, tt | At 0.3 V, ss_hot | Gate (fF) |
|---|---|---|---|---|---|---|---|
| 0.42/18 (today) | 0.608 | 0.342 | 1.229 | 8.09 | 0.991 | 0.984 | 42 |
| 0.84/18 | 0.726 | 0.315 | 1.285 | 11.44 | 0.990 | 0.990 | 80 |
| 0.63/18, two in series | 0.454 | 0.172 | 1.122 | 7.05 | 0.991 | 0.980 | 121 |
| 0.84/18, two in series | 0.490 | 0.166 | 1.136 | 8.22 | 0.992 | 0.989 | 159 |
| 0.42/18, two in series | 0.407 | 0.177 | 1.105 | 5.68 | 0.978 | 0.942 | 83 |
| 0.84/18, three in series | 0.406 | 0.114 | 1.096 | 6.72 | 0.991 | 0.979 | 240 |
| 1.26/18, four in series | 0.401 | 0.084 | 1.092 | 7.24 | 0.994 | 0.988 | 479 |
| 0.42/18, four in series | 0.298 | 0.091 | 1.059 | 3.96 | 0.900 | 0.823 | 167 |

A wider single device raises gm4/I and the thermal term. Stacks with a lower gm4/I lose current at 0.3 V, which COL reaches when the dark level sits low in its window, so only stacks that keep at least 0.98 of their current there at ss_hot were taken further. Note that part of the stacks' thermal gain belongs to the kit's thermal noise model rather than to gm4/I. Two 0.42/9 um devices in series, with the same W/L and area as one 0.42/18 um device and gm4/I of 7.98 against 8.09, give 0.483 e- of M4 thermal noise against 0.608 e-, because each device takes its noise from its own V_DS. That part should not be counted on in silicon, where a long channel split in two is the same channel.

The full run puts four 1.26/18 um devices in series for M4, drawn upright one above the other with a substrate tie beside each, and the same stack for all 46 sink copies in comp. Magic's DRC finds no error in the redrawn core and netgen matches it to the schematic, and KLayout's DRC was not run on it. The line buffer and rowbias mirror their own bias inputs and are left alone.

| M4 four 1.26/18 in series | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CG (uV/e-) | 595 | 609 | 463 | 593 |
| Dark output, no mismatch (V) | 0.450 to 0.460 | 0.395 to 0.405 | 0.411 to 0.416 | 0.462 to 0.471 |
| Linear range (e-) | 11 | 11 | 10 | 11 |
| Auto-zero margin (deg) | 116.2 | 115.9 | 117.1 | 110.1 |
| Replica margin (deg) | 82.0 | 85.5 | 83.1 | 93.1 |
| Column power (uW) | 1.20 | 1.14 | 1.18 | 1.31 |

The read noise at tt is 1.099 e-: M1 flicker 0.890 e-, M1 thermal 0.469 e-, M4 thermal 0.416 e-, M4 flicker 0.090 e-, kT/C 0.100 e-. The sink noise falls as the lone runs predicted, but the window current does not hold. The stack's gate is 0.48 pF, half of C_CS, and comp hangs 46 such gates on VB. The dark bench finds G4 held at 0.831 V at tt, 18 mV above the 0.813 V at which the lone stack carries the window current, so the net current turns negative (-3 to -13 nA) and the dark output falls below VREF to 0.39 to 0.47 V. The CG falls to 463 uV/e- at ss_hot, and the range bench's linear range to 10 or 11 e- at every corner. The vbline bench finds G4 at the second slot differing by 1.5 to 4.6 mV from one row to the next at every corner, so neither VB line row can be measured.

A smaller stack, two 0.84/18 um devices in series with 0.16 pF of gate, was run the same way.

| M4 two 0.84/18 in series | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| CG (uV/e-) | 690 | 712 | 554 | 694 |
| Dark output, no mismatch (V) | 0.604 | 0.575 | 0.600 to 0.603 | 0.615 to 0.618 |
| Linear range (e-) | 168 | 70 | 78 | 179 |
| Auto-zero margin (deg) | 116.7 | 116.1 | 117.6 | 110.7 |
| Replica margin (deg) | 80.9 | 87.0 | 82.0 | 92.0 |
| Column power (uW) | 1.20 | 1.13 | 1.18 | 1.31 |

Its read noise at tt is 1.137 e-: M1 flicker 0.890 e-, M4 thermal 0.490 e-, M1 thermal 0.468 e-, M4 flicker 0.166 e-, kT/C 0.099 e-. The rows of these benches hold, but the vbline bench finds the second slot's G4 differing by 0.37 mV (ss_hot) and 0.14 mV (ff_hot) from one row to the next, above its 0.1 mV check, so the vbline bench gives neither of its rows at those corners. The linear range moves both ways because the range bench interpolates between its 100 e- and 300 e- rows, and the 100 e- step sits near 2% at every corner.

The sink gains at most 0.13 e- (1.099 e-), and only with a gate so large that the sampled sink no longer settles. Its area is bounded by its gate against C_CS and the VB line's slot, and the smaller stack gains 0.09 e- at the cost of the line's settling at the hot corners. Neither is adopted.

### What remains

Every attempt leaves M1's flicker noise as the largest term. On the lone runs' grid the lowest M1 flicker term of any kit pMOS that biases the pixel is 0.693 e- (pfet_01v8_hvt 2.0/0.35 um), and the hvt already breaks the auto-zero at the sf crossing at today's size. The lowest full-run figure is 1.052 e- (attempt 2), and the lowest that holds its locked rows at the four locked corners is 1.076 e- (attempt 1, hvt). Taken together, the best term of each attempt (hvt M1 flicker 0.745 e- and thermal 0.354 e-, the four-device stack's M4 terms of 0.416 and 0.090 e-, kT/C 0.10 e- and the rest 0.06 e-) add in root sum square to about 0.93 e-, though no design holds all of them at once. 0.6 e- needs M1's flicker term below 0.6 e- before any other term is added, so with the kit's flicker cards, a 2.5 fF FD and 14 us windows the stretch rows are out of reach. The figures in this section come from the lone-device runs of `make attempts` and from the full runs named above, schematic pixel and comp with the extracted column core, no mismatch unless stated.

## The search logic's testbench and flow

The testbench's clock first started low, so its rising edges fell 50 ns off the 100 ns grid on which the strobe generator places 43.6 us. No strobe reached the logic, the settle count never ended and no search started. The clock now starts high, so its rising edges lie on the grid.

Icarus 13's `$isunknown` on the concatenated outputs reported unknown bits from the first search row on, while every bit printed as 0 or 1. The reset test instead compares the XOR reduction of the outputs with x, which an x or z on any one bit still makes x.

The OpenROAD on this machine has no `sta::worst_slack_corner`, so the flow's timing script asks `sta::worst_slack` for each corner with `-corner`. `SYNTH_ARGS = -noabc` removes only the generic ABC pass of Yosys's synth; the flow's own ABC script still maps the logic to cells.

Bash reads a script while it runs it. Editing flow/run.sh during a flow made bash take the second half of a continued line as a command of its own (`finish: command not found`), and the flow bench failed. Leave the script alone while a flow runs.

## The model's linear range and dark spread against the transistors
The model took its linear range from a DC sweep of FD with COL held at its mid-window level, while in a window COL rides on the integrating output together with the sink, the chain's select and C_FIR. The bias bench now sweeps FD at seven COL levels from 0.4 to 1.6 V, measures COL's capacitance at each, and the model integrates the window from VREF with COL following the output. This moved the model's range by only -1 to +3 e- (model bench at the four corners), far less than the gap to the range bench.

The gap came from the range bench's rows. Its dark row is the first row after start-up, and the second row's dark CDS sits 0.036 mV (tt), 0.044 mV (ss_cold), 0.076 mV (ss_hot) and 0.131 mV (ff_hot) above the first one's, while every later row repeats the second within 1 uV (a hand run of the range deck at tt with four dark rows). That shift is 0.5 to 1.9% of the 10 e- step, which the range bench takes as its reference, so its 2% crossing moved out to 102 to 188 e-. The model bench now runs rows of 10, 100, 300 and 1000 e- after a start-up row and a dark row, and takes each step against the dark row. The table gives the model bench's figures, schematic pixel with the extracted core.

| Linear range (e-) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| model, COL held | 83 | 73 | 93 | 93 |
| model, COL following | 86 | 72 | 92 | 96 |
| transistors, settled dark row | 89.3 | 78.7 | 96.8 | 101.4 |
| range bench | 113 | 102 | 159 | 188 |

With COL following, the model's full well at 14 us is 1000, 1048, 1326 and 1002 e- (COL held: 976, 957, 1184 and 978 e-).

The sweep at seven COL levels first took 200 s at ss_cold, because under the kit's HSPICE compatibility mode nearly every DC point needed gmin stepping. Holding CB2 high through the sweep fixed ss_cold but slowed tt to 95 s. A 1 Tohm shunt from every node (`option rshunt`) gives the held nodes a DC path and brings the sweep to 15 to 115 s a corner. It moves COL's current by 17 to 25 pA, so the sweep runs last, after the small-signal figures.

The model's dark spread of OUT_R was 0.50 to 0.62 of the dark bench's 16 samples. Across the samples the window current follows the replicas' auto-zero current, the current level that comp's VB1 driver sets, at 10.4 nA for each unit of relative level at tt (9.4, 7.5 and 11.5 nA at ss_cold, ss_hot and ff_hot), while the model's level run gave -0.05 nA. The level run raised VB1 and VB2 of the block bench's columns by the same 4 mV, but comp's replica loop sets VB2 for the same relative current as at VB1, and the same voltage step raises the smaller window current by more (3.26 against 3.02% at tt). Scaling each column's window sink current by its own auto-zero rise gives 10.6, 11.2, 6.1 and 11.8 nA for each unit of level. The equal voltage step remains right for the VB line buffer's offset, which moves both gates of every column alike. Its spread over 32 buffers is 1.06 to 1.08 mV, and it moves the window current by -3.8 to 1.1 nA for each unit of level, 0.003 to 0.23 mV of output spread (the most at ss_hot), which the model adds. The chain switches' charge injection spreads OUT by 8 uV with no window current and by 35 to 39 uV at 13 nA (a hand-run deck of 32 chains with mismatch at tt), so the model leaves it out.

| Dark spread of OUT_R (mV) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| model before | 1.28 | 1.27 | 1.26 | 1.73 |
| model | 2.79 | 2.97 | 1.55 | 3.29 |
| 16 samples | 2.56 | 2.42 | 2.02 | 2.93 |

The model figures come from the model bench and the samples from the dark bench, both in `signoff sim` at each corner. A spread of 16 samples is itself uncertain by about 18%. At ss_hot the part of the samples' window current that does not follow the level is 0.23 nA against the model's 0.17 nA, so some of the spread at 85 C is still not accounted for.

## The search's parts

The trim DAC, the window comparator and the flag lines met the failures below. Figures come from `signoff sim` on signoff/readout.toml at the locked corners, schematic cells with the extracted column core.

### The array's operating point failed at ss_cold
With the column's comparator and the other 127 as one m instance in the array, the operating point failed at ss_cold in the cg, readout, rowsel, vbline, power, azloop and trimdac benches, and ngspice fell back to a transient start. The idle comparator's tail and mirror nodes rest on leakage alone, which leaves them nearly undefined at -40 C, and a 1 Gohm test resistor on any one of them removed the failure. Clamping both mirror gates to their rails while WCLK is low cleared most benches but left power and flags failing, and a clamp on the LO output cleared those but pulled the flag lines at every WCLK fall. The configuration now adds 1e16 ohm from every node to ground (ngspice's rshunt), far below any junction's leakage, and the operating point converges in every bench at every locked corner. The trimdac figures moved by at most 4 pA of I_net with it. The trimdac bench showed the failure first, because the DAC's unit gate node (146 units of 8 um^2 fed by IBIAS/4) is pulled down from the rail by IBIAS/4 alone, more than 100 us at ss_cold, so after the fallback the full-scale row moved VB2 by 0.1 uV. Once the operating point converges the node starts at its bias. After power-up it rises from VSS through its own diode, and its time constant at the bias is about 8 us at ss_cold by hand, inside comp's own settling.

### A resting BH drew 131 nA at ff_hot
The HI pair's output rests between the rails while WCLK is low, and it drove an inverter, which conducted 131 nA through both devices at ff_hot (the column's comparator on a supply of its own in the power bench). The HI flag gate is now a NAND of BH, the enable and the inverted mask, whose series nMOS stack is cut by the enable, and the idle comparator draws 0.04 nA at tt and 10 nA at ff_hot.

### WCLK-gated tails kicked the tail nodes
The first comparator gated its 0.42/20 um tails straight from WCLK. Their 70 fF gates coupled WCLK's edge into the tail nodes (the LO tail node dipped to 0.06 V at tt), and OUT_R moved by 1.0 mV. The tails are now short devices mirrored from one 0.42/20 um reference, and they turn on within 0.2 us of WCLK.

### The flag lines glitched at every WCLK rise
Both pairs' outputs start at the asserting level, because their mirrors are off, so every column pulled both lines at the start of the slot, and the lines' keepers would have needed more than 1 us to recover. The pull-downs waited for a flag enable, a tail copy that charged a 3.5 x 3.5 um MIM and fired 0.2 to 0.6 us after WCLK. That enable, EN, now ends the boost, and the flags wait for a second one (see the flags enabled while the lines still moved, below).

### The first mirror loads were too slow at ss_cold
2/8 um mirror loads put 270 fF on the LO mirror's diode, which the tail's tens of nA charged in about 2 us at ss_cold, past the 43.0 us at which the flags must be valid. 1/4 um loads settle within 1 us at every corner.

### Kickback against offset
The LO pair's gate charge on OUT_R between idle and decision grows with the device's area. Alone, 8/1 um devices gave 1.5 to 1.8 mV (ss_cold and tt), 8/1.5 um 2.2 to 3.1 mV (all four corners) and 8/3 um 4.9 to 6.2 mV (ss_cold and tt). The offset needs that area, since 8/1 um with 0.42/4 um loads gave 5.5 mV sigma over 16 samples at tt. With 8/1.5 um the pair alone gives 2.5 mV (loads of 4/16 um, whose spread is negligible), and the loads decide the rest. 1/4 um loads gave 3.6 and 4.8 mV in two runs of 16 samples, because they run in weak inversion like the pair. Long, narrow 0.42/16 um loads run near strong inversion and give 2.6 mV, but their gates made LO reach the logic at 42.99 us at ss_cold, so the LO tail now runs four times stronger until EN, which brought it to 42.3 us. The HI pair's source falls at turn-on while the LO pair's rises, and its gate charge (-1.4 to -2.7 mV at 8/1 um) cancels most of the LO pair's. With 8/1 um HI devices the residual is 0.05 to 0.81 mV for an output 20 mV below VTH_LO (0.14 at tt, 0.81 at ss_cold, 0.42 at ss_hot, 0.05 at ff_hot). 2 um wide devices left 1.1 to 2.1 mV, and 9 and 10 um devices 0.45 to 0.69 and 0.58 to 0.95 mV, because the residual falls below zero at the other corners while it stays above 0.5 mV at ss_cold. The residual was largest at ss_cold. That was first put down to the nMOS pair sitting furthest below threshold there, but the cause was the HI mirror's late drain kick (below), and wcomp_kickback_out_r stood in signoff/pending until the mirror got its sinks. OUT_S takes 0.4 to 1.3 mV from its dummy inputs.

### Sampled inputs lost the decision
Sampling OUT_R and each threshold onto the pair gates through minimum transmission gates kept the pairs' charge off OUT_R and the lines. The floating gates then followed their sources as the tails came on, by about 0.2 V, and the pairs' unequal currents shrank a 17 mV overdrive to 1.8 mV at tt and turned it to 1.4 mV of the other sign at ss_cold, so LO was lost. Sampling capacitors large enough to hold the gates would add about 1 pF to each output, so the comparator stays continuous.

### The held OUT_R of the wcomp bench took a false operating point
Held through 1e12 ohm from its source, OUT_R settled at 0.03 V instead of 0.43 V at ss_cold once the HI pair was widened. The bench now lets OUT_R go through a select gate at the signal window's end, as the chain does.

### The kickback was sampled after the decision
The wcomp bench sampled the held output and both threshold lines at 43.0 us, and later when LO reached the logic's input, while the column's flag was taken as soon as the flags were enabled. At that instant the 128 comparators' tail nodes were still moving after the boost's end. VTH_LO swung from +30 to -12.7 mV between 41.75 and 41.83 us at ff_hot, and sampled at the decision the worse line was off by 4.6 to 14.6 mV and OUT_R by 1.5 to 2.1 mV, where 43.0 us had shown 0.001 to 0.017 and 0.05 to 0.81 mV. The bench now samples when the column's LO_N line crosses half the supply, where the wired-OR takes the decision, and still reports when LO reaches the logic's input.

### The flags were enabled while the lines still moved
The single enable ended the boost and released the flag gates at the same instant. The flags now wait for a second enable, FEN, which fires once C_F has charged from EN on. At one times the tail the HI pair was slow as well. The VTH_HI line was still 5 mV low 0.5 us after WCLK at ss_cold and took 1 us to settle, so the HI tail is boosted until EN as the LO tail is. With C_F charged by a tail copy, a 5 x 5 um MIM brought LO to the logic at 42.91 us at ss_cold, too close to 43.0 us, and 4 x 4 um at 42.75 us. The lines are back within 2 mV of their pins 0.05 to 0.07 us after EN at every corner, while a delay on the tail current follows EN by 0.13 us at ff_hot and 0.43 us at ss_cold, so the delay does not track the settling and ff_hot keeps the least margin.

### Tail-copy delays spread past 43.0 us over mismatch
Over 16 samples at ss_cold, LO reached the logic at 42.57 to 43.28 us, and three samples were later than 43.0 us. EN and FEN both came from tail copies that run in weak inversion at ss_cold, where their current spreads by tens of percent. In the latest sample EN came 0.88 us after WCLK instead of 0.62 us, and FEN 0.69 us after EN instead of 0.43 us. Copies of four times the area loaded the bias gate PB so much that LO_N never fell in the slot at ss_cold. EN and FEN are now timed by long pMOS devices in strong inversion, two 0.42/20 um in series on a 6 x 6 um MIM for EN and one on a 7 x 7 um MIM for FEN, whose current spreads far less. EN comes 0.23 to 0.66 us after WCLK and FEN 0.12 to 0.36 us after EN. Over 16 samples LO reaches the logic at 42.63 to 42.90 us at ss_cold (the latest is a column whose own offset of -5.5 mV leaves 14.5 mV of overdrive), 42.67 to 42.75 us at ss_hot, 42.22 to 42.26 us at tt and 42.03 to 42.06 us at ff_hot. The boost's length no longer follows a slow column's tail, but over the same samples the worse line is at most 0.04 mV off at the decision at ss_cold and ss_hot.

### OUT_R's residual changed sign with temperature
With the delayed enable the threshold lines met their limit, and OUT_R moved by -0.13 mV at tt, +0.77 at ss_cold, -0.40 at ss_hot and 0.00 at ff_hot. No HI width can centre a spread of 1.17 mV inside +-0.5 mV. The HI mirror's diode AH is clamped to VDD while WCLK is low and carries no current while OUT_R is below VTH_HI, so it fell on leakage alone. It reached 0.86 V at tt and 0.74 V at ss_hot before the decision, but at ss_cold it was still at 1.50 V at the decision and falling at 43.8 us, so the kick of M1H's drain overlap on OUT_R came after the decision at ss_cold only. Without the AH clamp the residual rose by 0.18 mV at ss_cold and by 0.45 to 0.60 mV at the other corners, which confirmed the cause. Equal 0.42/8 um sinks on AH and BH, mirrored from RB, now pull AH to its working level during the boost, and the residual became -0.44 to -0.05 mV (sink lengths of 4 and 16 um moved it by at most 0.02 mV). A 7.5 um HI pair centred it at -0.30 to +0.16 mV. Left on through the slot, the sinks raised the HI flip level's sigma over 16 samples at tt to 6.3 mV (5.4 mV with 16 um sinks), against 3.7 mV with the 8 um pair and no sinks, because their mismatch and the pMOS mirror's act on the extra current. EN now cuts them, which gives 3.9 and 4.3 mV in two runs with different draws. The HI flip level was measured with a hand-edited copy of the wcomp deck that ramps the ramped column through VTH_HI; no bench reports it.

| wcomp bench, schematic, `signoff sim` | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Worse threshold line at the decision (mV) | 0.080 | 0.011 | 0.033 | 0.246 |
| OUT_R at the decision (mV) | 0.110 | 0.097 | 0.260 | 0.218 |
| OUT_S at the decision (mV) | 1.25 | 0.79 | 0.54 | 1.52 |
| LO_N at half the supply (us) | 42.244 | 42.664 | 42.702 | 42.063 |
| LO at the logic's input (us) | 42.243 | 42.663 | 42.700 | 42.062 |
| LO flip level against VTH_LO (mV) | 0.44 | 1.22 | 0.78 | 0.03 |

Over 16 samples at tt the LO offset is 3.30 mV sigma (2.62 mV before the change, whose added devices take other mismatch draws), OUT_R moves by 0.01 to 0.29 mV and the worse line by 0.01 to 0.13 mV. At ss_hot one sample of 16 leaves 0.52 mV on OUT_R, and at ff_hot the worse line is at most 0.30 mV off. The flags bench gives LO and HI at the logic at 42.06 to 42.70 us. CG, the readout's step error, the dark CDS and the column power at tt and ss_cold moved by less than 0.4 uV/e-, 0.01%, 0.01 mV and 0.01 uW (cg, readout, dark and power, `--samples 0`).

`make crossed` then found OUT_R at the decision 0.60 mV off at ss, 1.98 V, -40 C and 0.56 mV at fs, 1.62 V, -40 C, with every other crossing at 0.45 mV or less. Both are cold, where the HI pair's cancelling charge was weakest at the locked corners too; the crossings were not analysed further. The miss stands in signoff/pending, with the locked corners at 0.26 mV at most.

### The flag enable's inverters leaked at ff_hot
With minimum-length inverters on C_F, the other 127 columns' supply in the power bench rose from 3.31 to 4.24 uW at ff_hot while WCLK is low, 3.7 nA a column. Inverters 0.5 um long bring it back to 3.31 uW.

### A near-zero flip error read as a missing prefix
signoff judged wcomp_flip_level at ff_hot as not measured, because 0.034 mV against a 5 mV limit looks like a figure printed without its prefix. The flip error and the OUT_R kick, genuine millivolt figures that can sit near zero, are now listed in the bench's as_printed with the threshold kick.

### CG lost 2% to the comparator inputs
The comparator's inputs on OUT_R and their dummies on OUT_S add about 100 fF of gate to each chain, most of it the LO pair's. CG fell from 702 to 689 uV/e- at tt and from 565 to 554 uV/e- at ss_hot (cg), and the readout's worst step error rose from 0.84% to 1.09% at ff_hot, because the idle gates' capacitance changes with the output level. The dark CDS moved by less than 0.2 mV at every corner.

### The dark bench passed a missing conversion gain
In its stand-in test the dark bench's charged-row figures were computed from an undefined parameter, the `let` failed, and the check on the missing vector passed. The conversion gain and the dark CDS in electrons now start at -1e3, as the deck's other measures do, and the deck stops when either is missing.

## The range bench took its dark reference from the first row
The range bench read its dark CDS in the first row after start-up, 0.04 to 0.13 mV off the settled value, which is 0.5 to 1.9% of the 10 e- step that every other step is held against. Its linear range read 112, 101, 169 and 198 e- at tt, ss_cold, ss_hot and ff_hot, against 91, 79, 99 and 103 e- from settled rows. The bench now runs a start-up row before its dark row (clock file fir7), and reads 95, 82, 104 and 108 e- (`signoff sim` at the four corners). Its smallest rise did not move.
