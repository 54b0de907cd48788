# Design notes

Each entry is a failure met while building the readout, with its cause and the fix.

## FD drifted by 20 mV over a row in the dark
The first transient showed the selected pixel's FD falling by about 0.5 mV/us after the reset opened, which moved the pixel current by more than the whole dark net current and gave a 50 mV CDS offset in a dark row. The cause was ngspice's default gmin of 1 pS, which it places across every pn junction: 1.5 V across the reset nMOS drain junction leaked 1.5 pA off FD, a dark current of about 10 e-/us. The configuration now sets `gmin=1e-15` for every simulation, and the dark CDS offset fell to -14 mV at tt.

## ngspice 45 has no DERIV measure in transient
`.meas tran ... deriv` fails with "function 'deriv' currently not supported". The dark bench takes the window slope from two FIND points 4 us apart instead.

## The simulated V_SG of M1 is far below the hand estimate
The plan took V_SG of the lvt M1 as 0.84 V at ss_cold, which put FD below the pMOS reset's reach. A DC sweep of a 0.8/0.35 um pfet_01v8_lvt at 150 nA gives 0.20 to 0.26 V at tt and 0.47 to 0.53 V at ss_cold (V_SD 0.5 to 1.5 V). FD therefore sits at about 1.49 V at tt and 1.1 V at ss_cold after auto-zero, where the pMOS reset conducts with more than 0.5 V of overdrive. The nMOS helper is kept because it costs little and covers a slow, cold and low-supply pixel whose FD sits lower still.

## The long sink failed the model check when cold
A 0.42/20 um nfet_01v8 stops ngspice at ss and -40 C with "Fatal: Pclm is not positive" from the BSIM4 parameter check of its bin, and 0.42/19 um does the same. M4, its 35 copies in comp and the reference devices are 0.42/18 um, which passes the check at every corner.
