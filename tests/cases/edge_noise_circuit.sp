edge_noise test case (written by hand): a buffer and a nand stack, for the bench's netlist reading
.subckt blk VREG VSS A B Y
* inverter then a two-input nand with a stack node
XN1 ab A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ inverter n
XP1 ab A VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1   $ inverter p
XN2 Y ab sx VSS sg13_lv_nmos w=1u l=0.13u ng=1      $ nand, upper
XN3 sx B VSS VSS sg13_lv_nmos w=1u l=0.13u
+ ng=1
XP2 Y ab VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1   $ nand p
XP3 Y B VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1    $ nand p
XL1 z Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    $ the load's gate on Y
XR1 Y yr VSS rppd w=0.5u l=2u                        $ a resistor to a free node
XC1 yr VSS cap_cmim w=5u l=5u
Cw1 Y ab 1f
.ends blk
VREG vreg 0 1.0
VA a 0 pulse(0 1 1n 20p 20p 1n 2n)
VB b 0 1.0
XB vreg 0 a b y blk
XD1 q y 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
tran 1p 2n
.endc
.end
