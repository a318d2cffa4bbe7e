* skedl_dr__and2_1: dual-rail precharged (domino) AND2 / NAND2, drive 1.
* CLK low: precharge (D_T, D_F high; X_T, X_F low). CLK high: evaluate,
* X_T = A & B, X_F = !(A & B). NAND2 = the same cell with X_T/X_F swapped.
* t rail: series pull-down A_T-B_T with its own CLK foot; a dummy nfet (gate VGND) on D_T
* gives D_T the same two gate edges as D_F. f rail: parallel A_F || B_F, each with a CLK foot.
* Keeper: two pfet_01v8_hvt (W 0.42, L 0.15) in series, gates from the output (reports/keeper.md:
* the family's interim keeper). Output inverter skewed (Rp = Wp/Wn = 1.24, reports/family.md).
.subckt skedl_dr__and2_1 A_T A_F B_T B_F CLK X_T X_F VGND VNB VPB VPWR
* t rail
XNFT  FOOT_T CLK  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNBT  N1     B_T  FOOT_T VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNAT  D_T    A_T  N1     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNDT  D_T    VGND VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNIT  X_T    D_T  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPT  D_T    CLK  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKT  D_T    X_T  KS_D_T VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKT2 KS_D_T X_T  VPWR   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIT  X_T    D_T  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
* f rail
XNF1  FOOT_F1 CLK VGND    VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNAF  D_F     A_F FOOT_F1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNBF  D_F     B_F FOOT_F2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNF2  FOOT_F2 CLK VGND    VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNIF  X_F     D_F VGND    VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPF  D_F     CLK VPWR    VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKF  D_F     X_F KS_D_F  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKF2 KS_D_F  X_F VPWR    VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIF  X_F     D_F VPWR    VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
.ends
