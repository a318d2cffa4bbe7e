* skedl_dr__fa_2: dual-rail precharged (domino) full adder, drive 2: one cell, COUT and SUM pairs.
* Layout: realised as two library cells, skedl_dr__xor3_2 (SUM) + skedl_dr__maj3_2 (COUT); a one-cell
* layout exceeds the latch-up tap reach (LU.2/LU.3, cells/pending/README.md). Schematic reference only.
* CLK low: precharge (all dynamic and internal nodes high; COUT_*, SUM_* low). CLK high:
* evaluate, COUT_T = MAJ(A, B, CIN), SUM_T = A ^ B ^ CIN, COUT_F/SUM_F their complements.
* COUT: the MAJ3 network of skedl_dr__maj3_1 (three 2-high branches per rail, bottom inputs
* rotated, middle nodes precharged: 3 middle nodes discharge for every code).
* SUM: a shared (fully connected) XOR3 tree. NA is grounded by A_T, NB by A_F (own CLK feet);
* B steers NA/NB to NX (A^B=1) / NY (A^B=0); CIN steers NX/NY to DS_T/DS_F. NA, NB, NX, NY are
* precharged: every code discharges one of NA/NB, one of NX/NY and one of DS_T/DS_F.
* DS_T, DS_F carry two gate edges each; DC_T, DC_F three each.
* Feet: every CLK foot (FOOT_1..8) is precharged by a pfet_01v8 W 0.42 (XPF1..8, gate CLK,
* source VPWR), so every foot is charged in precharge and discharged in evaluate whatever
* the code (reports/foot_study.md; schematic NED 4.73 -> 1.81 %, with estimated wiring
* 7.65 -> 2.83 %). NX and NY are each precharged by two pfets (XPP9/XPP9B, XPP10/XPP10B):
* the mirrored layout draws one per half for these self-symmetric nets.
* Keeper: two pfet_01v8_hvt (W 0.42 L 0.15) in series, gates from the output (reports/keeper.md). Output inverters skewed (Rp = Wp/Wn).
* Drive 2: every device on an output net is drawn as two parallel fingers of the _1 width
* (the second finger is the instance with suffix B); LVS merges them. Everything else is _1.
.subckt skedl_dr__fa_2 A_T A_F B_T B_F CIN_T CIN_F CLK COUT_T COUT_F SUM_T SUM_F VGND VNB VPB VPWR
* ---- COUT, t rail
XNAT1 DC_T   A_T   CT1    VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNBT1 CT1    B_T   FOOT_1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNF1  FOOT_1 CLK   VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPF1  FOOT_1 CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNBT2 DC_T   B_T   CT2    VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNCT1 CT2    CIN_T FOOT_2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNF2  FOOT_2 CLK   VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPF2  FOOT_2 CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNCT2 DC_T   CIN_T CT3    VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNAT2 CT3    A_T   FOOT_3 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNF3  FOOT_3 CLK   VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPF3  FOOT_3 CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP1  CT1    CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP2  CT2    CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP3  CT3    CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNICT COUT_T DC_T  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNICTB COUT_T DC_T  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPCT DC_T   CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKCT DC_T   COUT_T KS_DC_T  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKCT2 KS_DC_T COUT_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPICT COUT_T DC_T  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPICTB COUT_T DC_T  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
* ---- COUT, f rail
XNAF1 DC_F   A_F   CF1    VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNBF1 CF1    B_F   FOOT_4 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNF4  FOOT_4 CLK   VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPF4  FOOT_4 CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNBF2 DC_F   B_F   CF2    VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNCF1 CF2    CIN_F FOOT_5 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNF5  FOOT_5 CLK   VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPF5  FOOT_5 CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNCF2 DC_F   CIN_F CF3    VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNAF2 CF3    A_F   FOOT_6 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNF6  FOOT_6 CLK   VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPF6  FOOT_6 CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP4  CF1    CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP5  CF2    CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP6  CF3    CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNICF COUT_F DC_F  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNICFB COUT_F DC_F  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPCF DC_F   CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKCF DC_F   COUT_F KS_DC_F  VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKCF2 KS_DC_F COUT_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPICF COUT_F DC_F  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPICFB COUT_F DC_F  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
* ---- SUM, shared XOR3 tree
XNF7  FOOT_7 CLK   VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPF7  FOOT_7 CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNSAT NA     A_T   FOOT_7 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNF8  FOOT_8 CLK   VGND   VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPF8  FOOT_8 CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNSAF NB     A_F   FOOT_8 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNSB1 NX     B_F   NA     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNSB2 NY     B_T   NA     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNSB3 NX     B_T   NB     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNSB4 NY     B_F   NB     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNSC1 DS_T   CIN_F NX     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNSC2 DS_F   CIN_T NX     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNSC3 DS_T   CIN_T NY     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XNSC4 DS_F   CIN_F NY     VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XPP7  NA     CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP8  NB     CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP9  NX     CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP9B NX     CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP10 NY     CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPP10B NY     CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* ---- SUM, t and f outputs
XNIST SUM_T  DS_T  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNISTB SUM_T  DS_T  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPST DS_T   CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKST DS_T   SUM_T KS_DS_T   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKST2 KS_DS_T SUM_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPIST SUM_T  DS_T  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPISTB SUM_T  DS_T  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XNISF SUM_F  DS_F  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNISFB SUM_F  DS_F  VGND   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPPSF DS_F   CLK   VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPKSF DS_F   SUM_F KS_DS_F   VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPKSF2 KS_DS_F SUM_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPISF SUM_F  DS_F  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
XPISFB SUM_F  DS_F  VPWR   VPB sky130_fd_pr__pfet_01v8 w=0.52 l=0.15
.ends
