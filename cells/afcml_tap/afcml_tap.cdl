* afcml_tap: well and substrate ties for the tapless afcml cells on either side.
* ptap1 ties the substrate to VSS in the Q band; ntap1 ties the P band's NWell to VDD.
.SUBCKT afcml_tap VDD VSS VNW
RT1 VSS sub! ptap1 w=0.78u l=0.78u m=1
RT2 VDD VNW ntap1 w=0.78u l=0.78u m=1
.ENDS
