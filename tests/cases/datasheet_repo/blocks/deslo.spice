* made-up top for doc/datasheet.py's tests
.subckt deslo VDD VSS REF SEARCH B0 B1 CLKOUT VCTRL
Xpfd vreg VSS REF up pfd
Xlpf up VCTRL VSS lpf
XCW up VSS cparasitic c=5f
.ends deslo
