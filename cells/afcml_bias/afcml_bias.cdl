* afcml_bias: replica bias for the afcml cells (VDD 3.3 V, swing dV, VREF = VDD - dV/2; tech/supply.yaml)
* Divider   R2A/R2B/R3 (rppd, one material): VREF = VDD - dV/2, VL = VDD - dV, dV = VDD*(R2A+R2B)/(R2A+R2B+R3).
* Reference the amplifier's tail current, TA -> R1 -> diode MNB + RSB (exactly the unit tail geometry) -> VBN;
*           every unit tail mirrors it 1:1 (I = (VL - Vbe - VBN)/R1, Vbe and VBN temperature drifts cancel).
* Replica   MPL (unit load, gate VBP) + QL (base at VDD: the ON branch) + QL2 (diode) + MNL/RSL (unit tail) -> CR.
*           QL2 drops the replica's tail node one Vbe, to where the two-level cells' tails sit (~1.7 V):
*           the tail nmos current depends on its Vds (~6 %/V), and the deepest trees set the slow-corner eye.
* Amplifier npn pair Q1/Q2 (bases CR and VL, common emitter TA), collectors loaded by RL1/RL2 and folded
*           through the pmos common-gate pair MPF1/MPF2 (gates on VBN) into the nmos mirror MN1/MN2:
*           a symmetric folded-cascode OTA whose only high-impedance node is VBP; the loop forces CR = VL.
* MPC       compensation (pmos gate cap VBP-VDD): the dominant pole is on VBP.
.SUBCKT afcml_bias VBP VBN VREF VDD VSS VNW
R2A VDD VREF sub! rppd w=2u l=4.3u m=1
R2B VREF VL sub! rppd w=2u l=4.3u m=1
R3 VL VSS sub! rppd w=0.5u l=19.4u m=1
R1 TA VBN sub! rppd w=0.5u l=5.8u m=1
MNB VBN VBN NSB sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RSB NSB VSS sub! rsil w=0.5u l=10u m=1
MPL CR VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
QL CR VDD TE sub! npn13G2 Nx=1 le=900n we=70n m=1
QL2 TE TE TR sub! npn13G2 Nx=1 le=900n we=70n m=1
MNL TR VBN NSL sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RSL NSL VSS sub! rsil w=0.5u l=10u m=1
Q1 N1 CR TA sub! npn13G2 Nx=1 le=900n we=70n m=1
Q2 N2 VL TA sub! npn13G2 Nx=1 le=900n we=70n m=1
RL1 VDD N1 sub! rppd w=0.5u l=5u m=1
RL2 VDD N2 sub! rppd w=0.5u l=5u m=1
MPF1 M1 VBN N1 VNW sg13_hv_pmos W=4u L=0.5u ng=4 m=1
MPF2 VBP VBN N2 VNW sg13_hv_pmos W=4u L=0.5u ng=4 m=1
MN1 M1 M1 VSS sub! sg13_hv_nmos W=2u L=1u m=1
MN2 VBP M1 VSS sub! sg13_hv_nmos W=2u L=1u m=1
* MPC1-10: the compensation cap as ten parallel 1u/10u gates, so ntaps can sit between them
MPC1 VDD VBP VDD VNW sg13_hv_pmos W=1u L=10u m=1
MPC2 VDD VBP VDD VNW sg13_hv_pmos W=1u L=10u m=1
MPC3 VDD VBP VDD VNW sg13_hv_pmos W=1u L=10u m=1
MPC4 VDD VBP VDD VNW sg13_hv_pmos W=1u L=10u m=1
MPC5 VDD VBP VDD VNW sg13_hv_pmos W=1u L=10u m=1
MPC6 VDD VBP VDD VNW sg13_hv_pmos W=1u L=10u m=1
MPC7 VDD VBP VDD VNW sg13_hv_pmos W=1u L=10u m=1
MPC8 VDD VBP VDD VNW sg13_hv_pmos W=1u L=10u m=1
MPC9 VDD VBP VDD VNW sg13_hv_pmos W=1u L=10u m=1
MPC10 VDD VBP VDD VNW sg13_hv_pmos W=1u L=10u m=1
* Ties: the bias cell is wider than a tap spacing allows, so it carries its own (LU_a/LU_b).
RTP1 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP2 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP3 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTN1 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN2 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN3 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN4 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN5 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN6 VDD VNW ntap1 w=0.78u l=0.78u m=1
.ENDS
