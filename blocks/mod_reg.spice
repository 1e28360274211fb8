* mod_reg - modulus register: rank 1 TSPC on REF, rank 2 static master-slave on DIVCK

.subckt mod_reg VREG VSS REF DIVCK D0 D1 D2 Q0 Q1 Q2
* rank 1 bit 0: TSPC on REF, D0 (1.2 V) -> r1_0 (inverted)
XR0A  r0x  REF   r0a  VREG sg13_lv_pmos w=0.8u l=0.13u ng=1   $ stage 1 clock p next to r0x; D has most of a REF period: small
XR0B  r0a  D0    VREG VREG sg13_lv_pmos w=0.8u l=0.13u ng=1   $ stage 1 data p (off at D = 1.2 V)
XR0C  r0x  D0    VSS  VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1   $ stage 1 data n
XR0D  r0y  REF   VREG VREG sg13_lv_pmos w=0.8u l=0.13u ng=1   $ precharge
XR0E  r0y  r0x   r0b  VSS  sg13_lv_nmos w=2.5u l=0.13u ng=2   $ evaluate stack, first of the 2 stages of the slow clock-to-out edge (budget 0.2 ns at ss)
XR0F  r0b  REF   VSS  VSS  sg13_lv_nmos w=2.5u l=0.13u ng=2   $ clocked foot, as wide as the stack
XR0G  r1_0 r0y   VREG VREG sg13_lv_pmos w=2.5u l=0.13u ng=2   $ stage 3 p: rank 1's output (D inverted), its rising edge the slow one
XR0H  r1_0 r0y   r0c  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1   $ stage 3 n stack: output falls one stage after REF
XR0I  r0c  REF   VSS  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1   $ clocked foot
* rank 1 bit 1: TSPC on REF, D1 (1.2 V) -> r1_1 (inverted)
XR1A  r1x  REF   r1a  VREG sg13_lv_pmos w=0.8u l=0.13u ng=1   $ stage 1 clock p next to r1x; D has most of a REF period: small
XR1B  r1a  D1    VREG VREG sg13_lv_pmos w=0.8u l=0.13u ng=1   $ stage 1 data p (off at D = 1.2 V)
XR1C  r1x  D1    VSS  VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1   $ stage 1 data n
XR1D  r1y  REF   VREG VREG sg13_lv_pmos w=0.8u l=0.13u ng=1   $ precharge
XR1E  r1y  r1x   r1b  VSS  sg13_lv_nmos w=2.5u l=0.13u ng=2   $ evaluate stack, first of the 2 stages of the slow clock-to-out edge (budget 0.2 ns at ss)
XR1F  r1b  REF   VSS  VSS  sg13_lv_nmos w=2.5u l=0.13u ng=2   $ clocked foot, as wide as the stack
XR1G  r1_1 r1y   VREG VREG sg13_lv_pmos w=2.5u l=0.13u ng=2   $ stage 3 p: rank 1's output (D inverted), its rising edge the slow one
XR1H  r1_1 r1y   r1c  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1   $ stage 3 n stack: output falls one stage after REF
XR1I  r1c  REF   VSS  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1   $ clocked foot
* rank 1 bit 2: TSPC on REF, D2 (1.2 V) -> r1_2 (inverted)
XR2A  r2x  REF   r2a  VREG sg13_lv_pmos w=0.8u l=0.13u ng=1   $ stage 1 clock p next to r2x; D has most of a REF period: small
XR2B  r2a  D2    VREG VREG sg13_lv_pmos w=0.8u l=0.13u ng=1   $ stage 1 data p (off at D = 1.2 V)
XR2C  r2x  D2    VSS  VSS  sg13_lv_nmos w=0.4u l=0.13u ng=1   $ stage 1 data n
XR2D  r2y  REF   VREG VREG sg13_lv_pmos w=0.8u l=0.13u ng=1   $ precharge
XR2E  r2y  r2x   r2b  VSS  sg13_lv_nmos w=2.5u l=0.13u ng=2   $ evaluate stack, first of the 2 stages of the slow clock-to-out edge (budget 0.2 ns at ss)
XR2F  r2b  REF   VSS  VSS  sg13_lv_nmos w=2.5u l=0.13u ng=2   $ clocked foot, as wide as the stack
XR2G  r1_2 r2y   VREG VREG sg13_lv_pmos w=2.5u l=0.13u ng=2   $ stage 3 p: rank 1's output (D inverted), its rising edge the slow one
XR2H  r1_2 r2y   r2c  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1   $ stage 3 n stack: output falls one stage after REF
XR2I  r2c  REF   VSS  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1   $ clocked foot
* rank 2 clock: ckn = /DIVCK, ckp = DIVCK buffered
XCA ckn DIVCK VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1  $ drives 6 clocked-inverter gates + ckp
XCB ckn DIVCK VREG VREG sg13_lv_pmos w=1.2u l=0.13u ng=1  $ 2x n
XCC ckp ckn   VSS  VSS  sg13_lv_nmos w=0.6u l=0.13u ng=1  $ same load as ckn
XCD ckp ckn   VREG VREG sg13_lv_pmos w=1.2u l=0.13u ng=1  $ 2x n
* rank 2 bit 0: static master-slave on DIVCK rising, r1_0 (= /D0) -> Q0 = D0
XS0A  s0a  r1_0 VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ master input clocked inverter (open while DIVCK low), data p
XS0B  s0ma ckp  s0a  VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ clock p
XS0C  s0ma ckn  s0b  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ clock n
XS0D  s0b  r1_0 VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ data n
XS0E  s0mb s0ma VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ master inverter: mb drives the keeper only
XS0F  s0mb s0ma VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ master inverter
XS0G  s0c  s0mb VREG VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ master keeper (closed while DIVCK high): weak
XS0H  s0ma ckn  s0c  VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ keeper clock p
XS0I  s0ma ckp  s0d  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper clock n
XS0J  s0d  s0mb VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper data n
XS0K  s0e  s0ma VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ slave input clocked inverter (open while DIVCK high), from the master's node ma = /r1 = D
XS0L  s0sa ckn  s0e  VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ clock p
XS0M  s0sa ckp  s0f  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ clock n
XS0N  s0f  s0ma VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ data n
XS0O  Q0   s0sa VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1    $ slave inverter = output: drives a cell's P (~3 fF) + 5 fF wire
XS0P  Q0   s0sa VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ output n
XS0Q  s0g  Q0   VREG VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ slave keeper (closed while DIVCK low): weak
XS0R  s0sa ckp  s0g  VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ keeper clock p
XS0S  s0sa ckn  s0h  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper clock n
XS0T  s0h  Q0   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper data n
* rank 2 bit 1: static master-slave on DIVCK rising, r1_1 (= /D1) -> Q1 = D1
XS1A  s1a  r1_1 VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ master input clocked inverter (open while DIVCK low), data p
XS1B  s1ma ckp  s1a  VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ clock p
XS1C  s1ma ckn  s1b  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ clock n
XS1D  s1b  r1_1 VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ data n
XS1E  s1mb s1ma VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ master inverter: mb drives the keeper only
XS1F  s1mb s1ma VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ master inverter
XS1G  s1c  s1mb VREG VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ master keeper (closed while DIVCK high): weak
XS1H  s1ma ckn  s1c  VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ keeper clock p
XS1I  s1ma ckp  s1d  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper clock n
XS1J  s1d  s1mb VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper data n
XS1K  s1e  s1ma VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ slave input clocked inverter (open while DIVCK high), from the master's node ma = /r1 = D
XS1L  s1sa ckn  s1e  VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ clock p
XS1M  s1sa ckp  s1f  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ clock n
XS1N  s1f  s1ma VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ data n
XS1O  Q1   s1sa VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1    $ slave inverter = output: drives a cell's P (~3 fF) + 5 fF wire
XS1P  Q1   s1sa VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ output n
XS1Q  s1g  Q1   VREG VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ slave keeper (closed while DIVCK low): weak
XS1R  s1sa ckp  s1g  VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ keeper clock p
XS1S  s1sa ckn  s1h  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper clock n
XS1T  s1h  Q1   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper data n
* rank 2 bit 2: static master-slave on DIVCK rising, r1_2 (= /D2) -> Q2 = D2
XS2A  s2a  r1_2 VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ master input clocked inverter (open while DIVCK low), data p
XS2B  s2ma ckp  s2a  VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ clock p
XS2C  s2ma ckn  s2b  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ clock n
XS2D  s2b  r1_2 VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ data n
XS2E  s2mb s2ma VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ master inverter: mb drives the keeper only
XS2F  s2mb s2ma VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ master inverter
XS2G  s2c  s2mb VREG VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ master keeper (closed while DIVCK high): weak
XS2H  s2ma ckn  s2c  VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ keeper clock p
XS2I  s2ma ckp  s2d  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper clock n
XS2J  s2d  s2mb VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper data n
XS2K  s2e  s2ma VREG VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ slave input clocked inverter (open while DIVCK high), from the master's node ma = /r1 = D
XS2L  s2sa ckn  s2e  VREG sg13_lv_pmos w=0.6u l=0.13u ng=1  $ clock p
XS2M  s2sa ckp  s2f  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ clock n
XS2N  s2f  s2ma VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1  $ data n
XS2O  Q2   s2sa VREG VREG sg13_lv_pmos w=1u l=0.13u ng=1    $ slave inverter = output: drives a cell's P (~3 fF) + 5 fF wire
XS2P  Q2   s2sa VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ output n
XS2Q  s2g  Q2   VREG VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ slave keeper (closed while DIVCK low): weak
XS2R  s2sa ckp  s2g  VREG sg13_lv_pmos w=0.3u l=0.13u ng=1  $ keeper clock p
XS2S  s2sa ckn  s2h  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper clock n
XS2T  s2h  Q2   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeper data n
.ends mod_reg
