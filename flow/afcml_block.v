// afcml_block: the library's demonstrator, written by hand (not synthesised).
//   - divider chain: div2_4 (f/2) -> div2_1 (f/4) -> dff_4 wired as a toggle (f/8);
//   - a 2-bit adder of latched / buffered operands (fa_1, fa_4) with a carry-lookahead
//     replica of the top carry (and2/or2/and3/or3): CHK = carry xor lookahead carry
//     is 0 in a working block;
//   - parity and selection (xor2_4, mux2_1, mux2_4, or3_1) into a registered output R (dff_1).
// Every row cell of the library appears once; the bias cell feeds the sleep driver
// (VBP_I / VBN_I: ordinary routed nets) and the driver feeds the block's VBP / VBN tracks.
// VDD, VSS and the NWell net VNW are connected by the flow (global connections), not here.
// Instance names: u_* are block cells (on the VBP / VBN tracks); bias0 is the bias cell,
// kept off the block's VBP / VBN tracks (flow/place.tcl).
module afcml_block (CK, A0, A1, B0, B1, CI, EN, SEL, SLEEP, SLEEPD,
                    Q2, Q4, Q8, S0, S1, CO, CHK, R);
  input CK, A0, A1, B0, B1, CI, EN, SEL, SLEEP, SLEEPD;
  output Q2, Q4, Q8, S0, S1, CO, CHK, R;
  wire VBP, VBN, VREF, VBP_I, VBN_I;
  wire a0_l, a0_l_n, b0_l, b0_l_n, a1_b, a1_b_n, b1_b, b1_b_n, ci_g, ci_g_n;
  wire s0_n, s1_n, c0, c0_n, co_n;
  wire g1, g1_n, p1, p1_n, p0, p0_n, pg, pg_n, ppc, ppc_n, cla, cla_n, chk_n;
  wire par, par_n, m1, m1_n, m2, m2_n, any, any_n, r_n;
  wire q2_n, q4_n, q8_n;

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
  afcml_buf_1 u_buf_a1 (.A(A1), .Y(a1_b), .YB(a1_b_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_buf_4 u_buf_b1 (.A(B1), .Y(b1_b), .YB(b1_b_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_and2_1 u_cin (.A(CI), .B(EN), .Y(ci_g), .YB(ci_g_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));

  // ripple adder
  afcml_fa_1 u_fa0 (.A(a0_l), .B(b0_l), .CI(ci_g), .S(S0), .SB(s0_n), .CO(c0), .COB(c0_n),
                    .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_fa_4 u_fa1 (.A(a1_b), .B(b1_b), .CI(c0), .S(S1), .SB(s1_n), .CO(CO), .COB(co_n),
                    .VBP(VBP), .VBN(VBN), .VREF(VREF));

  // lookahead replica of CO: g1 | p1 & a0_l & b0_l | p1 & p0 & ci_g
  afcml_and2_4 u_g1 (.A(a1_b), .B(b1_b), .Y(g1), .YB(g1_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_or2_1 u_p1 (.A(a1_b), .B(b1_b), .Y(p1), .YB(p1_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_or2_4 u_p0 (.A(a0_l), .B(b0_l), .Y(p0), .YB(p0_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_and3_1 u_pg (.A(p1), .B(a0_l), .C(b0_l), .Y(pg), .YB(pg_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_and3_4 u_ppc (.A(p1), .B(p0), .C(ci_g), .Y(ppc), .YB(ppc_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_or3_4 u_cla (.A(g1), .B(pg), .C(ppc), .Y(cla), .YB(cla_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_xor2_1 u_chk (.A(CO), .B(cla), .Y(CHK), .YB(chk_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));

  // parity, selection, registered output
  afcml_xor2_4 u_par (.A(S0), .B(S1), .Y(par), .YB(par_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_mux2_1 u_m1 (.A(S1), .B(par), .S(SEL), .Y(m1), .YB(m1_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_mux2_4 u_m2 (.A(CO), .B(CHK), .S(SEL), .Y(m2), .YB(m2_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_or3_1 u_any (.A(m1), .B(m2), .C(S0), .Y(any), .YB(any_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));
  afcml_dff_1 u_reg (.D(any), .CK(CK), .Q(R), .QB(r_n), .VBP(VBP), .VBN(VBN), .VREF(VREF));

  // well and substrate ties either side of the tapless buffer (abutting it: flow/place.tcl)
  afcml_tap u_tap_l ();
  afcml_tap u_tap_r ();
endmodule
