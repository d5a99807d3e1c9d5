* afcml_tiehi: a constant ECL high (Y = VDD) for inputs a netlist ties to 1.
* One sg13_hv_pmos load as every gate's (gate VBP) with no current through it: Y sits where a gate's
* high output sits, and an input HBT's base current sees the same source resistance. No tail, so
* VSS would reach no device: the cell carries a ptap1 (and an ntap1), and a placer may put it
* anywhere without taps beside it.
.SUBCKT afcml_tiehi Y VBP VDD VSS VNW
MPL Y VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
RTP1 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTN1 VDD VNW ntap1 w=0.78u l=0.78u m=1
.ENDS
