* lpf - loop filter, two passive rc sections from UP to VCTRL
.subckt lpf UP VCTRL VSS
XR1 UP N1 VSS rppd w=2u l=15u  $ 2k: low, so the varactor moves p1 little; 2u wide for the 0.5 mA peaks
XC1A N1 VSS cap_cmim w=65.9u l=65.9u  $ c1 26p in four plates: p1 with r1 and the driver's 0.13k
XC1B N1 VSS cap_cmim w=65.9u l=65.9u  $ c1, second plate
XC1C N1 VSS cap_cmim w=65.9u l=65.9u  $ c1, third plate
XC1D N1 VSS cap_cmim w=65.9u l=65.9u  $ c1, fourth plate
XR2A N1 N2 VSS rppd w=1u l=37.2u  $ r2 19k in two runs: p2 near 2x p1
XR2B N2 VCTRL VSS rppd w=1u l=37.2u  $ r2, second run
XC2 VCTRL VSS cap_cmim w=37.6u l=37.6u  $ 2.1p: 6x the varactor's swing, so p1 moves ~7 % over VCTRL
.ends lpf
