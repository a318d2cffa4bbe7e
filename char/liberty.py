"""`make lib`: Liberty of every cell (build/gds/*.gds) at three corners from the extracted
netlists (build/pex/<cell>.spice), with the domino bench (char/domino.py) and, for the static
cells of char/functions.py OTHER, the static bench (char/static.py), for the converters
(single-rail in, dual-rail out) the converter bench (char/converter.py), and for the latches the
domino bench plus their setup_falling constraint (char/latch.py), in parallel processes.
Every cell in build/gds is modelled or the run stops naming it: none is skipped.

    python -m char.liberty --pex build/pex --gds build/gds --lef build/lef/skedl_dr.lef \
        --out lib [--jobs N] [--corners tt_025C_1v80 ...]

Grid: index_1 (input 20-80 % slew) and index_2 (load) of the kit cell with the same name
(sky130_fd_sc_hd__<func>_<drive>; cnor -> nor2; else inv_<drive>) in the kit Liberty of the
same corner.
Arcs (lib/README.md): CLK -> each output rail (rise in evaluate, fall in precharge), input rail
-> output rail (rise in evaluate, the input arriving after CLK). Where several input codes
exercise an arc, the table uses the code with the largest delay at the middle grid point.
Internal energy per output edge = supply energy - C*V^2/2 (kit convention), minus the CLK pin's
own energy for CLK arcs (that is in CLK's internal_power, measured with every input null).
"""
import argparse
import concurrent.futures as cf
import glob
import multiprocessing as mp
import os
import re
import time

import numpy as np

from .libtext import cached_bench, pg_pins
from . import dualrail as D
from . import kit
from . import converter as C
from . import latch as L
from . import static as S
from .domino import CORNERS, DominoBench, expected_state
from .functions import FUNCTIONS, OTHER

LIB_NAME = "skedl_dr"
MID = 3  # middle point of the 7x7 grid: used to pick the slowest code of an arc


# ---- kit inputs (read at run time, never copied) -------------------------------------------
def kit_lib(corner):
    return os.path.join(kit.PDK, "libs.ref", kit.LIB, "lib", f"{kit.LIB}__{corner}.lib")


# Kit function whose grid a cell uses when the kit has no cell of the same name.
KIT_FUNC = {"cnor": "nor2"}


def kit_ref(cell, corner):
    """Kit cell whose grid we use: same function and drive (KIT_FUNC maps names the kit does not
    have), else the inverter of that drive."""
    func_drive = cell.split("__", 1)[1]
    func, drive = func_drive.rsplit("_", 1)
    text = open(kit_lib(corner)).read()
    for name in (f"{KIT_FUNC.get(func, func)}_{drive}", "inv_" + drive):
        if f'cell ("{kit.LIB}__{name}")' in text:
            return name
    raise KeyError(f"no kit reference cell for {cell}")


def kit_index(cell, corner):
    """(slews ns, loads pF) of the first cell_rise table of the reference kit cell."""
    body = kit._cell_block(kit_ref(cell, corner), kit_lib(corner))
    m = re.search(r'cell_rise \("del_1_7_7"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\)',
                  body)
    return [float(x) for x in m.group(1).split(",")], [float(x) for x in m.group(2).split(",")]


HEADER_ATTRS = ("time_unit", "voltage_unit", "leakage_power_unit", "current_unit",
                "pulling_resistance_unit", "nom_process", "nom_temperature", "nom_voltage",
                "input_threshold_pct_fall", "input_threshold_pct_rise",
                "output_threshold_pct_fall", "output_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
                "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
                "slew_derate_from_library", "default_max_transition")


def kit_header(corner):
    """Header lines (units, thresholds, operating conditions, voltage maps) of the kit Liberty."""
    text = open(kit_lib(corner)).read()
    head = text[:text.index("cell (")]
    out = []
    for a in HEADER_ATTRS:
        m = re.search(rf"^\s*{a} : ([^;]+);", head, re.M)
        if m is None:
            raise KeyError(f"{a} not in {kit_lib(corner)}")
        out.append(f"{a} : {m.group(1)};")
    out.append(re.search(r"capacitive_load_unit\([^)]*\);", head).group(0))
    oc = re.search(r'operating_conditions \("[^"]+"\) \{[^}]*\}', head).group(0)
    out += [re.sub(r"\s+", " ", oc), f'default_operating_conditions : "{corner}";']
    out += [m.group(0) for m in re.finditer(r'voltage_map\("(VPWR|VGND|VPB|VNB)", [^)]*\);', head)]
    return out


def lef_area(lef, cell):
    m = re.search(rf"MACRO {re.escape(cell)}\n.*?SIZE ([\d.]+) BY ([\d.]+)", open(lef).read(), re.S)
    return float(m.group(1)) * float(m.group(2))


# Cell kinds of char/functions.py that have a Liberty model here.
MODELLED = {"domino": "char/domino.py", S.KIND: "char/static.py", C.KIND: "char/converter.py",
            L.KIND: "char/domino.py + char/latch.py"}


class NoModel(Exception):
    """A built cell that `make lib` cannot model (no function, or a kind without a bench)."""


def cell_kind(cell):
    if cell in FUNCTIONS:
        return "domino"
    if cell in OTHER:
        return OTHER[cell][0]
    return None


def cells_built(gds_dir):
    """Every cell in gds_dir, all of which must have a model: never skipped."""
    names = sorted(os.path.splitext(os.path.basename(p))[0] for p in glob.glob(f"{gds_dir}/*.gds"))
    problems = []
    for c in names:
        k = cell_kind(c)
        if k is None:
            problems.append(f"{c}: no function in char/functions.py")
        elif k not in MODELLED:
            problems.append(f"{c}: kind '{k}' has no Liberty model (no {k} bench in char/; "
                            f"modelled kinds: {', '.join(MODELLED)})")
    if problems:
        raise NoModel("cannot characterize every cell in " + gds_dir + ":\n  " +
                      "\n  ".join(problems))
    return names


# ---- simulation tasks (run in worker processes, one bench per circuit) ----------------------
def bench(netlist, cell, corner, nodeset=None):
    return cached_bench(DominoBench, netlist, cell, corner, nodeset)


def run_task(task):
    kind, netlist, cell, corner, a = task
    b = bench(netlist, cell, corner)
    if kind == "clock":      # a = (rail, code, slew, [loads])
        return [b.clock_point(a[0], a[1], a[2], c) for c in a[3]]
    if kind == "data":       # a = (pin, rail, code, slew, [loads])
        return [b.data_point(a[0], a[1], a[2], a[3], c) for c in a[4]]
    if kind == "clock_only":  # a = [slews]
        return [b.clock_only(s) for s in a]
    if kind == "leak":       # a = [(clk, code)], all with the same expected output state
        nb = bench(netlist, cell, corner, expected_state(cell, *a[0]))
        return [nb.leakage(clk, code) for clk, code in a]
    if kind == "pincap":     # a = (pin, [(clk, code)]) -> max over states of (rise, fall)
        caps = [b.pin_cap(a[0], clk, code) for clk, code in a[1]]
        return tuple(max(c[k] for c in caps) for k in (0, 1))
    raise ValueError(kind)


def pin_states(cell, pin):
    """States in which an input pin's capacitance is measured (its own pair null)."""
    if pin == D.CLK:
        return [(None, c) for c in D.codes_with_null(cell)]
    k = [r for n in D.spec(cell)[0] for r in D.rails(n)].index(pin) // 2
    return [(clk, c[:k] + (None,) + c[k + 1:]) for clk in (0, 1)
            for c in D.valid_codes(cell) if c[k] == 0]


def leak_states(cell):
    return [(clk, c) for clk in (0, 1) for c in D.codes_with_null(cell)]


def run_any(task):
    """Worker entry: static- and converter-cell tasks carry a ("static"/"converter", task)
    wrapper."""
    if task[0] == "static":
        return S.run_task(task[1])
    if task[0] == C.KIND:
        return C.run_task(task[1])
    if task[0] == L.KIND:
        return L.run_task(task[1])
    return run_task(task)


def characterize(netlists, corners, jobs):
    """{(cell, corner): data} with tables in SI units (s, F, J, W); domino and static cells."""
    pool = cf.ProcessPoolExecutor(jobs, mp_context=mp.get_context("spawn")) if jobs > 1 else None
    run = (lambda ts: list(pool.map(run_any, ts))) if pool else (lambda ts: [run_any(t) for t in ts])
    static = {c: n for c, n in netlists.items() if S.is_static(c)}
    conv = {c: n for c, n in netlists.items() if C.is_converter(c)}
    netlists = {c: n for c, n in netlists.items() if c not in static and c not in conv}
    try:
        # static cells: one batch (no code to choose), run with the domino phase-1 probes
        sgrid = {(c, k): kit_index(c, k) for c in static for k in corners}
        skeys, stasks = [], []
        for cell, nl in static.items():
            for corner in corners:
                for key, t in S.tasks(cell, nl, corner, *sgrid[(cell, corner)]):
                    skeys.append((cell, corner, key))
                    stasks.append(("static", t))
        # converter cells: one batch too (CLK arcs, constraints by bisection, power, leakage)
        cgrid = {(c, k): kit_index(c, k) for c in conv for k in corners}
        for cell, nl in conv.items():
            for corner in corners:
                for key, t in C.tasks(cell, nl, corner, *cgrid[(cell, corner)]):
                    skeys.insert(0, (cell, corner, key))
                    stasks.insert(0, (C.KIND, t))
        grid = {(c, k): kit_index(c, k) for c in netlists for k in corners}
        # latch cells: the setup_falling bisections, also first (domino arcs come below)
        for cell, nl in netlists.items():
            if L.is_latch(cell):
                for corner in corners:
                    load = grid[(cell, corner)][1][0] * 1e-12
                    for key, t in L.tasks(cell, nl, corner, load):
                        skeys.insert(0, (cell, corner, key))
                        stasks.insert(0, (L.KIND, t))
        # phase 1: the slowest code of every arc that several codes exercise (middle point)
        arcs, probe = {}, []
        for cell, nl in netlists.items():
            for corner in corners:
                s, l = grid[(cell, corner)]
                mid = (s[MID] * 1e-9, [l[MID] * 1e-12])
                for rail, codes in D.clock_arcs(cell).items():
                    arcs[(cell, corner, "CLK", rail)] = codes
                for (pin, rail), codes in D.data_arcs(cell).items():
                    arcs[(cell, corner, pin, rail)] = codes
        for (cell, corner, pin, rail), codes in arcs.items():
            s, l = grid[(cell, corner)]
            for code in codes if len(codes) > 1 else []:
                a = (rail, code, s[MID] * 1e-9, [l[MID] * 1e-12])
                probe.append(((cell, corner, pin, rail, code),
                              ("clock", netlists[cell], cell, corner, a) if pin == D.CLK else
                              ("data", netlists[cell], cell, corner, (pin,) + a)))
        # the long converter constraint bisections go first, so they do not trail the batch
        res1 = run(stasks + [t for _, t in probe])
        sres = dict(zip(skeys, res1[:len(stasks)]))
        delays = dict(zip([k for k, _ in probe], res1[len(stasks):]))
        chosen = {}
        for key, codes in arcs.items():
            chosen[key] = max(codes, key=lambda c: delays[key + (c,)][0]["cell_rise"]) \
                if len(codes) > 1 else codes[0]
        # phase 2: full tables, leakage, pin capacitance, CLK energy
        tasks, keys = [], []
        for (cell, corner, pin, rail), code in chosen.items():
            s, l = grid[(cell, corner)]
            loads = [x * 1e-12 for x in l]
            for i, slew in enumerate(s):
                a = (rail, code, slew * 1e-9, loads)
                tasks.append(("clock", netlists[cell], cell, corner, a) if pin == D.CLK else
                             ("data", netlists[cell], cell, corner, (pin,) + a))
                keys.append(("row", cell, corner, pin, rail, i))
        for cell, nl in netlists.items():
            for corner in corners:
                s, _ = grid[(cell, corner)]
                tasks.append(("clock_only", nl, cell, corner, [x * 1e-9 for x in s]))
                keys.append(("clock_only", cell, corner))
                groups = {}
                for st in leak_states(cell):
                    groups.setdefault(tuple(expected_state(cell, *st).items()), []).append(st)
                for sts in groups.values():
                    tasks.append(("leak", nl, cell, corner, sts))
                    keys.append(("leak", cell, corner, tuple(sts)))
                for pin in [D.CLK] + D.input_rails(cell):
                    tasks.append(("pincap", nl, cell, corner, (pin, pin_states(cell, pin))))
                    keys.append(("pincap", cell, corner, pin))
        results = dict(zip(keys, run(tasks)))
    finally:
        if pool:
            pool.shutdown()
    data = {}
    for cell in conv:
        for corner in corners:
            data[(cell, corner)] = C.assemble(cell, corner, *cgrid[(cell, corner)],
                                              {k[2]: v for k, v in sres.items()
                                               if k[:2] == (cell, corner)})
    for cell in static:
        for corner in corners:
            data[(cell, corner)] = S.assemble(cell, *sgrid[(cell, corner)],
                                              {k[2]: v for k, v in sres.items()
                                               if k[:2] == (cell, corner)})
    for cell in netlists:
        for corner in corners:
            s, l = grid[(cell, corner)]
            d = data[(cell, corner)] = {"kind": "domino", "slews": s, "loads": l, "arcs": {}, "leak": {}, "cap": {},
                                        "clk_energy": results[("clock_only", cell, corner)]}
            if L.is_latch(cell):
                d["kind"] = L.KIND
                d.update(L.assemble(cell, corner, {k[2]: v for k, v in sres.items()
                                                   if k[:2] == (cell, corner)}))
            for (c, k, pin, rail), code in chosen.items():
                if (c, k) != (cell, corner):
                    continue
                rows = [results[("row", cell, corner, pin, rail, i)] for i in range(len(s))]
                tab = {n: np.array([[p[n] for p in row] for row in rows]) for n in rows[0][0]}
                d["arcs"][(pin, rail)] = {"code": code, "tables": tab}
            for key, vals in results.items():
                if key[0] == "leak" and key[1:3] == (cell, corner):
                    d["leak"].update(zip(key[3], vals))
                if key[0] == "pincap" and key[1:3] == (cell, corner):
                    d["cap"][key[3]] = vals
    return data


# ---- Liberty text ------------------------------------------------------------------------
def _row(vals, fmt="{:.7f}"):
    return '"' + ", ".join(fmt.format(v) for v in vals) + '"'


def _table(name, tmpl, i1, i2, values, ind):
    lines = [f"{ind}{name} (\"{tmpl}\") {{", f"{ind}    index_1({_row(i1)});"]
    if i2 is not None:
        lines.append(f"{ind}    index_2({_row(i2)});")
        rows = [_row(r) for r in values]
        lines.append(f"{ind}    values(" + f", \\\n{ind}           ".join(rows) + ");")
    else:
        lines.append(f"{ind}    values({_row(values)});")
    return lines + [f"{ind}}}"]


def max_cap(d, rail):
    """Largest load (pF) at which every transition table of `rail` stays within the last slew
    index (the pins' max_transition), interpolated on the slowest row; at most the last index."""
    s, l = d["slews"], np.array(d["loads"])
    worst = np.max([t[n].max(axis=0) for (_, r), a in d["arcs"].items() if r == rail
                    for t in [a["tables"]] for n in ("rise_transition", "fall_transition")
                    if n in t], axis=0) * 1e9
    if worst[-1] <= s[-1]:
        return l[-1]
    k = int(np.argmax(worst > s[-1]))
    if k == 0:
        raise ValueError(f"{rail}: transition above {s[-1]} ns at the smallest load")
    return float(np.interp(s[-1], worst[k - 1:k + 1], l[k - 1:k + 1]))


def when(cell, clk, code):
    lv = D.rail_levels(cell, code)
    lits = [D.CLK if clk else f"!{D.CLK}"] + [p if v else f"!{p}" for p, v in lv.items()]
    return "&".join(lits)


def cell_text(cell, d, area, vdd):
    s, l = d["slews"], d["loads"]
    ns, pf, pj, nw = 1e9, 1e12, 1e12, 1e9
    I = " " * 8
    out = [f'    cell ("{cell}") {{', f"{I}area : {area:.4f};"]
    leak = d["leak"]
    out.append(f"{I}cell_leakage_power : {np.mean(list(leak.values())) * nw:.7f};")
    for (clk, code), v in sorted(leak.items(), key=lambda kv: when(cell, *kv[0])):
        out += [f"{I}leakage_power () {{", f'{I}    when : "{when(cell, clk, code)}";',
                f"{I}    value : {v * nw:.7f};", f"{I}}}"]
    out += pg_pins(I)
    power_pins = [f'{I}    related_power_pin : "VPWR";', f'{I}    related_ground_pin : "VGND";']
    for pin in [D.CLK] + D.input_rails(cell):
        rise, fall = d["cap"][pin]
        out += [f'{I}pin ("{pin}") {{', f'{I}    direction : "input";',
                f'{I}    clock : "{"true" if pin == D.CLK else "false"}";',
                f"{I}    capacitance : {max(rise, fall) * pf:.7f};",
                f"{I}    rise_capacitance : {rise * pf:.7f};",
                f"{I}    fall_capacitance : {fall * pf:.7f};",
                f"{I}    max_transition : {s[-1]:.7f};"] + power_pins
        if pin == D.CLK:
            e = d["clk_energy"]
            out += [f"{I}    internal_power () {{"]
            out += _table("rise_power", "power_inputs_1", s, None,
                          [x["e_rise"] * pj for x in e], I + "        ")
            out += _table("fall_power", "power_inputs_1", s, None,
                          [x["e_fall"] * pj for x in e], I + "        ")
            out += [f"{I}    }}"]
        if d.get("cons") and pin in d["cons"]:  # latch: setup_falling of the D rails
            out += L.timing_text(cell, d, pin, _table, I + "    ")
        out.append(f"{I}}}")
    half_cv2 = 0.5 * np.array(l)[None, :] * 1e-12 * vdd ** 2
    clk_e = {k: np.array([x[k] for x in d["clk_energy"]])[:, None] for k in ("e_rise", "e_fall")}
    for rail in D.output_rails(cell):
        out += [f'{I}pin ("{rail}") {{', f'{I}    direction : "output";',
                f'{I}    function : "{D.liberty_function(cell, rail)}";',
                f"{I}    max_capacitance : {max_cap(d, rail):.7f};",
                f"{I}    max_transition : {s[-1]:.7f};"] + power_pins
        for (pin, r), arc in sorted(d["arcs"].items(), key=lambda kv: kv[0][0] != D.CLK):
            if r != rail:
                continue
            tab, J = arc["tables"], I + "        "
            code = " ".join(f"{n}={'-' if v is None else v}"
                            for n, v in zip(D.spec(cell)[0], arc["code"]))
            # CLK: evaluate launches the rise at CLK rise, precharge the fall at CLK fall
            # (edge arcs, so the clock stops at the cell); data: positive unate, rise only.
            groups = ([("rising_edge", None, ("cell_rise", "rise_transition")),
                       ("falling_edge", None, ("cell_fall", "fall_transition"))]
                      if pin == D.CLK else
                      [("combinational", "positive_unate", ("cell_rise", "rise_transition"))])
            for ttype, sense, names in groups:
                out += [f"{I}    timing () {{", f"{I}        /* vector: {code} */",
                        f'{I}        related_pin : "{pin}";']
                out += [f'{I}        timing_sense : "{sense}";'] if sense else []
                out += [f'{I}        timing_type : "{ttype}";']
                for name in names:
                    out += _table(name, "del_1_7_7", s, l, tab[name] * ns, J)
                out.append(f"{I}    }}")
            out += [f"{I}    internal_power () {{", f'{I}        related_pin : "{pin}";']
            for edge in ("rise", "fall"):
                if f"e_{edge}" not in tab:
                    continue
                e = tab[f"e_{edge}"] - half_cv2
                if pin == D.CLK:
                    e = e - clk_e[f"e_{edge}"]
                out += _table(f"{edge}_power", "power_outputs_1", s, l, e * pj, J)
            out += [f"{I}    }}"]
        out.append(f"{I}}}")
    return out + ["    }"]


def library_text(corner, cells_data, areas):
    _, vdd, _ = CORNERS[corner]
    out = [f'library ("{LIB_NAME}__{corner}") {{',
           f"    /* generated by `make lib` (char/liberty.py) from the extracted netlists; */",
           f"    /* grid, units and operating conditions from {os.path.basename(kit_lib(corner))} */",
           '    technology ("cmos");', '    delay_model : "table_lookup";']
    out += ["    " + h for h in kit_header(corner)]
    n = len(next(iter(cells_data.values()))["slews"])
    seq = ", ".join(str(k + 1) for k in range(n))
    out += ["    lu_table_template (\"del_1_7_7\") {",
            '        variable_1 : "input_net_transition";',
            '        variable_2 : "total_output_net_capacitance";',
            f'        index_1("{seq}");', f'        index_2("{seq}");', "    }",
            "    power_lut_template (\"power_outputs_1\") {",
            '        variable_1 : "input_transition_time";',
            '        variable_2 : "total_output_net_capacitance";',
            f'        index_1("{seq}");', f'        index_2("{seq}");', "    }",
            "    power_lut_template (\"power_inputs_1\") {",
            '        variable_1 : "input_transition_time";', f'        index_1("{seq}");', "    }"]
    if any(d["kind"] in (C.KIND, L.KIND) for d in cells_data.values()):  # constraint tables
        out += [f'    lu_table_template ("{C.CONSTRAINT_TEMPLATE}") {{',
                '        variable_1 : "related_pin_transition";',
                '        variable_2 : "constrained_pin_transition";',
                '        index_1("1, 2, 3");', '        index_2("1, 2, 3");', "    }"]
    for cell, d in cells_data.items():
        if d["kind"] == S.KIND:
            out += S.cell_text(cell, d, areas[cell], vdd, _table, max_cap)
        elif d["kind"] == C.KIND:
            out += C.cell_text(cell, d, areas[cell], vdd, _table, max_cap)
        else:
            out += cell_text(cell, d, areas[cell], vdd)
    return "\n".join(out + ["}"]) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="char.liberty", description=__doc__.split("\n")[0])
    ap.add_argument("--pex", required=True)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--lef", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=os.cpu_count())
    ap.add_argument("--corners", nargs="+", default=list(CORNERS))
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        cells = cells_built(a.gds)
    except NoModel as e:
        raise SystemExit(f"make lib: {e}")
    netlists = {c: os.path.abspath(os.path.join(a.pex, f"{c}.spice")) for c in cells}
    data = characterize(netlists, a.corners, a.jobs)
    areas = {c: lef_area(a.lef, c) for c in cells}
    os.makedirs(a.out, exist_ok=True)
    for corner in a.corners:
        path = os.path.join(a.out, f"{LIB_NAME}__{corner}.lib")
        text = library_text(corner, {c: data[(c, corner)] for c in cells}, areas)
        with open(path + ".tmp", "w") as fh:
            fh.write(text)
        os.replace(path + ".tmp", path)
        print(f"wrote {path}")
    dt = time.monotonic() - t0
    print(f"lib: {len(cells)} cells x {len(a.corners)} corners in {dt:.1f} s "
          f"({a.jobs} processes)")


if __name__ == "__main__":
    main()
