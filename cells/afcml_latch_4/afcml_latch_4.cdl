* afcml_latch_4: single-ended ECL D-latch, transparent when CK = 1 (Q = D, QB = !D), holds when
* CK = 0; unit tail currents (I_TAIL_1) in the storage
* core(s), a 4x output stage (I_TAIL_4). Supply VDD 3.3 V, swing dV 0.35 V, VREF = VDD - dV/2
* (tech/supply.yaml).
* Storage core (tail T, outputs L/LB, series gating, two levels):
*   Level 2: C1 = CK - Vbe against R1 = VREF - Vbe (matched followers QFC, QFR) steers the tail to
*     the data pair (CK = 1, node ED) or the hold pair (CK = 0, node EH).
*   Level 1, data pair: QD (base D) on LB against QDR (base VREF) on L: D = 1 pulls LB low.
*   Level 1, hold pair: QH (base L) on LB against QHR (base VREF) on L. Single-ended storage: the
*     pair compares the stored node L itself against VREF; L high (VDD) keeps the tail on LB (LB low,
*     L's load carries no current, L stays at VDD); L low (VDD - dV) keeps it on QHR, i.e. on L itself.
*     Both loads are present, so L/LB are complementary in every state.
* Output stage (tail TO): QO (base LB) on Q against QOR (base VREF) on QB, an inverter as afcml_bufd_4.
*   The storage nodes carry a clock-edge glitch (at each clock edge the tail node and the emitter
*   node of the pair taking over recharge: ~0.15-0.2 dV on the low node); the output stage,
*   switched hard by LB (dV/2 from VREF), passes it attenuated, and a load on Q/QB cannot disturb
*   the storage. Taken from the complement node LB it was ~10 ps faster (clock to Q, typ) than
*   from L.
* Headroom per level (VDD 3.3 V = load drop + Vce of each level + tail node; Vbe ~0.82 V typ):
*   load drop dV 0.35 | L1 (data, hold and output pairs) Vce 0.47 (base VDD, collector VDD - dV)
*   to 0.65 (base VREF) | L2 (clock pairs) Vce 0.47-0.9 (emitters ~2.3-2.5 V) | tail nodes of the
*   core 1.49-1.66 V, of the output stage ~2.3 V (>= 1.1 V: nmos + rsil above the knee).
*   afcml.seqsim measured (schematic): conducting Vce >= 0.46 V typ, >= 0.39 V slow (min 0.3);
*   largest Vce 1.19 V typ, 1.09 V slow (off devices and the followers; max 1.6 V).
* Loads sg13_hv_pmos (gate VBP), tails and follower sinks sg13_hv_nmos + rsil (gate VBN); storage
* core(s) and followers unit, the output stage 4x (npn13G2 Nx=4, loads W=32u ng=20, tail W=32u
* ng=16 + rsil w=2u), as the output stages of afcml_and3_4.
.SUBCKT afcml_latch_4 D CK Q QB VBP VBN VREF VDD VSS VNW
QD LB D ED sub! npn13G2 Nx=1 le=900n we=70n m=1
QDR L VREF ED sub! npn13G2 Nx=1 le=900n we=70n m=1
QH LB L EH sub! npn13G2 Nx=1 le=900n we=70n m=1
QHR L VREF EH sub! npn13G2 Nx=1 le=900n we=70n m=1
QC ED C1 T sub! npn13G2 Nx=1 le=900n we=70n m=1
QCR EH R1 T sub! npn13G2 Nx=1 le=900n we=70n m=1
MPL LB VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MPLR L VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MNT T VBN NS sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RS NS VSS sub! rsil w=0.5u l=10u m=1
QO Q LB TO sub! npn13G2 Nx=4 le=900n we=70n m=1
QOR QB VREF TO sub! npn13G2 Nx=4 le=900n we=70n m=1
MPO QB VBP VDD VNW sg13_hv_pmos W=32u L=0.4u ng=20 m=1
MPOR Q VBP VDD VNW sg13_hv_pmos W=32u L=0.4u ng=20 m=1
MNTO TO VBN NSO sub! sg13_hv_nmos W=32u L=1u ng=16 m=1
RSO NSO VSS sub! rsil w=2u l=10u m=1
QFC VDD CK C1 sub! npn13G2 Nx=1 le=900n we=70n m=1
MNFC C1 VBN NSC sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RSFC NSC VSS sub! rsil w=0.5u l=10u m=1
QFR VDD VREF R1 sub! npn13G2 Nx=1 le=900n we=70n m=1
MNFR R1 VBN NSR sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RSFR NSR VSS sub! rsil w=0.5u l=10u m=1
* Ties: the cell is wider than a tap spacing allows, so it carries its own (LU_a/LU_b).
RTP1 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP2 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP3 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP4 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP5 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP6 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTN1 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN2 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN3 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN4 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN5 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN6 VDD VNW ntap1 w=0.78u l=0.78u m=1
.ENDS
