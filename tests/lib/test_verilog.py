"""verilog/skedl_dr.v: current with its generator; Icarus simulation of every cell over all
valid input codes (data before and after CLK rises, precharge, invalid pairs) matches
char/functions.py, and the rail values match one SPICE run of the extracted netlist per cell.
Static cells (char/static.py): every input code, and each input at X with the others at every
code (X out exactly where the function depends on that input), against char/functions.py; the
output at every code against a DC operating point of the extracted netlist.
Converters (char/converter.py): precharge and evaluate at A = 0 and 1, A = X (X on both rails
in evaluate, 0 in precharge), CLK = X, and A switching in evaluate (a setup/hold violation:
both rails 1, as the hardware shows), against char/functions.py and one SPICE run.
Latches (char/latch.py): the domino steps, with capture: after a rail fired, D precharging or
the other D rail rising leaves Q as it is; an invalid pair before capture gives X."""
import itertools

import subprocess

import numpy as np
import pytest

from char import converter as C
from char import dualrail as D
from char import latch as L
from char import static as S
from char.domino import DominoBench
from char.verilog import verilog_text
from libpaths import BUILD, CELLS, ROOT

VERILOG = ROOT / "verilog" / "skedl_dr.v"
TT_LIB = ROOT / "lib" / "skedl_dr__tt_025C_1v80.lib"
STEP = 5  # ns between input changes: longer than every tt delay at the middle grid point


def test_verilog_is_current():
    assert VERILOG.read_text() == verilog_text(str(TT_LIB)), "run `make verilog`"


def steps(cell):
    """[(label, CLK, {rail: 0/1}, {output rail: '0'/'1'/'x'})]: the stimulus and what
    char/functions.py (through char/dualrail.py) says the rails must show."""
    null = (None,) * len(D.spec(cell)[0])
    low = {o: "0" for o in D.output_rails(cell)}
    out = []
    for code in D.valid_codes(cell):
        c = "".join(map(str, code))
        lv, fire = D.rail_levels(cell, code), {k: str(v) for k, v in D.fired(cell, code).items()}
        bad = dict(lv, **{r: 1 for r in D.rails(D.spec(cell)[0][0])})
        out += [("pre-null", 0, D.rail_levels(cell, null), low),
                (f"pre{c}", 0, lv, low),
                (f"eval{c}", 1, lv, fire),                        # data before CLK rises
                ("pre-null", 0, D.rail_levels(cell, null), low),
                ("eval-null", 1, D.rail_levels(cell, null), {k: str(v) for k, v in
                                                            D.fired(cell, null).items()}),
                (f"late{c}", 1, lv, fire),                        # data after CLK rises
                (f"invalid{c}", 1, bad, {o: "x" for o in D.output_rails(cell)})]
    return out + [("pre-null", 0, D.rail_levels(cell, null), low)]


def latch_steps(cell):
    """Like steps(), for a latch: capture instead of the domino's invalid-after-fire X."""
    null = (None,) * len(D.spec(cell)[0])
    low, xx = {o: "0" for o in D.output_rails(cell)}, {o: "x" for o in D.output_rails(cell)}
    bad = {r: 1 for r in D.input_rails(cell)}
    out = []
    for code in D.valid_codes(cell):
        c, flip = "".join(map(str, code)), tuple(1 - v for v in code)
        lv, fire = D.rail_levels(cell, code), {k: str(v) for k, v in D.fired(cell, code).items()}
        out += [("pre-null", 0, D.rail_levels(cell, null), low), (f"pre{c}", 0, lv, low),
                (f"eval{c}", 1, lv, fire),                         # data before CLK rises
                (f"drop{c}", 1, D.rail_levels(cell, null), fire),  # D precharges: Q holds
                (f"flip{c}", 1, D.rail_levels(cell, flip), fire),  # other rail rises: ignored
                (f"both{c}", 1, bad, fire),                        # both rails after capture
                ("pre-null", 0, D.rail_levels(cell, null), low),
                ("eval-null", 1, D.rail_levels(cell, null), low),
                (f"late{c}", 1, lv, fire),                         # data after CLK rises
                ("pre-null", 0, D.rail_levels(cell, null), low),
                ("eval-null", 1, D.rail_levels(cell, null), low),
                (f"invalid{c}", 1, bad, xx)]                       # before capture: X
    return out + [("pre-null", 0, D.rail_levels(cell, null), low)]


def run_tb(tb, outs, tmp_path):
    """Compile the testbench lines with the models, run it: [{output: value}] per "R" line."""
    (tmp_path / "tb.v").write_text("\n".join(tb))
    exe = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-gspecify", "-o", str(exe), str(VERILOG), str(tmp_path / "tb.v")],
                   check=True, capture_output=True, text=True)
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, check=True)
    lines = [l.split()[1:] for l in r.stdout.splitlines() if l.startswith("R ")]
    return [dict(zip(outs, l[1:])) for l in lines]


def icarus(cell, tmp_path, stimulus=None):
    ins, outs = [D.CLK] + D.input_rails(cell), D.output_rails(cell)
    tb = ["`timescale 1ns / 1ps", "module tb;", f"  reg {', '.join(ins)};",
          f"  wire {', '.join(outs)};",
          f"  {cell} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});", "  initial begin"]
    for label, clk, lv, _ in stimulus or steps(cell):
        tb.append(f"    {D.CLK} = {clk}; " + " ".join(f"{p} = {v};" for p, v in lv.items()))
        tb.append(f'    #{STEP} $display("R {label} ' + " ".join(["%b"] * len(outs)) +
                  f'", {", ".join(outs)});')
    tb += ["    $finish;", "  end", "endmodule", ""]
    return run_tb(tb, outs, tmp_path)


def spice_rails(cell):
    """Output rails at the end of each precharge and evaluate half-cycle, code by code:
    [(code, {rail: 0/1} after precharge, {rail: 0/1} after evaluate)] from one transient."""
    b = DominoBench(str(BUILD / "pex" / f"{cell}.spice"), cell, "tt_025C_1v80")
    half, ramp, codes = 1.5e-9, 50e-12, D.valid_codes(cell)
    waves = {p: [(0.0, 0)] for p in [D.CLK] + D.input_rails(cell)}
    for k, code in enumerate(codes):
        t0 = 2 * half * k
        for p, v in D.rail_levels(cell, code).items():   # data changes in precharge
            waves[p] += [(t0 + ramp, waves[p][-1][1]), (t0 + 2 * ramp, v)]
        waves[D.CLK] += [(t0 + half, 0), (t0 + half + ramp, 1), (t0 + 2 * half, 1),
                         (t0 + 2 * half + ramp, 0)]
    r = b.run(waves, 5e-15, 2 * half * len(codes), 10e-12, f"{cell} all codes")
    res = []
    for k, code in enumerate(codes):
        got = []
        for t in (2 * half * k + half, 2 * half * (k + 1)):    # just before each CLK edge
            vals = {o: np.interp(t - 2 * ramp, r["time"], r[o.lower()]) / b.vdd
                    for o in D.output_rails(cell)}
            assert all(v < 0.1 or v > 0.9 for v in vals.values()), (cell, code, vals)
            got.append({o: int(v > 0.5) for o, v in vals.items()})
        res.append((code, *got))
    return res


def static_steps(cell):
    """[(label, {input: '0'/'1'/'x'}, {output: '0'/'1'/'x'})] from char/functions.py."""
    ins, outs, func = S.spec(cell)
    out = []
    for code in S.codes(cell):
        out.append(("code" + "".join(map(str, code)), dict(zip(ins, map(str, code))),
                    {o: str(v) for o, v in zip(outs, func(*code))}))
    for k, pin in enumerate(ins):
        for side in itertools.product((0, 1), repeat=len(ins) - 1):
            vals = [func(*(side[:k] + (v,) + side[k:])) for v in (0, 1)]
            exp = {o: str(vals[0][n]) if vals[0][n] == vals[1][n] else "x"
                   for n, o in enumerate(outs)}
            lv = dict(zip([p for p in ins if p != pin], map(str, side)), **{pin: "x"})
            out.append((f"x-{pin}-{''.join(map(str, side))}", lv, exp))
    return out


def icarus_static(cell, tmp_path):
    ins, outs, _ = S.spec(cell)
    tb = ["`timescale 1ns / 1ps", "module tb;", f"  reg {', '.join(ins)};",
          f"  wire {', '.join(outs)};",
          f"  {cell} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});", "  initial begin"]
    for label, lv, _ in static_steps(cell):
        tb.append("    " + " ".join(f"{p} = 1'b{v};" for p, v in lv.items()))
        tb.append(f'    #{STEP} $display("R {label} ' + " ".join(["%b"] * len(outs)) +
                  f'", {", ".join(outs)});')
    tb += ["    $finish;", "  end", "endmodule", ""]
    return run_tb(tb, outs, tmp_path)


def static_icarus_matches(cell, tmp_path):
    sim, want = icarus_static(cell, tmp_path), static_steps(cell)
    assert len(sim) == len(want)
    for got, (label, _, exp) in zip(sim, want):
        assert got == exp, (label, got, exp)
    b = S.StaticBench(str(BUILD / "pex" / f"{cell}.spice"), cell, "tt_025C_1v80")
    for got, (label, _, _) in zip(sim, want):
        if not label.startswith("code"):
            continue
        code = tuple(int(c) for c in label[4:])
        v = b.output_at(code) / b.vdd
        assert v < 0.1 or v > 0.9, (cell, code, v)
        assert got[b.output] == str(int(v > 0.5)), (cell, code, v, got)


def converter_steps(cell):
    """[(label, CLK, A, {rail: '0'/'1'/'x'})] from char/functions.py (via char/converter.py)."""
    low = {o: "0" for o in C.rails(cell)}
    ev = {a: {o: str(v) for o, v in C.fired(cell, a).items()} for a in (0, 1)}
    both = {o: "1" for o in C.rails(cell)}
    xx = {o: "x" for o in C.rails(cell)}
    out = []
    for a in (0, 1):
        out += [(f"pre{a}", 0, a, low), (f"eval{a}", 1, a, ev[a])]
    out += [("pre0", 0, 0, low), ("eval0", 1, 0, ev[0]), ("flip01", 1, 1, both),   # violation
            ("pre1", 0, 1, low), ("eval1", 1, 1, ev[1]), ("flip10", 1, 0, both),
            ("pre-x", 0, "x", low), ("eval-x", 1, "x", xx), ("pre0", 0, 0, low),
            ("clk-x", "x", 0, xx), ("pre0", 0, 0, low)]
    return out


def converter_icarus(cell, tmp_path):
    pin, outs = C.spec(cell)[0], list(C.rails(cell))
    tb = ["`timescale 1ns / 1ps", "module tb;", f"  reg CLK, {pin};", f"  wire {', '.join(outs)};",
          f"  {cell} dut ({', '.join(f'.{p}({p})' for p in ['CLK', pin] + outs)});",
          "  initial begin"]
    for label, clk, a, _ in converter_steps(cell):
        # precharge: CLK falls, then A moves; evaluate: A, then CLK rises (flip*: A moves
        # with CLK already high)
        tb.append(f"    CLK = 1'b{clk}; #{STEP} {pin} = 1'b{a};" if clk == 0 else
                  f"    {pin} = 1'b{a}; #{STEP} CLK = 1'b{clk};")
        tb.append(f'    #{STEP} $display("R {label} %b %b", {", ".join(outs)});')
    tb += ["    $finish;", "  end", "endmodule", ""]
    return run_tb(tb, outs, tmp_path)


def converter_spice(cell):
    """{label: {rail: 0/1}} at the end of each 0/1 step of converter_steps, one transient on the
    extracted netlist (the X steps are not simulated)."""
    b = C.ConverterBench(str(BUILD / "pex" / f"{cell}.spice"), cell, "tt_025C_1v80")
    half, ramp = 1.5e-9, 50e-12
    steps = [s for s in converter_steps(cell) if "x" not in s[0]]
    waves = {"CLK": [(0.0, 0.0)], C.spec(cell)[0]: [(0.0, 0.0)]}
    ends = []
    for k, (label, clk, a, _) in enumerate(steps):
        t0 = 2 * half * k
        first, second = ("CLK", clk), (C.spec(cell)[0], a)   # as in converter_icarus
        if clk == 1:
            first, second = second, first
        for (p, v), t in ((first, t0), (second, t0 + half)):
            waves[p] += [(t, waves[p][-1][1]), (t + ramp, v)]
        ends.append(2 * half * (k + 1))
    r = b.run(waves, 5e-15, ends[-1], 10e-12, f"{cell} converter steps")
    out = []
    for (label, *_), t in zip(steps, ends):
        vals = {o: np.interp(t - 2 * ramp, r["time"], r[o.lower()]) / b.vdd for o in C.rails(cell)}
        assert all(v < 0.1 or v > 0.9 for v in vals.values()), (cell, label, vals)
        out.append((label, {o: str(int(v > 0.5)) for o, v in vals.items()}))
    return out


def converter_matches(cell, tmp_path):
    sim, want = converter_icarus(cell, tmp_path), converter_steps(cell)
    assert len(sim) == len(want)
    for got, (label, _, _, exp) in zip(sim, want):
        assert got == exp, (label, got, exp)
    numeric = [g for g, s in zip(sim, want) if "x" not in s[0]]
    spice = converter_spice(cell)
    assert len(spice) == len(numeric) >= 11
    for got, (label, rails) in zip(numeric, spice):
        assert got == rails, (label, got, rails)


@pytest.mark.parametrize("cell", CELLS)
def test_icarus_matches_functions_and_spice(cell, tmp_path):
    if S.is_static(cell):
        return static_icarus_matches(cell, tmp_path)
    if C.is_converter(cell):
        return converter_matches(cell, tmp_path)
    want = latch_steps(cell) if L.is_latch(cell) else steps(cell)
    sim = icarus(cell, tmp_path, want)
    assert len(sim) == len(want)
    for got, (label, _, _, exp) in zip(sim, want):
        assert got == exp, (label, got, exp)
    vlog = {s[0]: g for g, s in zip(sim, want)}
    for code, pre, ev in spice_rails(cell):
        assert {o: str(v) for o, v in pre.items()} == vlog["pre" + "".join(map(str, code))], (code, pre)
        assert {o: str(v) for o, v in ev.items()} == vlog["eval" + "".join(map(str, code))], (code, ev)
