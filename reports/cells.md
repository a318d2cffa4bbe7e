# Cells in layout

Regenerate: `make reports/cells.md` (builds every cell, runs `make drc abut lvs pex`, writes this file).

Area ratios are kit area / our area (below 1: ours is larger). WDDL: the same function as
wave dynamic differential logic from kit static cells, one network per rail. Balance: extracted
wiring-capacitance mismatch |t - f| / max of the output pairs and of the labelled dynamic-node
pairs (D*, and Y* of the latch); the specs are 1 % and 2 % (tests/cells/test_library.py).

| cell | sites | area um^2 | kit static (ratio) | WDDL (ratio) | transistors | DRC (row, mirrored) | abutment | LVS | t/f balance |
|---|---|---|---|---|---|---|---|---|---|
| skedl_dr__a21o_1 | 18 | 22.52 | a21o_1 0.33 | a21o_1+o21a_1 0.67 | 21 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.13 %; D 0.05 % |
| skedl_dr__a21o_2 | 20 | 25.02 | a21o_2 0.35 | a21o_1+o21a_1 0.60 | 25 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.13 %; D 0.08 % |
| skedl_dr__and2_1 | 14 | 17.52 | and2_1 0.36 | and2_1+or2_1 0.71 | 18 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.65 %; D 1.63 % |
| skedl_dr__and2_2 | 16 | 20.02 | and2_2 0.38 | and2_1+or2_1 0.62 | 22 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.61 %; D 1.38 % |
| skedl_dr__clkbuf_1 | 5 | 6.26 | clkbuf_1 0.60 | clkbuf_1 0.60 | 5 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | - |
| skedl_dr__clkbuf_2 | 7 | 8.76 | clkbuf_2 0.57 | clkbuf_1 0.43 | 8 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | - |
| skedl_dr__cnor_1 | 6 | 7.51 | nor2_1 0.50 | nor2_1 0.50 | 6 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | - |
| skedl_dr__cnor_2 | 9 | 11.26 | nor2_2 0.56 | nor2_1 0.33 | 12 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | - |
| skedl_dr__latch_1 | 14 | 17.52 | dlxtp_1 0.86 | dlxtp_1+dlxtp_1 1.71 | 18 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | Q 0.19 %; D 0.68 %; Y 0.31 % |
| skedl_dr__latch_2 | 16 | 20.02 | dlxtp_1 0.75 | dlxtp_1+dlxtp_1 1.50 | 22 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | Q 0.18 %; D 0.68 %; Y 0.24 % |
| skedl_dr__maj3_1 | 31 | 38.79 | maj3_1 0.26 | maj3_1+maj3_1 0.52 | 34 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.00 %; D 0.00 % |
| skedl_dr__maj3_2 | 32 | 40.04 | maj3_2 0.28 | maj3_1+maj3_1 0.50 | 38 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.00 %; D 0.00 % |
| skedl_dr__mux2_1 | 23 | 28.78 | mux2_1 0.39 | a22o_1+a22o_1 0.61 | 26 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.00 %; D 0.00 % |
| skedl_dr__mux2_2 | 25 | 31.28 | mux2_2 0.36 | a22o_1+a22o_1 0.56 | 30 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.00 %; D 0.00 % |
| skedl_dr__o21a_1 | 18 | 22.52 | o21a_1 0.33 | o21a_1+a21o_1 0.67 | 21 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.13 %; D 0.05 % |
| skedl_dr__o21a_2 | 20 | 25.02 | o21a_2 0.35 | o21a_1+a21o_1 0.60 | 25 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.13 %; D 0.08 % |
| skedl_dr__or2_1 | 14 | 17.52 | or2_1 0.36 | or2_1+and2_1 0.71 | 18 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.65 %; D 1.63 % |
| skedl_dr__or2_2 | 16 | 20.02 | or2_2 0.31 | or2_1+and2_1 0.62 | 22 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.61 %; D 1.38 % |
| skedl_dr__s2dr_1 | 16 | 20.02 | buf_1 0.19 | buf_1+inv_1 0.38 | 20 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.06 %; D 0.02 % |
| skedl_dr__s2dr_2 | 18 | 22.52 | buf_2 0.22 | buf_1+inv_1 0.33 | 24 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.06 %; D 0.01 % |
| skedl_dr__xor2_1 | 16 | 20.02 | xor2_1 0.44 | a22o_1+a22o_1 0.88 | 20 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.05 %; D 0.48 % |
| skedl_dr__xor2_2 | 18 | 22.52 | xor2_2 0.72 | a22o_1+a22o_1 0.78 | 24 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.05 %; D 0.42 % |
| skedl_dr__xor3_1 | 32 | 40.04 | xor3_1 0.59 | a22o_1+a22o_1+a22o_1+a22o_1 0.88 | 30 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.69 %; D 0.19 % |
