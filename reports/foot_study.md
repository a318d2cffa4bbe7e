# Precharged CLK foot: supply charge per cycle at schematic level

Regenerate: `make foot-study` (char/foot_study.py; 24 runs, 52 s).

tt_025C_1v80, the proofs' protocol on the hand-written CDL (no layout, no wiring): every
ordered pair of codes with a precharge between, 5 fF per output rail; charge = VPWR+VPB
per cycle; NED = (max - min) / max. Variants rewrite only the CLK feet: `floating` with no
foot precharge, `pre` one pfet_01v8 W 0.42 per foot node, `shared` one W 1.04 foot for
the whole cell, precharged. Column CDL: which of them cdl/ is. Rise = worst
CLK-to-output 50 % delay.

| cell | CDL | foot nodes | NED floating | NED pre | NED shared | Q floating fC | Q pre fC | Q shared fC | rise floating / pre / shared ps | vectors |
|---|---|---|---|---|---|---|---|---|---|---|
| skedl_dr__a21o_1 | pre | 1 | 7.83 % | 7.01 % | 7.04 % | 21.12-22.92 | 22.66-24.37 | 22.62-24.34 | 143 / 148 / 145 | all pass |
| skedl_dr__and2_1 | floating | 3 | 8.85 % | 5.83 % | 5.98 % | 18.82-20.65 | 21.75-23.10 | 20.57-21.88 | 150 / 156 / 141 | all pass |
| skedl_dr__maj3_1 | pre | 2 | 12.69 % | 2.85 % | 2.85 % | 26.33-30.16 | 29.89-30.77 | 28.52-29.36 | 164 / 166 / 167 | all pass |
| skedl_dr__mux2_1 | floating | 4 | 3.03 % | 0.00 % | 0.00 % | 23.08-23.80 | 26.54-26.54 | 24.52-24.52 | 155 / 158 / 146 | all pass |
| skedl_dr__o21a_1 | pre | 1 | 8.93 % | 7.79 % | 7.75 % | 21.12-23.20 | 22.66-24.58 | 22.62-24.53 | 143 / 148 / 145 | all pass |
| skedl_dr__or2_1 | floating | 3 | 8.85 % | 5.83 % | 5.98 % | 18.82-20.65 | 21.75-23.10 | 20.57-21.88 | 150 / 156 / 141 | all pass |
| skedl_dr__xor2_1 | floating | 2 | 1.68 % | 0.00 % | 0.00 % | 21.11-21.47 | 22.84-22.84 | 22.42-22.42 | 158 / 161 / 144 | all pass |
| skedl_dr__xor3_1 | pre | 2 | 1.47 % | 0.00 % | 0.00 % | 24.14-24.50 | 25.88-25.88 | 25.42-25.42 | 206 / 209 / 186 | all pass |

Reading: a floating foot is charged from the dynamic node whenever its branch input is
high while CLK is low, and keeps that charge into the next code; a precharged foot is
charged every precharge and discharged every evaluate, whatever the data, so only the
stack nodes above it still depend on the data. Extraction adds the wiring of those
nodes: compare the extracted NED in reports/proofs.md.
