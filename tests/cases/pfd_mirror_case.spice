* A made-up C extraction for layout/mirror.py: each REF-path net and its DIV twin with set
* wiring caps (written for the test; not from Magic)
.subckt pfd VREG VSS REF DIV SEARCH UP
X0 VREG refb refi VREG sg13_lv_pmos w=2u l=0.13u
Cw0 refb VSS 1.0f
Cw1 divb VSS 1e-15
Cw2 rd1 VSS 2f
Cw3 dd1 VSS 2f
Cw4 rd2 VSS 1f
Cw5 rd2 VREG 1f
Cw6 dd2 VSS 2f
Cw7 rd3 dd3 0.5f
Cw8 rd3 VSS 1.5f
Cw9 dd3 VSS 1.5f
Cw10 rpx VSS 0.4f
Cw11 dpx VSS 0.4f
Cw12 sb VSS 6f
Cw13 rb VSS 3e-3p
Cw14 s VSS 3f
Cw15 r VSS 3f
.ends
