"""Latch cells of char/functions.py OTHER (kind "latch", e.g. skedl_dr__latch_1): the setup
constraint that `make lib` adds to the domino model of the cell (char/liberty.py).

A dual-rail precharged latch times like a domino buffer Q = D (CLK -> Q rail rise in evaluate
and fall in precharge, D rail -> Q rail rise in evaluate), which char/domino.py measures; what
makes it a latch is capture: once a Q rail fired, the other D rail rising, or D precharging, is
ignored until CLK falls (reports/family.md, the contract in the terms of the seed thesis,
Table 4.1: functional constraint on the rising D edge against CLK falling, none on the falling
edge). So the Liberty adds, per D rail, setup_falling to CLK:

  rise_constraint (D rail rises) on the kit flop's constraint grid (index_1 = CLK slew,
  index_2 = D slew; char/converter.py KIT_CONSTRAINT_CELL), each point a bisection to
  RESOLUTION on s = t50(CLK falls) - t50(D rail rises), one transient per try:
  pass = the Q rail of that D rail rises through 50 % no later than (1 + PUSHOUT) x its D -> Q
  delay with CLK falling long after, reaches 90 % VDD, and the other Q rail stays below 10 %.
  The output load is the smallest of the delay grid.
"""
import numpy as np

from . import converter as C
from . import dualrail as D
from . import measure as M
from .domino import DominoBench, T0
from .functions import OTHER
from .libtext import cached_bench
from .spice import SpiceError

KIND = "latch"
RESOLUTION = C.RESOLUTION
PUSHOUT = C.PUSHOUT
QUIET = C.QUIET
TIMING_TYPE = "setup_falling"


def is_latch(cell):
    return cell in OTHER and OTHER[cell][0] == KIND


def out_rail(cell, d_rail):
    """The Q rail that the D rail fires (Q = D)."""
    (d,), (q,) = D.spec(cell)[0], D.spec(cell)[1]
    return dict(zip(D.rails(d), D.rails(q)))[d_rail]


class LatchBench(DominoBench):
    def _setup_run(self, d_rail, clk_slew, d_slew, s, load, ref=None):
        """One transient: CLK rises at T0, D rail rises, CLK falls s after it (50 % to 50 %).
        ref None: returns the D -> Q delay (False if Q does not fire); else pass/fail."""
        cramp, dramp = clk_slew / 0.6, d_slew / 0.6
        span = cramp + dramp + 1e-9
        q = out_rail(self.cell, d_rail)
        quiet = [o for o in self.outputs if o != q][0]
        td = T0 + 1.5 * cramp + span + 0.1e-9          # D starts rising: CLK is high by then and
                                                       # its fall stays after its rise for s >= -span
        tf = td + dramp / 2 + s - cramp / 2            # CLK starts falling
        tstop = td + dramp / 2 + span + cramp + self.window(max(cramp, dramp), load)
        tstop = float(np.ceil(tstop / 10e-12) * 10e-12)
        vector = f"{TIMING_TYPE} {d_rail} clk_slew={clk_slew:.4g} d_slew={d_slew:.4g} s={s:.5g}"
        waves = {"CLK": self.pulse(T0, cramp, tf - T0), d_rail: self.step(td, dramp)}
        tmax = self.tmax(min(cramp, dramp))
        for k in range(3):  # ngspice can stop on "timestep too small": retry at half the step
            try:
                r = self.run(waves, load, tstop, tmax / 2 ** k, vector)
                break
            except SpiceError:
                if k == 2:
                    raise
        t, vq = r["time"], r[q.lower()]
        if np.max(r[quiet.lower()]) >= QUIET * self.vdd or np.max(vq) < 0.9 * self.vdd:
            return False
        try:
            d = M.delay50(t, r[d_rail.lower()], vq, self.vdd, "rise", "rise", td)
        except M.MeasureError:
            return False
        return d if ref is None else bool(d <= (1 + PUSHOUT) * ref)

    def setup(self, d_rail, clk_slew, d_slew, load):
        """Smallest s (s) that passes (module doc), by bisection to RESOLUTION."""
        span = (clk_slew + d_slew) / 0.6 + 1e-9
        lo, hi = -span, span                 # lo must fail, hi must pass
        ref = self._setup_run(d_rail, clk_slew, d_slew, hi, load)
        if ref is False:
            raise SpiceError(f"{TIMING_TYPE}: Q does not fire with {d_rail} {hi:.4g} s before "
                             f"CLK falls", self.cell, self.corner, d_rail)
        ok = lambda s: self._setup_run(d_rail, clk_slew, d_slew, s, load, ref) is True
        if ok(lo) or not ok(hi):
            raise SpiceError(f"{TIMING_TYPE}: bracket [{lo:.4g}, {hi:.4g}] does not hold the "
                             f"edge", self.cell, self.corner, d_rail)
        while hi - lo > RESOLUTION:
            mid = 0.5 * (lo + hi)
            lo, hi = (lo, mid) if ok(mid) else (mid, hi)
        return hi


def run_task(task):
    netlist, cell, corner, a = task          # a = (d_rail, clk_slew, d_slew, load)
    return cached_bench(LatchBench, netlist, cell, corner).setup(*a)


def tasks(cell, netlist, corner, load):
    """[(key, task)]: the setup_falling grid of every D rail (load in F)."""
    cs, ds = C.kit_constraint_index(corner)
    return [(("cons", r, i, j), (netlist, cell, corner, (r, c * 1e-9, s * 1e-9, load)))
            for r in D.input_rails(cell) for i, c in enumerate(cs) for j, s in enumerate(ds)]


def assemble(cell, corner, results):
    """{"cslews": (CLK slews, D slews), "cons": {D rail: array (s)}} from {key: result}."""
    cs, ds = C.kit_constraint_index(corner)
    return {"cslews": (cs, ds),
            "cons": {r: np.array([[results[("cons", r, i, j)] for j in range(len(ds))]
                                  for i in range(len(cs))]) for r in D.input_rails(cell)}}


def timing_text(cell, d, pin, table, indent):
    """The setup_falling group of a D rail pin (table: char/liberty.py's writer)."""
    cs, ds = d["cslews"]
    return ([f"{indent}timing () {{", f"{indent}    /* vector: {D.spec(cell)[0][0]}=- */",
             f"{indent}    /* rise_constraint: {pin} rises */",
             f'{indent}    related_pin : "CLK";', f'{indent}    timing_type : "{TIMING_TYPE}";']
            + table("rise_constraint", C.CONSTRAINT_TEMPLATE, cs, ds, d["cons"][pin] * 1e9,
                    indent + "    ") + [f"{indent}}}"])
