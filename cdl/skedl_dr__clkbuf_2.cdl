* skedl_dr__clkbuf_2: precharge clock driver, drive 2 (static, non-inverting, two stages).
* X = A. Drives the CLK pins of a group of cells: X low = precharge, X high = evaluate.
* The output pfet is drawn as two parallel devices (W limits of the placer) so rise and fall
* are close to balanced: both edges of CLK are timing edges (precharge start, evaluate start).
* Drive 2: every device on an output net is drawn as two parallel fingers of the _1 width
* (the second finger is the instance with suffix B); LVS merges them. Everything else is _1.
.subckt skedl_dr__clkbuf_2 A X VGND VNB VPB VPWR
XN1   AN     A    VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1   AN     A    VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XN2   X      AN   VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XN2B   X      AN   VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XP2   X      AN   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XP2B   X      AN   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XP3   X      AN   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XP3B   X      AN   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
.ends
