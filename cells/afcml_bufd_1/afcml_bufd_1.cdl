* afcml_bufd_1: single-ended ECL buffer/inverter, unit tail current (I_TAIL_1 in tech/supply.yaml)
* A is compared against VREF; YB (collector of the input HBT) is the inverting output, Y the true one.
* Loads are sg13_hv_pmos in the linear region, gate on the VBP bias track (sleep: VBP -> VDD).
* Tail is an sg13_hv_nmos mirror with rsil degeneration, gate on the VBN track (sleep: VBN -> VSS).
.SUBCKT afcml_bufd_1 A Y YB VBP VBN VREF VDD VSS VNW
QA YB A TAIL sub! npn13G2 Nx=1 le=900n we=70n m=1
QR Y VREF TAIL sub! npn13G2 Nx=1 le=900n we=70n m=1
MPA YB VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MPR Y VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MNT TAIL VBN NS sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RS NS VSS sub! rsil w=0.5u l=10u m=1
.ENDS
