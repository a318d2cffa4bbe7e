* skedl_dr__xor2_1: dual-rail precharged (domino) XOR2 / XNOR2, drive 1.
* CLK low: precharge (D_T, D_F, N1, N2 high; X_T, X_F low). CLK high: evaluate,
* X_T = A ^ B, X_F = !(A ^ B). XNOR2 = the same cell with X_T/X_F swapped.
* Shared (fully connected) differential pull-down: N1 is grounded by A_T, N2 by A_F (each with
* its own CLK foot); B_T/B_F steer N1/N2 to D_T or D_F. With valid inputs both N1 and N2 are
* connected to a dynamic node in evaluate. N1 and N2 are precharged with D_T/D_F, so every
* cycle starts from the same state and discharges exactly one of D_T/D_F and one of N1/N2
* (no charge sharing, no memory of the previous code). D_T and D_F each carry two gate edges.
* Keeper: two pfet_01v8_hvt (W 0.42 L 0.15) in series, gates from the output (reports/keeper.md). Output inverter skewed (Rp = Wp/Wn).
.subckt skedl_dr__xor2_1 A_T A_F B_T B_F CLK X_T X_F VGND VNB VPB VPWR
* shared pull-down
XNF1  FOOT_1 CLK VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNAT  N1     A_T FOOT_1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNF2  FOOT_2 CLK VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNAF  N2     A_F FOOT_2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB1  D_T    B_F N1     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB2  D_F    B_T N1     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB3  D_T    B_T N2     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB4  D_F    B_F N2     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPP1  N1     CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP2  N2     CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* t rail
XNIT  X_T    D_T VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPT  D_T    CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKT  D_T    X_T KS_D_T   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKT2 KS_D_T X_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIT  X_T    D_T VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
* f rail
XNIF  X_F    D_F VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPF  D_F    CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKF  D_F    X_F KS_D_F   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKF2 KS_D_F X_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIF  X_F    D_F VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
.ends
