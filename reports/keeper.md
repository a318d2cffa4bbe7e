# Keeper sizing (thesis method, Ma 2006 Fig. 3-4) on SKY130, schematic level

Regenerate: `make keeper` (runs `python -m char.keeper`; also writes reports/keeper.csv and reports/keeper_<cell>.png). 107 s on this machine.

## Method

- Every dynamic node of every _1 cell with keepers (domino cells, converter, latch); the keeper of all nodes of a cell is changed together, each node is measured separately.
- Keeper ratio = (W_k/L_k)/(W_n/L_n) with W_n/L_n = 0.52/0.15 (one pull-down device). Two keeper topologies: **single** (one pfet_01v8_hvt, W 0.42, L swept, gate from the output) and **stack** (n pfet_01v8_hvt W 0.42 L 0.15 in series, all gates from the output: ratio = ratio(L 0.15)/n).
- Delay at ss_100C_1v60: input rails rise 100 ps after CLK (50 ps ramps); 50 % input to 50 % rising output rail; 5 fF on every output; the worst code of each node. Keeperless = keeper removed.
- Noise margin at ff_n40C_1v95: CLK high, the other rails at a valid code or all low (null), one low rail ramps 0 -> VDD in 20 ns (quasi-static: 200 ns moves VIL by < 2 %); NM = the unity-gain input level VIL of that rail -> the (inverted) output rail that should stay low; the minimum over every (code, rail) that flips the output. A keeperless node has no DC restoring device: its DC NM is 0.

## Bounds (fixed before choosing)

- Delay: <= 1.10 x keeperless at ss_100C_1v60.
- NM >= 0.707 V at ff_n40C_1v95 = the unity-gain VIL of the kit's static inv_1 at that corner (computed in this run): a domino rail must be no easier to upset than a static gate's input. (36 % of VDD.)

## Results per node

| node | keeperless delay (ps) | single 0.15 | single 0.2 | single 0.3 | single 0.4 | single 0.5 | single 0.7 | single 1.0 | stack 1 | stack 2 | stack 3 | stack 4 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| and2.X_F | 153.2 | 1.27 / 1.17 | 1.25 / 1.14 | 1.22 / 1.05 | 1.80 / 0.99 | 1.42 / 0.96 | 1.28 / 0.92 | 1.36 / 0.88 | 1.27 / 1.17 | 1.21 / 0.99 | 1.24 / 0.93 | 1.28 / 0.89 |
| and2.X_T | 194.8 | 1.42 / 1.22 | 1.34 / 1.18 | 1.28 / 1.09 | 2.48 / 1.03 | 1.59 / 0.99 | 1.27 / 0.94 | 1.34 / 0.90 | 1.42 / 1.22 | 1.23 / 1.02 | 1.24 / 0.95 | 1.28 / 0.91 |
| or2.X_F | 184.2 | 1.45 / 1.22 | 1.37 / 1.18 | 1.30 / 1.09 | 2.56 / 1.03 | 1.63 / 0.99 | 1.29 / 0.94 | 1.36 / 0.90 | 1.45 / 1.22 | 1.25 / 1.02 | 1.26 / 0.95 | 1.29 / 0.91 |
| or2.X_T | 153.2 | 1.27 / 1.17 | 1.25 / 1.14 | 1.22 / 1.05 | 1.80 / 0.99 | 1.42 / 0.96 | 1.28 / 0.92 | 1.36 / 0.88 | 1.27 / 1.17 | 1.21 / 0.99 | 1.24 / 0.93 | 1.28 / 0.89 |
| a21o.X_F | 173.6 | 1.34 / 1.16 | 1.29 / 1.13 | 1.25 / 1.05 | 2.07 / 0.99 | 1.50 / 0.96 | 1.28 / 0.92 | 1.35 / 0.88 | 1.34 / 1.16 | 1.22 / 0.99 | 1.24 / 0.93 | 1.28 / 0.89 |
| a21o.X_T | 173.2 | 1.34 / 1.11 | 1.29 / 1.08 | 1.25 / 1.01 | 2.07 / 0.97 | 1.50 / 0.94 | 1.28 / 0.90 | 1.35 / 0.87 | 1.34 / 1.11 | 1.22 / 0.96 | 1.24 / 0.91 | 1.28 / 0.88 |
| o21a.X_F | 171.7 | 1.34 / 1.11 | 1.29 / 1.08 | 1.25 / 1.01 | 2.08 / 0.97 | 1.50 / 0.94 | 1.28 / 0.90 | 1.35 / 0.87 | 1.34 / 1.11 | 1.22 / 0.96 | 1.24 / 0.91 | 1.28 / 0.88 |
| o21a.X_T | 174.8 | 1.34 / 1.16 | 1.29 / 1.13 | 1.25 / 1.05 | 2.06 / 0.99 | 1.49 / 0.96 | 1.28 / 0.92 | 1.34 / 0.88 | 1.34 / 1.16 | 1.22 / 0.99 | 1.24 / 0.93 | 1.28 / 0.89 |
| xor2.X_F | 217.2 | 1.37 / 1.19 | 1.31 / 1.15 | 1.25 / 1.05 | 2.32 / 0.99 | 1.53 / 0.95 | 1.24 / 0.90 | 1.30 / 0.86 | 1.37 / 1.19 | 1.21 / 0.99 | 1.22 / 0.91 | 1.25 / 0.88 |
| xor2.X_T | 217.2 | 1.37 / 1.19 | 1.31 / 1.15 | 1.25 / 1.05 | 2.32 / 0.99 | 1.53 / 0.95 | 1.24 / 0.90 | 1.30 / 0.86 | 1.37 / 1.19 | 1.21 / 0.99 | 1.22 / 0.91 | 1.25 / 0.88 |
| mux2.X_F | 210.4 | 1.39 / 1.22 | 1.32 / 1.18 | 1.25 / 1.09 | 2.37 / 1.03 | 1.54 / 0.99 | 1.25 / 0.94 | 1.31 / 0.90 | 1.39 / 1.22 | 1.21 / 1.02 | 1.22 / 0.95 | 1.25 / 0.91 |
| mux2.X_T | 210.4 | 1.39 / 1.22 | 1.32 / 1.18 | 1.25 / 1.09 | 2.37 / 1.03 | 1.54 / 0.99 | 1.25 / 0.94 | 1.31 / 0.90 | 1.39 / 1.22 | 1.21 / 1.02 | 1.22 / 0.95 | 1.25 / 0.91 |
| maj3.X_F | 238.9 | 1.30 / 1.16 | 1.25 / 1.13 | 1.21 / 1.05 | 1.92 / 1.00 | 1.43 / 0.97 | 1.22 / 0.93 | 1.26 / 0.89 | 1.30 / 1.16 | 1.18 / 1.00 | 1.19 / 0.93 | 1.22 / 0.90 |
| maj3.X_T | 238.9 | 1.30 / 1.16 | 1.25 / 1.13 | 1.21 / 1.05 | 1.92 / 1.00 | 1.43 / 0.97 | 1.22 / 0.93 | 1.26 / 0.89 | 1.30 / 1.16 | 1.18 / 1.00 | 1.19 / 0.93 | 1.22 / 0.90 |
| xor3.X_F | 312.5 | 1.51 / 1.23 | 1.38 / 1.19 | 1.26 / 1.08 | 4.33 / 1.02 | 1.63 / 0.98 | 1.21 / 0.92 | 1.24 / 0.88 | 1.51 / 1.23 | 1.21 / 1.01 | 1.19 / 0.93 | 1.21 / 0.89 |
| xor3.X_T | 312.5 | 1.51 / 1.23 | 1.38 / 1.19 | 1.26 / 1.08 | 4.33 / 1.02 | 1.63 / 0.98 | 1.21 / 0.92 | 1.24 / 0.88 | 1.51 / 1.23 | 1.21 / 1.01 | 1.19 / 0.93 | 1.21 / 0.89 |
| s2dr.X_F | 158.2 | 1.29 / 1.12 | 1.26 / 1.12 | 1.24 / 1.11 | 1.80 / 1.11 | 1.43 / 1.10 | 1.29 / 1.10 | 1.36 / 1.10 | 1.29 / 1.12 | 1.22 / 1.11 | 1.25 / 1.10 | 1.29 / 1.10 |
| s2dr.X_T | 158.1 | 1.29 / 0.90 | 1.26 / 0.90 | 1.24 / 0.90 | 1.80 / 0.90 | 1.43 / 0.90 | 1.29 / 0.90 | 1.36 / 0.90 | 1.29 / 0.90 | 1.22 / 0.90 | 1.25 / 0.90 | 1.29 / 0.90 |
| latch.Q_F | 199.2 | 1.50 / 1.29 | 1.41 / 1.25 | 1.32 / 1.12 | fail | 1.68 / 1.01 | 1.29 / 0.96 | 1.34 / 0.91 | 1.50 / 1.29 | 1.27 / 1.05 | 1.26 / 0.97 | 1.29 / 0.93 |
| latch.Q_T | 191.8 | 1.55 / 1.29 | 1.45 / 1.25 | 1.36 / 1.12 | fail | 1.70 / 1.01 | 1.32 / 0.96 | 1.37 / 0.91 | 1.55 / 1.29 | 1.30 / 1.05 | 1.29 / 0.97 | 1.31 / 0.93 |

Entries: delay / keeperless, NM (V). single L in um; stack n devices.

## Overlap and choice

- and2.X_F: inside both bounds: **none**; fastest meeting NM: stack 2: 185.1 ps = 1.21 x keeperless
- and2.X_T: inside both bounds: **none**; fastest meeting NM: stack 2: 240.5 ps = 1.23 x keeperless
- or2.X_F: inside both bounds: **none**; fastest meeting NM: stack 2: 230.7 ps = 1.25 x keeperless
- or2.X_T: inside both bounds: **none**; fastest meeting NM: stack 2: 185.1 ps = 1.21 x keeperless
- a21o.X_F: inside both bounds: **none**; fastest meeting NM: stack 2: 212.1 ps = 1.22 x keeperless
- a21o.X_T: inside both bounds: **none**; fastest meeting NM: stack 2: 211.2 ps = 1.22 x keeperless
- o21a.X_F: inside both bounds: **none**; fastest meeting NM: stack 2: 209.9 ps = 1.22 x keeperless
- o21a.X_T: inside both bounds: **none**; fastest meeting NM: stack 2: 213.2 ps = 1.22 x keeperless
- xor2.X_F: inside both bounds: **none**; fastest meeting NM: stack 2: 262.4 ps = 1.21 x keeperless
- xor2.X_T: inside both bounds: **none**; fastest meeting NM: stack 2: 262.4 ps = 1.21 x keeperless
- mux2.X_F: inside both bounds: **none**; fastest meeting NM: stack 2: 255.5 ps = 1.21 x keeperless
- mux2.X_T: inside both bounds: **none**; fastest meeting NM: stack 2: 255.5 ps = 1.21 x keeperless
- maj3.X_F: inside both bounds: **none**; fastest meeting NM: stack 2: 282.1 ps = 1.18 x keeperless
- maj3.X_T: inside both bounds: **none**; fastest meeting NM: stack 2: 282.1 ps = 1.18 x keeperless
- xor3.X_F: inside both bounds: **none**; fastest meeting NM: stack 3: 372.3 ps = 1.19 x keeperless
- xor3.X_T: inside both bounds: **none**; fastest meeting NM: stack 3: 372.3 ps = 1.19 x keeperless
- s2dr.X_F: inside both bounds: **none**; fastest meeting NM: stack 2: 193.2 ps = 1.22 x keeperless
- s2dr.X_T: inside both bounds: **none**; fastest meeting NM: stack 2: 193.0 ps = 1.22 x keeperless
- latch.Q_F: inside both bounds: **none**; fastest meeting NM: stack 3: 251.8 ps = 1.26 x keeperless
- latch.Q_T: inside both bounds: **none**; fastest meeting NM: stack 3: 247.0 ps = 1.29 x keeperless

**Overlap: none for any node in either topology.**

Keeper drawn in cdl/ (all cells but the existing and2_1): **stack 2** (two pfet_01v8_hvt W 0.42 L 0.15 in series, gates from the output). It meets the NM bound on every node (NM 0.90-1.11 V) and is the fastest variant meeting it on most nodes (or within 0.02 of it), but it costs 1.18-1.30 x the keeperless delay: it does **not** meet the delay bound, and no variant tried does. The bound is not relaxed here: this is an open decision (a stronger pull-down or a conditional keeper, see below, or a bound set by the block's cycle budget).

## Other topologies tried (and2_1, same bounds)

| topology | X_T delay (ps) / keeperless | X_F delay (ps) / keeperless | NM X_T, X_F (V) |
|---|---|---|---|
| keeper with its own feedback inverter (D -> inv -> keeper gate), single W 0.42 L 0.6 | 253.3 / 1.30 | 190.8 / 1.25 | 0.97, 0.94 |
| stacked: gate-from-output L 0.15 + always-on (gate VGND) L 0.6 | 226.0 / 1.16 | 175.3 / 1.14 | 0.93, 0.91 |
| stacked: gate-from-output L 0.15 + always-on L 2.0 | 235.2 / 1.21 | 180.8 / 1.18 | 0.84, 0.83 |
| pull-down nfets doubled (2 fingers), single L 0.15 | 201.5 / 1.03 | 157.3 / 1.03 | 1.01, 0.98 |
| pull-down nfets doubled (2 fingers), stack 2 | 198.7 / 1.02 | 159.4 / 1.04 | 0.90, 0.88 |
| pull-down nfets doubled (2 fingers), keeperless | 172.2 / 0.88 | 137.6 / 0.90 | - (no keeper) |
| stack 2 without contention (keeper drains off the node: gate load only) | 207.8 / 1.07 | 165.8 / 1.08 | - (no keeper) |
| stack 4 without contention (keeper drains off the node: gate load only) | 217.2 / 1.11 | 175.0 / 1.14 | - (no keeper) |

Ratios are to the keeperless delay of the drawn cell (single-finger pull-down).
The rows 'without contention' keep each keeper's gate load on the output and move its drain off the dynamic node: what is left of the delay above keeperless is load, the rest of the stack rows' excess is the keeper fighting the pull-down (stack 2: X_T 1.07, X_F 1.08; stack 4: X_T 1.11, X_F 1.14).
Against their own keeperless delay (doubled pull-down, no keeper) the doubled pull-down rows are: single L 0.15: X_T 1.17, X_F 1.14; stack 2: X_T 1.15, X_F 1.16 -- also outside the bound, though as fast as today's keeperless cell.


### Model note: pfet_01v8_hvt W 0.42 on-current vs L (ss_100C_1v60, |Vgs| 1.6 V, |Vds| 0.8 V)

| L (um) | 0.15 | 0.2 | 0.3 | 0.35 | 0.4 | 0.45 | 0.5 | 0.6 | 0.7 | 1 |
|---|---|---|---|---|---|---|---|---|---|---|
| I (uA) | 26.0 | 22.1 | 16.6 | 16.4 | 39.0 | 33.8 | 25.2 | 8.8 | 7.5 | 5.0 |

## Glitch test at ff_n40C_1v95 (keepers as in cdl/)

A pulse on one low input rail, 30 ps edges and 100 ps at full amplitude, starting 400 ps into evaluate (300 ps after the other rails settle at their code, or all low). Largest amplitude (10 mV bisection) that leaves every output rail that should stay low below 50 % VDD, over every (code, rail):

| cell | largest surviving glitch (V) | fraction of VDD | limiting case |
|---|---|---|---|
| skedl_dr__and2_1 | 1.16 | 0.59 | None on A_F |
| skedl_dr__or2_1 | 1.16 | 0.59 | None on A_T |
| skedl_dr__a21o_1 | 1.10 | 0.57 | {'A1': 0, 'A2': 0, 'B1': 0} on B1_T |
| skedl_dr__o21a_1 | 1.10 | 0.57 | {'A1': 1, 'A2': 0, 'B1': 1} on B1_F |
| skedl_dr__xor2_1 | 1.26 | 0.64 | {'A': 0, 'B': 0} on B_T |
| skedl_dr__mux2_1 | 1.26 | 0.65 | {'A0': 0, 'A1': 0, 'S': 0} on A0_T |
| skedl_dr__maj3_1 | 1.21 | 0.62 | {'A': 0, 'B': 0, 'C': 1} on A_T |
| skedl_dr__xor3_1 | 1.38 | 0.71 | {'A': 0, 'B': 0, 'C': 0} on B_T |
| skedl_dr__s2dr_1 | 1.03 | 0.53 | {'A': 0} on A |
| skedl_dr__latch_1 | 1.33 | 0.68 | None on D_T |

## Conditional keeper

Weak fixed keeper + strong keeper enabled tau after CLK rises by a delayed CLK generated in the cell (thesis Fig. 5-1), and2 first, schematic level, same benches and bounds. Full sweep, window, glitch and supply charge: reports/keeper_cond.md (regenerate: `make keeper-cond`). Its verdict, copied when this report was generated:

**Overlap: yes, for inputs that arrive within the window.** Chosen for and2: weak keeper **none**, strong conditional keeper 2 x pfet_01v8_hvt W 0.42 L 0.15, delay chain 3 inverters L **0.5** (tau 530 ps at ss, 235 ps at ff). At 100 ps arrival: X_T 1.048 x, X_F 1.055 x keeperless; NM X_T 1.025 V, X_F 0.995 V (bound 0.707); the 0.8 V / 1 ns glitch spec passes inside and after the window.

**Window: inputs arriving 0 - 450 ps after CLK** meet the delay bound. An input that arrives later meets the strong keeper already on and pays the full contention: at 1060 ps X_T 1.21 x, X_F 1.17 x -- outside the bound, about what the CDL's stack 2 costs at every arrival (CDL on the grid: X_T 1.23-1.25 x, X_F 1.20-1.22 x). Selection rule: both bounds at 100 ps and the glitch spec, then the widest window, then the fewest devices.

The chain also sets a minimum precharge: CLKD_B rises 687 ps after CLK falls (ss); an evaluate that starts earlier finds the strong keeper still on and pays the late-input delay (the benches here use 2 ns precharge).


## Input-gated keeper (noise-tolerant precharge)

Each dynamic node held by the dual of its pull-down in pfet_01v8_hvt, gated by the same rails (thesis Fig. 5-2), every cell, schematic level, same benches and bounds. Networks, W sweep, glitch and charge: reports/keeper_ntp.md (regenerate: `make keeper-ntp`). Its verdict, copied when this report was generated:

- and2: **overlap**; NTP at W 0.42 (the narrowest inside both bounds): delay 1.063 / 1.048 x keeperless, NM 0.809 / 0.838 V.
- or2: **overlap**; NTP at W 0.42 (the narrowest inside both bounds): delay 1.050 / 1.063 x keeperless, NM 0.838 / 0.809 V.
- a21o: **no overlap**; fastest NTP (W 0.42) costs 1.105 / 1.092 x keeperless (NM 0.826 / 0.804 V); it fails the 0.8 V / 1 ns glitch spec.
- o21a: **no overlap**; fastest NTP (W 0.42) costs 1.094 / 1.100 x keeperless (NM 0.804 / 0.826 V); it fails the 0.8 V / 1 ns glitch spec.
- xor2: **no overlap**; fastest NTP (W 0.42) costs 1.168 / 1.168 x keeperless (NM 0.797 / 0.797 V); it fails the 0.8 V / 1 ns glitch spec.
- mux2: **no overlap**; fastest NTP (W 0.42) costs 1.175 / 1.175 x keeperless (NM 0.822 / 0.822 V).
- maj3: **no overlap**; fastest NTP (W 0.42) costs 1.109 / 1.109 x keeperless (NM 0.819 / 0.819 V).
- xor3: **no overlap**; fastest NTP (W 0.42) costs 1.446 / 1.446 x keeperless (NM 0.802 / 0.802 V); it fails the 0.8 V / 1 ns glitch spec.
- s2dr: **overlap**; NTP at W 0.42 (the narrowest inside both bounds): delay 1.009 / 1.009 x keeperless, NM 1.098 / 0.903 V. But its A setup grows -25 -> 334 ps and the latency setup + CLK -> rail 709 -> 790 ps: slower as a converter, not adopted.
- latch: **no overlap**; fastest NTP (W 0.42) costs 1.150 / 1.176 x keeperless (NM 0.831 / 0.831 V).

