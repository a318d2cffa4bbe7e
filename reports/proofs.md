# Proofs after extraction

Regenerate: `make proofs` (runs `python -m char.proofs` on build/pex/*.spice); raw rows in
reports/proofs.csv. Run time 640 s.

Method: each cell's extracted netlist (Magic, capacitance) runs every valid dual-rail input
code in a de Bruijn order, so every ordered pair of codes occurs with a precharge between them
(period 4 ns, CLK low = precharge; input rails rise 200 ps before CLK rises and fall 100 ps
after it falls; 50 ps edges; 5 fF on every output rail). A vector passes when at
the end of evaluate exactly one rail of each output pair is above 90 % VDD (the right one) and
the other below 10 %, and at the end of the next precharge both are below 10 %. Rise delay: CLK
rise to the firing rail's rise, 50 %-50 %; fall: CLK fall to its fall. Supply charge per cycle:
the VPWR (+VPB, one source) charge over the evaluate of a code and the precharge after it;
input-source charge is not counted. Corners: tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V.

Specs: NED <= 10 % at tt for every cell; an input glitch of 0.8 V,
1 ns wide, on any low input rail during evaluate at ff_n40C_1v95 leaves the
quiet output rail below 10 % VDD.

## Vectors, delays, charge
| cell | corner | vectors ok | rise ps (min-max) | precharge fall ps (max) | t-f skew ps | Q/cycle fC (min-max) | NED | NSD |
|---|---|---|---|---|---|---|---|---|
| skedl_dr__a21o_1 | tt | 65/65 | 160.4-210.1 | 136.9 | -23.1 | 35.31-37.77 | 6.50 % | 1.72 % |
| skedl_dr__a21o_1 | ss | 65/65 | 234.7-320.9 | 216.1 | -40.6 | 32.02-34.07 | 6.01 % | 1.58 % |
| skedl_dr__a21o_1 | ff | 65/65 | 116.1-147.2 | 98.2 | -14.3 | 37.30-39.96 | 6.65 % | 1.74 % |
| skedl_dr__a21o_2 | tt | 65/65 | 127.3-184.7 | 129.6 | -26.6 | 38.47-40.89 | 5.93 % | 1.55 % |
| skedl_dr__a21o_2 | ss | 65/65 | 192.6-291.0 | 205.2 | -46.4 | 34.90-36.92 | 5.47 % | 1.42 % |
| skedl_dr__a21o_2 | ff | 65/65 | 90.0-126.6 | 92.5 | -16.6 | 40.70-43.33 | 6.07 % | 1.61 % |
| skedl_dr__and2_1 | tt | 17/17 | 142.3-219.7 | 169.5 | +56.0 | 27.03-29.89 | 9.57 % | 2.76 % |
| skedl_dr__and2_1 | ss | 17/17 | 204.1-341.7 | 256.3 | +100.2 | 24.11-26.57 | 9.27 % | 2.79 % |
| skedl_dr__and2_1 | ff | 17/17 | 104.4-151.9 | 119.8 | +33.9 | 28.87-31.83 | 9.30 % | 2.67 % |
| skedl_dr__and2_2 | tt | 17/17 | 107.3-194.8 | 166.3 | +62.1 | 30.07-32.86 | 8.49 % | 2.44 % |
| skedl_dr__and2_2 | ss | 17/17 | 159.2-312.4 | 247.3 | +109.6 | 26.88-29.21 | 7.97 % | 2.42 % |
| skedl_dr__and2_2 | ff | 17/17 | 77.2-131.7 | 117.5 | +38.1 | 32.19-35.11 | 8.31 % | 2.35 % |
| skedl_dr__latch_1 | tt | 5/5 | 231.4-237.7 | 185.7 | -2.7 | 31.46-32.93 | 4.46 % | 1.75 % |
| skedl_dr__latch_1 | ss | 5/5 | 353.8-364.7 | 276.2 | -4.1 | 27.78-29.04 | 4.33 % | 1.74 % |
| skedl_dr__latch_1 | ff | 5/5 | 161.6-166.0 | 132.8 | -1.9 | 33.90-35.52 | 4.57 % | 1.77 % |
| skedl_dr__latch_2 | tt | 5/5 | 202.5-208.5 | 178.6 | -2.6 | 34.34-35.75 | 3.94 % | 1.53 % |
| skedl_dr__latch_2 | ss | 5/5 | 318.3-329.5 | 263.8 | -3.8 | 30.37-31.59 | 3.86 % | 1.54 % |
| skedl_dr__latch_2 | ff | 5/5 | 138.4-142.7 | 127.8 | -1.9 | 37.06-38.65 | 4.11 % | 1.57 % |
| skedl_dr__maj3_1 | tt | 65/65 | 184.9-252.6 | 134.8 | +1.5 | 49.52-52.25 | 5.23 % | 2.25 % |
| skedl_dr__maj3_1 | ss | 65/65 | 282.1-399.5 | 227.4 | +2.7 | 45.44-48.10 | 5.53 % | 2.38 % |
| skedl_dr__maj3_1 | ff | 65/65 | 130.5-172.2 | 94.3 | +0.9 | 51.82-54.40 | 4.75 % | 2.03 % |
| skedl_dr__maj3_2 | tt | 65/65 | 150.8-222.6 | 122.8 | +1.6 | 52.73-55.41 | 4.83 % | 2.08 % |
| skedl_dr__maj3_2 | ss | 65/65 | 237.8-358.1 | 209.6 | +2.7 | 48.38-50.93 | 4.99 % | 2.15 % |
| skedl_dr__maj3_2 | ff | 65/65 | 104.0-149.7 | 85.2 | +1.0 | 55.25-57.89 | 4.56 % | 1.95 % |
| skedl_dr__mux2_1 | tt | 65/65 | 220.5-225.7 | 128.9 | -0.1 | 33.67-34.98 | 3.73 % | 1.14 % |
| skedl_dr__mux2_1 | ss | 65/65 | 344.6-354.1 | 198.7 | -0.1 | 30.38-31.55 | 3.73 % | 1.14 % |
| skedl_dr__mux2_1 | ff | 65/65 | 152.1-155.3 | 92.7 | -0.0 | 35.61-36.94 | 3.60 % | 1.09 % |
| skedl_dr__mux2_2 | tt | 65/65 | 197.6-202.6 | 122.8 | -0.0 | 36.85-38.15 | 3.41 % | 1.04 % |
| skedl_dr__mux2_2 | ss | 65/65 | 318.3-327.3 | 188.3 | -0.1 | 33.25-34.43 | 3.40 % | 1.04 % |
| skedl_dr__mux2_2 | ff | 65/65 | 133.3-136.3 | 87.8 | -0.0 | 39.05-40.38 | 3.30 % | 0.99 % |
| skedl_dr__o21a_1 | tt | 65/65 | 160.4-210.1 | 136.9 | +23.9 | 35.31-37.46 | 5.72 % | 1.69 % |
| skedl_dr__o21a_1 | ss | 65/65 | 234.6-320.9 | 216.1 | +42.0 | 32.02-33.73 | 5.05 % | 1.58 % |
| skedl_dr__o21a_1 | ff | 65/65 | 116.1-147.2 | 98.2 | +14.9 | 37.30-39.72 | 6.09 % | 1.70 % |
| skedl_dr__o21a_2 | tt | 65/65 | 127.3-184.7 | 129.6 | +27.6 | 38.47-40.56 | 5.15 % | 1.53 % |
| skedl_dr__o21a_2 | ss | 65/65 | 192.5-291.0 | 205.2 | +48.1 | 34.90-36.57 | 4.57 % | 1.42 % |
| skedl_dr__o21a_2 | ff | 65/65 | 90.0-126.6 | 92.5 | +17.2 | 40.70-43.08 | 5.52 % | 1.58 % |
| skedl_dr__or2_1 | tt | 17/17 | 142.3-219.7 | 169.5 | -54.2 | 27.03-29.89 | 9.57 % | 3.04 % |
| skedl_dr__or2_1 | ss | 17/17 | 204.1-341.6 | 256.3 | -96.9 | 24.11-26.57 | 9.27 % | 2.99 % |
| skedl_dr__or2_1 | ff | 17/17 | 104.4-151.9 | 119.8 | -32.8 | 28.87-31.83 | 9.30 % | 2.95 % |
| skedl_dr__or2_2 | tt | 17/17 | 107.3-194.8 | 166.3 | -59.9 | 30.07-32.86 | 8.49 % | 2.67 % |
| skedl_dr__or2_2 | ss | 17/17 | 159.2-312.3 | 247.3 | -105.7 | 26.88-29.21 | 7.97 % | 2.56 % |
| skedl_dr__or2_2 | ff | 17/17 | 77.2-131.7 | 117.5 | -36.7 | 32.19-35.11 | 8.31 % | 2.59 % |
| skedl_dr__xor2_1 | tt | 17/17 | 232.3-234.6 | 129.0 | -0.0 | 30.91-31.74 | 2.61 % | 0.89 % |
| skedl_dr__xor2_1 | ss | 17/17 | 366.1-370.1 | 196.8 | -0.0 | 27.78-28.51 | 2.55 % | 0.87 % |
| skedl_dr__xor2_1 | ff | 17/17 | 159.4-160.8 | 93.4 | -0.0 | 32.80-33.66 | 2.57 % | 0.86 % |
| skedl_dr__xor2_2 | tt | 17/17 | 209.6-211.8 | 124.0 | -0.0 | 34.07-34.89 | 2.37 % | 0.80 % |
| skedl_dr__xor2_2 | ss | 17/17 | 340.1-343.9 | 188.3 | -0.0 | 30.65-31.37 | 2.30 % | 0.78 % |
| skedl_dr__xor2_2 | ff | 17/17 | 140.8-142.2 | 89.4 | -0.0 | 36.22-37.09 | 2.34 % | 0.78 % |
| skedl_dr__xor3_1 | tt | 65/65 | 378.7-396.2 | 134.1 | +2.8 | 45.70-47.77 | 4.33 % | 1.58 % |
| skedl_dr__xor3_1 | ss | 65/65 | 634.4-661.9 | 228.8 | +4.7 | 41.77-43.59 | 4.19 % | 1.47 % |
| skedl_dr__xor3_1 | ff | 65/65 | 247.5-259.9 | 94.9 | +1.9 | 47.75-50.16 | 4.80 % | 1.71 % |

## Input-glitch noise (ff_n40C_1v95)
| cell | glitch survived at ff_n40C_1v95 (1 ns) | spec glitch passes |
|---|---|---|
| skedl_dr__a21o_1 | 0.9 V | yes |
| skedl_dr__a21o_2 | 0.9 V | yes |
| skedl_dr__and2_1 | 0.9 V | yes |
| skedl_dr__and2_2 | 0.9 V | yes |
| skedl_dr__latch_1 | 1.3 V | yes |
| skedl_dr__latch_2 | 1.3 V | yes |
| skedl_dr__maj3_1 | 0.9 V | yes |
| skedl_dr__maj3_2 | 1.0 V | yes |
| skedl_dr__mux2_1 | 1.0 V | yes |
| skedl_dr__mux2_2 | 1.0 V | yes |
| skedl_dr__o21a_1 | 0.9 V | yes |
| skedl_dr__o21a_2 | 0.9 V | yes |
| skedl_dr__or2_1 | 0.9 V | yes |
| skedl_dr__or2_2 | 0.9 V | yes |
| skedl_dr__xor2_1 | 0.9 V | yes |
| skedl_dr__xor2_2 | 0.9 V | yes |
| skedl_dr__xor3_1 | 1.0 V | yes |

## The kit's static cells measured the same way (tt, same code pairs, same load)
| kit cell | Q/cycle fC (min-max) | NED | NSD |
|---|---|---|---|
| sky130_fd_sc_hd__nand2_1 | -1.80-14.60 | 112.3 % | 211.2 % |
| sky130_fd_sc_hd__xor2_1 | -2.92-17.15 | 117.0 % | 122.5 % |

Static CMOS draws charge only when its output rises (negative values: charge returned to
VPWR through gate coupling), so its charge per cycle depends on the data. The dual-rail cells
charge one dynamic node and one output rail every cycle; the spread that remains (NED above)
comes from what differs between codes: internal stack nodes left charged or discharged, and
series versus parallel pull-downs discharging at different speeds (keeper and output-inverter
crowbar current last longer on the slower path).

Result: all checks pass
