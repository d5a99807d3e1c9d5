* afcml_and3_4: single-ended ECL AND3/NAND3 (Y = A&B&C, YB = !(A&B&C)),
* 4x tail current (I_TAIL_4) in the output stage(s).
* Two two-level stages (a three-level tree starves the tail: its node sits near 0.7 V, below the
* sg13_hv_nmos knee, and the tail lost ~9 % at typ):
* stage 1 (tail T1): NB = !(B&C). Level 1 B against VREF, level 2 C1 = C - Vbe against R1 = VREF - Vbe
*   (followers QFC, QFR). B&C pulls NB low; the other sides go to VDD (QBR direct, QCR through the
*   cascode QX, base VREF, so QCR never spans two levels). Only NB has a load.
* stage 2 (tail T2): Y = A & !NB. Level 1 A against VREF, level 2 NB1 = NB - Vbe (follower QFN) against R1:
*   NB = 0 hands the tail to the A pair (A = 1 pulls YB low), NB = 1 sends it through the cascode QC2
*   (base VREF) into Y.
* Loads sg13_hv_pmos (gate VBP), tails and follower sinks sg13_hv_nmos + rsil (gate VBN), unit
* except the output stage(s): loads W=32u ng=20, tails W=32u ng=16 + rsil w=2u.
* Stage 1 only drives one follower, so it stays unit.
.SUBCKT afcml_and3_4 A B C Y YB VBP VBN VREF VDD VSS VNW
QB NB B E1 sub! npn13G2 Nx=1 le=900n we=70n m=1
QBR VDD VREF E1 sub! npn13G2 Nx=1 le=900n we=70n m=1
QC E1 C1 T1 sub! npn13G2 Nx=1 le=900n we=70n m=1
QCR EX R1 T1 sub! npn13G2 Nx=1 le=900n we=70n m=1
QX VDD VREF EX sub! npn13G2 Nx=1 le=900n we=70n m=1
MPN NB VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MNT1 T1 VBN NS1 sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RS1 NS1 VSS sub! rsil w=0.5u l=10u m=1
QA YB A E2 sub! npn13G2 Nx=4 le=900n we=70n m=1
QAR Y VREF E2 sub! npn13G2 Nx=4 le=900n we=70n m=1
QN EC NB1 T2 sub! npn13G2 Nx=4 le=900n we=70n m=1
QNR E2 R1 T2 sub! npn13G2 Nx=4 le=900n we=70n m=1
QC2 Y VREF EC sub! npn13G2 Nx=4 le=900n we=70n m=1
MPA YB VBP VDD VNW sg13_hv_pmos W=32u L=0.4u ng=20 m=1
MPR Y VBP VDD VNW sg13_hv_pmos W=32u L=0.4u ng=20 m=1
MNT2 T2 VBN NS2 sub! sg13_hv_nmos W=32u L=1u ng=16 m=1
RS2 NS2 VSS sub! rsil w=2u l=10u m=1
QFC VDD C C1 sub! npn13G2 Nx=1 le=900n we=70n m=1
MNFC C1 VBN NSC sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RSFC NSC VSS sub! rsil w=0.5u l=10u m=1
QFR VDD VREF R1 sub! npn13G2 Nx=1 le=900n we=70n m=1
MNFR R1 VBN NSR sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RSFR NSR VSS sub! rsil w=0.5u l=10u m=1
QFN VDD NB NB1 sub! npn13G2 Nx=1 le=900n we=70n m=1
MNFN NB1 VBN NSN sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RSFN NSN VSS sub! rsil w=0.5u l=10u m=1
* Ties: the cell is wider than a tap spacing allows, so it carries its own (LU_a/LU_b).
RTP1 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP2 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP3 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP4 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP5 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP6 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP7 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP8 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTN1 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN2 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN3 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN4 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN5 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN6 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN7 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN8 VDD VNW ntap1 w=0.78u l=0.78u m=1
.ENDS
