* made-up filter for doc/datasheet.py's tests
.subckt lpf UP VCTRL VSS
XR1 UP VCTRL VSS rppd w=1.2u l=8.4u   $ 2.0 x 10.0 = 20 um2 footprint
XC1 VCTRL VSS cap_cmim w=8.8u l=8.8u  $ 10 x 10 = 100 um2 footprint
.ends lpf
