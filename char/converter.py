"""Converter cells of char/functions.py OTHER (kind "converter", e.g. skedl_dr__s2dr_1): bench,
characterization and Liberty text, used by `make lib` (char/liberty.py) next to the domino cells.

A converter has one single-rail input A and CLK, and one output pair X_T / X_F. CLK low
(precharge): both rails low. CLK high (evaluate): X_T = f(A), X_F = !f(A) (f from
char/functions.py). Contract (reports/family.md): A stable from a setup time before CLK rises
until CLK falls.

Measured on the extracted netlist (lib/README.md, "Converter cells"):
* CLK -> rail: rising_edge (cell_rise, rise_transition) and falling_edge (cell_fall,
  fall_transition), A held from t = 0 at the value that fires the rail; the other rail must stay
  below 10 % VDD. Supply energy of each half (no CLK-only energy: one rail always fires).
* A: setup_rising and hold_falling to CLK on the constraint grid of the kit's positive-edge flop
  (KIT_CONSTRAINT_CELL), index_1 = CLK slew, index_2 = A slew; rise_constraint for A rising,
  fall_constraint for A falling. Each point is a bisection to RESOLUTION on the time between
  the 50 % crossings of A and CLK, the criterion being one transient:
    setup: A switches before CLK rises; pass = the rail of A's new value ends evaluate settled
           high (within 2 % of VDD), its CLK -> rail delay is at most PUSHOUT (10 %) above the
           delay with A switched long before (so the rising_edge tables hold whenever setup is
           met), and the other rail never reaches 10 % VDD.
    hold:  A's old value fired its rail in evaluate; A switches near CLK's fall; pass = the rail
           of A's new value never reaches 10 % VDD (to the end of the run, in precharge) and the
           fired rail ends precharge low.
  The output load is the smallest of the delay grid (largest glitch on the quiet rail).
* A pin internal_power: supply energy of an A edge in precharge (CLK low, where the contract
  lets A move): the input buffer switches, no rail does.
* Leakage per (CLK, A); pin capacitance of CLK (max over A) and of A (CLK low).
"""
import re

import numpy as np

from .libtext import cached_bench, pg_pins
from . import kit
from . import measure as M
from .domino import CORNERS, DominoBench, T0
from .functions import OTHER
from .spice import SpiceError

KIND = "converter"
KIT_CONSTRAINT_CELL = "dfxtp_1"   # setup_rising/hold_rising on a 3x3 vio_3_3_1 grid
CONSTRAINT_TEMPLATE = "vio_3_3_1"
RESOLUTION = 0.2e-12              # bisection stops when the bracket is this narrow
QUIET = 0.10                      # the rail that must not fire stays below this fraction of VDD
PUSHOUT = 0.10                    # setup: CLK -> rail delay at most 10 % above A settled early
CONSTRAINTS = ("setup_rising", "hold_falling")


def is_converter(cell):
    return cell in OTHER and OTHER[cell][0] == KIND


def spec(cell):
    _, ins, outs, func = OTHER[cell]
    if len(ins) != 1 or len(outs) != 1:
        raise ValueError(f"{cell}: a converter has one input and one output pair")
    return ins[0], outs[0], func


def rails(cell):
    o = spec(cell)[1]
    return f"{o}_T", f"{o}_F"


def fired(cell, a):
    """{rail: 0/1} in evaluate with A = a."""
    t, f = rails(cell)
    v = int(spec(cell)[2](a)[0])
    return {t: v, f: 1 - v}


def firing_value(cell, rail):
    """The value of A that fires `rail`."""
    return next(a for a in (0, 1) if fired(cell, a)[rail])


def liberty_function(cell, rail):
    pin, v1 = spec(cell)[0], fired(cell, 1)[rail]
    if v1 == fired(cell, 0)[rail]:
        raise ValueError(f"{cell}: {rail} does not depend on {pin}")
    return f"CLK&{pin}" if v1 else f"CLK&!{pin}"


def when(cell, clk, a):
    return ("CLK" if clk else "!CLK") + "&" + (spec(cell)[0] if a else "!" + spec(cell)[0])


def kit_constraint_index(corner):
    """(CLK slews, A slews) in ns: the setup_rising grid of the kit flop at this corner."""
    from .liberty import kit_lib
    body = kit._cell_block(KIT_CONSTRAINT_CELL, kit_lib(corner))
    m = re.search(r'rise_constraint \("' + CONSTRAINT_TEMPLATE +
                  r'"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\)', body)
    return [float(x) for x in m.group(1).split(",")], [float(x) for x in m.group(2).split(",")]


class ConverterBench(DominoBench):
    """A converter on its extracted netlist (VPWR+VPB on `vdd`, PWL sources vclk, va)."""

    def __init__(self, netlist, cell, corner="tt_025C_1v80", nodeset=None):
        self.pin = spec(cell)[0]
        super().__init__(netlist, cell, corner, nodeset, outputs=rails(cell))
        if sorted(self.inputs) != sorted(["CLK", self.pin]):
            raise ValueError(f"{cell}: netlist inputs {self.inputs} != CLK, {self.pin}")

    def levels(self, code):
        return {self.pin: code[0]}

    def _quiet(self, r, rail, t0=0.0, t1=None):
        t, v = r["time"], r[rail.lower()]
        m = (t >= t0) & (t <= (t[-1] if t1 is None else t1))
        return float(np.max(v[m])) < QUIET * self.vdd

    def clock_point(self, rail, code, slew, load):
        """DominoBench.clock_point with A = code[0]; the other rail must stay quiet."""
        res = super().clock_point(rail, code, slew, load)
        other = [o for o in self.outputs if o != rail][0]
        r = self._last
        if not self._quiet(r, other):
            raise SpiceError(f"{other} above {QUIET:.0%} VDD", self.cell, self.corner,
                             f"CLK->{rail} code={code} slew={slew:.4g} load={load:.4g}")
        return res

    def run(self, waves, load, tstop, tmax, vector):
        self._last = super().run(waves, load, tstop, tmax, vector)
        return self._last

    def leakage(self, clk, a):
        """Static power (W) at (CLK, A), keeper state picked by the bench's nodeset."""
        vector = f"leak CLK={clk} {self.pin}={a}"
        r = self.s.run_op(["i(vdd)"] + [o.lower() for o in self.outputs],
                          sources={"vclk": self.vdd * clk, f"v{self.pin.lower()}": self.vdd * a},
                          vector=vector)
        for o, v in expected_state(self.cell, clk, a).items():
            self._settled(r[o.lower()], v, vector, o)
        return M.leakage(r["i(vdd)"], self.vdd)

    def input_energy(self, slew, load):
        """Supply energy (J) of an A rise and of an A fall with CLK low (no rail moves)."""
        ramp = slew / 0.6
        w = self.window(ramp, load)
        vector = f"{self.pin} energy CLK=0 slew={slew:.4g}"
        r = self.run({self.pin: self.pulse(T0, ramp, w)}, load, T0 + 2 * w, self.tmax(ramp),
                     vector)
        for o in self.outputs:
            if not self._quiet(r, o):
                raise SpiceError(f"{o} moved in precharge", self.cell, self.corner, vector)
        t, i = r["time"], r["i(vdd)"]
        return {"e_rise": M.charge(t, i, 0.0, T0 + w) * self.vdd,
                "e_fall": M.charge(t, i, T0 + w, t[-1]) * self.vdd}

    # ---- constraints ----------------------------------------------------------------
    def _constraint_run(self, kind, a_new, clk_slew, a_slew, s, load, ref=None):
        """One transient: A switches to a_new; s = time between the 50 % crossings (setup: CLK
        rise - A; hold: A - CLK fall). Returns True when the criterion (module doc) holds
        (setup with ref=None: the CLK -> rail delay of a passing run, False if it fails)."""
        cramp, aramp = clk_slew / 0.6, a_slew / 0.6
        span = cramp + aramp + 1e-9          # widest bracket used by constraint()
        new = [o for o, v in fired(self.cell, a_new).items() if v][0]
        old = [o for o in self.outputs if o != new][0]
        a_old = 1 - a_new
        vector = (f"{kind} {self.pin}->{a_new} clk_slew={clk_slew:.4g} a_slew={a_slew:.4g} "
                  f"s={s:.5g}")
        tmax = self.tmax(min(cramp, aramp))
        if kind == "setup_rising":
            tc = T0 + aramp + span                       # CLK starts rising
            ta = tc + cramp / 2 - s - aramp / 2           # A starts switching
            clk = self.step(tc, cramp)
            tstop = tc + cramp + self.window(cramp, load)
        else:
            w = self.window(cramp, load)
            tf = T0 + cramp + w + span + aramp           # CLK starts falling
            ta = tf + cramp / 2 + s - aramp / 2
            clk = self.pulse(T0, cramp, tf - T0)
            # one stop time for every s of the bracket (the latest A edge + a settling window)
            tstop = tf + cramp / 2 + span + aramp / 2 + self.window(max(aramp, cramp), load)
        # on a 10 ps grid: ngspice can fail on a last step a hair before an odd stop time
        tstop = float(np.ceil(tstop / 10e-12) * 10e-12)
        av = [(0.0, a_old), (ta, a_old), (ta + aramp, a_new)]
        for k in range(3):  # ngspice can stop on "timestep too small": retry at half the step
            try:
                r = self.run({"CLK": clk, self.pin: av}, load, tstop, tmax / 2 ** k, vector)
                break
            except SpiceError:
                if k == 2:
                    raise
        t = r["time"]
        if kind == "setup_rising":
            v = r[new.lower()]
            if abs(v[-1] - self.vdd) > 0.02 * self.vdd or not self._quiet(r, old):
                return False
            try:
                d = M.delay50(t, r["clk"], v, self.vdd, "rise", "rise", tc)
            except M.MeasureError:
                return False
            if ref is None:
                return d
            return bool(d <= (1 + PUSHOUT) * ref)
        # hold: the old value's rail fired before A moved (else the bench is wrong, not the cell)
        if np.interp(min(ta, tf), t, r[old.lower()]) < 0.98 * self.vdd:
            raise SpiceError(f"{old} not high before {self.pin} moves", self.cell, self.corner,
                             vector)
        return bool(self._quiet(r, new) and r[old.lower()][-1] < 0.02 * self.vdd)

    def constraint(self, kind, a_new, clk_slew, a_slew, load):
        """Smallest s (s) that passes (module doc), by bisection to RESOLUTION."""
        cramp, aramp = clk_slew / 0.6, a_slew / 0.6
        span = cramp + aramp + 1e-9
        lo, hi = -span, span                 # lo must fail, hi must pass
        ref = None
        if kind == "setup_rising":           # CLK -> rail delay with A settled long before
            ref = self._constraint_run(kind, a_new, clk_slew, a_slew, hi, load)
            if ref is False:
                raise SpiceError(f"{kind}: fails with A switched {hi:.4g} s before CLK",
                                 self.cell, self.corner, f"{self.pin}->{a_new}")
        f = lambda s: self._constraint_run(kind, a_new, clk_slew, a_slew, s, load, ref) is True
        if f(lo) or not f(hi):
            raise SpiceError(f"{kind}: bracket [{lo:.4g}, {hi:.4g}] does not hold the edge",
                             self.cell, self.corner, f"{self.pin}->{a_new}")
        while hi - lo > RESOLUTION:
            mid = 0.5 * (lo + hi)
            lo, hi = (lo, mid) if f(mid) else (mid, hi)
        return hi


def expected_state(cell, clk, a):
    return fired(cell, a) if clk else {o: 0 for o in rails(cell)}


# ---- tasks (worker processes; one bench per circuit) ---------------------------------------
def bench(netlist, cell, corner, nodeset=None):
    return cached_bench(ConverterBench, netlist, cell, corner, nodeset)


def run_task(task):
    kind, netlist, cell, corner, a = task
    b = bench(netlist, cell, corner)
    if kind == "clock":       # a = (rail, slew, [loads])
        code = (firing_value(cell, a[0]),)
        return [b.clock_point(a[0], code, a[1], c) for c in a[2]]
    if kind == "input_energy":  # a = ([slews], load)
        return [b.input_energy(s, a[1]) for s in a[0]]
    if kind == "leak":        # a = (clk, A)
        return bench(netlist, cell, corner, expected_state(cell, *a)).leakage(*a)
    if kind == "pincap":      # a = (pin, [(clk, A)]) -> max over states of (rise, fall)
        caps = [b.pin_cap(a[0], clk, (v,)) for clk, v in a[1]]
        return tuple(max(c[k] for c in caps) for k in (0, 1))
    if kind == "constraint":  # a = (kind, a_new, clk_slew, a_slew, load)
        return b.constraint(*a)
    raise ValueError(kind)


def tasks(cell, netlist, corner, slews, loads):
    """[(key, task)] for one cell at one corner (delay grid: slews ns, loads pF)."""
    pin = spec(cell)[0]
    out = []
    for rail in rails(cell):
        for i, s in enumerate(slews):
            out.append((("row", rail, i), ("clock", netlist, cell, corner,
                                           (rail, s * 1e-9, [x * 1e-12 for x in loads]))))
    out.append((("input_energy",), ("input_energy", netlist, cell, corner,
                                    ([s * 1e-9 for s in slews], loads[0] * 1e-12))))
    for clk in (0, 1):
        for a in (0, 1):
            out.append((("leak", clk, a), ("leak", netlist, cell, corner, (clk, a))))
    out.append((("pincap", "CLK"), ("pincap", netlist, cell, corner,
                                    ("CLK", [(None, 0), (None, 1)]))))
    out.append((("pincap", pin), ("pincap", netlist, cell, corner, (pin, [(0, 0)]))))
    cs, as_ = kit_constraint_index(corner)
    for kind in CONSTRAINTS:
        for a_new, edge in ((1, "rise"), (0, "fall")):
            for i, c in enumerate(cs):
                for j, s in enumerate(as_):
                    out.append((("cons", kind, edge, i, j),
                                ("constraint", netlist, cell, corner,
                                 (kind, a_new, c * 1e-9, s * 1e-9, loads[0] * 1e-12))))
    return out


def assemble(cell, corner, slews, loads, results):
    """Cell data from {key: result} of tasks()."""
    pin = spec(cell)[0]
    cs, as_ = kit_constraint_index(corner)
    d = {"kind": KIND, "slews": slews, "loads": loads, "arcs": {}, "cap": {}, "leak": {},
         "cslews": (cs, as_), "cons": {}}
    for rail in rails(cell):
        rows = [results[("row", rail, i)] for i in range(len(slews))]
        tab = {n: np.array([[p[n] for p in row] for row in rows]) for n in rows[0][0]}
        d["arcs"][("CLK", rail)] = {"code": (firing_value(cell, rail),), "tables": tab}
    d["input_energy"] = results[("input_energy",)]
    for clk in (0, 1):
        for a in (0, 1):
            d["leak"][(clk, a)] = results[("leak", clk, a)]
    for p in ("CLK", pin):
        d["cap"][p] = results[("pincap", p)]
    for kind in CONSTRAINTS:
        for edge in ("rise", "fall"):
            d["cons"][(kind, edge)] = np.array(
                [[results[("cons", kind, edge, i, j)] for j in range(len(as_))]
                 for i in range(len(cs))])
    return d


# ---- Liberty text ------------------------------------------------------------------------
def cell_text(cell, d, area, vdd, table, max_cap):
    """Liberty cell group (table/max_cap: the writers of char/liberty.py)."""
    s, l = d["slews"], d["loads"]
    ns, pf, pj, nw = 1e9, 1e12, 1e12, 1e9
    I, J = " " * 8, " " * 16
    pin = spec(cell)[0]
    out = [f'    cell ("{cell}") {{', f"{I}area : {area:.4f};",
           f"{I}cell_leakage_power : {np.mean(list(d['leak'].values())) * nw:.7f};"]
    for (clk, a), v in sorted(d["leak"].items(), key=lambda kv: when(cell, *kv[0])):
        out += [f"{I}leakage_power () {{", f'{I}    when : "{when(cell, clk, a)}";',
                f"{I}    value : {v * nw:.7f};", f"{I}}}"]
    out += pg_pins(I)
    power_pins = [f'{I}    related_power_pin : "VPWR";', f'{I}    related_ground_pin : "VGND";']
    cs, as_ = d["cslews"]
    for p in ("CLK", pin):
        rise, fall = d["cap"][p]
        out += [f'{I}pin ("{p}") {{', f'{I}    direction : "input";',
                f'{I}    clock : "{"true" if p == "CLK" else "false"}";',
                f"{I}    capacitance : {max(rise, fall) * pf:.7f};",
                f"{I}    rise_capacitance : {rise * pf:.7f};",
                f"{I}    fall_capacitance : {fall * pf:.7f};",
                f"{I}    max_transition : {s[-1]:.7f};"] + power_pins
        if p == pin:
            e = d["input_energy"]  # A edges in precharge: the input buffer only
            out += [f"{I}    internal_power () {{"]
            for edge in ("rise", "fall"):
                out += table(f"{edge}_power", "power_inputs_1", s, None,
                             [x[f"e_{edge}"] * pj for x in e], I + "        ")
            out += [f"{I}    }}"]
            for kind in CONSTRAINTS:
                out += [f"{I}    timing () {{",
                        f"{I}        /* vector: {pin}=- */",
                        f"{I}        /* rise_constraint: {pin} rises, fall_constraint: {pin} falls */",
                        f'{I}        related_pin : "CLK";', f'{I}        timing_type : "{kind}";']
                for edge in ("rise", "fall"):
                    out += table(f"{edge}_constraint", CONSTRAINT_TEMPLATE, cs, as_,
                                 d["cons"][(kind, edge)] * ns, J)
                out.append(f"{I}    }}")
        out.append(f"{I}}}")
    half_cv2 = 0.5 * np.array(l)[None, :] * 1e-12 * vdd ** 2
    for rail in rails(cell):
        arc = d["arcs"][("CLK", rail)]
        tab = arc["tables"]
        out += [f'{I}pin ("{rail}") {{', f'{I}    direction : "output";',
                f'{I}    function : "{liberty_function(cell, rail)}";',
                f"{I}    max_capacitance : {max_cap(d, rail):.7f};",
                f"{I}    max_transition : {s[-1]:.7f};"] + power_pins
        for ttype, names in (("rising_edge", ("cell_rise", "rise_transition")),
                             ("falling_edge", ("cell_fall", "fall_transition"))):
            out += [f"{I}    timing () {{", f"{I}        /* vector: {pin}={arc['code'][0]} */",
                    f'{I}        related_pin : "CLK";', f'{I}        timing_type : "{ttype}";']
            for name in names:
                out += table(name, "del_1_7_7", s, l, tab[name] * ns, J)
            out.append(f"{I}    }}")
        # the whole supply energy of the edge (minus C V^2 / 2): CLK has no own internal_power,
        # every CLK edge of a converter moves one rail
        out += [f"{I}    internal_power () {{", f'{I}        related_pin : "CLK";']
        for edge in ("rise", "fall"):
            out += table(f"{edge}_power", "power_outputs_1", s, l,
                         (tab[f"e_{edge}"] - half_cv2) * pj, J)
        out += [f"{I}    }}", f"{I}}}"]
    return out + ["    }"]


# keep CORNERS importable from here for tests
__all__ = ["ConverterBench", "CORNERS", "KIND", "is_converter", "tasks", "assemble", "cell_text"]
