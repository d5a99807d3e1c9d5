* afcml_inv_1: single-ended ECL inverter (Y = !A), one output, unit tail current (I_TAIL_1); the synthesis twin of afcml_bufd_1.
* Same circuit as afcml_bufd_1 with its true output removed: the collectors that drove
* that output go straight to VDD and its load is gone (no Miller load on their bases, one load less).
* A is compared against VREF (QA against QR, one tail).
* Loads sg13_hv_pmos (gate VBP, sleep: VDD), tails sg13_hv_nmos + rsil (gate VBN, sleep: VSS).
.SUBCKT afcml_inv_1 A Y VBP VBN VREF VDD VSS VNW
QA Y A TAIL sub! npn13G2 Nx=1 le=900n we=70n m=1
QR VDD VREF TAIL sub! npn13G2 Nx=1 le=900n we=70n m=1
MPA Y VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MNT TAIL VBN NS sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RS NS VSS sub! rsil w=0.5u l=10u m=1
.ENDS
