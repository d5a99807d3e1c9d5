* afcml_nor2_4: single-ended ECL NOR2 (Y = !(A|B)), one output, 4x tail current (I_TAIL_4); the synthesis twin of afcml_or2d_4.
* Same circuit as afcml_or2d_4 with its true output removed: the collectors that drove
* that output go straight to VDD and its load is gone (no Miller load on their bases, one load less).
* One level: A and B in parallel against VREF, one tail.
* Loads sg13_hv_pmos (gate VBP, sleep: VDD), tails sg13_hv_nmos + rsil (gate VBN, sleep: VSS).
.SUBCKT afcml_nor2_4 A B Y VBP VBN VREF VDD VSS VNW
QA Y A T sub! npn13G2 Nx=4 le=900n we=70n m=1
QB Y B T sub! npn13G2 Nx=4 le=900n we=70n m=1
QR VDD VREF T sub! npn13G2 Nx=4 le=900n we=70n m=1
MPA Y VBP VDD VNW sg13_hv_pmos W=32u L=0.4u ng=20 m=1
MNT T VBN NS sub! sg13_hv_nmos W=32u L=1u ng=16 m=1
RS NS VSS sub! rsil w=2u l=10u m=1
* Ties: the cell is wider than a tap spacing allows, so it carries its own (LU_a/LU_b).
RTP1 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP2 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP3 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTN1 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN2 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN3 VDD VNW ntap1 w=0.78u l=0.78u m=1
.ENDS
