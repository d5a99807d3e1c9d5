* afcml_sleep_1: sleep driver between the bias cell (VBP_I, VBN_I) and a block of afcml cells (VBP, VBN),
* sized for a block of up to 16 unit afcml_*_1 cells (a quarter of afcml_sleep_4's load: its bias-path
* devices a quarter as strong, the logic the same).
* SLEEP and SLEEPD are CMOS inputs (3.3 V = asleep); the complements are made here.
* States (SLEEP, SLEEPD):
*   (1,1) asleep   MPS (the sleep PMOS, gate A = !(SLEEP & SLEEPD)) holds VBP at VDD: every load
*                  gate at Vgs = 0. MNDW/MNDC (below) hold VBN at VSS: every tail off.
*                  All pass devices off.
*   (0,1) waking   MNPW (weak, gate A) brings the load gates down to VBP_I at a rate the bias cell's
*                  VBP amplifier follows; MNNW (weak, long channel, gate SLEEPB) lets VBN ramp up
*                  slowly, so the loads are biased before the tails conduct (tails into loads that
*                  are off saturate the HBTs and pull VREF down).
*   (0,0) awake    MNPS/MNNS (strong, gate ACT = !(SLEEP | SLEEPD)) join VBP and VBN to the bias at
*                  low impedance.
*   (1,0) parking  MNDW (gate SLEEP) switches in MNDC, a small current sink on the bias cell's VBN_I
*                  (a scaled copy of the tail reference): VBN ramps down at a steady rate, the
*                  tails ramp off while MNPW still biases the loads.
* Staged use (seed 001's intermediate mode): SLEEPD = SLEEP delayed, so the driver steps through
*   (0,1) on the way up and (1,0) on the way down, each long enough for the block to settle.
* Abrupt use: SLEEPD tied to SLEEP: (1,1) <-> (0,0) in one step (on the way down the loads switch
*   off while the tails are still ramping off).
* Pass devices are nmos only (VBP and VBN sit below VDD - 1.6 V, so a 3.3 V gate passes them).
* RJ: the SLEEP input reaches the gates through this rsil jumper (a few ohm): the planner brings no
*   P-band gate up to the SLEEP track (track 25, above the pmos), so the gates sit on SLEEPX.
* Logic (long channel, soft edges): MPI/MNI SLEEP -> SLEEPB; MPA1/MPA2/MNA1/MNA2 NAND -> A;
*   MPO1/MPO2/MNO1/MNO2 NOR -> ACT.
* Drain and source of some devices are written in the order the planner routes (the MOSFETs are
*   symmetric; LVS matches either way).
.SUBCKT afcml_sleep_1 SLEEP SLEEPD VBP_I VBN_I VBP VBN VDD VSS VNW
RJ SLEEP SLEEPX sub! rsil w=0.5u l=2u m=1
MPI SLEEPB SLEEPX VDD VNW sg13_hv_pmos W=2u L=1u ng=2 m=1
MNI SLEEPB SLEEPX VSS sub! sg13_hv_nmos W=1u L=1u m=1
MPA1 VDD SLEEPX A VNW sg13_hv_pmos W=2u L=1u ng=2 m=1
MPA2 VDD SLEEPD A VNW sg13_hv_pmos W=2u L=1u ng=2 m=1
MNA1 A SLEEPX NA sub! sg13_hv_nmos W=2u L=1u m=1
MNA2 NA SLEEPD VSS sub! sg13_hv_nmos W=2u L=1u m=1
MPO1 NO SLEEPX VDD VNW sg13_hv_pmos W=2u L=1u ng=2 m=1
MPO2 NO SLEEPD ACT VNW sg13_hv_pmos W=2u L=1u ng=2 m=1
MNO1 ACT SLEEPX VSS sub! sg13_hv_nmos W=1u L=1u m=1
MNO2 ACT SLEEPD VSS sub! sg13_hv_nmos W=1u L=1u m=1
MPS VBP A VDD VNW sg13_hv_pmos W=0.5u L=2u m=1
MNPW VBP_I A VBP sub! sg13_hv_nmos W=1u L=0.45u m=1
MNPS VBP_I ACT VBP sub! sg13_hv_nmos W=2u L=0.45u m=1
MNNW VBN_I SLEEPB VBN sub! sg13_hv_nmos W=0.5u L=16u m=1
MNNS VBN ACT VBN_I sub! sg13_hv_nmos W=1u L=0.45u m=1
MNDW VBN SLEEPX NDC sub! sg13_hv_nmos W=1u L=0.45u m=1
MNDC NDC VBN_I VSS sub! sg13_hv_nmos W=0.5u L=2u m=1
* Ties: the cell is wider than a tap spacing allows, so it carries its own (LU_a/LU_b).
RTP1 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP2 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP3 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTN1 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN2 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN3 VDD VNW ntap1 w=0.78u l=0.78u m=1
.ENDS
