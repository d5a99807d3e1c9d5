* afcml_tielo: a constant ECL low (Y = VDD - dV) for inputs a netlist ties to 0.
* A gate's load (sg13_hv_pmos, gate VBP) carrying a gate's unit tail (sg13_hv_nmos + rsil, gate VBN):
* the replica bias sets the load's drop at that current to dV, so Y tracks a gate's low output over
* corners. No HBT (nothing to switch); the tail's Vds is Y minus its rsil drop, ~2.9 V.
.SUBCKT afcml_tielo Y VBP VBN VDD VSS VNW
MPL Y VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MNT Y VBN NS sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RS NS VSS sub! rsil w=0.5u l=10u m=1
.ENDS
