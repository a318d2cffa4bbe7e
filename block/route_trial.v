// Route trial: every cell of the library once (and kit buffers), to check that the router
// reaches every pin (`make route-trial`; result in build/route_trial/work/reports/).
module sbox_dr (clk, x, k, q_t, q_f);
  input clk; input [3:0] x, k; output [3:0] q_t, q_f;
  wire clk_p, a_t, a_f, b_t, b_f, c_t, c_f, d_t, d_f, e_t, e_f, done_n;
  skedl_dr__clkbuf_1 u0 (.A(clk), .X(clk_p));
  skedl_dr__s2dr_1 u1 (.A(x[0]), .CLK(clk_p), .X_T(a_t), .X_F(a_f));
  skedl_dr__s2dr_1 u2 (.A(k[0]), .CLK(clk_p), .X_T(b_t), .X_F(b_f));
  skedl_dr__and2_1 u3 (.A_T(a_t), .A_F(a_f), .B_T(b_t), .B_F(b_f), .CLK(clk_p), .X_T(c_t), .X_F(c_f));
  skedl_dr__xor2_1 u4 (.A_T(a_t), .A_F(a_f), .B_T(b_t), .B_F(b_f), .CLK(clk_p), .X_T(d_t), .X_F(d_f));
  skedl_dr__or2_1 u5 (.A_T(c_t), .A_F(c_f), .B_T(d_t), .B_F(d_f), .CLK(clk_p), .X_T(e_t), .X_F(e_f));
  skedl_dr__cnor_1 u6 (.A_T(e_t), .A_F(e_f), .Y(done_n));
  sky130_fd_sc_hd__buf_1 u7 (.A(e_t), .X(q_t[0]));
  sky130_fd_sc_hd__buf_1 u8 (.A(e_f), .X(q_f[0]));
  sky130_fd_sc_hd__buf_1 u9 (.A(done_n), .X(q_t[1]));
  sky130_fd_sc_hd__buf_1 u10 (.A(x[1]), .X(q_f[1]));
endmodule
