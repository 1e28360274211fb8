* spine: clock-spine load model, 4 rc sections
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
