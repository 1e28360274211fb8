* spine: clock-spine load model between outbuf and the clock's far end.
* Budget (architecture, fixed): 4 RC sections, 200 ohm and 400 fF in all,
* 100 fF at FAR. A model, not transistors: plain R and C, as the house rules
* allow for the coil and the spine only. Elmore delay OUT->FAR 50 ps; driven
* by an ideal step its far-end 10-90 % edge is about 72 ps (design review R9).
* Status: final (fixed by the architecture).
.subckt spine OUT FAR VSS
R1 OUT n1 50      ; one quarter of the 200 ohm wire
C1 n1 VSS 100f    ; one quarter of the 400 fF wire and its loads
R2 n1 n2 50       ; second quarter
C2 n2 VSS 100f    ; second quarter
R3 n2 n3 50       ; third quarter
C3 n3 VSS 100f    ; third quarter
R4 n3 FAR 50      ; last quarter
C4 FAR VSS 100f   ; 100 fF at the far end: the clock tree's input
.ends spine
