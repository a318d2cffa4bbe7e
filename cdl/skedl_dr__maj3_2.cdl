* skedl_dr__maj3_2: dual-rail precharged (domino) MAJ3, drive 2 (self-dual: f rail = t rail
* on the _F inputs).
* CLK low: precharge (D_T, D_F, CT1-CT3, CF1-CF3, FOOT_T, FOOT_F high; X_T, X_F low). CLK high: evaluate,
* X_T = A&B | B&C | C&A, X_F = !X_T = A_F&B_F | B_F&C_F | C_F&A_F.
* Three 2-high branches per rail on one precharged CLK foot per rail, bottom inputs rotated (A over B,
* B over C, C over A): the node between the two devices is precharged and discharges iff its
* bottom input rail is high, so (t nodes) + (f nodes) discharged = 3 for every code; plus exactly
* one of D_T/D_F. D_T and D_F each carry three gate edges.
* Foot: the three feet of a rail are one node (FOOT_T, FOOT_F), switched by two nfet fingers
* (W 2 x 0.52 = 1.04) and precharged by a pfet W 0.42 (gate CLK): charged every precharge and
* discharged every evaluate whatever the code, so no charge is carried from one code to the
* next (reports/foot_study.md; separate floating feet gave NED 7.5 % here, 11.45 % extracted).
* Keeper: two pfet_01v8_hvt (W 0.42 L 0.15) in series, gates from the output (reports/keeper.md). Output inverter skewed (Rp = Wp/Wn).
* Drive 2: every device on an output net is drawn as two parallel fingers of the _1 width
* (the second finger is the instance with suffix B); LVS merges them. Everything else is _1.
.subckt skedl_dr__maj3_2 A_T A_F B_T B_F C_T C_F CLK X_T X_F VGND VNB VPB VPWR
* t rail
XNAT1 D_T    A_T CT1    VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNBT1 CT1    B_T FOOT_T VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNBT2 D_T    B_T CT2    VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNCT1 CT2    C_T FOOT_T VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNCT2 D_T    C_T CT3    VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNAT2 CT3    A_T FOOT_T VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNFT  FOOT_T CLK VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNFT2 FOOT_T CLK VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPFT  FOOT_T CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP1  CT1    CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP2  CT2    CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP3  CT3    CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNIT  X_T    D_T VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNITB  X_T    D_T VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPT  D_T    CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKT  D_T    X_T KS_D_T   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKT2 KS_D_T X_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIT  X_T    D_T VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPITB  X_T    D_T VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
* f rail
XNAF1 D_F    A_F CF1    VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNBF1 CF1    B_F FOOT_F VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNBF2 D_F    B_F CF2    VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNCF1 CF2    C_F FOOT_F VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNCF2 D_F    C_F CF3    VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNAF2 CF3    A_F FOOT_F VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNFF  FOOT_F CLK VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNFF2 FOOT_F CLK VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPFF  FOOT_F CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP4  CF1    CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP5  CF2    CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP6  CF3    CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNIF  X_F    D_F VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNIFB  X_F    D_F VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPF  D_F    CLK VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKF  D_F    X_F KS_D_F   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKF2 KS_D_F X_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIF  X_F    D_F VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPIFB  X_F    D_F VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
.ends
