# Proofs after extraction

Regenerate: `make proofs` (runs `python -m char.proofs` on build/pex/*.spice); raw rows in
reports/proofs.csv. Run time 17 s.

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
| skedl_dr__and2_1 | tt | 17/17 | 145.7-214.6 | 164.0 | +49.7 | 26.67-29.25 | 8.84 % | 2.33 % |
| skedl_dr__and2_1 | ss | 17/17 | 217.6-427.3 | 244.3 | +155.3 | 30.53-34.10 | 10.48 % | 3.26 % |
| skedl_dr__and2_1 | ff | 17/17 | 107.4-150.2 | 116.9 | +30.5 | 28.52-31.24 | 8.70 % | 2.33 % |

## Input-glitch noise (ff_n40C_1v95)
| cell | glitch survived at ff_n40C_1v95 (1 ns) | spec glitch passes |
|---|---|---|
| skedl_dr__and2_1 | 0.9 V | yes |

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
