* afcml_div2_4: single-ended ECL divide-by-2: the master-slave flip-flop of afcml_dff_4 with the
* slave's state fed back inverted to the master's data input (D = SB inside the cell): Q and QB
* toggle on every rising edge of CK; unit tail currents (I_TAIL_1) in the storage
* core(s), a 4x output stage (I_TAIL_4). Supply VDD 3.3 V, swing dV 0.35 V,
* VREF = VDD - dV/2 (tech/supply.yaml).
* Two storage cores in the style of afcml_latch_1 share the clock followers:
*   C1 = CK - Vbe against R1 = VREF - Vbe (matched followers QFC, QFR) at level 2 of both trees.
* Master (tail TM, nodes M/MB): transparent when CK = 0 (data pair QMD/QMDR, base SB against VREF, on
*   the R1 side, node EDM), holds when CK = 1 (hold pair QMH/QMHR on the C1 side, node EHM).
* Slave (tail TS, nodes S/SB): transparent when CK = 1 (data pair QSD/QSDR, base M against VREF, on
*   the C1 side, node EDS), holds when CK = 0 (hold pair QSH/QSHR on the R1 side, node EHS).
* Each hold pair stores single-ended: it compares its own true node (M, S) against VREF, input side
*   on the complement (MB, SB), reference side on the true node; both loads are present.
* The feedback comes from the slave core (SB), not from the output stage, so the loop is two
*   latches long.
* Output stage (tail TO): QO (base SB) on Q against QOR (base VREF) on QB, an inverter as afcml_bufd_4.
*   The storage nodes carry a clock-edge glitch (at each clock edge the tail node and the emitter
*   node of the pair taking over recharge: ~0.15-0.2 dV on the low node); the output stage,
*   switched hard by SB (dV/2 from VREF), passes it attenuated, and a load on Q/QB cannot disturb
*   the storage. Taken from the complement node SB it was ~10 ps faster (clock to Q, typ) than
*   from S.
* Headroom per level (VDD 3.3 V = load drop + Vce of each level + tail node; Vbe ~0.82 V typ):
*   load drop dV 0.35 | L1 (data, hold and output pairs) Vce 0.47 (base VDD, collector VDD - dV)
*   to 0.65 (base VREF) | L2 (clock pairs) Vce 0.47-0.9 (emitters ~2.3-2.5 V) | tail nodes of the
*   cores 1.49-1.66 V, of the output stage ~2.3 V (>= 1.1 V: nmos + rsil above the knee).
*   afcml.seqsim measured (schematic): conducting Vce >= 0.46 V typ, >= 0.39 V slow (min 0.3);
*   largest Vce 1.19 V typ, 1.09 V slow (off devices and the followers; max 1.6 V).
* Loads sg13_hv_pmos (gate VBP), tails and follower sinks sg13_hv_nmos + rsil (gate VBN); storage
* core(s) and followers unit, the output stage 4x (npn13G2 Nx=4, loads W=32u ng=20, tail W=32u
* ng=16 + rsil w=2u), as the output stages of afcml_and3_4.
.SUBCKT afcml_div2_4 CK Q QB VBP VBN VREF VDD VSS VNW
QMD MB SB EDM sub! npn13G2 Nx=1 le=900n we=70n m=1
QMDR M VREF EDM sub! npn13G2 Nx=1 le=900n we=70n m=1
QMH MB M EHM sub! npn13G2 Nx=1 le=900n we=70n m=1
QMHR M VREF EHM sub! npn13G2 Nx=1 le=900n we=70n m=1
QMC EHM C1 TM sub! npn13G2 Nx=1 le=900n we=70n m=1
QMCR EDM R1 TM sub! npn13G2 Nx=1 le=900n we=70n m=1
MPM MB VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MPMR M VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MNTM TM VBN NSM sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RSM NSM VSS sub! rsil w=0.5u l=10u m=1
QSD SB M EDS sub! npn13G2 Nx=1 le=900n we=70n m=1
QSDR S VREF EDS sub! npn13G2 Nx=1 le=900n we=70n m=1
QSH SB S EHS sub! npn13G2 Nx=1 le=900n we=70n m=1
QSHR S VREF EHS sub! npn13G2 Nx=1 le=900n we=70n m=1
QSC EDS C1 TS sub! npn13G2 Nx=1 le=900n we=70n m=1
QSCR EHS R1 TS sub! npn13G2 Nx=1 le=900n we=70n m=1
MPS SB VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MPSR S VBP VDD VNW sg13_hv_pmos W=8u L=0.4u ng=5 m=1
MNTS TS VBN NSS sub! sg13_hv_nmos W=8u L=1u ng=4 m=1
RSS NSS VSS sub! rsil w=0.5u l=10u m=1
QO Q SB TO sub! npn13G2 Nx=4 le=900n we=70n m=1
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
RTP7 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP8 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP9 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTP10 VSS sub! ptap1 w=0.78u l=0.78u m=1
RTN1 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN2 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN3 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN4 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN5 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN6 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN7 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN8 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN9 VDD VNW ntap1 w=0.78u l=0.78u m=1
RTN10 VDD VNW ntap1 w=0.78u l=0.78u m=1
.ENDS
