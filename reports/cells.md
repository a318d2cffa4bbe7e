# Cells in layout

Regenerate: `make reports/cells.md` (builds every cell, runs `make drc abut lvs pex`, writes this file).

Area ratios are kit area / our area (below 1: ours is larger). WDDL: the same function as
wave dynamic differential logic from kit static cells, one network per rail. Balance: extracted
wiring-capacitance mismatch |t - f| / max of the output pairs and of the labelled dynamic-node
pairs (D*); the specs are 1 % and 2 % (tests/cells/test_library.py).

| cell | sites | area um^2 | kit static (ratio) | WDDL (ratio) | transistors | DRC (row, mirrored) | abutment | LVS | t/f balance |
|---|---|---|---|---|---|---|---|---|---|
| skedl_dr__and2_1 | 14 | 17.52 | and2_1 0.36 | and2_1+or2_1 0.71 | 18 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.65 %; D 1.63 % |
| skedl_dr__and2_2 | 16 | 20.02 | and2_2 0.38 | and2_1+or2_1 0.62 | 22 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.61 %; D 1.38 % |
| skedl_dr__clkbuf_1 | 5 | 6.26 | clkbuf_1 0.60 | clkbuf_1 0.60 | 5 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | - |
| skedl_dr__clkbuf_2 | 7 | 8.76 | clkbuf_2 0.57 | clkbuf_1 0.43 | 8 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | - |
| skedl_dr__cnor_1 | 6 | 7.51 | nor2_1 0.50 | nor2_1 0.50 | 6 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | - |
| skedl_dr__cnor_2 | 9 | 11.26 | nor2_2 0.56 | nor2_1 0.33 | 12 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | - |
| skedl_dr__latch_1 | 14 | 17.52 | dlxtp_1 0.86 | dlxtp_1+dlxtp_1 1.71 | 18 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | Q 0.19 %; D 0.68 % |
| skedl_dr__maj3_1 | 31 | 38.79 | maj3_1 0.26 | maj3_1+maj3_1 0.52 | 34 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.00 %; D 0.00 % |
| skedl_dr__mux2_1 | 23 | 28.78 | mux2_1 0.39 | a22o_1+a22o_1 0.61 | 26 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.00 %; D 0.00 % |
| skedl_dr__or2_1 | 14 | 17.52 | or2_1 0.36 | or2_1+and2_1 0.71 | 18 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.65 %; D 1.63 % |
| skedl_dr__or2_2 | 16 | 20.02 | or2_2 0.31 | or2_1+and2_1 0.62 | 22 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.61 %; D 1.38 % |
| skedl_dr__s2dr_1 | 16 | 20.02 | buf_1 0.19 | buf_1+inv_1 0.38 | 20 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.06 %; D 0.02 % |
| skedl_dr__s2dr_2 | 18 | 22.52 | buf_2 0.22 | buf_1+inv_1 0.33 | 24 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.06 %; D 0.01 % |
| skedl_dr__xor2_1 | 16 | 20.02 | xor2_1 0.44 | a22o_1+a22o_1 0.88 | 20 | 0 errors (4 contexts) | 0 errors (12 contexts) | match | X 0.05 %; D 0.48 % |
