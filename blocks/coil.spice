* coil: 2 nH differential inductor, pi model (stays a model outside every drawn cell)
.subckt coil TP TN VSS
L1 TP m1 1n       ; half of the 2 nH differential inductance
R1 m1 m2 4.36     ; winding loss: omega L / R = 10 at 3.47 GHz
L2 m2 TN 1n       ; other half, symmetric about the virtual ground m1-m2
Cox1 TP s1 40f    ; oxide under the TP half of the winding
Rsi1 s1 VSS 200   ; silicon under it, to the substrate tie
Cox2 TN s2 40f    ; oxide under the TN half
Rsi2 s2 VSS 200   ; silicon under it
.ends coil
