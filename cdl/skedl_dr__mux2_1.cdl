* skedl_dr__mux2_1: dual-rail precharged (domino) MUX2, drive 1.
* CLK low: precharge (D_T, D_F, N1-N4 high; X_T, X_F low). CLK high: evaluate,
* X_T = S ? A1 : A0, X_F = !X_T.
* Four branches (select on top, data at the bottom, each with its own CLK foot):
* t: S_F-A0_T, S_T-A1_T; f: S_F-A0_F, S_T-A1_F. The node between select and data (N1-N4)
* is precharged with D_T/D_F. In evaluate exactly one of N1/N3 (by A0) and one of N2/N4 (by A1)
* is grounded, the grounded node under the selected S rail discharges its D, and the other node
* under that S rail sits on the D that stays high: two nodes and one of D_T/D_F discharge for
* every code (no memory, no charge sharing). (Select at the bottom would discharge a third node
* through the falling D whenever A0 == A1.)
* D_T and D_F each carry two gate edges.
* Keeper: two pfet_01v8_hvt (W 0.42 L 0.15) in series, gates from the output (reports/keeper.md). Output inverter skewed (Rp = Wp/Wn).
.subckt skedl_dr__mux2_1 A0_T A0_F A1_T A1_F S_T S_F CLK X_T X_F VGND VNB VPB VPWR
* t rail
XNF1  FOOT_1 CLK  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNA0T N1     A0_T FOOT_1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNS1  D_T    S_F  N1     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNS2  D_T    S_T  N2     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNA1T N2     A1_T FOOT_2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNF2  FOOT_2 CLK  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPP1  N1     CLK  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP2  N2     CLK  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNIT  X_T    D_T  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPT  D_T    CLK  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKT  D_T    X_T  KS_D_T   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKT2 KS_D_T X_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIT  X_T    D_T  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
* f rail
XNF3  FOOT_3 CLK  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNA0F N3     A0_F FOOT_3 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNS3  D_F    S_F  N3     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNS4  D_F    S_T  N4     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNA1F N4     A1_F FOOT_4 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNF4  FOOT_4 CLK  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPP3  N3     CLK  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP4  N4     CLK  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNIF  X_F    D_F  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPF  D_F    CLK  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKF  D_F    X_F  KS_D_F   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKF2 KS_D_F X_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIF  X_F    D_F  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
.ends
