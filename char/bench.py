"""`make char-bench`: driver performance (figures for the issue note, not a timed test).

1. 20 transients of kit nand2_1: one libngspice session vs 20 separate `ngspice -b` runs.
2. Wall time of full 7x7 tables, every arc, of a 2-input kit cell at tt, in parallel processes.
"""
import argparse
import os
import platform
import shutil
import subprocess
import tempfile
import time

import numpy as np

from . import kit
from .cell import CellBench, tables
from .spice import MODELS_DIR, model_file
from .validate import BUILD, CELLS, write_all

N_RUNS = 20


def _vectors():
    """20 (slew, load) points cycling through the kit index (A rising then falling, B=1)."""
    lib = kit.liberty_cell("nand2_1")["timing"][0]["tables"]["cell_rise"]
    return [(lib[0][k % 7] * 1e-9, lib[1][(3 * k) % 7] * 1e-12) for k in range(N_RUNS)]


def one_session(netlist):
    t = time.perf_counter()
    b = CellBench(netlist, "nand2_1", "Y")
    res = [b.timing_point("A", {"B": 1}, s, c) for s, c in _vectors()]
    return time.perf_counter() - t, res


def separate_batch(netlist):
    """Same circuits and tran commands as decks for `ngspice -b` (raw output written)."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise RuntimeError("ngspice executable not in PATH")
    b = CellBench(netlist, "nand2_1", "Y")  # only to reuse its settle window / step rules
    decks = []
    for s, c in _vectors():
        ramp = s / 0.6
        w, t0 = b.settle_time(ramp, c), 50e-12
        pts = [(0, 0), (t0, 0), (t0 + ramp, 1.8), (t0 + w, 1.8), (t0 + w + ramp, 0)]
        decks.append("\n".join([
            "* nand2_1 batch", f".include {model_file('tt')}", f".include {netlist}",
            "xdut a b 0 0 vpwr vpwr y sky130_fd_sc_hd__nand2_1", "vdd vpwr 0 1.8",
            f"cl y 0 {c}", "va a 0 PWL(" + " ".join(f"{p[0]:.6g} {p[1]}" for p in pts) + ")",
            "vb b 0 1.8", ".option reltol=1e-4", ".temp 25",
            f".tran {b.tmax(ramp):.6g} {t0 + 2 * w:.6g} 0 {b.tmax(ramp):.6g}", ".end", ""]))
    with tempfile.TemporaryDirectory() as d:
        shutil.copy(os.path.join(MODELS_DIR, ".spiceinit"), d)  # read from the cwd
        with open(os.path.join(d, ".spiceinit"), "a") as fh:  # single-threaded, as the session
            fh.write("set num_threads=1\n")
        paths = []
        for k, text in enumerate(decks):
            paths.append(os.path.join(d, f"v{k}.sp"))
            open(paths[-1], "w").write(text)
        t = time.perf_counter()
        for k, p in enumerate(paths):
            subprocess.run([ngspice, "-b", "-r", f"v{k}.raw", p], cwd=d, check=True,
                           stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        return time.perf_counter() - t


def full_tables(cell, jobs):
    out, func = CELLS[cell]
    lib = kit.liberty_cell(cell)
    i1, i2, _ = lib["timing"][0]["tables"]["cell_rise"]
    netlist = kit.cell_netlist(cell, BUILD)
    t = time.perf_counter()
    tab = tables(netlist, cell, out, func, [s * 1e-9 for s in i1], [c * 1e-12 for c in i2],
                 "tt", jobs)
    dt = time.perf_counter() - t
    diffs = []
    for (pin, sense), kinds in tab.items():
        ref = next(x for x in lib["timing"] if x["related_pin"] == pin and x["sense"] == sense)
        for k, v in kinds.items():
            diffs.append(100 * (v * 1e9 - ref["tables"][k][2]) / ref["tables"][k][2])
    d = np.concatenate([x.ravel() for x in diffs])
    return dt, len(tab), len(d) // 4, np.median(np.abs(d))


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--report", default="reports/char_bench.md")
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    a = ap.parse_args()
    netlist = kit.cell_netlist("nand2_1", BUILD)
    t_sess, _ = one_session(netlist)
    t_batch = separate_batch(netlist)
    lines = [f"20 transients nand2_1 (A->Y, B=1, kit index points), one session: {t_sess:.2f} s",
             f"20 transients, 20 separate `ngspice -b`: {t_batch:.2f} s; "
             f"ratio {t_batch / t_sess:.1f}x"]
    for cell in CELLS:
        for jobs in sorted({1, 2, 4, a.jobs}):
            dt, narcs, npts, med = full_tables(cell, jobs)
            lines.append(f"full 7x7 tables {cell} at tt, {narcs} arcs x 49 points "
                         f"(4 tables each), {jobs} process(es): {dt:.1f} s "
                         f"(median |ours-kit| {med:.1f} %)")
    for l in lines:
        print(l)
    md = ["# Characterization driver benchmark (issue 4)", "",
          "Regenerate: `make char-bench` (runs `python -m char.bench --jobs $(JOBS)`); "
          "figures are this run's wall times.", "",
          f"Host: {platform.machine()}, {os.cpu_count()} CPUs, {platform.python_version()}; "
          f"tran max step ramp/20 in [2, 10] ps, reltol 1e-4, one ngspice thread per process; each point is one transient with "
          f"an input rise and fall (cell_rise/fall + transitions).", ""]
    md += [f"- {l}" for l in lines]
    md += ["", "The session time includes loading the models and the circuit once; each batch "
           "run starts a process and parses the models again."
           " Tables run one process per worker (spawn), each with its own session, one task "
           "per (arc, slew row). ngspice's own OpenMP default (2 threads, ignoring "
           "OMP_NUM_THREADS) is set to 1 (`set num_threads=1`); in an earlier run of this bench with 2 threads, 8 "
           "workers were slower than 4."]
    write_all({a.report: "\n".join(md) + "\n"})


if __name__ == "__main__":
    main()
