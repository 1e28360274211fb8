* coil: the oscillator's differential inductor, a pi model (plain L/R/C).
* What it does: the tank inductance between TP and TN with its winding loss
* and the substrate path of each side; it stays a model outside every drawn
* cell (signoff-notes, kit).
* Budget (architecture, row coil): L about 2 nH differential, Q = 10 at
* 3.47 GHz set by the series R; a shunt substrate C and R on each side.
*   omega L = 2 pi 3.47 GHz x 2 nH = 43.6 ohm; R = 43.6 / 10 = 4.36 ohm.
*   Substrate per side: 40 fF oxide in series with 200 ohm of silicon is an
*   equivalent 6.8 kohm parallel loss at 3.47 GHz (13.7 kohm differential
*   against the winding's 436 ohm), so the loaded coil Q is about 9.7.
* First-cut status: values from the brief and a hand estimate of a
* 2 nH octagonal coil on top metal; no EM extraction.
.subckt coil TP TN VSS
L1 TP m1 1n       ; half of the 2 nH differential inductance
R1 m1 m2 4.36     ; winding loss: omega L / R = 10 at 3.47 GHz
L2 m2 TN 1n       ; other half, symmetric about the virtual ground m1-m2
Cox1 TP s1 40f    ; oxide under the TP half of the winding
Rsi1 s1 VSS 200   ; silicon under it, to the substrate tie
Cox2 TN s2 40f    ; oxide under the TN half
Rsi2 s2 VSS 200   ; silicon under it
.ends coil
