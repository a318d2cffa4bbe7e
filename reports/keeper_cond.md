# Conditional keeper (Alvandpour et al.; thesis Fig. 5-1), schematic level

Regenerate: `make keeper-cond` (runs `python -m char.keeper_cond`; writes reports/keeper_cond.md, reports/keeper_cond.csv, reports/keeper_cond.png). 158 s on this machine.

## Topology

Derived from cdl/<cell>.cdl (cdl/ itself is unchanged): every keeper device of the CDL is removed; per dynamic node D with output rail X:
- **weak fixed keeper** (swept): none; `stack 4` / `stack 2` = 4 / 2 pfet_01v8_hvt W 0.42 L 0.15 in series, gates X; `always-on L 2.0` = one pfet_01v8_hvt W 0.42 L 2.0, gate VGND (a leaker: no load on X). Long-L gate-from-X devices were tried in development and dropped: their gate and channel capacitance costs more than their contention (1.7-2.4 x at L 2-4).
- **strong conditional keeper**: pfet_01v8_hvt W 0.42 L 0.15 gate CLKD_B (drain D) in series with pfet_01v8_hvt W 0.42 L 0.15 gate X (source VPWR). The CLKD_B device sits at the node: with the order reversed (X-gated device at D) the node carries the internal node's capacitance while X is low (no weak keeper, lc 0.5, delay / keeperless at 100 ps: clk_at_node: X_T 1.048, X_F 1.055; x_at_node: X_T 1.119, X_F 1.119).
- **delay chain**, one per cell: CLK -> 3 inverters (nfet_01v8 W 0.42 / pfet_01v8 W 0.42, both L lc) -> CLKD_B. tau = CLK 50 % rising -> CLKD_B 50 % falling; the strong keeper is on from tau after CLK rises while X is still low. lc is the swept design parameter.

## Method (char/keeper.py benches, unchanged)

- Delay at ss_100C_1v60, 5 fF per output, 50 ps ramps, worst code per rail, input 50 % -> output 50 %; **arrival** = input 50 % after CLK 50 % (the keeper sweep uses 100 ps). The keeperless delay is re-measured at every arrival (it hardly moves with arrival).
- NM at ff_n40C_1v95: char.keeper.noise_margins (20 ns quasi-static ramp starting 400 ps after CLK rises; VIL is reached several ns later, long after tau_ff, so the strong keeper is on). Bound 0.707 V (kit inv_1 VIL at ff, computed in this run).
- Glitch: the ff spec of char/noise.py (0.8 V, 1 ns, quiet rail < 10 % VDD, the proofs' protocol), the glitch starting 0 ps after CLK rises (**inside** the window: only the weak keeper holds D until tau_ff) and 800 ps after (**after** the window; the spec's own timing).

Bounds (fixed, not changed): delay <= 1.10 x keeperless at ss; NM >= 0.707 V at ff.

## Delay chain

| lc (um) | tau ss (ps) | CLK fall -> CLKD_B rise, ss (ps) | tau ff (ps) |
|---|---|---|---|
| 0.15 | 115 | 140 | 52 |
| 0.25 | 191 | 249 | 101 |
| 0.35 | 303 | 394 | 145 |
| 0.5 | 530 | 687 | 235 |

## and2 sweep

Entries per rail: delay / keeperless at the arrivals 100 ps, 0.5 tau, tau, 2 tau, 1 ns (tau = tau ss of the row).

| weak keeper | lc | tau ss (ps) | X_T ratios | X_F ratios | NM X_T, X_F (V) | glitch 0.8 V inside / after | both bounds at 100 ps |
|---|---|---|---|---|---|---|---|
| none | 0.15 | 115 | 1.16 / 1.20 / 1.20 / 1.21 / 1.21 | 1.11 / 1.15 / 1.16 / 1.17 / 1.17 | 1.02, 0.99 | pass / pass | no |
| none | 0.25 | 191 | 1.10 / 1.11 / 1.20 / 1.21 / 1.21 | 1.07 / 1.08 / 1.16 / 1.17 / 1.17 | 1.02, 0.99 | pass / pass | no |
| none | 0.35 | 303 | 1.05 / 1.06 / 1.19 / 1.21 / 1.21 | 1.06 / 1.06 / 1.15 / 1.17 / 1.17 | 1.02, 0.99 | pass / pass | **yes** |
| none | 0.5 | 530 | 1.05 / 1.05 / 1.18 / 1.21 / 1.21 | 1.06 / 1.06 / 1.14 / 1.17 / 1.17 | 1.03, 0.99 | pass / pass | **yes** |
| stack 4 | 0.15 | 115 | 1.56 / 1.60 / 1.60 / 1.61 / 1.62 | 1.46 / 1.51 / 1.52 / 1.53 / 1.53 | 1.14, 1.10 | pass / pass | no |
| stack 4 | 0.25 | 191 | 1.47 / 1.48 / 1.60 / 1.62 / 1.62 | 1.41 / 1.41 / 1.51 / 1.53 / 1.53 | 1.14, 1.10 | pass / pass | no |
| stack 4 | 0.35 | 303 | 1.35 / 1.38 / 1.58 / 1.62 / 1.62 | 1.36 / 1.36 / 1.49 / 1.53 / 1.53 | 1.14, 1.10 | pass / pass | no |
| stack 4 | 0.5 | 530 | 1.35 / 1.33 / 1.56 / 1.62 / 1.62 | 1.36 / 1.35 / 1.47 / 1.53 / 1.54 | 1.14, 1.10 | pass / pass | no |
| stack 2 (CDL keeper) | 0.15 | 115 | 1.55 / 1.61 / 1.62 / 1.64 / 1.64 | 1.38 / 1.44 / 1.45 / 1.48 / 1.48 | 1.24, 1.19 | pass / pass | no |
| stack 2 (CDL keeper) | 0.25 | 191 | 1.44 / 1.44 / 1.61 / 1.64 / 1.64 | 1.33 / 1.33 / 1.44 / 1.48 / 1.48 | 1.24, 1.19 | pass / pass | no |
| stack 2 (CDL keeper) | 0.35 | 303 | 1.32 / 1.34 / 1.60 / 1.65 / 1.65 | 1.29 / 1.29 / 1.43 / 1.48 / 1.48 | 1.24, 1.19 | pass / pass | no |
| stack 2 (CDL keeper) | 0.5 | 530 | 1.31 / 1.30 / 1.57 / 1.65 / 1.65 | 1.28 / 1.28 / 1.41 / 1.48 / 1.48 | 1.24, 1.19 | pass / pass | no |
| always-on L 2.0 | 0.15 | 115 | 1.41 / 1.44 / 1.44 / 1.44 / 1.45 | 1.29 / 1.34 / 1.34 / 1.35 / 1.35 | 1.08, 1.04 | pass / pass | no |
| always-on L 2.0 | 0.25 | 191 | 1.34 / 1.34 / 1.43 / 1.44 / 1.45 | 1.25 / 1.25 / 1.33 / 1.35 / 1.35 | 1.08, 1.04 | pass / pass | no |
| always-on L 2.0 | 0.35 | 303 | 1.24 / 1.26 / 1.43 / 1.45 / 1.45 | 1.21 / 1.21 / 1.33 / 1.35 / 1.35 | 1.08, 1.04 | pass / pass | no |
| always-on L 2.0 | 0.5 | 530 | 1.23 / 1.23 / 1.41 / 1.45 / 1.45 | 1.21 / 1.21 / 1.31 / 1.35 / 1.35 | 1.08, 1.04 | pass / pass | no |

## Window (and2, ss_100C_1v60)

Arrival grid 0 .. 1 ns in 25 ps steps, for every variant inside both bounds at 100 ps, and the CDL keeper (stack 2) for reference. Window = the latest arrival up to which every arrival on the grid meets the delay bound on both rails.

| variant | tau ss (ps) | window (ps) | worst ratio X_T, X_F beyond the window |
|---|---|---|---|
| weak none, lc 0.35 | 303 | 0 - 200 | 1.21, 1.17 |
| weak none, lc 0.5 | 530 | 0 - 450 | 1.21, 1.17 |
| CDL keeper (stack 2) | - | none | 1.25, 1.22 |

![delay vs arrival](keeper_cond.png)

## Overlap and choice

**Overlap: yes, for inputs that arrive within the window.** Chosen for and2: weak keeper **none**, strong conditional keeper 2 x pfet_01v8_hvt W 0.42 L 0.15, delay chain 3 inverters L **0.5** (tau 530 ps at ss, 235 ps at ff). At 100 ps arrival: X_T 1.048 x, X_F 1.055 x keeperless; NM X_T 1.025 V, X_F 0.995 V (bound 0.707); the 0.8 V / 1 ns glitch spec passes inside and after the window.

**Window: inputs arriving 0 - 450 ps after CLK** meet the delay bound. An input that arrives later meets the strong keeper already on and pays the full contention: at 1060 ps X_T 1.21 x, X_F 1.17 x -- outside the bound, about what the CDL's stack 2 costs at every arrival (CDL on the grid: X_T 1.23-1.25 x, X_F 1.20-1.22 x). Selection rule: both bounds at 100 ps and the glitch spec, then the widest window, then the fewest devices.

The chain also sets a minimum precharge: CLKD_B rises 687 ps after CLK falls (ss); an evaluate that starts earlier finds the strong keeper still on and pays the late-input delay (the benches here use 2 ns precharge).

### Largest 1 ns glitch at ff_n40C_1v95 (and2, 20 mV bisection, quiet rail < 10 % VDD)

| netlist | glitch starts | largest surviving amplitude (V) |
|---|---|---|
| keeperless | 0 ps after CLK | 0.70 |
| CDL (stack 2) | 0 ps after CLK | 0.99 |
| CDL (stack 2) | 800 ps after CLK | 0.99 |
| conditional (chosen) | 0 ps after CLK | 0.82 |
| conditional (chosen) | 800 ps after CLK | 1.01 |

### Supply charge (tt, the proofs' protocol, VPWR+VPB, 5 fF per rail, and2, every ordered pair of codes)

| netlist | vectors | Q per cycle min - max (fC) | mean (fC) | NED |
|---|---|---|---|---|
| cdl | pass | 20.15 - 22.51 | 21.42 | 10.49 % |
| keeperless | pass | 16.34 - 18.92 | 17.61 | 13.63 % |
| chosen | pass | 35.49 - 38.06 | 36.76 | 6.75 % |

The delay chain toggles twice every cycle whatever the data: the chosen variant draws +15.34 fC per cycle on average against the CDL (+72 %; chain of long-L inverters + strong keeper instead of stack 2). The term is data-independent: the spread max - min is 2.57 fC against 2.36 fC for the CDL, so NED falls only because the mean grows, not because the cell leaks less data. The chain's first inverter also loads CLK (one more gate pair per cell on the clock net; the CLK source's charge is not counted in VPWR here).

## Other domino cells (weak keeper and strong device as chosen for and2, lc swept)

| node | lc | tau ss (ps) | ratio at 100 ps | ratio at 0.5 tau / tau / 2 tau / 1 ns | NM (V) | glitch inside / after | both bounds at 100 ps |
|---|---|---|---|---|---|---|---|
| or2.X_F | 0.15 | 115 | 1.21 | 1.15 / 1.21 / 1.22 / 1.23 | 1.02 | pass / pass | no |
| or2.X_T | 0.15 | 115 | 1.15 | 1.11 / 1.16 / 1.17 / 1.17 | 0.99 | pass / pass | no |
| or2.X_F | 0.25 | 191 | 1.10 | 1.09 / 1.21 / 1.22 / 1.23 | 1.02 | pass / pass | **yes** |
| or2.X_T | 0.25 | 191 | 1.08 | 1.07 / 1.16 / 1.17 / 1.17 | 0.99 | pass / pass | **yes** |
| or2.X_F | 0.35 | 303 | 1.05 | 1.05 / 1.20 / 1.23 / 1.23 | 1.02 | pass / pass | **yes** |
| or2.X_T | 0.35 | 303 | 1.06 | 1.06 / 1.15 / 1.17 / 1.17 | 0.99 | pass / pass | **yes** |
| or2.X_F | 0.5 | 530 | 1.05 | 1.05 / 1.18 / 1.23 / 1.23 | 1.03 | pass / pass | **yes** |
| or2.X_T | 0.5 | 530 | 1.06 | 1.06 / 1.14 / 1.17 / 1.17 | 0.99 | pass / pass | **yes** |
| a21o.X_F | 0.15 | 115 | 1.18 | 1.13 / 1.18 / 1.19 / 1.19 | 0.99 | pass / pass | no |
| a21o.X_T | 0.15 | 115 | 1.18 | 1.13 / 1.18 / 1.18 / 1.19 | 0.97 | pass / pass | no |
| a21o.X_F | 0.25 | 191 | 1.09 | 1.08 / 1.18 / 1.19 / 1.19 | 0.99 | pass / pass | **yes** |
| a21o.X_T | 0.25 | 191 | 1.09 | 1.08 / 1.18 / 1.19 / 1.19 | 0.97 | pass / pass | **yes** |
| a21o.X_F | 0.35 | 303 | 1.05 | 1.05 / 1.17 / 1.19 / 1.19 | 0.99 | pass / pass | **yes** |
| a21o.X_T | 0.35 | 303 | 1.05 | 1.05 / 1.17 / 1.19 / 1.19 | 0.97 | pass / pass | **yes** |
| a21o.X_F | 0.5 | 530 | 1.05 | 1.05 / 1.16 / 1.19 / 1.19 | 0.99 | pass / pass | **yes** |
| a21o.X_T | 0.5 | 530 | 1.05 | 1.05 / 1.16 / 1.19 / 1.19 | 0.97 | pass / pass | **yes** |
| o21a.X_F | 0.15 | 115 | 1.18 | 1.13 / 1.18 / 1.19 / 1.19 | 0.97 | pass / pass | no |
| o21a.X_T | 0.15 | 115 | 1.18 | 1.13 / 1.18 / 1.18 / 1.19 | 0.99 | pass / pass | no |
| o21a.X_F | 0.25 | 191 | 1.09 | 1.08 / 1.18 / 1.19 / 1.19 | 0.97 | pass / pass | **yes** |
| o21a.X_T | 0.25 | 191 | 1.09 | 1.08 / 1.18 / 1.19 / 1.19 | 0.99 | pass / pass | **yes** |
| o21a.X_F | 0.35 | 303 | 1.05 | 1.05 / 1.17 / 1.19 / 1.19 | 0.97 | pass / pass | **yes** |
| o21a.X_T | 0.35 | 303 | 1.05 | 1.05 / 1.17 / 1.19 / 1.19 | 0.99 | pass / pass | **yes** |
| o21a.X_F | 0.5 | 530 | 1.05 | 1.05 / 1.16 / 1.19 / 1.19 | 0.97 | pass / pass | **yes** |
| o21a.X_T | 0.5 | 530 | 1.05 | 1.05 / 1.15 / 1.19 / 1.19 | 0.99 | pass / pass | **yes** |
| xor2.X_F | 0.15 | 115 | 1.18 | 1.17 / 1.18 / 1.18 / 1.19 | 0.99 | pass / pass | no |
| xor2.X_T | 0.15 | 115 | 1.18 | 1.17 / 1.18 / 1.18 / 1.19 | 0.99 | pass / pass | no |
| xor2.X_F | 0.25 | 191 | 1.12 | 1.11 / 1.18 / 1.19 / 1.19 | 0.99 | pass / pass | no |
| xor2.X_T | 0.25 | 191 | 1.12 | 1.11 / 1.18 / 1.19 / 1.19 | 0.99 | pass / pass | no |
| xor2.X_F | 0.35 | 303 | 1.04 | 1.06 / 1.18 / 1.19 / 1.19 | 0.99 | pass / pass | **yes** |
| xor2.X_T | 0.35 | 303 | 1.04 | 1.06 / 1.18 / 1.19 / 1.19 | 0.99 | pass / pass | **yes** |
| xor2.X_F | 0.5 | 530 | 1.04 | 1.04 / 1.17 / 1.19 / 1.19 | 0.99 | pass / pass | **yes** |
| xor2.X_T | 0.5 | 530 | 1.04 | 1.04 / 1.17 / 1.19 / 1.19 | 0.99 | pass / pass | **yes** |
| mux2.X_F | 0.15 | 115 | 1.19 | 1.17 / 1.19 / 1.19 / 1.19 | 1.03 | pass / pass | no |
| mux2.X_T | 0.15 | 115 | 1.19 | 1.17 / 1.19 / 1.19 / 1.19 | 1.03 | pass / pass | no |
| mux2.X_F | 0.25 | 191 | 1.11 | 1.11 / 1.18 / 1.19 / 1.19 | 1.03 | pass / pass | no |
| mux2.X_T | 0.25 | 191 | 1.11 | 1.11 / 1.18 / 1.19 / 1.19 | 1.03 | pass / pass | no |
| mux2.X_F | 0.35 | 303 | 1.05 | 1.06 / 1.18 / 1.19 / 1.19 | 1.03 | pass / pass | **yes** |
| mux2.X_T | 0.35 | 303 | 1.05 | 1.06 / 1.18 / 1.19 / 1.19 | 1.03 | pass / pass | **yes** |
| mux2.X_F | 0.5 | 530 | 1.04 | 1.04 / 1.17 / 1.19 / 1.19 | 1.03 | pass / pass | **yes** |
| mux2.X_T | 0.5 | 530 | 1.04 | 1.04 / 1.17 / 1.19 / 1.19 | 1.03 | pass / pass | **yes** |
| maj3.X_F | 0.15 | 115 | 1.16 | 1.15 / 1.16 / 1.16 / 1.16 | 1.00 | pass / pass | no |
| maj3.X_T | 0.15 | 115 | 1.16 | 1.15 / 1.16 / 1.16 / 1.16 | 1.00 | pass / pass | no |
| maj3.X_F | 0.25 | 191 | 1.11 | 1.11 / 1.16 / 1.16 / 1.16 | 1.00 | pass / pass | no |
| maj3.X_T | 0.25 | 191 | 1.11 | 1.11 / 1.16 / 1.16 / 1.16 | 1.00 | pass / pass | no |
| maj3.X_F | 0.35 | 303 | 1.04 | 1.06 / 1.15 / 1.16 / 1.16 | 1.00 | pass / pass | **yes** |
| maj3.X_T | 0.35 | 303 | 1.04 | 1.06 / 1.15 / 1.16 / 1.16 | 1.00 | pass / pass | **yes** |
| maj3.X_F | 0.5 | 530 | 1.04 | 1.04 / 1.15 / 1.16 / 1.16 | 1.00 | pass / pass | **yes** |
| maj3.X_T | 0.5 | 530 | 1.04 | 1.04 / 1.15 / 1.16 / 1.16 | 1.00 | pass / pass | **yes** |
| xor3.X_F | 0.15 | 115 | 1.19 | 1.20 / 1.19 / 1.20 / 1.20 | 1.01 | pass / pass | no |
| xor3.X_T | 0.15 | 115 | 1.19 | 1.20 / 1.19 / 1.20 / 1.20 | 1.01 | pass / pass | no |
| xor3.X_F | 0.25 | 191 | 1.20 | 1.20 / 1.19 / 1.20 / 1.20 | 1.01 | pass / pass | no |
| xor3.X_T | 0.25 | 191 | 1.20 | 1.20 / 1.19 / 1.20 / 1.20 | 1.01 | pass / pass | no |
| xor3.X_F | 0.35 | 303 | 1.07 | 1.13 / 1.19 / 1.20 / 1.20 | 1.01 | pass / pass | **yes** |
| xor3.X_T | 0.35 | 303 | 1.07 | 1.13 / 1.19 / 1.20 / 1.20 | 1.01 | pass / pass | **yes** |
| xor3.X_F | 0.5 | 530 | 1.03 | 1.04 / 1.19 / 1.20 / 1.20 | 1.01 | pass / pass | **yes** |
| xor3.X_T | 0.5 | 530 | 1.03 | 1.04 / 1.19 / 1.20 / 1.20 | 1.01 | pass / pass | **yes** |

## Where the chain's cost goes: a shared keeper clock (and2, chosen variant)

The same keeper devices with CLKD_B delivered from outside the cell (ideal inverted, RC-delayed copy of CLK, not on VPWR; delayed by the chain's own tau at each corner: ss 530 ps, ff 235 ps, tt 340 ps), as one keeper-clock driver shared by many cells (or one per logic stage, the thesis's remedy for the window) would deliver it. The driver's own charge is not in these cells' figures.

| keeper clock | delay / keeperless at 100 ps (X_T, X_F) | NM X_T, X_F (V) | Q/cycle min - max (fC) | mean (fC) |
|---|---|---|---|---|
| in the cell (3 inverters, as chosen) | 1.048, 1.055 | 1.03, 0.99 | 35.49 - 38.06 | 36.76 |
| shared, from outside | 1.048, 1.055 | 1.02, 0.99 | 17.60 - 20.17 | 18.87 |
| (the CDL's stack 2, for reference) | - | - | 20.15 - 22.51 | 21.42 |

## Open

- Schematic level only: no layout, no extracted parasitics; cdl/ still carries stack 2.
- The window is a timing constraint on the cell's inputs (arrival after CLK), which the Liberty views and the block flow do not express yet: a gate late in a phase (inputs from a long domino chain) is outside it. The thesis's remedy is a delayed clock per stage.
- Glitches shorter than tau_ff that start inside the window see the weak keeper only (none in the chosen variant), i.e. the keeperless cell; the spec's 1 ns glitch outlasts tau_ff, so the strong keeper turns on during it (largest 1 ns glitch starting at CLK: 0.82 V chosen, 0.70 V keeperless, 0.99 V CDL; spec 0.8 V).
- Other domino cells: only the chosen weak keeper and strong device, and the window only on the coarse arrivals (it ends between 0.5 tau and tau for every node, as for and2). The converter (s2dr) and the latch run other protocols in char/keeper.py and are not swept here.
- tau tracks process and temperature (ss vs ff in the chain table); the window is stated at ss (delay) and the glitch at ff.

