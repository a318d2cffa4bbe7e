# Skedl family at schematic level: skew, NED, and the kit / WDDL comparison

Regenerate: `make family` (runs `python -m char.family`; schematic-level, tt_025C_1v80).

Every number below comes from that run (51 s on this machine).

Accounting: 5 fF on every output, 50 ps ramps, junctions estimated by the kit rule for ours and the kit alike (char/kit.py). Charge = VPWR+VPB (one source) + the CLK source for our cells (the clock driver pays it); input sources are not counted. Ours and WDDL: one cycle = evaluate of a code + the following precharge, every ordered pair (previous code, code) once; NED = (max - min)/max over those pairs. Static: one cycle = one new random code (mean over all ordered code pairs, repeats cost 0).

## Cells and decisions

- Domino cells (and2, or2, a21o, o21a, xor2, mux2, maj3, xor3): footed nfet_01v8 pull-down with precharged CLK feet where a floating foot made the charge data-dependent (reports/foot_study.md: maj3, a21o/o21a, xor3), pfet_01v8 precharge, pfet_01v8_hvt keeper (hvt only there), skewed output inverter. NAND/NOR/AOI/OAI/XNOR = the same cell with the output rails swapped. Dummy nfets (gate VGND) give D_T and D_F the same number of gate edges.
- xor2, mux2 and xor3 use pull-downs in which every internal node is precharged and exactly the same number of nodes discharges for every code (see the CDL headers); their schematic NED is ~0. and2/or2/a21o/o21a/maj3 keep series stacks whose middle node remembers the previous code (NED 2-7 %).
- Full adder: **two cells**, SUM = skedl_dr__xor3 (a shared XOR3 tree, 32 sites) and COUT = skedl_dr__maj3 (31 sites). One cell with both pairs needs about 60 sites, and a cell wider than ~32 sites fails Magic's latch-up rules LU.2/LU.3 next to its own mirror image (our cells carry no taps; the kit's tap cells sit between cells). The two networks share no internal node, so nothing is lost but one CLK pin and the shared input routing.
- Converter skedl_dr__s2dr: A -> two inverters -> AP/AN gate the t/f pull-downs (one device + foot each); both outputs low in precharge. A must be stable from setup before CLK rises until CLK falls. Its NED is high by nature: the static input inverters switch only when A changes.
- Latch skedl_dr__latch: dual-rail dynamic capture with a full keeper (hvt pfet + an nfet through the CLK foot) and a rail interlock (the other rail's dynamic node gates a series nfet). Contract in the terms of the thesis Table 4.1: input preset/precharge level low; functional constraint on the rising edge (a rail must rise no later than setup before CLK falls, and stay high for the capture width); none on the falling edge (inputs may precharge, even re-evaluate, after capture); time borrowing on the rising edge; output preset low. The functional test checks early, late (borrowed) and re-evaluating inputs.
- Completion NOR skedl_dr__cnor: one pair per cell, static, Y = !(A_T | A_F) (active-low done); the pull-up is two series stacks with the order swapped so A_T and A_F see the same load. Wider completion = a tree of these and kit gates.
- Precharge clock driver skedl_dr__clkbuf: static two-stage buffer X = A; the output pfet in two fingers.
- Drive 2: every device on an output net drawn as two parallel fingers of the _1 width (instances with suffix B; LVS merges them); cnor_2 doubles every device.

## Output-inverter skew (Rp = Wp/Wn at constant Wp + Wn = 0.94 um), _1 cells

| cell | Rp 0.81 | Rp 0.92 | Rp 1.00 | Rp 1.09 | Rp 1.24 | chosen Rp |
|---|---|---|---|---|---|---|
| skedl_dr__a21o_1 | 171.5 / 100.9 | 163.7 / 102.7 | 159.1 / 104.1 | 155.1 / 105.5 | 149.7 / 108.1 | 1.24 |
| skedl_dr__and2_1 | 182.8 / 110.2 | 174.7 / 112.0 | 170.0 / 113.4 | 165.8 / 114.8 | 160.3 / 117.4 | 1.24 |
| skedl_dr__latch_1 | 193.2 / 121.9 | 184.5 / 124.0 | 179.5 / 125.6 | 175.0 / 127.3 | 169.0 / 130.3 | 1.24 |
| skedl_dr__maj3_1 | 206.3 / 103.0 | 198.1 / 104.8 | 193.3 / 106.1 | 189.1 / 107.6 | 183.5 / 110.2 | 1.24 |
| skedl_dr__mux2_1 | 190.4 / 92.5 | 182.2 / 94.3 | 177.6 / 95.6 | 173.4 / 97.1 | 167.9 / 99.6 | 1.24 |
| skedl_dr__o21a_1 | 171.5 / 100.9 | 163.7 / 102.7 | 159.1 / 104.1 | 155.1 / 105.5 | 149.7 / 108.1 | 1.24 |
| skedl_dr__or2_1 | 182.9 / 110.2 | 174.7 / 112.0 | 170.1 / 113.4 | 165.9 / 114.8 | 160.4 / 117.4 | 1.24 |
| skedl_dr__s2dr_1 | 154.7 / 95.0 | 147.1 / 96.8 | 142.7 / 98.1 | 138.8 / 99.6 | 133.6 / 102.3 | 1.24 |
| skedl_dr__xor2_1 | 194.2 / 93.3 | 186.0 / 95.1 | 181.3 / 96.4 | 177.2 / 97.8 | 171.6 / 100.4 | 1.24 |
| skedl_dr__xor3_1 | 259.5 / 86.5 | 250.5 / 88.2 | 245.3 / 89.5 | 240.7 / 91.1 | 234.5 / 93.7 | 1.24 |

Cells: worst evaluate delay / worst precharge delay (CLK fall to output fall), ps. Chosen: the smallest evaluate delay (the precharge edge is off the critical path: it has the whole precharge phase).

## Each cell: evaluate delay, energy, NED (tt, 5 fF)

| cell | transistors | total W (um) | eval delay (ps) | precharge delay (ps) | Q VPWR (fC, min-max) | Q CLK (fC) | energy/cycle (fJ) | NED VPWR | NED VPWR+CLK |
|---|---|---|---|---|---|---|---|---|---|
| skedl_dr__a21o_1 | 21 | 10.12 | 149.7 | 108.1 | 25.56-26.84 | 6.63 | 59.6 | 4.77 % | 3.82 % |
| skedl_dr__a21o_2 | 25 | 12.00 | 128.4 | 106.4 | 28.24-29.48 | 6.63 | 64.4 | 4.21 % | 3.43 % |
| skedl_dr__and2_1 | 18 | 8.76 | 160.3 | 117.4 | 19.78-20.78 | 5.55 | 46.9 | 4.82 % | 3.72 % |
| skedl_dr__and2_2 | 22 | 10.64 | 141.4 | 117.3 | 22.45-23.45 | 5.55 | 51.7 | 4.26 % | 3.34 % |
| skedl_dr__latch_1 | 18 | 8.56 | 169.0 | 130.3 | 23.47-23.56 | 4.58 | 50.6 | 0.37 % | 0.31 % |
| skedl_dr__latch_2 | 22 | 10.44 | 145.9 | 126.8 | 25.90-26.00 | 4.57 | 55.0 | 0.37 % | 0.31 % |
| skedl_dr__maj3_1 | 34 | 16.28 | 183.5 | 110.2 | 37.36-38.56 | 14.43 | 94.8 | 3.12 % | 2.34 % |
| skedl_dr__maj3_2 | 38 | 18.16 | 159.0 | 106.9 | 40.02-41.12 | 14.43 | 99.5 | 2.67 % | 2.04 % |
| skedl_dr__mux2_1 | 26 | 12.52 | 167.9 | 99.6 | 25.74-25.74 | 10.03 | 64.4 | 0.01 % | 0.01 % |
| skedl_dr__mux2_2 | 30 | 14.40 | 148.8 | 98.0 | 28.42-28.42 | 10.03 | 69.2 | 0.00 % | 0.00 % |
| skedl_dr__o21a_1 | 21 | 10.12 | 149.7 | 108.1 | 25.56-26.84 | 6.63 | 59.6 | 4.78 % | 3.83 % |
| skedl_dr__o21a_2 | 25 | 12.00 | 128.4 | 106.4 | 28.24-29.48 | 6.63 | 64.4 | 4.21 % | 3.44 % |
| skedl_dr__or2_1 | 18 | 8.76 | 160.4 | 117.4 | 19.78-20.78 | 5.55 | 46.9 | 4.81 % | 3.67 % |
| skedl_dr__or2_2 | 22 | 10.64 | 141.5 | 117.3 | 22.45-23.45 | 5.54 | 51.6 | 4.26 % | 3.33 % |
| skedl_dr__s2dr_1 | 20 | 9.50 | 133.6 | 102.3 | 19.79-25.75 | 4.60 | 47.4 | 23.13 % | 19.62 % |
| skedl_dr__s2dr_2 | 24 | 11.38 | 110.9 | 102.8 | 22.49-28.44 | 4.60 | 52.3 | 20.94 % | 18.05 % |
| skedl_dr__xor2_1 | 20 | 9.60 | 171.6 | 100.4 | 23.25-23.25 | 6.05 | 52.7 | 0.01 % | 0.01 % |
| skedl_dr__xor2_2 | 24 | 11.48 | 152.3 | 98.8 | 25.92-25.92 | 6.05 | 57.5 | 0.00 % | 0.00 % |
| skedl_dr__xor3_1 | 30 | 14.20 | 234.5 | 93.7 | 30.94-30.94 | 11.51 | 76.4 | 0.00 % | 0.00 % |
| skedl_dr__xor3_2 | 34 | 16.08 | 217.5 | 90.7 | 33.68-33.68 | 11.51 | 81.3 | 0.00 % | 0.00 % |

## Comparison with the kit's nearest static cell and with WDDL from kit cells

| function | ours _1 delay (ps) | static delay | WDDL delay | ours energy/cycle (fJ) | static | WDDL | ours W (um) | static W | WDDL W | ours NED | WDDL NED |
|---|---|---|---|---|---|---|---|---|---|---|---|
| and2 (and2_1) | 160.3 | 133.0 | 115.0 | 46.9 | 6.1 | 31.8 | 8.76 | 3.33 | 6.66 | 4.82 % | 4.24 % |
| or2 (or2_1) | 160.4 | 207.2 | 115.0 | 46.9 | 6.0 | 31.8 | 8.76 | 3.33 | 6.66 | 4.81 % | 4.25 % |
| a21o (a21o_1) | 149.7 | 164.1 | 118.5 | 59.6 | 8.6 | 36.1 | 10.12 | 6.60 | 13.20 | 4.77 % | 19.77 % |
| o21a (o21a_1) | 149.7 | 164.6 | 118.5 | 59.6 | 8.6 | 36.1 | 10.12 | 6.60 | 13.20 | 4.78 % | 19.77 % |
| xor2 (xor2_1) | 171.6 | 159.5 | 129.5 | 52.7 | 9.5 | 40.2 | 9.60 | 8.25 | 16.50 | 0.01 % | 19.50 % |
| mux2 (mux2_1) | 167.9 | 263.0 | 129.5 | 64.4 | 10.0 | 40.4 | 12.52 | 5.85 | 16.50 | 0.01 % | 19.67 % |
| maj3 (maj3_1) | 183.5 | 318.0 | 144.5 | 94.8 | 9.3 | 37.1 | 16.28 | 6.69 | 13.38 | 3.12 % | 9.47 % |
| xor3 (xor3_1) | 234.5 | 257.6 | 249.5 | 76.4 | 23.8 | 75.9 | 14.20 | 15.86 | 33.00 | 0.00 % | 19.87 % |

Delays: ours and WDDL = input rails 50 % to the rising output rail 50 % in evaluate (worst code); static = worst 50 %-50 % over every code change. WDDL for XOR2/MUX2 uses a22o_1 per rail; the WDDL full adder is maj3_1 x2 (COUT) + a22o_1 x4 (SUM through P).

