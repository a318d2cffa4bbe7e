# Proofs after extraction

Regenerate: `make proofs` (runs `python -m char.proofs` on build/pex/*.spice); raw rows in
reports/proofs.csv. Run time 46 s.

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
| skedl_dr__and2_1 | tt | 17/17 | 142.3-219.7 | 169.5 | +56.0 | 27.03-29.89 | 9.57 % | 2.66 % |
| skedl_dr__and2_1 | ss | 17/17 | 204.1-341.7 | 256.3 | +100.2 | 24.11-26.57 | 9.27 % | 2.70 % |
| skedl_dr__and2_1 | ff | 17/17 | 104.4-151.9 | 119.8 | +33.9 | 28.87-31.83 | 9.30 % | 2.56 % |
| skedl_dr__or2_1 | tt | 17/17 | 142.3-219.7 | 169.5 | -54.2 | 27.03-29.89 | 9.57 % | 2.93 % |
| skedl_dr__or2_1 | ss | 17/17 | 204.1-341.6 | 256.3 | -96.9 | 24.11-26.57 | 9.27 % | 2.91 % |
| skedl_dr__or2_1 | ff | 17/17 | 104.4-151.9 | 119.8 | -32.8 | 28.87-31.83 | 9.30 % | 2.84 % |
| skedl_dr__xor2_1 | tt | 17/17 | 236.6-239.0 | 130.9 | -0.1 | 31.54-32.36 | 2.54 % | 0.83 % |
| skedl_dr__xor2_1 | ss | 17/17 | 373.0-377.3 | 200.1 | -0.2 | 28.34-29.07 | 2.50 % | 0.81 % |
| skedl_dr__xor2_1 | ff | 17/17 | 162.3-163.9 | 94.8 | -0.1 | 33.47-34.33 | 2.49 % | 0.81 % |

## Input-glitch noise (ff_n40C_1v95)
| cell | glitch survived at ff_n40C_1v95 (1 ns) | spec glitch passes |
|---|---|---|
| skedl_dr__and2_1 | 0.9 V | yes |
| skedl_dr__or2_1 | 0.9 V | yes |
| skedl_dr__xor2_1 | 0.9 V | yes |

## The kit's static cells measured the same way (tt, same code pairs, same load)
| kit cell | Q/cycle fC (min-max) | NED | NSD |
|---|---|---|---|
| sky130_fd_sc_hd__nand2_1 | -1.80-13.94 | 112.9 % | 260.1 % |
| sky130_fd_sc_hd__xor2_1 | -2.92-17.15 | 117.0 % | 133.3 % |

Static CMOS draws charge only when its output rises (negative values: charge returned to
VPWR through gate coupling), so its charge per cycle depends on the data. The dual-rail cells
charge one dynamic node and one output rail every cycle; the spread that remains (NED above)
comes from what differs between codes: internal stack nodes left charged or discharged, and
series versus parallel pull-downs discharging at different speeds (keeper and output-inverter
crowbar current last longer on the slower path).

Result: all checks pass
