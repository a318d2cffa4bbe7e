# Characterization driver benchmark (issue 4)

Regenerate: `make char-bench` (runs `python -m char.bench --jobs $(JOBS)`); figures are this run's wall times.

Host: x86_64, 8 CPUs, 3.11.7; tran max step ramp/20 in [2, 10] ps, reltol 1e-4, one ngspice thread per process; each point is one transient with an input rise and fall (cell_rise/fall + transitions).

- 20 transients nand2_1 (A->Y, B=1, kit index points), one session: 1.09 s
- 20 transients, 20 separate `ngspice -b`: 3.66 s; ratio 3.4x
- full 7x7 tables nand2_1 at tt, 2 arcs x 49 points (4 tables each), 1 process(es): 4.9 s (median |ours-kit| 5.7 %)
- full 7x7 tables nand2_1 at tt, 2 arcs x 49 points (4 tables each), 2 process(es): 3.1 s (median |ours-kit| 5.7 %)
- full 7x7 tables nand2_1 at tt, 2 arcs x 49 points (4 tables each), 4 process(es): 1.7 s (median |ours-kit| 5.7 %)
- full 7x7 tables nand2_1 at tt, 2 arcs x 49 points (4 tables each), 8 process(es): 1.6 s (median |ours-kit| 5.7 %)
- full 7x7 tables xor2_1 at tt, 4 arcs x 49 points (4 tables each), 1 process(es): 14.4 s (median |ours-kit| 8.5 %)
- full 7x7 tables xor2_1 at tt, 4 arcs x 49 points (4 tables each), 2 process(es): 8.4 s (median |ours-kit| 8.5 %)
- full 7x7 tables xor2_1 at tt, 4 arcs x 49 points (4 tables each), 4 process(es): 4.4 s (median |ours-kit| 8.5 %)
- full 7x7 tables xor2_1 at tt, 4 arcs x 49 points (4 tables each), 8 process(es): 3.9 s (median |ours-kit| 8.5 %)

The session time includes loading the models and the circuit once; each batch run starts a process and parses the models again. Tables run one process per worker (spawn), each with its own session, one task per (arc, slew row). ngspice's own OpenMP default (2 threads, ignoring OMP_NUM_THREADS) is set to 1 (`set num_threads=1`); in an earlier run of this bench with 2 threads, 8 workers were slower than 4.
