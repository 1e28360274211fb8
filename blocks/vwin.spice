* vwin - window comparator on VCTRL: LO below 27 % of VREG, HI above 73 %, decided on each ref edge
.subckt vwin VDD VSS REF VREG VCTRL LO HI

* tap ladder 10:17:10 of one folded rppd segment (5.3k, 10.5 um), 5 uA from VREG
XRL1 VREG T73 VSS rppd w=0.5u l=10.5u b=9  $ 10 segments: T73 at 27/37 of VREG
XRL2 T73 T27 VSS rppd w=0.5u l=10.5u b=16  $ 17 segments, the same folds: ratio sets the taps
XRL3 T27 VSS VSS rppd w=0.5u l=10.5u b=9  $ 10 segments: T27 at 10/37 = 27.03 %
XCT73 T73 VSS cap_cmim w=8.1u l=8.1u  $ 100 fF: holds the tap against the preamp's gate coupling
XCT27 T27 VSS cap_cmim w=8.1u l=8.1u  $ as XCT73

* hi preamp: nmos pair, cascodes, rppd tail and loads; ~5 uA a side at 0.73 V in
XMP1 HPC1 VCTRL HPS VSS sg13_lv_nmos w=6u l=1u ng=1  $ 6 um2: offset sigma 2.3 mV; weak inversion
XMP2 HPC2 T73 HPS VSS sg13_lv_nmos w=6u l=1u ng=1  $ reference side, as XMP1
XMP3 HPO1 VDD HPC1 VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ cascode: the latch's kicks stop at its source
XMP4 HPO2 VDD HPC2 VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ as XMP3
XRHT HPS VSS VSS rppd w=0.5u l=57u  $ 30k tail: ~10 uA with the source ~0.3 V up
XRHL1 VDD HPO1 VSS rppd w=0.5u l=115u  $ 60k load: gain ~5, output common mode ~0.85 V
XRHL2 VDD HPO2 VSS rppd w=0.5u l=115u  $ as XRHL1

* lo preamp: pmos pair, cascodes, rppd tail and loads; ~5 uA a side at 0.27 V in
XMQ1 LPC1 VCTRL LPS VDD sg13_lv_pmos w=8u l=0.75u ng=2  $ 6 um2: offset sigma 1.3 mV
XMQ2 LPC2 T27 LPS VDD sg13_lv_pmos w=8u l=0.75u ng=2  $ reference side, as XMQ1
XMQ3 LPO1 VSS LPC1 VDD sg13_lv_pmos w=4u l=0.13u ng=1  $ cascode, gate at VSS
XMQ4 LPO2 VSS LPC2 VDD sg13_lv_pmos w=4u l=0.13u ng=1  $ as XMQ3
XRLT VDD LPS VSS rppd w=0.5u l=86u  $ 45k tail: ~10 uA with the source ~0.75 V
XRLL1 LPO1 VSS VSS rppd w=0.5u l=115u  $ 60k load: output common mode ~0.27 V, below the cascodes' sources
XRLL2 LPO2 VSS VSS rppd w=0.5u l=115u  $ as XRLL1

* clock buffer
XMC1N CKB REF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ small: REF sees ~2 fF
XMC1P CKB REF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n
XMC2N CK CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ drives both comparators' clocks
XMC2P CK CKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ p 2x n

* hi: nmos strongarm, HPO2 against HPO1, evaluates while CK high
XMHT HS CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ tail: decides in ~1 ns at 3 mV in
XMH1 HDP HPO2 HS VSS sg13_lv_nmos w=2u l=0.5u ng=1  $ 1 um2: its offset over the preamp's gain ~1 mV; larger kicks VCTRL
XMH2 HDN HPO1 HS VSS sg13_lv_nmos w=2u l=0.5u ng=1  $ as XMH1
XMH3 HOP HON HDP VSS sg13_lv_nmos w=2u l=0.26u ng=1  $ cross-coupled n, 0.5 um2: its offset is the latch's share
XMH4 HON HOP HDN VSS sg13_lv_nmos w=2u l=0.26u ng=1  $ as XMH3
XMH5 HOP HON VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1  $ cross-coupled p, 0.5 um2
XMH6 HON HOP VDD VDD sg13_lv_pmos w=2u l=0.26u ng=1  $ as XMH5
XMH7 HOP CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ precharge while CK low
XMH8 HON CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ as XMH7
XMH9 HDP CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ precharge of the pair's drains
XMH10 HDN CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ as XMH9
XMHI1N HOPB HOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ equal inverters: a load that ignores the latch's state
XMHI1P HOPB HOP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n
XMHI2N HONB HON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XMHI1N
XMHI2P HONB HON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n
* nor latch: HOPB high sets HQ
XMHL1 HQB HOPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ nor n
XMHL2 HQB HQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ nor n
XMHL3 HQB HOPB HLX1 VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ nor stacked p
XMHL4 HLX1 HQ VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ nor stacked p
XMHL5 HQ HONB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ nor n
XMHL6 HQ HQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ nor n
XMHL7 HQ HONB HLX2 VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ nor stacked p
XMHL8 HLX2 HQB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ nor stacked p
XMHON HI HQB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ output: drives the logic's 20 fF wire
XMHOP HI HQB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ p 2x n
XMHDN HQD HQ VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ dummy load: keeps the latch symmetric
XMHDP HQD HQ VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ as XMHOP

* lo: pmos strongarm, LPO2 against LPO1, evaluates while CK high
XMLT LS CKB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ tail 2u p: the n tail's drive
XML1 LDP LPO2 LS VDD sg13_lv_pmos w=2u l=0.5u ng=1  $ 1 um2: its offset over the preamp's gain ~0.7 mV; larger kicks VCTRL
XML2 LDN LPO1 LS VDD sg13_lv_pmos w=2u l=0.5u ng=1  $ as XML1
XML3 LOP LON LDP VDD sg13_lv_pmos w=4u l=0.26u ng=1  $ cross-coupled p, 1 um2: its offset is the latch's share
XML4 LON LOP LDN VDD sg13_lv_pmos w=4u l=0.26u ng=1  $ as XML3
XML5 LOP LON VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1  $ cross-coupled n, 0.26 um2
XML6 LON LOP VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1  $ as XML5
XML7 LOP CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ discharge while CK low
XML8 LON CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XML7
XML9 LDP CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ discharge of the pair's drains
XML10 LDN CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XML9
XMLI1N LOPB LOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ equal inverters, as on the hi side
XMLI1P LOPB LOP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n
XMLI2N LONB LON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XMLI1N
XMLI2P LONB LON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ p 2x n
* nand latch: LOPB low sets LQ
XMLL1 LQ LOPB LLX1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ nand stacked n
XMLL2 LLX1 LQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ nand stacked n
XMLL3 LQ LOPB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ nand p
XMLL4 LQ LQB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ nand p
XMLL5 LQB LONB LLX2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ nand stacked n
XMLL6 LLX2 LQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ nand stacked n
XMLL7 LQB LONB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ nand p
XMLL8 LQB LQ VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ nand p
XMLON LO LQB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ output: drives the logic's 20 fF wire
XMLOP LO LQB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ p 2x n
XMLDN LQD LQ VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ dummy load: keeps the latch symmetric
XMLDP LQD LQ VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1  $ as XMLOP
.ends vwin
