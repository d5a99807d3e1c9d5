* afcml_mux2_1: single-ended ECL 2:1 multiplexer (Y = S ? B : A, YB its complement), unit tail (I_TAIL_1).
* Series gating, two levels. Level 2: S1 = S - Vbe against R1 = VREF - Vbe (matched followers QFS, QFR)
* steers the tail to the B pair (S = 1) or the A pair (S = 0); both pairs compare against VREF and
* share the collectors (input side on YB, reference side on Y).
* Loads sg13_hv_pmos (gate VBP), tails sg13_hv_nmos + rsil (gate VBN), as in afcml_bufd_1.
.SUBCKT afcml_mux2_1 A B S Y YB VBP VBN VREF VDD VSS VNW
QB YB B ES1 sub! npn13G2 Nx=1 le=900n we=70n m=1
QBR Y VREF ES1 sub! npn13G2 Nx=1 le=900n we=70n m=1
QA YB A ES0 sub! npn13G2 Nx=1 le=900n we=70n m=1
QAR Y VREF ES0 sub! npn13G2 Nx=1 le=900n we=70n m=1
QS ES1 S1 T sub! npn13G2 Nx=1 le=900n we=70n m=1
QSR ES0 R1 T sub! npn13G2 Nx=1 le=900n we=70n m=1
MPA YB VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MPR Y VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MNT T VBN NS sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RS NS VSS sub! rsil w=0.5u l=10u m=1
QFS VDD S S1 sub! npn13G2 Nx=1 le=900n we=70n m=1
MNFS S1 VBN NSS sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RSFS NSS VSS sub! rsil w=0.5u l=10u m=1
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
