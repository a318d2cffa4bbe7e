* skedl_dr__cnor_2: completion NOR for one dual-rail pair, drive 2 (static, no CLK).
* Y = !(A_T | A_F): Y high while the pair is in precharge (both rails low), low once either
* rail has evaluated (active-low done). Wider completion is a tree of these with kit gates.
* Symmetric pull-up: two series stacks in parallel with the order swapped (A_T over A_F and
* A_F over A_T), so A_T and A_F see the same gate load and position; the pull-down is two
* parallel nfets.
* Drive 2: every device is drawn as two parallel fingers of the _1 width (suffix B).
.subckt skedl_dr__cnor_2 A_T A_F Y VGND VNB VPB VPWR
XNT   Y      A_T  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNTB   Y      A_T  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNF   Y      A_F  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNFB   Y      A_F  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPT1  P1     A_T  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPT1B  P1     A_T  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPF1  Y      A_F  P1     VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPF1B  Y      A_F  P1     VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPF2  P2     A_F  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPF2B  P2     A_F  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPT2  Y      A_T  P2     VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPT2B  Y      A_T  P2     VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
.ends
