* skedl_dr__or2_2: dual-rail precharged (domino) OR2 / NOR2, drive 2.
* CLK low: precharge (D_T, D_F high; X_T, X_F low). CLK high: evaluate,
* X_T = A | B, X_F = !(A | B). NOR2 = the same cell with X_T/X_F swapped.
* t rail: parallel A_T || B_T, each with its own CLK foot. f rail: series pull-down A_F-B_F
* with its own CLK foot; a dummy nfet (gate VGND) on D_F gives D_F the same two gate edges
* as D_T (the mirror of skedl_dr__and2_1).
* Keeper: two pfet_01v8_hvt (W 0.42 L 0.15) in series, gates from the output (reports/keeper.md). Output inverter skewed (Rp = Wp/Wn).
* Drive 2: every device on an output net is drawn as two parallel fingers of the _1 width
* (the second finger is the instance with suffix B); LVS merges them. Everything else is _1.
.subckt skedl_dr__or2_2 A_T A_F B_T B_F CLK X_T X_F VGND VNB VPB VPWR
* t rail
XNF1  FOOT_T1 CLK VGND    VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNAT  D_T     A_T FOOT_T1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNBT  D_T     B_T FOOT_T2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNF2  FOOT_T2 CLK VGND    VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNIT  X_T     D_T VGND    VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNITB  X_T     D_T VGND    VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPT  D_T     CLK VPWR    VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKT  D_T     X_T KS_D_T    VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKT2 KS_D_T X_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIT  X_T     D_T VPWR    VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPITB  X_T     D_T VPWR    VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
* f rail
XNFF  FOOT_F CLK  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNBF  N1     B_F  FOOT_F VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNAF  D_F    A_F  N1     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNDF  D_F    VGND VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNIF  X_F    D_F  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNIFB  X_F    D_F  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPF  D_F    CLK  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKF  D_F    X_F  KS_D_F   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKF2 KS_D_F X_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIF  X_F    D_F  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPIFB  X_F    D_F  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
.ends
