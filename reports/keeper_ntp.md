# Input-gated keeper (noise-tolerant precharge; thesis Fig. 5-2), schematic level

Regenerate: `make keeper-ntp` (runs `python -m char.keeper_ntp`; also writes reports/keeper_ntp.csv). 170 s on this machine.

## Topology

Every pfet_01v8_hvt keeper device of cdl/<cell>.cdl is removed; each dynamic node gets a static pull-up of pfet_01v8_hvt (L 0.15, W swept) from VPWR: the series/parallel dual of its nfet pull-down, gated by the same rails. It conducts exactly when the pull-down does not (checked by switch-level evaluation against the CDL over every partial code before simulating): D is held statically in the null state and in every code that leaves it high, and nothing fights the pull-down once the inputs have risen. No keeper gate is an output rail; each input rail carries one more pfet gate per device it drives.

| cell | node | network (s = series, p = parallel; gates) | devices |
|---|---|---|---|
| and2 | D_T | `p(A_T, B_T)` | 2 |
| and2 | D_F | `s(A_F, B_F)` | 2 |
| or2 | D_T | `s(A_T, B_T)` | 2 |
| or2 | D_F | `p(A_F, B_F)` | 2 |
| a21o | D_T | `s(B1_T, p(A1_T, A2_T))` | 3 |
| a21o | D_F | `p(B1_F, s(A1_F, A2_F))` | 3 |
| o21a | D_T | `p(B1_T, s(A1_T, A2_T))` | 3 |
| o21a | D_F | `s(B1_F, p(A1_F, A2_F))` | 3 |
| xor2 | D_T | `s(p(A_T, B_F), p(A_F, B_T))` | 4 |
| xor2 | D_F | `s(p(A_T, B_T), p(A_F, B_F))` | 4 |
| mux2 | D_T | `s(p(S_F, A0_T), p(S_T, A1_T))` | 4 |
| mux2 | D_F | `s(p(S_F, A0_F), p(S_T, A1_F))` | 4 |
| maj3 | D_T | `p(s(A_T, B_T), s(C_T, p(A_T, B_T)))` | 5 |
| maj3 | D_F | `p(s(A_F, B_F), s(C_F, p(A_F, B_F)))` | 5 |
| xor3 | D_T | `s(p(C_F, s(p(B_F, A_T), p(B_T, A_F))), p(C_T, s(p(B_T, A_T), p(B_F, A_F))))` | 10 |
| xor3 | D_F | `s(p(C_T, s(p(B_F, A_T), p(B_T, A_F))), p(C_F, s(p(B_T, A_T), p(B_F, A_F))))` | 10 |
| s2dr | D_T | `AP` | 1 |
| s2dr | D_F | `AN` | 1 |
| latch | Y_T | `s(p(Y_F, D_T), Q_T)` | 3 |
| latch | Y_F | `s(p(Y_T, D_F), Q_F)` | 3 |

## Method and bounds

char/keeper.py benches unchanged: delay at ss_100C_1v60 (worst code, 5 fF, inputs 100 ps after CLK; domino gates also 1 ns after CLK), DC NM at ff_n40C_1v95, bounds delay <= 1.10 x keeperless and NM >= 0.707 V (kit inv_1 VIL at ff, computed in this run). Glitch: the spec of char/noise.py (0.8 V, 1 ns, quiet rail < 10 % VDD at ff; domino gates and latch) and the largest 100 ps pulse of the keeper sweep. Charge (domino gates): tt, the proofs' protocol, every ordered pair of codes.

## Results

| cell | W (um) | delay / keeperless at 100 ps (rails) | at 1 ns | NM (V) | 0.8 V 1 ns glitch | largest 100 ps glitch (V) | Q/cycle mean (fC) | both bounds |
|---|---|---|---|---|---|---|---|---|
| and2 | 0.42 | 1.063 / 1.048 | 1.054 / 1.048 | 0.809 / 0.838 | pass | 1.01 | 18.02 | **yes** |
| and2 | 0.55 | 1.095 / 1.073 | 1.088 / 1.074 | 0.821 / 0.851 | pass | 1.02 | 18.19 | **yes** |
| and2 | 0.7 | 1.128 / 1.100 | 1.123 / 1.101 | 0.828 / 0.859 | pass | 1.03 | 18.38 | no |
| or2 | 0.42 | 1.050 / 1.063 | 1.051 / 1.054 | 0.838 / 0.809 | pass | 1.01 | 18.01 | **yes** |
| or2 | 0.55 | 1.078 / 1.095 | 1.079 / 1.088 | 0.851 / 0.821 | pass | 1.02 | 18.19 | **yes** |
| or2 | 0.7 | 1.106 / 1.128 | 1.108 / 1.123 | 0.859 / 0.828 | pass | 1.03 | 18.38 | no |
| a21o | 0.42 | 1.105 / 1.092 | 1.104 / 1.087 | 0.826 / 0.804 | **fail** | 0.98 | 23.26 | no |
| a21o | 0.55 | 1.154 / 1.136 | 1.154 / 1.133 | 0.837 / 0.815 | pass | 0.99 | 23.45 | no |
| a21o | 0.7 | 1.206 / 1.182 | 1.206 / 1.180 | 0.843 / 0.822 | pass | 1.01 | 23.67 | no |
| o21a | 0.42 | 1.094 / 1.100 | 1.088 / 1.098 | 0.804 / 0.826 | **fail** | 0.98 | 23.25 | no |
| o21a | 0.55 | 1.138 / 1.149 | 1.134 / 1.148 | 0.815 / 0.837 | pass | 0.99 | 23.44 | no |
| o21a | 0.7 | 1.184 / 1.200 | 1.182 / 1.200 | 0.822 / 0.843 | pass | 1.01 | 23.65 | no |
| xor2 | 0.42 | 1.168 / 1.168 | 1.163 / 1.163 | 0.797 / 0.797 | **fail** | 1.13 | 20.76 | no |
| xor2 | 0.55 | 1.238 / 1.238 | 1.235 / 1.235 | 0.809 / 0.809 | pass | 1.15 | 21.21 | no |
| xor2 | 0.7 | 1.311 / 1.311 | 1.309 / 1.309 | 0.818 / 0.818 | pass | 1.17 | 21.70 | no |
| mux2 | 0.42 | 1.175 / 1.175 | 1.170 / 1.170 | 0.822 / 0.822 | pass | 1.14 | 23.44 | no |
| mux2 | 0.55 | 1.246 / 1.246 | 1.243 / 1.243 | 0.834 / 0.834 | pass | 1.17 | 23.83 | no |
| mux2 | 0.7 | 1.321 / 1.321 | 1.319 / 1.319 | 0.843 / 0.843 | pass | 1.19 | 24.26 | no |
| maj3 | 0.42 | 1.109 / 1.109 | 1.106 / 1.106 | 0.819 / 0.819 | pass | 1.11 | 32.99 | no |
| maj3 | 0.55 | 1.154 / 1.154 | 1.153 / 1.153 | 0.831 / 0.831 | pass | 1.13 | 33.32 | no |
| maj3 | 0.7 | 1.201 / 1.201 | 1.200 / 1.200 | 0.839 / 0.839 | pass | 1.15 | 33.68 | no |
| xor3 | 0.42 | 1.446 / 1.446 | 1.435 / 1.435 | 0.802 / 0.802 | **fail** | 1.29 | 28.71 | no |
| xor3 | 0.55 | 1.623 / 1.623 | 1.613 / 1.613 | 0.814 / 0.814 | pass | 1.33 | 29.79 | no |
| xor3 | 0.7 | 1.804 / 1.804 | 1.796 / 1.796 | 0.822 / 0.822 | pass | 1.37 | 30.98 | no |
| s2dr | 0.42 | 1.009 / 1.009 | - | 1.098 / 0.903 | - | 1.07 | - | **yes** |
| s2dr | 0.55 | 1.015 / 1.015 | - | 1.100 / 0.905 | - | 1.08 | - | **yes** |
| s2dr | 0.7 | 1.023 / 1.023 | - | 1.101 / 0.906 | - | 1.10 | - | **yes** |
| latch | 0.42 | 1.150 / 1.176 | - | 0.831 / 0.831 | pass | 1.17 | - | no |
| latch | 0.55 | 1.204 / 1.235 | - | 0.844 / 0.844 | pass | 1.20 | - | no |
| latch | 0.7 | 1.264 / 1.300 | - | 0.852 / 0.852 | pass | 1.24 | - | no |

Rails in alphabetical order (X_F / X_T, Q_F / Q_T).

## Against the keeper in cdl/ (as drawn)

| cell | cdl delay / keeperless at 100 ps | cdl Q/cycle mean (fC) | NTP W 0.42 Q/cycle mean (fC) |
|---|---|---|---|
| and2 | 1.208 / 1.235 | 21.42 | 18.02 |
| or2 | 1.253 / 1.208 | 21.43 | 18.01 |
| a21o | 1.222 / 1.220 | 26.53 | 23.26 |
| o21a | 1.223 / 1.219 | 26.52 | 23.25 |
| xor2 | 1.208 / 1.208 | 23.46 | 20.76 |
| mux2 | 1.215 / 1.215 | 26.34 | 23.44 |
| maj3 | 1.181 / 1.181 | 36.16 | 32.99 |
| xor3 | 1.205 / 1.205 | 29.82 | 28.71 |
| s2dr | 1.221 / 1.221 | - | - |
| latch | 1.269 / 1.299 | - | - |

## Converter: A setup (ss_100C_1v60, char/converter.py bench)

The keeper of the rail that must stay quiet is gated by the converter's own input buffer (AP, AN) instead of the output: while A is still switching near the CLK edge it is off. Setup = the smallest A -> CLK time (50 % - 50 %) that still fires the new rail within 10 % of its settled delay with the other rail quiet, worst A edge, middle of the kit flop's constraint grid, 5 fF per rail; latency = setup + that CLK -> rail delay.

| cell | keeper | A setup (ps) | CLK -> rail (ps) | latency (ps) |
|---|---|---|---|---|
| s2dr | cdl (as drawn) | -25 | 734 | 709 |
| s2dr | NTP W 0.42 | 334 | 456 | 790 |
| s2dr | NTP W 0.55 | 352 | 460 | 812 |
| s2dr | NTP W 0.7 | 369 | 465 | 834 |

## Verdict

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
