* skedl_dr__o21a_1: dual-rail precharged (domino) OA21, drive 1 (OAI21 = rails swapped).
* CLK low: precharge (D_T, D_F, FOOT high; X_T, X_F low). CLK high: evaluate,
* X_T = (A1 | A2) & B1, X_F = !X_T = (A1_F & A2_F) | B1_F.
* t rail: B1_T on top of N1, then A1_T || A2_T; a dummy nfet (gate VGND, D_T to FOOT) gives D_T
* the same two gate edges as D_F. f rail: branch A1_F-A2_F (series) and branch B1_F (the
* mirror of skedl_dr__a21o_1: same layout, every rail renamed t <-> f).
* Foot: every branch of both rails ends on one node FOOT, switched by two nfet fingers (W 2 x
* 0.52, one per half of the mirrored layout) and precharged by two pfets W 0.42 (gate CLK, one
* per half): charged every precharge and discharged every evaluate whatever the code, so no
* charge is carried from one code to the next (cells/pending/README.md: four separate floating
* feet gave NED 15.5 % extracted).
* Keeper: two pfet_01v8_hvt (W 0.42 L 0.15) in series, gates from the output (reports/keeper.md). Output inverter skewed (Rp = Wp/Wn).
.subckt skedl_dr__o21a_1 A1_T A1_F A2_T A2_F B1_T B1_F CLK X_T X_F VGND VNB VPB VPWR
* t rail
XNB1T D_T     B1_T  N1       VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNA1T N1      A1_T  FOOT     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNA2T N1      A2_T  FOOT     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNDT  D_T     VGND  FOOT     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNFT  FOOT    CLK   VGND     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPFT  FOOT    CLK   VPWR     VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNIT  X_T     D_T   VGND     VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPT  D_T     CLK   VPWR     VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKT  D_T     X_T   KS_D_T   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKT2 KS_D_T  X_T   VPWR     VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIT  X_T     D_T   VPWR     VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
* f rail
XNA2F N2      A2_F  FOOT     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNA1F D_F     A1_F  N2       VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB1F D_F     B1_F  FOOT     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNFF  FOOT    CLK   VGND     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPFF  FOOT    CLK   VPWR     VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNIF  X_F     D_F   VGND     VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPF  D_F     CLK   VPWR     VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKF  D_F     X_F   KS_D_F   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKF2 KS_D_F  X_F   VPWR     VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIF  X_F     D_F   VPWR     VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
.ends
