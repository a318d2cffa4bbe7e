"""Bench for a dual-rail domino cell (extracted netlist) on top of Session.

Every input rail and CLK is a PWL source v<pin>; every output rail has a load capacitor
c<pin>; VPWR and VPB share the source `vdd` (the accounting of tool-recipes.md: supply charge
is that source's only). Each timing vector starts in precharge (CLK low, DC operating point).
"""
import numpy as np

from . import dualrail as D
from . import measure as M
from .cell import SUPPLY, subckt_ports
from .spice import Session, SpiceError

# Liberty corner -> (model corner, VPWR, temperature C)
CORNERS = {"tt_025C_1v80": ("tt", 1.80, 25.0), "ss_100C_1v60": ("ss", 1.60, 100.0),
           "ff_n40C_1v95": ("ff", 1.95, -40.0)}
T0 = 50e-12        # first edge
CLK_SLEW = 50e-12  # 20-80 % slew of CLK in data arcs (CLK rises well before the data)
HOLD = 0.3e-9      # CLK high before the data edge of a data arc


class DominoBench:
    def __init__(self, netlist, cell, corner="tt_025C_1v80", nodeset=None, outputs=None):
        """nodeset: {output rail: 0/1} guess for DC operating points (picks the keeper state).
        outputs: output rails (default: the dual-rail function's, char/dualrail.py)."""
        model, self.vdd, temp = CORNERS[corner]
        name, ports = subckt_ports(netlist, cell)
        self.cell, self.corner = cell, corner
        self.outputs = list(outputs) if outputs else D.output_rails(cell)
        self.inputs = [p for p in ports if p not in SUPPLY and p not in self.outputs]
        nodes = " ".join(SUPPLY.get(p, p.lower()) for p in ports)
        ckt = [f".include {netlist}", f"xdut {nodes} {name}", f"vdd vpwr 0 {self.vdd}"]
        ckt += [f"c{o.lower()} {o.lower()} 0 1f" for o in self.outputs]
        ckt += [f"v{p.lower()} {p.lower()} 0 PWL(0 0)" for p in self.inputs]
        if nodeset:
            ckt.append(".nodeset " + " ".join(f"v({o.lower()})={self.vdd * v:.4g}"
                                              for o, v in nodeset.items()))
        self.s = Session(model, "\n".join(ckt), cell=cell, temp=temp, vdd=self.vdd)

    # ---- waveforms --------------------------------------------------------------------
    def levels(self, code):
        """{input pin: 0/1} of an input code (dual-rail: char/dualrail.py rail levels)."""
        return D.rail_levels(self.cell, code)

    def sources(self, waves):
        """{pin: [(t, logic)]} -> PWL sources (pins not named stay at 0)."""
        out = {f"v{p.lower()}": [(0.0, 0.0)] for p in self.inputs}
        for p, pts in waves.items():
            out[f"v{p.lower()}"] = [(t, self.vdd * v) for t, v in pts]
        return out

    @staticmethod
    def pulse(t0, ramp, width):
        """0 -> 1 at t0 (full ramp `ramp`), 1 -> 0 at t0 + width."""
        return [(0.0, 0), (t0, 0), (t0 + ramp, 1), (t0 + width, 1), (t0 + width + ramp, 0)]

    @staticmethod
    def step(t0, ramp):
        return [(0.0, 0), (t0, 0), (t0 + ramp, 1)]

    def window(self, ramp, load):
        return ramp + 0.6e-9 + 80e3 * load * (1.9 / self.vdd)

    @staticmethod
    def tmax(ramp):
        return float(np.clip(ramp / 20, 2e-12, 10e-12))

    def run(self, waves, load, tstop, tmax, vector):
        # stop on a 10 ps grid: ngspice can fail on a last step a hair before an odd stop time
        tstop = float(np.ceil(tstop / 10e-12 - 1e-9) * 10e-12)
        caps = {f"c{o.lower()}": load for o in self.outputs}
        nodes = [o.lower() for o in self.outputs] + [p.lower() for p in self.inputs] + ["i(vdd)"]
        nodes += [f"i(v{p.lower()})" for p in self.inputs]
        r = self.s.run_tran(tstop, tmax, nodes, sources=self.sources(waves), caps=caps,
                            vector=vector)
        return r

    def _settled(self, v, level, vector, what):
        if abs(v - level * self.vdd) > 0.02 * self.vdd:
            raise SpiceError(f"{what}: {v:.3f} V, expected {level}", self.cell, self.corner, vector)

    # ---- arcs -------------------------------------------------------------------------
    def clock_point(self, rail, code, slew, load):
        """CLK rise (evaluate, `rail` fires for `code`) then CLK fall (precharge).

        Returns cell_rise/rise_transition (from CLK rise), cell_fall/fall_transition (CLK fall),
        and supply energy (J) over each half: e_rise, e_fall.
        """
        ramp = slew / 0.6
        w = self.window(ramp, load)
        vector = f"CLK->{rail} code={code} slew={slew:.4g} load={load:.4g}"
        waves = {p: [(0.0, v)] for p, v in self.levels(code).items()}
        for _ in range(3):  # widen the half-period until the rail settles in each half (slow cells)
            waves["CLK"] = self.pulse(T0, ramp, w)
            r = self.run(waves, load, T0 + 2 * w, self.tmax(ramp), vector)
            t, out = r["time"], r[rail.lower()]
            ends = (np.interp(T0 + w, t, out), out[-1])
            if abs(ends[0] - self.vdd) <= 0.02 * self.vdd and abs(ends[1]) <= 0.02 * self.vdd:
                break
            w *= 2
        t, clk, out, i = r["time"], r["clk"], r[rail.lower()], r["i(vdd)"]
        res = {}
        for k, (a, b, d) in enumerate(((0.0, T0 + w, "rise"), (T0 + w, t[-1], "fall"))):
            m = (t >= a) & (t <= b)
            self._settled(out[m][-1], k == 0, vector, f"{rail} at end of {d}")
            try:
                res[f"cell_{d}"] = M.delay50(t[m], clk[m], out[m], self.vdd, d, d, a)
                res[f"{d}_transition"] = M.slew(t[m], out[m], self.vdd, d, after=a)
            except M.MeasureError as e:
                raise SpiceError(f"measure failed: {e}", self.cell, self.corner, vector)
            res[f"e_{d}"] = M.charge(t, i, max(a, t[0]), b) * self.vdd
        return res

    def data_point(self, pin, rail, code, slew, load):
        """CLK high first (other inputs at `code`, `pin` null), then `pin` rises: `rail` fires.

        Returns cell_rise, rise_transition and the supply energy of the data edge (e_rise).
        """
        ramp, cramp = slew / 0.6, CLK_SLEW / 0.6
        w = self.window(ramp, load)
        t1 = T0 + cramp + HOLD
        vector = f"{pin}->{rail} code={code} slew={slew:.4g} load={load:.4g}"
        waves = {p: [(0.0, v)] for p, v in self.levels(code).items() if p != pin}
        waves[pin] = self.step(t1, ramp)
        waves["CLK"] = self.step(T0, cramp)
        for _ in range(3):  # widen the window until the rail settles (slow cells)
            r = self.run(waves, load, t1 + w, self.tmax(ramp), vector)
            if abs(r[rail.lower()][-1] - self.vdd) <= 0.02 * self.vdd:
                break
            w *= 2
        t, vin, out, i = r["time"], r[pin.lower()], r[rail.lower()], r["i(vdd)"]
        self._settled(np.interp(t1, t, out), 0, vector, f"{rail} before the data edge")
        self._settled(out[-1], 1, vector, f"{rail} at end")
        m = t >= t1
        try:
            res = {"cell_rise": M.delay50(t[m], vin[m], out[m], self.vdd, "rise", "rise", t1),
                   "rise_transition": M.slew(t[m], out[m], self.vdd, "rise", after=t1)}
        except M.MeasureError as e:
            raise SpiceError(f"measure failed: {e}", self.cell, self.corner, vector)
        res["e_rise"] = M.charge(t, i, t1, t[-1]) * self.vdd
        return res

    def clock_only(self, slew, load=1e-15):
        """Supply energy of a CLK rise and fall with every input null (no rail fires)."""
        ramp = slew / 0.6
        w = self.window(ramp, load)
        vector = f"CLK null slew={slew:.4g}"
        r = self.run({"CLK": self.pulse(T0, ramp, w)}, load, T0 + 2 * w, self.tmax(ramp), vector)
        t, i = r["time"], r["i(vdd)"]
        for o in self.outputs:  # no rail fires: never reaches 50 %, ends low
            if np.max(r[o.lower()]) >= 0.5 * self.vdd:
                raise SpiceError(f"{o} fired with every input null", self.cell, self.corner, vector)
            self._settled(r[o.lower()][-1], 0, vector, f"{o} at end")
        return {"e_rise": M.charge(t, i, 0.0, T0 + w) * self.vdd,
                "e_fall": M.charge(t, i, T0 + w, t[-1]) * self.vdd}

    # ---- static and input pins ----------------------------------------------------------
    def leakage(self, clk, code):
        """Static power (W) from VPWR/VPB at (CLK=clk, code of 0/1/None): a DC operating point.
        In evaluate the non-firing rails are bistable (keeper); build the bench with
        nodeset=expected_state(...) so the operating point is the one the keepers hold."""
        vector = f"leak CLK={clk} code={code}"
        src = {f"v{p.lower()}": self.vdd * v for p, v in self.levels(code).items()}
        src["vclk"] = self.vdd * clk
        r = self.s.run_op(["i(vdd)"] + [o.lower() for o in self.outputs], sources=src,
                          vector=vector)
        exp = expected_state(self.cell, clk, code)
        for o in self.outputs:
            self._settled(r[o.lower()], exp[o], vector, o)
        return M.leakage(r["i(vdd)"], self.vdd)

    def pin_cap(self, pin, clk, code, slew=50e-12):
        """(rise, fall) capacitance (F) of `pin` from its source charge over each edge, CLK at
        `clk`, other inputs at `code` (pin's own pair null unless pin is CLK)."""
        ramp = slew / 0.6
        w = self.window(ramp, 1e-15)
        vector = f"pincap {pin} CLK={clk} code={code}"
        waves = {p: [(0.0, v)] for p, v in self.levels(code).items()}
        if pin != "CLK":
            waves["CLK"] = [(0.0, clk)]
        waves[pin] = self.pulse(T0, ramp, w)
        r = self.run(waves, 1e-15, T0 + 2 * w, self.tmax(ramp), vector)
        t, i = r["time"], r[f"i(v{pin.lower()})"]
        return (M.pin_cap(t, i, self.vdd, 0.0, T0 + w), M.pin_cap(t, i, -self.vdd, T0 + w, t[-1]))


def expected_state(cell, clk, code):
    """{output rail: 0/1} after precharge and (clk=1) evaluate of `code`."""
    return D.fired(cell, code) if clk else {o: 0 for o in D.output_rails(cell)}
