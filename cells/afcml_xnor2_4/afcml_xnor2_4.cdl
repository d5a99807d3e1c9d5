* afcml_xnor2_4: single-ended ECL XNOR2 (Y = !(A^B)), one output, 4x tail current (I_TAIL_4); the synthesis twin of afcml_xor2d_4.
* Same circuit as afcml_xor2d_4 with its true output removed: the collectors that drove
* that output go straight to VDD and its load is gone (no Miller load on their bases, one load less).
* Series gating, two levels: B1 = B - Vbe against R1 = VREF - Vbe (followers QFB, QFR) steers the tail
* to one of two A pairs whose collectors are cross-connected.
* Loads sg13_hv_pmos (gate VBP, sleep: VDD), tails sg13_hv_nmos + rsil (gate VBN, sleep: VSS).
.SUBCKT afcml_xnor2_4 A B Y VBP VBN VREF VDD VSS VNW
QA1 VDD A EB1 sub! npn13G2 Nx=4 le=900n we=70n m=1
QA1R Y VREF EB1 sub! npn13G2 Nx=4 le=900n we=70n m=1
QA0 Y A EB0 sub! npn13G2 Nx=4 le=900n we=70n m=1
QA0R VDD VREF EB0 sub! npn13G2 Nx=4 le=900n we=70n m=1
QB EB1 B1 T sub! npn13G2 Nx=4 le=900n we=70n m=1
QBR EB0 R1 T sub! npn13G2 Nx=4 le=900n we=70n m=1
MPA Y VBP VDD VNW sg13_hv_pmos W=32u L=0.4u ng=20 m=1
MNT T VBN NS sub! sg13_hv_nmos W=32u L=1u ng=16 m=1
RS NS VSS sub! rsil w=2u l=10u m=1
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
