* made-up detector for doc/datasheet.py's tests: two inverters
.subckt pfd VREG VSS REF UP
XN1 a REF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ 1.6 x 1.13 = 1.808 um2 footprint
XP1 a REF VREG VREG sg13_lv_pmos w=2u l=0.13u ng=2 $ 1.6 x 1.76 = 2.816 um2 footprint
XN2 UP a VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=2 $ 2 x 1.808 = 3.616 um2 footprint
.ends pfd
