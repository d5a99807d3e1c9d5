* afcml_bufd_4: single-ended ECL buffer/inverter, 4x tail current (I_TAIL_4 in tech/supply.yaml)
* A is compared against VREF; YB (collector of the input HBT) is the inverting output, Y the true one.
* Loads are sg13_hv_pmos in the linear region, gate on the VBP bias track (sleep: VBP -> VDD).
* Tail is an sg13_hv_nmos mirror with rsil degeneration, gate on the VBN track (sleep: VBN -> VSS).
.SUBCKT afcml_bufd_4 A Y YB VBP VBN VREF VDD VSS VNW
QA YB A TAIL sub! npn13G2 Nx=4 le=900n we=70n m=1
QR Y VREF TAIL sub! npn13G2 Nx=4 le=900n we=70n m=1
MPA YB VBP VDD VNW sg13_hv_pmos W=32u L=0.4u ng=20 m=1
MPR Y VBP VDD VNW sg13_hv_pmos W=32u L=0.4u ng=20 m=1
MNT TAIL VBN NS sub! sg13_hv_nmos W=32u L=1u ng=16 m=1
RS NS VSS sub! rsil w=2u l=10u m=1
* Ties: at 4x the cell is wider than a tap spacing allows, so it carries its own (LU_a/LU_b).
RTP1 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP2 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTN1 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN2 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN3 VDD VNW ntap1 w=0.78u l=0.78u m=1
.ENDS
