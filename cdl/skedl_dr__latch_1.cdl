* skedl_dr__latch_1: dual-rail precharged latch (dynamic capture, full keeper, rail interlock),
* drive 1. Q_T = D after capture.
* CLK low: precharge (Y_T, Y_F high; Q_T, Q_F low); inputs may do anything (feet off).
* CLK high: evaluate. The first input rail that is high discharges its node Y_*; the node is then
* held low by an nfet keeper (gate Q_*, through the same CLK foot) and the other rail is blocked
* by the interlock nfet (gate = the other dynamic node), so inputs may precharge (fall) and even
* re-evaluate after capture without disturbing Q until CLK falls.
* Timing contract (thesis Table 4.1 columns): input preset/precharge level low; functional
* constraint: rise (a valid input rail must rise no later than setup before CLK falls, and stay
* high for the capture width); no constraint on the input's fall; time borrow on rise (an input
* rail arriving after CLK rises is passed through); output preset low (Q_T, Q_F both low).
* Keeper: two pfet_01v8_hvt (W 0.42 L 0.15) in series, gates from the output (reports/keeper.md). Output inverter skewed (Rp = Wp/Wn).
.subckt skedl_dr__latch_1 D_T D_F CLK Q_T Q_F VGND VNB VPB VPWR
* t rail
XNFT  FOOT_T CLK  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNLT  M_T    Y_F  FOOT_T VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNDT  Y_T    D_T  M_T    VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNKT  Y_T    Q_T  FOOT_T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNIT  Q_T    Y_T  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPT  Y_T    CLK  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKT  Y_T    Q_T  KS_Y_T   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKT2 KS_Y_T Q_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIT  Q_T    Y_T  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
* f rail
XNFF  FOOT_F CLK  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNLF  M_F    Y_T  FOOT_F VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNDF  Y_F    D_F  M_F    VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNKF  Y_F    Q_F  FOOT_F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNIF  Q_F    Y_F  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPF  Y_F    CLK  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKF  Y_F    Q_F  KS_Y_F   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKF2 KS_Y_F Q_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIF  Q_F    Y_F  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
.ends
