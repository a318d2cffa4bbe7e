* skedl_dr__xor3_1: dual-rail precharged (domino) XOR3, drive 1: the SUM of the full adder
* (the carry is skedl_dr__maj3_1; a one-cell full adder is wider than the latch-up reach of the
* row taps, LU.2/LU.3, see cells/pending/README.md). Transcribed from the SUM part of
* cdl/skedl_dr__fa_1.cdl with CIN -> C, SUM -> X, DS -> D, FOOT_7/FOOT_8 -> FOOT_T/FOOT_F.
* CLK low: precharge (D_T, D_F, NA, NB, NX, NY, FOOT_T, FOOT_F high; X_T, X_F low). CLK high:
* evaluate, X_T = A ^ B ^ C, X_F = !X_T.
* Shared (fully connected) XOR3 tree: NA is grounded by A_T, NB by A_F (own CLK feet);
* B steers NA/NB to NX (A^B=1) / NY (A^B=0); C steers NX/NY to D_T/D_F. NA, NB, NX, NY are
* precharged: every code discharges one of NA/NB, one of NX/NY and one of D_T/D_F.
* D_T, D_F carry two gate edges each.
* Feet: both CLK feet are precharged by a pfet_01v8 W 0.42 (XPFT, XPFF, gate CLK, source VPWR),
* so every foot is charged in precharge and discharged in evaluate whatever the code
* (reports/foot_study.md). NX and NY are each precharged by two pfets (XPP9/XPP9B, XPP10/XPP10B):
* the mirrored layout draws one per half for these self-symmetric nets.
* Keeper: two pfet_01v8_hvt (W 0.42 L 0.15) in series, gates from the output (reports/keeper.md). Output inverter skewed (Rp = Wp/Wn).
.subckt skedl_dr__xor3_1 A_T A_F B_T B_F C_T C_F CLK X_T X_F VGND VNB VPB VPWR
* shared XOR3 tree
XNFT  FOOT_T CLK VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPFT  FOOT_T CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNAT  NA     A_T FOOT_T VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNFF  FOOT_F CLK VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPFF  FOOT_F CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNAF  NB     A_F FOOT_F VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB1  NX     B_F NA     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB2  NY     B_T NA     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB3  NX     B_T NB     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNB4  NY     B_F NB     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNC1  D_T    C_F NX     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNC2  D_F    C_T NX     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNC3  D_T    C_T NY     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNC4  D_F    C_F NY     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPP7  NA     CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP8  NB     CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP9  NX     CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP9B NX     CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP10 NY     CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP10B NY    CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* t output
XNIT  X_T    D_T VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPT  D_T    CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKT  D_T    X_T KS_D_T VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKT2 KS_D_T X_T VPWR   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIT  X_T    D_T VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
* f output
XNIF  X_F    D_F VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPF  D_F    CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKF  D_F    X_F KS_D_F VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKF2 KS_D_F X_F VPWR   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIF  X_F    D_F VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
.ends
