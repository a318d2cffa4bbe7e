"""Input-glitch noise test on a dual-rail cell: during evaluate, with a code applied, a pulse
on one low input rail must not fire the output rail that has to stay low.

Pulse: trapezoid of height `amp` (V) and `width` (s, at half height, 20 ps edges) starting
`delay` after CLK rises, when the firing rail has settled and only the keeper holds the other
dynamic node. Pass: the quiet output rail stays below 10 % VDD for the whole evaluate phase.
"""
import numpy as np

from .proofs_run import DualRailRun

EDGE = 20e-12


def glitch_runs(run, amp, width, delay=0.8e-9):
    """For every code and every input rail that is low in it and would, if high, help fire
    a quiet output rail: peak of the quiet rails (V). Returns [(code, rail, quiet, peak)]."""
    T, vdd = run.period, run.vdd
    t_ev = T / 2 + T  # second cycle's evaluate (first cycle warms up)
    res = []
    out_rails = [f"{b}_{r}" for b in run.outputs for r in "TF"]
    for ci, code in enumerate(run.codes):
        want = run.func(*code)
        want = want if isinstance(want, tuple) else (want,)
        quiet = [f"{b}_{'F' if bit else 'T'}" for b, bit in zip(run.outputs, want)]
        for i, b in enumerate(run.inputs):
            low = f"{b}_{'F' if code[i] else 'T'}"
            src = run.waves([ci, ci])
            t0 = t_ev + delay
            src[f"v{low.lower()}"] = [(0.0, 0.0), (t0, 0.0), (t0 + EDGE, amp),
                                      (t0 + width, amp), (t0 + width + EDGE, 0.0)]
            w = run.session.run_tran(2 * T + T / 2, EDGE / 4, [r.lower() for r in out_rails],
                                     sources=src, vector=f"glitch {low} {amp:.2f}V {width*1e12:.0f}ps",
                                     tmax=EDGE / 2)
            t = w["time"]
            win = (t > t_ev) & (t < t_ev + T / 2)
            for q in quiet:
                res.append((code, low, q, float(np.max(w[q.lower()][win]))))
    return res


def survives(run, amp, width):
    """True if no quiet rail rises above 10 % VDD under any single-input glitch."""
    return all(peak < 0.1 * run.vdd for *_, peak in glitch_runs(run, amp, width))
