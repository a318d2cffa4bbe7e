* skedl_dr__s2dr_1: single-rail to dual-rail converter with preset, drive 1.
* CLK low: preset (D_T, D_F high; X_T, X_F both low). CLK high: evaluate, X_T = A, X_F = !A.
* A is a static single-rail signal: it must be stable from a setup time before CLK rises until
* CLK falls (a change of A during evaluate can discharge the second rail: both rails high).
* A -> INV1 -> AN -> INV2 -> AP. D_T is pulled down by AP, D_F by AN, each through its own
* CLK foot, so the two rails see the same gate delay and one device edge each. A dummy gate pair
* (nfet/pfet, gate AP, terminals on the rails) matches INV2's load on AN, so AP and AN carry equal
* capacitance.
* Keeper: two pfet_01v8_hvt (W 0.42 L 0.15) in series, gates from the output (reports/keeper.md). Output inverter skewed (Rp = Wp/Wn).
.subckt skedl_dr__s2dr_1 A CLK X_T X_F VGND VNB VPB VPWR
* input buffer
XNI1  AN     A    VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI1  AN     A    VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XNI2  AP     AN   VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI2  AP     AN   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XNDM  VGND   AP   VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPDM  VPWR   AP   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
* t rail
XNFT  FOOT_T CLK  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNAT  D_T    AP   FOOT_T VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNIT  X_T    D_T  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPT  D_T    CLK  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKT  D_T    X_T  KS_D_T   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKT2 KS_D_T X_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIT  X_T    D_T  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
* f rail
XNFF  FOOT_F CLK  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNAF  D_F    AN   FOOT_F VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNIF  X_F    D_F  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPF  D_F    CLK  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKF  D_F    X_F  KS_D_F   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKF2 KS_D_F X_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIF  X_F    D_F  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
.ends
