* afcml_or3_1: single-ended ECL OR3/NOR3 (Y = A|B|C, YB = !(A|B|C)), unit tail current (I_TAIL_1).
* One level: A, B and C in parallel (collectors on YB) against VREF (collector Y), one tail.
* Loads sg13_hv_pmos (gate VBP), tail sg13_hv_nmos + rsil (gate VBN), as in afcml_bufd_1.
.SUBCKT afcml_or3_1 A B C Y YB VBP VBN VREF VDD VSS VNW
QA YB A T sub! npn13G2 Nx=1 le=900n we=70n m=1
QB YB B T sub! npn13G2 Nx=1 le=900n we=70n m=1
QC YB C T sub! npn13G2 Nx=1 le=900n we=70n m=1
QR Y VREF T sub! npn13G2 Nx=1 le=900n we=70n m=1
MPA YB VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MPR Y VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MNT T VBN NS sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RS NS VSS sub! rsil w=0.5u l=10u m=1
* Ties: the cell is wider than a tap spacing allows, so it carries its own (LU_a/LU_b).
RTP1 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP2 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP3 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTN1 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN2 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN3 VDD VNW ntap1 w=0.78u l=0.78u m=1
.ENDS
