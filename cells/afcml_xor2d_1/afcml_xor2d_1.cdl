* afcml_xor2d_1: single-ended ECL XOR2/XNOR2 (Y = A^B, YB = !(A^B)), unit tail current (I_TAIL_1).
* Series gating, two levels. Level 2: B1 = B - Vbe against R1 = VREF - Vbe (matched followers QFB, QFR)
* steers the tail to one of two A pairs (A against VREF) whose collectors are cross-connected:
* under B = 1 A = 1 pulls Y low, under B = 0 A = 1 pulls YB low.
* Loads sg13_hv_pmos (gate VBP), tails sg13_hv_nmos + rsil (gate VBN), as in afcml_bufd_1.
.SUBCKT afcml_xor2d_1 A B Y YB VBP VBN VREF VDD VSS VNW
QA1 Y A EB1 sub! npn13G2 Nx=1 le=900n we=70n m=1
QA1R YB VREF EB1 sub! npn13G2 Nx=1 le=900n we=70n m=1
QA0 YB A EB0 sub! npn13G2 Nx=1 le=900n we=70n m=1
QA0R Y VREF EB0 sub! npn13G2 Nx=1 le=900n we=70n m=1
QB EB1 B1 T sub! npn13G2 Nx=1 le=900n we=70n m=1
QBR EB0 R1 T sub! npn13G2 Nx=1 le=900n we=70n m=1
MPA YB VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MPR Y VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MNT T VBN NS sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RS NS VSS sub! rsil w=0.5u l=10u m=1
QFB VDD B B1 sub! npn13G2 Nx=1 le=900n we=70n m=1
MNFB B1 VBN NSB sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RSFB NSB VSS sub! rsil w=0.5u l=10u m=1
QFR VDD VREF R1 sub! npn13G2 Nx=1 le=900n we=70n m=1
MNFR R1 VBN NSR sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RSFR NSR VSS sub! rsil w=0.5u l=10u m=1
* Ties: the cell is wider than a tap spacing allows, so it carries its own (LU_a/LU_b).
RTP1 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP2 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP3 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP4 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP5 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTN1 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN2 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN3 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN4 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN5 VDD VNW ntap1 w=0.78u l=0.78u m=1
.ENDS
