* afcml_fa_1: single-ended ECL full adder (S = A^B^CI, CO = A&B|A&CI|B&CI, SB/COB complements),
* unit tail current (I_TAIL_1). Two-level stages only (a three-level tree starves the tail):
* stage 1 (tail T1): P = B^CI. Level 1: two B pairs against VREF, level 2: CI1 = CI - Vbe against
*   R1 = VREF - Vbe (followers QFC, QFR); only P has a load, the other collectors go to VDD.
* stage 2a (tail TS): S = A^P. Level 2: P1 = P - Vbe (follower QFP) against R1 steers the tail to
*   one of two A pairs with crossed collectors on S/SB.
* stage 2b (tail TC): CO = P ? A : B. Level 2: P1 against R1 steers the tail to the A pair (P = 1)
*   or the B pair (P = 0), both against VREF, input sides on COB, reference sides on CO.
* Loads sg13_hv_pmos (gate VBP), tails and follower sinks sg13_hv_nmos + rsil (gate VBN), all unit.
* MPP is 7/8 of a unit load: P swings 8/7 dV, so P1 steers the level-2 pairs harder (slow-corner
* eye +3.5 mV) while QP1 keeps Vce >= 0.32 V (vce_min_dc 0.3).
.SUBCKT afcml_fa_1 A B CI S SB CO COB VBP VBN VREF VDD VSS VNW
QP1 P B EH sub! npn13G2 Nx=1 le=900n we=70n m=1
QP1R VDD VREF EH sub! npn13G2 Nx=1 le=900n we=70n m=1
QP0 VDD B EL sub! npn13G2 Nx=1 le=900n we=70n m=1
QP0R P VREF EL sub! npn13G2 Nx=1 le=900n we=70n m=1
QCI EH CI1 T1 sub! npn13G2 Nx=1 le=900n we=70n m=1
QCIR EL R1 T1 sub! npn13G2 Nx=1 le=900n we=70n m=1
MPP P VBP VDD VNW sg13_hv_pmos W=7u L=0.4u ng=5 m=1
MNT1 T1 VBN NS1 sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RS1 NS1 VSS sub! rsil w=0.5u l=10u m=1
QSA1 S A N1 sub! npn13G2 Nx=1 le=900n we=70n m=1
QSA1R SB VREF N1 sub! npn13G2 Nx=1 le=900n we=70n m=1
QSA0 SB A N0 sub! npn13G2 Nx=1 le=900n we=70n m=1
QSA0R S VREF N0 sub! npn13G2 Nx=1 le=900n we=70n m=1
QSP N1 P1 TS sub! npn13G2 Nx=1 le=900n we=70n m=1
QSPR N0 R1 TS sub! npn13G2 Nx=1 le=900n we=70n m=1
MPS S VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MPSB SB VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MNTS TS VBN NSS sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RSS NSS VSS sub! rsil w=0.5u l=10u m=1
QCA COB A M1 sub! npn13G2 Nx=1 le=900n we=70n m=1
QCAR CO VREF M1 sub! npn13G2 Nx=1 le=900n we=70n m=1
QCB COB B M0 sub! npn13G2 Nx=1 le=900n we=70n m=1
QCBR CO VREF M0 sub! npn13G2 Nx=1 le=900n we=70n m=1
QCP M1 P1 TC sub! npn13G2 Nx=1 le=900n we=70n m=1
QCPR M0 R1 TC sub! npn13G2 Nx=1 le=900n we=70n m=1
MPC CO VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MPCB COB VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MNTC TC VBN NSCO sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RSC NSCO VSS sub! rsil w=0.5u l=10u m=1
QFC VDD CI CI1 sub! npn13G2 Nx=1 le=900n we=70n m=1
MNFC CI1 VBN NSC sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RSFC NSC VSS sub! rsil w=0.5u l=10u m=1
QFR VDD VREF R1 sub! npn13G2 Nx=1 le=900n we=70n m=1
MNFR R1 VBN NSR sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RSFR NSR VSS sub! rsil w=0.5u l=10u m=1
QFP VDD P P1 sub! npn13G2 Nx=1 le=900n we=70n m=1
MNFP P1 VBN NSP sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RSFP NSP VSS sub! rsil w=0.5u l=10u m=1
* Ties: the cell is wider than a tap spacing allows, so it carries its own (LU_a/LU_b).
RTP1 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP2 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP3 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP4 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP5 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP6 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP7 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP8 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP9 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTN1 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN2 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN3 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN4 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN5 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN6 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN7 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN8 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN9 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTP10 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP11 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP12 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTN10 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN11 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN12 VDD VNW ntap1 w=0.78u l=0.78u m=1
.ENDS
