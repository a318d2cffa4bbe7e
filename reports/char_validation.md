# Characterization driver validation (issue 4)

Regenerate: `make char-validate` (runs `python -m char.validate`); every number below comes from that run. Raw points: `reports/char_validation.csv`.

Host: x86_64, ngspice via libngspice (one session per cell/variant), corner tt (build/models/tt.spice), 25 C, VPWR = VPB = 1.80 V. Run time 27 s.

## Set-up

- DUT: the kit netlist `libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, copied into `build/char/kit/<cell>.spice` with estimated junctions (kit files untouched).
- Junction estimate: per source/drain terminal of width W: a rail net, or a net touching only one device of that type, is end diffusion: AD = W*0.26 um, PD = 2*(W+0.26) um; a non-rail net touching >= 2 devices of that type is diffusion shared between two gates, split in two: AD = W*0.27/2, PD = W+0.27 um (full perimeter, gate edge included, as Magic writes it). The two lengths are those of the kit's hd layouts (contacted end diffusion, diffusion between two gates); the table at the end sets the rule's drain/source areas per net beside a Magic extraction of the kit's own layout. Column `no junc` is the kit netlist as published (no ad/as/pd/ps).
- Stimulus: full-swing linear ramp of length slew/0.6 (the kit index is the 20-80 % time); delay 50 %-50 %, transition 20-80 %; other inputs at the first sensitizing code; load a capacitor on the output. tran max step ramp/20 clipped to [2, 10] ps, reltol 1e-4.
- Reference: `sky130_fd_sc_hd__tt_025C_1v80.lib`, same (slew, load) index points [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3), (1, 4), (4, 1)] as (index_1, index_2).

## Timing: ours vs kit Liberty

Difference (ours - kit)/kit in %, over all arcs and points: mean | min | max.

| cell | table | n | mean | min | max | no junc: mean | min | max |
|---|---|---|---|---|---|---|---|---|
| nand2_1 | cell_rise | 14 | +12.7 | -2.7 | +20.3 | +7.4 | -17.7 | +19.5 |
| nand2_1 | cell_fall | 14 | -15.1 | -120.8 | +5.7 | -26.6 | -182.6 | +5.4 |
| nand2_1 | rise_transition | 14 | +10.4 | -2.6 | +20.5 | +3.9 | -21.1 | +20.1 |
| nand2_1 | fall_transition | 14 | +1.5 | -7.1 | +6.5 | -4.2 | -27.5 | +6.3 |
| xor2_1 | cell_rise | 28 | -4.5 | -31.6 | +10.3 | -11.0 | -49.2 | +9.5 |
| xor2_1 | cell_fall | 28 | -5.9 | -19.3 | +10.2 | -13.3 | -48.4 | +9.2 |
| xor2_1 | rise_transition | 28 | -2.8 | -24.1 | +11.4 | -10.0 | -41.4 | +10.6 |
| xor2_1 | fall_transition | 28 | -6.9 | -27.2 | +11.2 | -13.0 | -40.8 | +10.4 |

### Reading the differences

Mean (ours - kit)/kit in % by load: light = load index 0-1, heavy = 4-6; delays and transitions pooled per output edge. `no junc` is the same without junction areas.

| cell | output edge | light, ours | light, no junc | heavy, ours | heavy, no junc |
|---|---|---|---|---|---|
| nand2_1 | rise | +5.3 | -6.3 | +17.6 | +16.7 |
| nand2_1 | fall | -21.1 | -39.4 | +4.7 | +4.0 |
| xor2_1 | rise | -15.7 | -27.9 | +7.9 | +6.1 |
| xor2_1 | fall | -14.6 | -25.9 | +1.6 | -1.1 |

- Heavy loads measure drive strength, where parasitics hardly matter (both columns agree): the continuous sky130 models give the hvt pfets less current than the model set behind the kit tables, so output rises are slower; nfet-driven falls agree more closely. This is the model set, not the driver.
- Light loads measure the cell's own capacitance. The kit netlist has no junctions and no wiring; our junction estimate closes part of the gap (compare the columns), the rest is wire and coupling capacitance of the real layout (the kit tables come from extracted cells) and, for xor2_1, its internal node and output diffusion, which the rule counts as narrow shared diffusion while the layout has wider contacted regions. Hence xor2_1 stays fast at light loads.
- The large relative errors at (slew 1.5 ns, load 0.0005 pF) are small absolute ones on a tiny delay: with a 2.5 ns input ramp, the output crosses 50 % when the input is at the gate's switching threshold VM (DC table below), not at VDD/2. A VM below VDD/2 from the weaker pfets moves falling outputs earlier and can make the 50 %-50 % delay negative; a few tens of mV in VM are tens of ps here.

Per point (ns), slew index i / load index j:

| cell | arc | side | i,j | slew ns | load pF | table | ours | no junc | kit | diff % |
|---|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A negative | B=1 | 0,0 | 0.01 | 0.0005 | cell_rise | 0.0234 | 0.0198 | 0.0240 | -2.69 |
| nand2_1 | A negative | B=1 | 0,0 | 0.01 | 0.0005 | cell_fall | 0.0184 | 0.0160 | 0.0206 | -10.75 |
| nand2_1 | A negative | B=1 | 0,0 | 0.01 | 0.0005 | rise_transition | 0.0182 | 0.0140 | 0.0178 | 2.14 |
| nand2_1 | A negative | B=1 | 0,0 | 0.01 | 0.0005 | fall_transition | 0.0134 | 0.0104 | 0.0144 | -7.13 |
| nand2_1 | A negative | B=1 | 0,6 | 0.01 | 0.1666 | cell_rise | 1.2490 | 1.2461 | 1.0495 | 19.01 |
| nand2_1 | A negative | B=1 | 0,6 | 0.01 | 0.1666 | cell_fall | 0.9083 | 0.9063 | 0.8628 | 5.28 |
| nand2_1 | A negative | B=1 | 0,6 | 0.01 | 0.1666 | rise_transition | 1.7606 | 1.7565 | 1.4819 | 18.81 |
| nand2_1 | A negative | B=1 | 0,6 | 0.01 | 0.1666 | fall_transition | 1.2017 | 1.1988 | 1.1359 | 5.79 |
| nand2_1 | A negative | B=1 | 6,0 | 1.5 | 0.0005 | cell_rise | 0.2792 | 0.2563 | 0.2321 | 20.29 |
| nand2_1 | A negative | B=1 | 6,0 | 1.5 | 0.0005 | cell_fall | -0.0069 | -0.0274 | 0.0332 | -120.83 |
| nand2_1 | A negative | B=1 | 6,0 | 1.5 | 0.0005 | rise_transition | 0.1632 | 0.1482 | 0.1675 | -2.61 |
| nand2_1 | A negative | B=1 | 6,0 | 1.5 | 0.0005 | fall_transition | 0.1476 | 0.1344 | 0.1511 | -2.30 |
| nand2_1 | A negative | B=1 | 6,6 | 1.5 | 0.1666 | cell_rise | 1.9456 | 1.9426 | 1.7182 | 13.23 |
| nand2_1 | A negative | B=1 | 6,6 | 1.5 | 0.1666 | cell_fall | 1.4411 | 1.4391 | 1.3854 | 4.02 |
| nand2_1 | A negative | B=1 | 6,6 | 1.5 | 0.1666 | rise_transition | 1.7637 | 1.7597 | 1.4964 | 17.87 |
| nand2_1 | A negative | B=1 | 6,6 | 1.5 | 0.1666 | fall_transition | 1.2645 | 1.2620 | 1.2073 | 4.74 |
| nand2_1 | A negative | B=1 | 3,3 | 0.1225 | 0.009128 | cell_rise | 0.1395 | 0.1364 | 0.1280 | 8.99 |
| nand2_1 | A negative | B=1 | 3,3 | 0.1225 | 0.009128 | cell_fall | 0.1046 | 0.1025 | 0.1039 | 0.68 |
| nand2_1 | A negative | B=1 | 3,3 | 0.1225 | 0.009128 | rise_transition | 0.1101 | 0.1062 | 0.0964 | 14.24 |
| nand2_1 | A negative | B=1 | 3,3 | 0.1225 | 0.009128 | fall_transition | 0.0823 | 0.0801 | 0.0798 | 3.14 |
| nand2_1 | A negative | B=1 | 1,4 | 0.02305 | 0.02403 | cell_rise | 0.2054 | 0.2024 | 0.1773 | 15.84 |
| nand2_1 | A negative | B=1 | 1,4 | 0.02305 | 0.02403 | cell_fall | 0.1499 | 0.1479 | 0.1447 | 3.61 |
| nand2_1 | A negative | B=1 | 1,4 | 0.02305 | 0.02403 | rise_transition | 0.2650 | 0.2608 | 0.2257 | 17.38 |
| nand2_1 | A negative | B=1 | 1,4 | 0.02305 | 0.02403 | fall_transition | 0.1817 | 0.1788 | 0.1724 | 5.42 |
| nand2_1 | A negative | B=1 | 4,1 | 0.2823 | 0.001317 | cell_rise | 0.1196 | 0.1116 | 0.1099 | 8.81 |
| nand2_1 | A negative | B=1 | 4,1 | 0.2823 | 0.001317 | cell_fall | 0.0601 | 0.0529 | 0.0660 | -8.86 |
| nand2_1 | A negative | B=1 | 4,1 | 0.2823 | 0.001317 | rise_transition | 0.0703 | 0.0657 | 0.0714 | -1.54 |
| nand2_1 | A negative | B=1 | 4,1 | 0.2823 | 0.001317 | fall_transition | 0.0602 | 0.0557 | 0.0606 | -0.57 |
| nand2_1 | B negative | A=1 | 0,0 | 0.01 | 0.0005 | cell_rise | 0.0328 | 0.0283 | 0.0314 | 4.47 |
| nand2_1 | B negative | A=1 | 0,0 | 0.01 | 0.0005 | cell_fall | 0.0227 | 0.0195 | 0.0249 | -8.72 |
| nand2_1 | B negative | A=1 | 0,0 | 0.01 | 0.0005 | rise_transition | 0.0259 | 0.0206 | 0.0242 | 6.96 |
| nand2_1 | B negative | A=1 | 0,0 | 0.01 | 0.0005 | fall_transition | 0.0134 | 0.0104 | 0.0144 | -7.08 |
| nand2_1 | B negative | A=1 | 0,6 | 0.01 | 0.1666 | cell_rise | 1.2576 | 1.2530 | 1.0486 | 19.93 |
| nand2_1 | B negative | A=1 | 0,6 | 0.01 | 0.1666 | cell_fall | 0.9124 | 0.9094 | 0.8628 | 5.74 |
| nand2_1 | B negative | A=1 | 0,6 | 0.01 | 0.1666 | rise_transition | 1.7693 | 1.7640 | 1.4686 | 20.48 |
| nand2_1 | B negative | A=1 | 0,6 | 0.01 | 0.1666 | fall_transition | 1.2017 | 1.1988 | 1.1279 | 6.54 |
| nand2_1 | B negative | A=1 | 6,0 | 1.5 | 0.0005 | cell_rise | 0.3447 | 0.3192 | 0.2872 | 20.00 |
| nand2_1 | B negative | A=1 | 6,0 | 1.5 | 0.0005 | cell_fall | 0.0125 | -0.0098 | 0.0516 | -75.84 |
| nand2_1 | B negative | A=1 | 6,0 | 1.5 | 0.0005 | rise_transition | 0.1727 | 0.1562 | 0.1735 | -0.47 |
| nand2_1 | B negative | A=1 | 6,0 | 1.5 | 0.0005 | fall_transition | 0.1426 | 0.1339 | 0.1436 | -0.72 |
| nand2_1 | B negative | A=1 | 6,6 | 1.5 | 0.1666 | cell_rise | 1.9554 | 1.9508 | 1.7219 | 13.56 |
| nand2_1 | B negative | A=1 | 6,6 | 1.5 | 0.1666 | cell_fall | 1.3617 | 1.3584 | 1.3452 | 1.22 |
| nand2_1 | B negative | A=1 | 6,6 | 1.5 | 0.1666 | rise_transition | 1.7722 | 1.7670 | 1.4911 | 18.85 |
| nand2_1 | B negative | A=1 | 6,6 | 1.5 | 0.1666 | fall_transition | 1.2415 | 1.2390 | 1.1799 | 5.22 |
| nand2_1 | B negative | A=1 | 3,3 | 0.1225 | 0.009128 | cell_rise | 0.1491 | 0.1447 | 0.1355 | 10.04 |
| nand2_1 | B negative | A=1 | 3,3 | 0.1225 | 0.009128 | cell_fall | 0.1035 | 0.1002 | 0.1048 | -1.23 |
| nand2_1 | B negative | A=1 | 3,3 | 0.1225 | 0.009128 | rise_transition | 0.1175 | 0.1124 | 0.1013 | 15.96 |
| nand2_1 | B negative | A=1 | 3,3 | 0.1225 | 0.009128 | fall_transition | 0.0794 | 0.0769 | 0.0764 | 3.86 |
| nand2_1 | B negative | A=1 | 1,4 | 0.02305 | 0.02403 | cell_rise | 0.2138 | 0.2094 | 0.1823 | 17.31 |
| nand2_1 | B negative | A=1 | 1,4 | 0.02305 | 0.02403 | cell_fall | 0.1540 | 0.1509 | 0.1490 | 3.36 |
| nand2_1 | B negative | A=1 | 1,4 | 0.02305 | 0.02403 | rise_transition | 0.2732 | 0.2679 | 0.2291 | 19.25 |
| nand2_1 | B negative | A=1 | 1,4 | 0.02305 | 0.02403 | fall_transition | 0.1817 | 0.1788 | 0.1722 | 5.55 |
| nand2_1 | B negative | A=1 | 4,1 | 0.2823 | 0.001317 | cell_rise | 0.1418 | 0.1327 | 0.1300 | 9.11 |
| nand2_1 | B negative | A=1 | 4,1 | 0.2823 | 0.001317 | cell_fall | 0.0673 | 0.0593 | 0.0735 | -8.47 |
| nand2_1 | B negative | A=1 | 4,1 | 0.2823 | 0.001317 | rise_transition | 0.0737 | 0.0687 | 0.0746 | -1.12 |
| nand2_1 | B negative | A=1 | 4,1 | 0.2823 | 0.001317 | fall_transition | 0.0507 | 0.0478 | 0.0517 | -1.99 |
| xor2_1 | A positive | B=0 | 0,0 | 0.01 | 0.0005 | cell_rise | 0.0636 | 0.0539 | 0.0805 | -21.08 |
| xor2_1 | A positive | B=0 | 0,0 | 0.01 | 0.0005 | cell_fall | 0.1026 | 0.0889 | 0.1261 | -18.60 |
| xor2_1 | A positive | B=0 | 0,0 | 0.01 | 0.0005 | rise_transition | 0.0426 | 0.0330 | 0.0560 | -23.87 |
| xor2_1 | A positive | B=0 | 0,0 | 0.01 | 0.0005 | fall_transition | 0.0193 | 0.0157 | 0.0265 | -27.23 |
| xor2_1 | A positive | B=0 | 0,6 | 0.01 | 0.07691 | cell_rise | 1.2263 | 1.2172 | 1.1114 | 10.33 |
| xor2_1 | A positive | B=0 | 0,6 | 0.01 | 0.07691 | cell_fall | 0.3700 | 0.3546 | 0.3862 | -4.20 |
| xor2_1 | A positive | B=0 | 0,6 | 0.01 | 0.07691 | rise_transition | 1.6305 | 1.6207 | 1.4723 | 10.75 |
| xor2_1 | A positive | B=0 | 0,6 | 0.01 | 0.07691 | fall_transition | 0.3337 | 0.3314 | 0.3305 | 0.97 |
| xor2_1 | A positive | B=0 | 6,0 | 1.5 | 0.0005 | cell_rise | 0.1434 | 0.1158 | 0.1673 | -14.26 |
| xor2_1 | A positive | B=0 | 6,0 | 1.5 | 0.0005 | cell_fall | 0.4570 | 0.4270 | 0.5028 | -9.12 |
| xor2_1 | A positive | B=0 | 6,0 | 1.5 | 0.0005 | rise_transition | 0.0548 | 0.0461 | 0.0691 | -20.78 |
| xor2_1 | A positive | B=0 | 6,0 | 1.5 | 0.0005 | fall_transition | 0.0394 | 0.0355 | 0.0492 | -20.06 |
| xor2_1 | A positive | B=0 | 6,6 | 1.5 | 0.07691 | cell_rise | 1.3058 | 1.2794 | 1.1963 | 9.15 |
| xor2_1 | A positive | B=0 | 6,6 | 1.5 | 0.07691 | cell_fall | 0.7660 | 0.7350 | 0.8026 | -4.56 |
| xor2_1 | A positive | B=0 | 6,6 | 1.5 | 0.07691 | rise_transition | 1.6307 | 1.6209 | 1.4692 | 11.00 |
| xor2_1 | A positive | B=0 | 6,6 | 1.5 | 0.07691 | fall_transition | 0.3408 | 0.3378 | 0.3377 | 0.94 |
| xor2_1 | A positive | B=0 | 3,3 | 0.1225 | 0.006201 | cell_rise | 0.1871 | 0.1760 | 0.1947 | -3.88 |
| xor2_1 | A positive | B=0 | 3,3 | 0.1225 | 0.006201 | cell_fall | 0.1781 | 0.1644 | 0.2009 | -11.35 |
| xor2_1 | A positive | B=0 | 3,3 | 0.1225 | 0.006201 | rise_transition | 0.1621 | 0.1524 | 0.1628 | -0.42 |
| xor2_1 | A positive | B=0 | 3,3 | 0.1225 | 0.006201 | fall_transition | 0.0460 | 0.0423 | 0.0517 | -10.95 |
| xor2_1 | A positive | B=0 | 1,4 | 0.02305 | 0.01435 | cell_rise | 0.2838 | 0.2748 | 0.2769 | 2.49 |
| xor2_1 | A positive | B=0 | 1,4 | 0.02305 | 0.01435 | cell_fall | 0.1707 | 0.1565 | 0.1925 | -11.32 |
| xor2_1 | A positive | B=0 | 1,4 | 0.02305 | 0.01435 | rise_transition | 0.3315 | 0.3217 | 0.3141 | 5.52 |
| xor2_1 | A positive | B=0 | 1,4 | 0.02305 | 0.01435 | fall_transition | 0.0777 | 0.0740 | 0.0831 | -6.47 |
| xor2_1 | A positive | B=0 | 4,1 | 0.2823 | 0.001157 | cell_rise | 0.1314 | 0.1170 | 0.1491 | -11.90 |
| xor2_1 | A positive | B=0 | 4,1 | 0.2823 | 0.001157 | cell_fall | 0.2065 | 0.1905 | 0.2341 | -11.79 |
| xor2_1 | A positive | B=0 | 4,1 | 0.2823 | 0.001157 | rise_transition | 0.0571 | 0.0477 | 0.0685 | -16.67 |
| xor2_1 | A positive | B=0 | 4,1 | 0.2823 | 0.001157 | fall_transition | 0.0261 | 0.0232 | 0.0319 | -18.01 |
| xor2_1 | A negative | B=1 | 0,0 | 0.01 | 0.0005 | cell_rise | 0.0778 | 0.0658 | 0.0948 | -17.99 |
| xor2_1 | A negative | B=1 | 0,0 | 0.01 | 0.0005 | cell_fall | 0.0299 | 0.0256 | 0.0352 | -15.20 |
| xor2_1 | A negative | B=1 | 0,0 | 0.01 | 0.0005 | rise_transition | 0.0585 | 0.0465 | 0.0709 | -17.44 |
| xor2_1 | A negative | B=1 | 0,0 | 0.01 | 0.0005 | fall_transition | 0.0220 | 0.0175 | 0.0268 | -17.92 |
| xor2_1 | A negative | B=1 | 0,6 | 0.01 | 0.07691 | cell_rise | 1.2377 | 1.2254 | 1.1224 | 10.27 |
| xor2_1 | A negative | B=1 | 0,6 | 0.01 | 0.07691 | cell_fall | 0.4437 | 0.4389 | 0.4035 | 9.95 |
| xor2_1 | A negative | B=1 | 0,6 | 0.01 | 0.07691 | rise_transition | 1.6479 | 1.6357 | 1.4813 | 11.25 |
| xor2_1 | A negative | B=1 | 0,6 | 0.01 | 0.07691 | fall_transition | 0.5683 | 0.5640 | 0.5113 | 11.14 |
| xor2_1 | A negative | B=1 | 6,0 | 1.5 | 0.0005 | cell_rise | 0.4235 | 0.3880 | 0.4601 | -7.97 |
| xor2_1 | A negative | B=1 | 6,0 | 1.5 | 0.0005 | cell_fall | 0.0838 | 0.0586 | 0.0968 | -13.48 |
| xor2_1 | A negative | B=1 | 6,0 | 1.5 | 0.0005 | rise_transition | 0.1977 | 0.1804 | 0.2172 | -8.98 |
| xor2_1 | A negative | B=1 | 6,0 | 1.5 | 0.0005 | fall_transition | 0.1440 | 0.1332 | 0.1602 | -10.11 |
| xor2_1 | A negative | B=1 | 6,6 | 1.5 | 0.07691 | cell_rise | 1.8146 | 1.8014 | 1.7153 | 5.79 |
| xor2_1 | A negative | B=1 | 6,6 | 1.5 | 0.07691 | cell_fall | 0.8637 | 0.8579 | 0.8220 | 5.07 |
| xor2_1 | A negative | B=1 | 6,6 | 1.5 | 0.07691 | rise_transition | 1.6565 | 1.6448 | 1.4949 | 10.81 |
| xor2_1 | A negative | B=1 | 6,6 | 1.5 | 0.07691 | fall_transition | 0.6891 | 0.6864 | 0.6598 | 4.43 |
| xor2_1 | A negative | B=1 | 3,3 | 0.1225 | 0.006201 | cell_rise | 0.2114 | 0.1990 | 0.2199 | -3.87 |
| xor2_1 | A negative | B=1 | 3,3 | 0.1225 | 0.006201 | cell_fall | 0.0970 | 0.0922 | 0.0991 | -2.20 |
| xor2_1 | A negative | B=1 | 3,3 | 0.1225 | 0.006201 | rise_transition | 0.1782 | 0.1663 | 0.1769 | 0.73 |
| xor2_1 | A negative | B=1 | 3,3 | 0.1225 | 0.006201 | fall_transition | 0.0670 | 0.0637 | 0.0673 | -0.44 |
| xor2_1 | A negative | B=1 | 1,4 | 0.02305 | 0.01435 | cell_rise | 0.2961 | 0.2842 | 0.2884 | 2.68 |
| xor2_1 | A negative | B=1 | 1,4 | 0.02305 | 0.01435 | cell_fall | 0.1121 | 0.1074 | 0.1087 | 3.07 |
| xor2_1 | A negative | B=1 | 1,4 | 0.02305 | 0.01435 | rise_transition | 0.3480 | 0.3360 | 0.3275 | 6.27 |
| xor2_1 | A negative | B=1 | 1,4 | 0.02305 | 0.01435 | fall_transition | 0.1207 | 0.1163 | 0.1148 | 5.14 |
| xor2_1 | A negative | B=1 | 4,1 | 0.2823 | 0.001157 | cell_rise | 0.1891 | 0.1734 | 0.2103 | -10.10 |
| xor2_1 | A negative | B=1 | 4,1 | 0.2823 | 0.001157 | cell_fall | 0.0870 | 0.0778 | 0.0943 | -7.69 |
| xor2_1 | A negative | B=1 | 4,1 | 0.2823 | 0.001157 | rise_transition | 0.0906 | 0.0811 | 0.0971 | -6.66 |
| xor2_1 | A negative | B=1 | 4,1 | 0.2823 | 0.001157 | fall_transition | 0.0541 | 0.0499 | 0.0606 | -10.74 |
| xor2_1 | B positive | A=0 | 0,0 | 0.01 | 0.0005 | cell_rise | 0.0784 | 0.0675 | 0.0949 | -17.39 |
| xor2_1 | B positive | A=0 | 0,0 | 0.01 | 0.0005 | cell_fall | 0.0905 | 0.0782 | 0.1119 | -19.18 |
| xor2_1 | B positive | A=0 | 0,0 | 0.01 | 0.0005 | rise_transition | 0.0584 | 0.0464 | 0.0706 | -17.30 |
| xor2_1 | B positive | A=0 | 0,0 | 0.01 | 0.0005 | fall_transition | 0.0193 | 0.0157 | 0.0263 | -26.61 |
| xor2_1 | B positive | A=0 | 0,6 | 0.01 | 0.07691 | cell_rise | 1.2240 | 1.2123 | 1.1116 | 10.11 |
| xor2_1 | B positive | A=0 | 0,6 | 0.01 | 0.07691 | cell_fall | 0.3565 | 0.3430 | 0.3714 | -4.01 |
| xor2_1 | B positive | A=0 | 0,6 | 0.01 | 0.07691 | rise_transition | 1.6479 | 1.6357 | 1.4793 | 11.40 |
| xor2_1 | B positive | A=0 | 0,6 | 0.01 | 0.07691 | fall_transition | 0.3337 | 0.3314 | 0.3286 | 1.57 |
| xor2_1 | B positive | A=0 | 6,0 | 1.5 | 0.0005 | cell_rise | 0.1088 | 0.0807 | 0.1590 | -31.59 |
| xor2_1 | B positive | A=0 | 6,0 | 1.5 | 0.0005 | cell_fall | 0.4541 | 0.4245 | 0.4617 | -1.64 |
| xor2_1 | B positive | A=0 | 6,0 | 1.5 | 0.0005 | rise_transition | 0.0580 | 0.0483 | 0.0727 | -20.30 |
| xor2_1 | B positive | A=0 | 6,0 | 1.5 | 0.0005 | fall_transition | 0.0454 | 0.0409 | 0.0555 | -18.17 |
| xor2_1 | B positive | A=0 | 6,6 | 1.5 | 0.07691 | cell_rise | 1.2719 | 1.2433 | 1.1891 | 6.97 |
| xor2_1 | B positive | A=0 | 6,6 | 1.5 | 0.07691 | cell_fall | 0.7585 | 0.7266 | 0.7557 | 0.38 |
| xor2_1 | B positive | A=0 | 6,6 | 1.5 | 0.07691 | rise_transition | 1.6398 | 1.6273 | 1.4720 | 11.40 |
| xor2_1 | B positive | A=0 | 6,6 | 1.5 | 0.07691 | fall_transition | 0.3402 | 0.3372 | 0.3374 | 0.82 |
| xor2_1 | B positive | A=0 | 3,3 | 0.1225 | 0.006201 | cell_rise | 0.1884 | 0.1739 | 0.1984 | -5.02 |
| xor2_1 | B positive | A=0 | 3,3 | 0.1225 | 0.006201 | cell_fall | 0.1651 | 0.1536 | 0.1821 | -9.37 |
| xor2_1 | B positive | A=0 | 3,3 | 0.1225 | 0.006201 | rise_transition | 0.1783 | 0.1657 | 0.1769 | 0.78 |
| xor2_1 | B positive | A=0 | 3,3 | 0.1225 | 0.006201 | fall_transition | 0.0460 | 0.0426 | 0.0515 | -10.78 |
| xor2_1 | B positive | A=0 | 1,4 | 0.02305 | 0.01435 | cell_rise | 0.2877 | 0.2759 | 0.2832 | 1.58 |
| xor2_1 | B positive | A=0 | 1,4 | 0.02305 | 0.01435 | cell_fall | 0.1564 | 0.1439 | 0.1761 | -11.19 |
| xor2_1 | B positive | A=0 | 1,4 | 0.02305 | 0.01435 | rise_transition | 0.3480 | 0.3360 | 0.3280 | 6.11 |
| xor2_1 | B positive | A=0 | 1,4 | 0.02305 | 0.01435 | fall_transition | 0.0780 | 0.0742 | 0.0833 | -6.42 |
| xor2_1 | B positive | A=0 | 4,1 | 0.2823 | 0.001157 | cell_rise | 0.1250 | 0.1086 | 0.1485 | -15.83 |
| xor2_1 | B positive | A=0 | 4,1 | 0.2823 | 0.001157 | cell_fall | 0.1998 | 0.1851 | 0.2167 | -7.77 |
| xor2_1 | B positive | A=0 | 4,1 | 0.2823 | 0.001157 | rise_transition | 0.0632 | 0.0517 | 0.0753 | -16.08 |
| xor2_1 | B positive | A=0 | 4,1 | 0.2823 | 0.001157 | fall_transition | 0.0279 | 0.0248 | 0.0333 | -16.28 |
| xor2_1 | B negative | A=1 | 0,0 | 0.01 | 0.0005 | cell_rise | 0.0581 | 0.0484 | 0.0773 | -24.81 |
| xor2_1 | B negative | A=1 | 0,0 | 0.01 | 0.0005 | cell_fall | 0.0258 | 0.0224 | 0.0310 | -16.84 |
| xor2_1 | B negative | A=1 | 0,0 | 0.01 | 0.0005 | rise_transition | 0.0429 | 0.0331 | 0.0565 | -24.10 |
| xor2_1 | B negative | A=1 | 0,0 | 0.01 | 0.0005 | fall_transition | 0.0221 | 0.0175 | 0.0269 | -17.58 |
| xor2_1 | B negative | A=1 | 0,6 | 0.01 | 0.07691 | cell_rise | 1.2201 | 1.2112 | 1.1063 | 10.28 |
| xor2_1 | B negative | A=1 | 0,6 | 0.01 | 0.07691 | cell_fall | 0.4396 | 0.4357 | 0.3990 | 10.20 |
| xor2_1 | B negative | A=1 | 0,6 | 0.01 | 0.07691 | rise_transition | 1.6304 | 1.6206 | 1.4740 | 10.61 |
| xor2_1 | B negative | A=1 | 0,6 | 0.01 | 0.07691 | fall_transition | 0.5683 | 0.5640 | 0.5110 | 11.21 |
| xor2_1 | B negative | A=1 | 6,0 | 1.5 | 0.0005 | cell_rise | 0.3502 | 0.3169 | 0.3644 | -3.91 |
| xor2_1 | B negative | A=1 | 6,0 | 1.5 | 0.0005 | cell_fall | 0.0676 | 0.0432 | 0.0838 | -19.29 |
| xor2_1 | B negative | A=1 | 6,0 | 1.5 | 0.0005 | rise_transition | 0.1889 | 0.1735 | 0.2059 | -8.26 |
| xor2_1 | B negative | A=1 | 6,0 | 1.5 | 0.0005 | fall_transition | 0.1560 | 0.1407 | 0.1770 | -11.87 |
| xor2_1 | B negative | A=1 | 6,6 | 1.5 | 0.07691 | cell_rise | 1.7933 | 1.7833 | 1.6635 | 7.81 |
| xor2_1 | B negative | A=1 | 6,6 | 1.5 | 0.07691 | cell_fall | 0.9429 | 0.9381 | 0.8693 | 8.47 |
| xor2_1 | B negative | A=1 | 6,6 | 1.5 | 0.07691 | rise_transition | 1.6398 | 1.6305 | 1.4875 | 10.24 |
| xor2_1 | B negative | A=1 | 6,6 | 1.5 | 0.07691 | fall_transition | 0.7566 | 0.7541 | 0.7245 | 4.42 |
| xor2_1 | B negative | A=1 | 3,3 | 0.1225 | 0.006201 | cell_rise | 0.1908 | 0.1813 | 0.1994 | -4.28 |
| xor2_1 | B negative | A=1 | 3,3 | 0.1225 | 0.006201 | cell_fall | 0.0982 | 0.0947 | 0.0983 | -0.04 |
| xor2_1 | B negative | A=1 | 3,3 | 0.1225 | 0.006201 | rise_transition | 0.1620 | 0.1522 | 0.1626 | -0.34 |
| xor2_1 | B negative | A=1 | 3,3 | 0.1225 | 0.006201 | fall_transition | 0.0705 | 0.0672 | 0.0702 | 0.45 |
| xor2_1 | B negative | A=1 | 1,4 | 0.02305 | 0.01435 | cell_rise | 0.2783 | 0.2695 | 0.2723 | 2.22 |
| xor2_1 | B negative | A=1 | 1,4 | 0.02305 | 0.01435 | cell_fall | 0.1080 | 0.1044 | 0.1044 | 3.52 |
| xor2_1 | B negative | A=1 | 1,4 | 0.02305 | 0.01435 | rise_transition | 0.3313 | 0.3216 | 0.3142 | 5.43 |
| xor2_1 | B negative | A=1 | 1,4 | 0.02305 | 0.01435 | fall_transition | 0.1207 | 0.1163 | 0.1148 | 5.09 |
| xor2_1 | B negative | A=1 | 4,1 | 0.2823 | 0.001157 | cell_rise | 0.1615 | 0.1477 | 0.1808 | -10.67 |
| xor2_1 | B negative | A=1 | 4,1 | 0.2823 | 0.001157 | cell_fall | 0.0845 | 0.0755 | 0.0899 | -6.10 |
| xor2_1 | B negative | A=1 | 4,1 | 0.2823 | 0.001157 | rise_transition | 0.0807 | 0.0728 | 0.0884 | -8.78 |
| xor2_1 | B negative | A=1 | 4,1 | 0.2823 | 0.001157 | fall_transition | 0.0635 | 0.0582 | 0.0696 | -8.76 |

## Supply charge per input transition

Load 5 fF, input ramps 50 ps (full swing), every ordered pair of distinct input codes, each started from the DC operating point of the first code.
Accounting rule: Q = -integral of the current of the one source that feeds VPWR and VPB (the n-well is tied to VPWR in a row), from the start of the input edge to the end of the settle window (leakage in that window included). Charge delivered by the input sources is not counted in Q (it belongs to the driving stage); it is listed apart as `Q inputs`. Gate-drain coupling returns charge into VPWR on some edges, so Q can be negative.

| cell | code AB | -> | flips | out | Q VPWR fC | Q inputs fC |
|---|---|---|---|---|---|---|
| nand2_1 | 00 | 01 | 1 | 1->1 | -1.805 | 3.286 |
| nand2_1 | 00 | 10 | 1 | 1->1 | -1.576 | 2.376 |
| nand2_1 | 00 | 11 | 2 | 1->0 | -1.518 | 7.120 |
| nand2_1 | 01 | 00 | 1 | 1->1 | 1.805 | -3.191 |
| nand2_1 | 01 | 10 | 2 | 1->1 | 0.765 | -0.910 |
| nand2_1 | 01 | 11 | 1 | 1->0 | -0.179 | 3.835 |
| nand2_1 | 10 | 00 | 1 | 1->1 | 2.095 | -2.580 |
| nand2_1 | 10 | 01 | 2 | 1->1 | 0.290 | 1.009 |
| nand2_1 | 10 | 11 | 1 | 1->0 | -0.149 | 4.847 |
| nand2_1 | 11 | 00 | 2 | 0->1 | 14.543 | -6.976 |
| nand2_1 | 11 | 01 | 1 | 0->1 | 12.457 | -3.837 |
| nand2_1 | 11 | 10 | 1 | 0->1 | 13.895 | -4.743 |
| xor2_1 | 00 | 01 | 1 | 0->1 | 11.605 | 6.077 |
| xor2_1 | 00 | 10 | 1 | 0->1 | 11.334 | 8.025 |
| xor2_1 | 00 | 11 | 2 | 0->0 | -3.068 | 13.838 |
| xor2_1 | 01 | 00 | 1 | 1->0 | 8.722 | -6.280 |
| xor2_1 | 01 | 10 | 2 | 1->1 | 0.201 | 2.056 |
| xor2_1 | 01 | 11 | 1 | 1->0 | -0.941 | 7.921 |
| xor2_1 | 10 | 00 | 1 | 1->0 | 9.785 | -8.026 |
| xor2_1 | 10 | 01 | 2 | 1->1 | 2.033 | -2.042 |
| xor2_1 | 10 | 11 | 1 | 1->0 | 0.070 | 6.026 |
| xor2_1 | 11 | 00 | 2 | 0->0 | 12.317 | -13.874 |
| xor2_1 | 11 | 01 | 1 | 0->1 | 17.254 | -7.947 |
| xor2_1 | 11 | 10 | 1 | 0->1 | 15.232 | -5.997 |

NED = (max-min)/max, NSD = sigma/mean (population sigma) of Q VPWR:

| cell | set | n | min fC | max fC | mean fC | NED | NSD |
|---|---|---|---|---|---|---|---|
| nand2_1 | all transitions | 12 | -1.80 | 14.54 | 3.39 | 1.12 | 1.79 |
| nand2_1 | output switches | 6 | -1.52 | 14.54 | 6.51 | 1.10 | 1.10 |
| nand2_1 | single-input flips | 8 | -1.80 | 13.89 | 3.32 | 1.13 | 1.76 |
| xor2_1 | all transitions | 12 | -3.07 | 17.25 | 7.05 | 1.18 | 0.95 |
| xor2_1 | output switches | 8 | -0.94 | 17.25 | 9.13 | 1.05 | 0.67 |
| xor2_1 | single-input flips | 8 | -0.94 | 17.25 | 9.13 | 1.05 | 0.67 |

Q VPWR of a static cell depends on the code pair: an output rise charges the load and the cell from VPWR, an output fall or a non-switching flip draws little or even returns charge (gate coupling), so min < 0 and NED > 1, and NSD is large because the mean is small. Each transition starts from the DC state of its first code; in a running circuit internal stack nodes also remember earlier codes.

## Static measures

Leakage power from VPWR+VPB (pW) per input state vs the kit's leakage_power (given in nW, shown in pW):

| cell | when | ours pW | no junc pW | kit pW |
|---|---|---|---|---|
| nand2_1 | !A&!B | 3.33 | 3.36 | 0.03 |
| nand2_1 | !A&B | 3.44 | 3.46 | 0.28 |
| nand2_1 | A&!B | 8.46 | 8.51 | 0.22 |
| nand2_1 | A&B | 11.89 | 11.93 | 7.94 |
| xor2_1 | !A&!B | 12.84 | 12.89 | 9.53 |
| xor2_1 | !A&B | 17.85 | 17.93 | 3.39 |
| xor2_1 | A&!B | 14.93 | 15.02 | 1.62 |
| xor2_1 | A&B | 16.35 | 16.44 | 2.57 |

Leakage is a few pW either way: subthreshold and junction currents of these models at 25 C differ from those behind the kit tables, and the estimated junctions add diode leakage (compare the two columns). Not used for timing.

Input capacitance from the input source's charge over a 50 ps edge / VDD (load 5 fF, Miller charge included) vs the kit pin `capacitance`:

| cell | pin | side | rise fF | fall fF | kit fF |
|---|---|---|---|---|---|
| nand2_1 | A | B=1 | 2.056 | 2.057 | 2.315 |
| nand2_1 | B | A=1 | 2.021 | 1.996 | 2.324 |
| xor2_1 | A | B=1 | 3.791 | 3.765 | 4.377 |
| xor2_1 | B | A=1 | 3.316 | 3.315 | 4.339 |

DC transfer (2 mV steps) and unity-gain noise margins (no kit reference):

| cell | pin | side | VIL | VIH | VOL | VOH | NML | NMH | VM |
|---|---|---|---|---|---|---|---|---|---|
| nand2_1 | A | B=1 | 0.702 | 0.883 | 0.047 | 1.754 | 0.654 | 0.872 | 0.804 |
| nand2_1 | B | A=1 | 0.719 | 0.878 | 0.049 | 1.756 | 0.670 | 0.878 | 0.799 |
| xor2_1 | A | B=1 | 0.712 | 0.854 | 0.044 | 1.753 | 0.667 | 0.899 | 0.791 |
| xor2_1 | B | A=1 | 0.694 | 0.858 | 0.043 | 1.751 | 0.650 | 0.894 | 0.795 |

## Junction estimate vs the kit layout

Total drain+source area per net and device type (um^2): the rule vs Magic `ext2spice` of the kit's .mag (libs.ref/sky130_fd_sc_hd/mag).

| cell | net | type | rule | layout |
|---|---|---|---|---|
| nand2_1 | VGND | n | 0.1690 | 0.1690 |
| nand2_1 | VPWR | p | 0.5200 | 0.5200 |
| nand2_1 | Y | n | 0.1690 | 0.1690 |
| nand2_1 | Y | p | 0.2700 | 0.2700 |
| nand2_1 | a_113_47# | n | 0.1755 | 0.1755 |
| nand2_1 | all | | 1.3035 | 1.3035 |
| xor2_1 | VGND | n | 0.6760 | 0.5525 |
| xor2_1 | VPWR | p | 0.7800 | 0.5300 |
| xor2_1 | X | n | 0.1755 | 0.5005 |
| xor2_1 | X | p | 0.2600 | 0.3000 |
| xor2_1 | a_117_297# | p | 0.2700 | 0.2700 |
| xor2_1 | a_285_297# | p | 0.4050 | 0.5300 |
| xor2_1 | a_285_47# | n | 0.1755 | 0.1755 |
| xor2_1 | a_35_297# | n | 0.1755 | 0.1755 |
| xor2_1 | a_35_297# | p | 0.2600 | 0.2600 |
| xor2_1 | all | | 3.1775 | 3.2940 |
