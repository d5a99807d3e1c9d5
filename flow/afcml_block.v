// afcml_block: the library's demonstrator, written by hand (not synthesised).
//   - divider chain: div2_4 (f/2) -> div2_1 (f/4) -> dff_4 wired as a toggle (f/8);
//   - a 2-bit adder of latched / buffered operands (fa_1, fa_4) with a carry-lookahead
//     replica of the top carry (and2d/or2d/and3/or3): CHK = carry xor lookahead carry
//     is 0 in a working block;
//   - parity and selection (xor2d_4, mux2_1, mux2_4, or3_1) into a registered output R (dff_1);
//   - a 2-bit magnitude comparator of the same operands in one-output cells (GT: A > B,
//     NE: A != B, GE: A >= B), the lowest stage of a cascade: its cascade inputs, active low,
//     are tied (tiehi: nothing greater below, tielo: equal below).
// Every row cell of the library appears once (the tap cell beside each tapless cell, from the
// flow); the bias cell feeds the sleep driver (VBP_I / VBN_I: ordinary routed nets) and the
// driver feeds the block's VBP / VBN tracks.
// VDD, VSS and the NWell net VNW are connected by the flow (global connections), not here.
// Instance names: u_* are block cells (on the VBP / VBN tracks); bias0 is the bias cell,
// kept off the block's VBP / VBN tracks (flow/place.tcl). The well and substrate ties of the
// tapless cells (afcml_tap) are not written here: the flow puts them in (flow/taps.tcl).
module afcml_block (CK, A0, A1, B0, B1, CI, EN, SEL, SLEEP, SLEEPD,
                    Q2, Q4, Q8, S0, S1, CO, CHK, R, GT, NE, GE);
  input CK, A0, A1, B0, B1, CI, EN, SEL, SLEEP, SLEEPD;
  output Q2, Q4, Q8, S0, S1, CO, CHK, R, GT, NE, GE;
  wire VBP, VBN, VREF, VBP_I, VBN_I;
  wire a0_l, a0_l_n, b0_l, b0_l_n, a1_b, a1_b_n, b1_b, b1_b_n, ci_g, ci_g_n;
  wire s0_n, s1_n, c0, c0_n, co_n;
  wire g1, g1_n, p1, p1_n, p0, p0_n, pg, pg_n, ppc, ppc_n, cla, cla_n, chk_n;
  wire par, par_n, m1, m1_n, m2, m2_n, any, any_n, r_n;
  wire q2_n, q4_n, q8_n;
  wire c_gti_n, c_eqi_n, c_d1, c_d0, c_e1, c_nb1, c_g1, c_nb0, c_g0_n, c_p0_n, c_q0_n, c_r1, c_gt, c_eq, c_ne;

  // bias and sleep
  afcml_bias bias0 (.VBP(VBP_I), .VBN(VBN_I), .VREF(VREF));
  afcml_sleep_4 u_sleep (.SLEEP(SLEEP), .SLEEPD(SLEEPD), .VBP_I(VBP_I), .VBN_I(VBN_I),
                         .VBP(VBP), .VBN(VBN));

  // divider chain
  afcml_div2_4 u_div2 (.CK(CK), .Q(Q2), .QB(q2_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_div2_1 u_div4 (.CK(Q2), .Q(Q4), .QB(q4_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_dff_4 u_div8 (.D(q8_n), .CK(Q4), .Q(Q8), .QB(q8_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));

  // operands: bit 0 latched (transparent at CK = 1), bit 1 buffered
  afcml_latch_1 u_lat_a0 (.D(A0), .CK(CK), .Q(a0_l), .QB(a0_l_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_latch_4 u_lat_b0 (.D(B0), .CK(CK), .Q(b0_l), .QB(b0_l_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_bufd_1 u_buf_a1 (.A(A1), .Y(a1_b), .YB(a1_b_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_bufd_4 u_buf_b1 (.A(B1), .Y(b1_b), .YB(b1_b_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_and2d_1 u_cin (.A(CI), .B(EN), .Y(ci_g), .YB(ci_g_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));

  // ripple adder
  afcml_fa_1 u_fa0 (.A(a0_l), .B(b0_l), .CI(ci_g), .S(S0), .SB(s0_n), .CO(c0), .COB(c0_n),
                    .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_fa_4 u_fa1 (.A(a1_b), .B(b1_b), .CI(c0), .S(S1), .SB(s1_n), .CO(CO), .COB(co_n),
                    .VBP(VBP), .VBN(VBN), .VREF(VREF));

  // lookahead replica of CO: g1 | p1 & a0_l & b0_l | p1 & p0 & ci_g
  afcml_and2d_4 u_g1 (.A(a1_b), .B(b1_b), .Y(g1), .YB(g1_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_or2d_1 u_p1 (.A(a1_b), .B(b1_b), .Y(p1), .YB(p1_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_or2d_4 u_p0 (.A(a0_l), .B(b0_l), .Y(p0), .YB(p0_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_and3_1 u_pg (.A(p1), .B(a0_l), .C(b0_l), .Y(pg), .YB(pg_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_and3_4 u_ppc (.A(p1), .B(p0), .C(ci_g), .Y(ppc), .YB(ppc_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_or3_4 u_cla (.A(g1), .B(pg), .C(ppc), .Y(cla), .YB(cla_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_xor2d_1 u_chk (.A(CO), .B(cla), .Y(CHK), .YB(chk_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));

  // parity, selection, registered output
  afcml_xor2d_4 u_par (.A(S0), .B(S1), .Y(par), .YB(par_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_mux2_1 u_m1 (.A(S1), .B(par), .S(SEL), .Y(m1), .YB(m1_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_mux2_4 u_m2 (.A(CO), .B(CHK), .S(SEL), .Y(m2), .YB(m2_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_or3_1 u_any (.A(m1), .B(m2), .C(S0), .Y(any), .YB(any_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_dff_1 u_reg (.D(any), .CK(CK), .Q(R), .QB(r_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));

  // comparator (c_*): GT = a1 & !b1 | e1 & (a0 & !b0 | e0 & GTI), NE = !(e1 & e0 & EQI),
  // GE = !(GT ^ NE), where ei = !(ai ^ bi), GTI = !c_gti_n, EQI = !c_eqi_n
  afcml_tiehi u_cgti (.Y(c_gti_n), .VBP(VBP));
  afcml_tielo u_ceqi (.Y(c_eqi_n), .VBP(VBP), .VBN(VBN));
  afcml_xor2_1 u_cd1 (.A(a1_b), .B(b1_b), .Y(c_d1), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_xor2_4 u_cd0 (.A(a0_l), .B(b0_l), .Y(c_d0), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_xnor2_1 u_ce1 (.A(a1_b), .B(b1_b), .Y(c_e1), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_inv_1 u_cnb1 (.A(b1_b), .Y(c_nb1), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_and2_1 u_cg1 (.A(a1_b), .B(c_nb1), .Y(c_g1), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_inv_4 u_cnb0 (.A(b0_l), .Y(c_nb0), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_nand2_4 u_cg0 (.A(a0_l), .B(c_nb0), .Y(c_g0_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_or2_4 u_cp0 (.A(c_d0), .B(c_gti_n), .Y(c_p0_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_and2_4 u_cq0 (.A(c_g0_n), .B(c_p0_n), .Y(c_q0_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_nor2_1 u_cr1 (.A(c_d1), .B(c_q0_n), .Y(c_r1), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_or2_1 u_cgt (.A(c_g1), .B(c_r1), .Y(c_gt), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_nor2_4 u_ceq (.A(c_d0), .B(c_eqi_n), .Y(c_eq), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_nand2_1 u_cne (.A(c_e1), .B(c_eq), .Y(c_ne), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_xnor2_4 u_cge (.A(c_gt), .B(c_ne), .Y(GE), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  // output drivers of GT and NE (each also feeds GE)
  afcml_buf_4 u_cgto (.A(c_gt), .Y(GT), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_buf_1 u_cneo (.A(c_ne), .Y(NE), .VBP(VBP), .VBN(VBN), .VREF(VREF));
endmodule
