"""`make datasheets` (issue 7): one PDF page per cell in build/gds, build/datasheets/<cell>.pdf.

usage: python -m emit.datasheet --gds build/gds --lef build/lef/skedl_dr.lef --lib lib
           --reports reports --out build/datasheets [--cells c1 c2 ...] [--png]

Every number on a page is read from a file a make target wrote; nothing is typed in here:
  function, pins      char/functions.py (FUNCTIONS / OTHER) + the LEF (direction, use, antenna)
  layout picture      the GDS rendered by KLayout in batch (emit/datasheet_render.py) with the
                      kit's layer properties $PDK_ROOT/$PDK/libs.tech/klayout/tech/sky130A.lyp
  area                LEF SIZE; the kit cell of the same name and the kit cells of the nearest
                      size from the kit LEF (libs.ref/sky130_fd_sc_hd/lef), read at run time
  delays, slews, pin  lib/skedl_dr__<corner>.lib (`make lib`), one stated index point
  capacitance
  charge / energy     reports/proofs.csv (`make proofs`): supply charge per cycle over every
  per cycle           ordered code pair; energy = charge x VDD of the corner
  keeper, noise       reports/keeper.md + keeper.csv (`make keeper`, schematic level) for the
                      keeper drawn in cdl/<cell>.cdl; the ff glitch result of reports/proofs.md
A quantity whose source has no entry for the cell is printed as 'not measured' (or 'not
characterized' / 'see issue 5'), never estimated.
"""
import argparse
import csv
import os
import pathlib
import re
import subprocess
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from char import libread  # noqa: E402
from char import measure as M  # noqa: E402
from char.functions import FUNCTIONS, OTHER  # noqa: E402

LIB_CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
PROOF_CORNER = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
INDEX_POINT = (3, 3)            # 0-based (slew, load) index of the 7x7 tables: the middle point
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
LYP = PDK_ROOT / PDK / "libs.tech/klayout/tech/sky130A.lyp"
KIT_LEF = PDK_ROOT / PDK / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
KIT_PREFIX = "sky130_fd_sc_hd__"
NOT_MEASURED = "not measured"

plt.rcParams.update({"pdf.compression": 0, "pdf.fonttype": 3, "font.family": "DejaVu Sans",
                     "font.size": 7})


# ----------------------------------------------------------------------------- readers
def corner_vdd(corner):
    """Supply voltage from a kit corner name: tt_025C_1v80 -> 1.80."""
    m = re.search(r"_(\d+)v(\d+)$", corner)
    return float(f"{m.group(1)}.{m.group(2)}")


def read_lef(path):
    """{macro: {size: (w, h), site, pins: {name: {direction, use, gate, diff, rects}}}}"""
    out = {}
    if not path or not pathlib.Path(path).is_file():
        return out
    text = pathlib.Path(path).read_text()
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)\nEND \1\s*$", text, re.S | re.M):
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", body)
        site = re.search(r"SITE (\S+) ;", body)
        pins = {}
        for pn, pb in re.findall(r"^  PIN (\S+)\n(.*?)\n  END \1", body, re.S | re.M):
            d = re.search(r"DIRECTION (\S+)", pb)
            u = re.search(r"USE (\S+)", pb)
            g = re.search(r"ANTENNAGATEAREA ([\d.]+)", pb)
            df = re.search(r"ANTENNADIFFAREA ([\d.]+)", pb)
            rects = [(lay, tuple(float(x) for x in r))
                     for port in re.findall(r"PORT\n(.*?)\n    END", pb, re.S)
                     for lay, rs in re.findall(r"LAYER (\S+) ;\n((?:\s+RECT[^\n]*\n?)+)", port)
                     for r in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)", rs)]
            pins[pn] = dict(direction=d.group(1) if d else "", use=u.group(1) if u else "",
                            gate=float(g.group(1)) if g else None,
                            diff=float(df.group(1)) if df else None, rects=rects)
        out[name] = dict(size=(float(size.group(1)), float(size.group(2))) if size else None,
                         site=site.group(1) if site else None, pins=pins)
    return out


def read_kit_sizes(path):
    """{kit cell: (w, h)} from the kit LEF."""
    if not pathlib.Path(path).is_file():
        return {}
    text = pathlib.Path(path).read_text()
    return {n: (float(w), float(h)) for n, w, h in
            re.findall(r"^MACRO (\S+)\n.*?SIZE ([\d.]+) BY ([\d.]+)", text, re.S | re.M)}


def read_lib(path):
    """(library text, {cell: block}) or (None, {}) when the file is missing or unreadable."""
    p = pathlib.Path(path)
    if not p.is_file():
        return None, {}
    text = p.read_text()
    try:
        return text, {c: libread.cell_block(text, c) for c in libread.cells(text)}
    except ValueError:
        return None, {}


def lib_pin_caps(block):
    """{pin: capacitance pF} of the input pins in a Liberty cell block."""
    caps = {}
    for pn, body in re.findall(r'\n        pin \("(\w+)"\) \{(.*?)\n        \}', block, re.S):
        m = re.search(r"\n            capacitance : ([-\d.eE+]+);", body)
        if m:
            caps[pn] = float(m.group(1))
    return caps


def read_proofs(path):
    """{(cell, corner): [charge fC per cycle]} (one value per cycle) and ok counts."""
    out, ok = {}, {}
    p = pathlib.Path(path)
    if not p.is_file():
        return out, ok
    seen = set()
    with open(p) as fh:
        for r in csv.DictReader(fh):
            key = (r["cell"], r["corner"])
            if (key, r["cycle"]) in seen:
                continue
            seen.add((key, r["cycle"]))
            ok.setdefault(key, [0, 0])
            ok[key][0] += int(r["ok"])
            ok[key][1] += 1
            try:
                q = float(r["charge_fC"])
            except ValueError:
                continue
            if np.isfinite(q):
                out.setdefault(key, []).append(q)
    return out, ok


def md_table_rows(text, header_start):
    """Rows (lists of cells) of the markdown table whose header begins with `header_start`."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith(header_start):
            rows = []
            for row in lines[i + 2:]:
                if not row.startswith("|"):
                    break
                rows.append([c.strip() for c in row.strip().strip("|").split("|")])
            return rows
    return []


def cdl_keeper(cdl_path):
    """Keeper drawn in the CDL: ('single', L) or ('stack', n), or None when the cell has none.
    A keeper is a chain of pfet_01v8_hvt whose gates are an output rail."""
    p = pathlib.Path(cdl_path)
    if not p.is_file():
        return None
    per_gate = {}
    for line in p.read_text().splitlines():
        tok = line.split()
        if line.startswith("X") and len(tok) >= 6 and tok[5].endswith("pfet_01v8_hvt"):
            params = dict(t.split("=") for t in tok if "=" in t)
            per_gate.setdefault(tok[2], []).append(float(params["l"]))
    if not per_gate:
        return None
    ls = next(iter(per_gate.values()))
    return ("single", ls[0]) if len(ls) == 1 else ("stack", len(ls))


def read_keeper(reports, cell, keeper):
    """Keeper ratio, NM per rail, delay ratio and glitch result for the drawn keeper, or None."""
    md = pathlib.Path(reports) / "keeper.md"
    cv = pathlib.Path(reports) / "keeper.csv"
    if not md.is_file() or not cv.is_file() or keeper is None:
        return None
    topo, par = keeper
    rows = list(csv.DictReader(open(cv)))
    mine = [r for r in rows if r["cell"] == cell]
    if not mine:
        return None
    d0 = {r["rail"]: float(r["delay_ps"]) for r in mine if r["topo"] == "none"}
    sel = [r for r in mine if r["topo"] == topo and r["par"] and float(r["par"]) == float(par)]
    if not sel:
        return None
    res = dict(ratio=float(sel[0]["ratio"]), rails={})
    for r in sel:
        res["rails"][r["rail"]] = dict(nm=float(r["nm_v"]) if r["nm_v"] else None,
                                       delay=float(r["delay_ps"]),
                                       rel=float(r["delay_ps"]) / d0[r["rail"]] if r["rail"] in d0 else None)
    text = md.read_text()
    res["glitch"] = None
    for r in md_table_rows(text, "| cell | largest surviving glitch"):
        if r[0] == cell:
            res["glitch"] = (r[1], r[2])
    m = re.search(r"NM >= ([\d.]+) V at (\S+)", text)
    res["nm_bound"] = (m.group(1), m.group(2)) if m else None
    m = re.search(r"Delay: <= ([\d.]+) x keeperless at (\S+?)\.?$", text, re.M)
    res["delay_bound"] = (m.group(1), m.group(2)) if m else None
    return res


def proofs_glitch(reports, cell):
    p = pathlib.Path(reports) / "proofs.md"
    if not p.is_file():
        return None
    for r in md_table_rows(p.read_text(), "| cell | glitch survived"):
        if r[0] == cell:
            return r[1], r[2]
    return None


# ----------------------------------------------------------------------------- content
def kind_of(cell):
    if cell in FUNCTIONS:
        return "dual-rail precharged (domino)", FUNCTIONS[cell][0], FUNCTIONS[cell][1], FUNCTIONS[cell][2]
    if cell in OTHER:
        k, ins, outs, f = OTHER[cell]
        label = {"static": "static CMOS", "converter": "single-rail to dual-rail converter (precharged)",
                 "latch": "dual-rail precharged latch"}.get(k, k)
        return label, ins, outs, f
    return None, (), (), None


def truth_rows(cell):
    """(header, rows) of the function table."""
    kind, ins, outs, f = kind_of(cell)
    if f is None:
        return None, []
    n = len(ins)
    rows = []
    dual_out = cell in FUNCTIONS or (cell in OTHER and OTHER[cell][0] in ("converter", "latch"))
    for k in range(2 ** n):
        v = tuple((k >> (n - 1 - i)) & 1 for i in range(n))
        o = f(*v)
        row = [str(x) for x in v] + [str(x) for x in o]
        if dual_out:
            row.append(", ".join(f"{b}_{'T' if x else 'F'}" for b, x in zip(outs, o)))
        rows.append(row)
    header = list(ins) + list(outs) + (["rail that fires in evaluate"] if dual_out else [])
    return header, rows


def pin_role(cell, pin, lef_pin):
    kind = kind_of(cell)[0] or ""
    use = lef_pin.get("use", "")
    if use in ("POWER", "GROUND"):
        return {"VPWR": "supply", "VGND": "ground", "VPB": "n-well bias", "VNB": "p-well bias"}.get(pin, use.lower())
    if pin == "CLK":
        return "clock: low = precharge, high = evaluate"
    m = re.match(r"(\w+)_([TF])$", pin)
    if m and "static" not in kind:
        return f"{'true' if m.group(2) == 'T' else 'false'} rail of {m.group(1)}"
    if m:
        return f"raw {'true' if m.group(2) == 'T' else 'false'} rail"
    return "single-rail input" if lef_pin.get("direction") == "INPUT" else "single-rail output"


def arc_label(g):
    out = g["pin"]
    t = g["timing_type"]
    if t.startswith(("setup", "hold")):   # a constraint on an input pin against CLK
        kind, edge = t.split("_")
        clk = g["related_pin"] + ("\u2191" if edge == "rising" else "\u2193")
        return f"{out} {kind} to {clk}", "constraint (middle point)"
    if g["timing_type"] == "rising_edge":
        return f"{g['related_pin']}\u2191 \u2192 {out}\u2191", "evaluate"
    if g["timing_type"] == "falling_edge":
        return f"{g['related_pin']}\u2193 \u2192 {out}\u2193", "precharge"
    vec = " ".join(f"{k}={v}" for k, v in g["vector"].items() if v is not None)
    return f"{g['related_pin']}\u2191 \u2192 {out}\u2191", f"late input ({vec})"


def timing_rows(cell, libs):
    """Rows [arc, phase, (delay, slew) per corner] and the index point per corner."""
    arcs, point = {}, {}
    order = []
    for corner in LIB_CORNERS:
        text, blocks = libs[corner]
        if text is None or cell not in blocks:
            continue
        try:
            groups = libread.timing_groups(text, cell)
        except (AttributeError, ValueError):
            continue
        for g in groups:
            key = (g["pin"], g["related_pin"], g["timing_type"])
            if key not in arcs:
                arcs[key] = dict(label=arc_label(g), vals={})
                order.append(key)
            tabs = g["tables"]
            cons = [v for n, (_, _, v) in tabs.items() if n.endswith("_constraint")]
            if cons:   # larger of rise/fall at the middle of the constraint grid
                arcs[key]["vals"][corner] = (max(float(c[len(c) // 2, len(c[0]) // 2]) for c in cons), None)
                continue
            dname = "cell_rise" if "cell_rise" in tabs else "cell_fall"
            sname = "rise_transition" if "rise_transition" in tabs else "fall_transition"
            if dname in tabs:
                i1, i2, v = tabs[dname]
                i, j = INDEX_POINT
                point[corner] = (i1[i], i2[j])
                s = tabs[sname][2][i, j] if sname in tabs else None
                arcs[key]["vals"][corner] = (v[i, j], s)
    return [arcs[k] for k in order], point


def nearest_kit(area_wh, kit):
    """(same-name kit cell, size) is done by the caller; here the kit cells of the nearest width
    (drive _1, no fill/tap/decap cells): (width, [names])."""
    if not kit or not area_wh:
        return None
    skip = ("fill", "tap", "decap", "diode", "conb", "probe", "lpflow", "macro")
    cand = {n: wh for n, wh in kit.items() if n.startswith(KIT_PREFIX) and n.endswith("_1")
            and not any(s in n for s in skip) and abs(wh[1] - area_wh[1]) < 1e-6}
    if not cand:
        return None
    w = min({wh[0] for wh in cand.values()}, key=lambda x: (abs(x - area_wh[0]), x))
    return w, sorted(n for n, wh in cand.items() if wh[0] == w)


def collect(cell, lef, kit, libs, proofs, proof_ok, reports, cdl_dir):
    d = dict(cell=cell)
    d["kind"], d["inputs"], d["outputs"], _ = kind_of(cell)
    d["macro"] = lef.get(cell)
    d["truth"] = truth_rows(cell)
    d["lib_cells"] = {c: (cell in libs[c][1]) for c in LIB_CORNERS}
    d["caps"] = {c: lib_pin_caps(libs[c][1][cell]) for c in LIB_CORNERS if cell in libs[c][1]}
    d["area_lib"] = {}
    for c in LIB_CORNERS:
        if cell in libs[c][1]:
            m = re.search(r"area : ([\d.]+);", libs[c][1][cell])
            if m:
                d["area_lib"][c] = float(m.group(1))
    d["timing"], d["point"] = timing_rows(cell, libs)
    base = re.sub(r"^skedl_dr__", "", cell)
    d["kit_same"] = (KIT_PREFIX + base, kit[KIT_PREFIX + base]) if KIT_PREFIX + base in kit else None
    d["kit_near"] = nearest_kit(d["macro"]["size"] if d["macro"] else None, kit)
    d["energy"] = {}
    for pc, lc in PROOF_CORNER.items():
        q = proofs.get((cell, pc))
        if q:
            v = corner_vdd(lc)
            d["energy"][lc] = dict(n=len(q), ok=proof_ok[(cell, pc)], qmean=float(np.mean(q)),
                                   qmin=min(q), qmax=max(q), vdd=v, emean=float(np.mean(q)) * v,
                                   emin=min(q) * v, emax=max(q) * v, ned=M.ned(q), nsd=M.nsd(q))
    d["keeper_drawn"] = cdl_keeper(pathlib.Path(cdl_dir) / f"{cell}.cdl")
    d["keeper"] = read_keeper(reports, cell, d["keeper_drawn"])
    d["keeper_md"] = (pathlib.Path(reports) / "keeper.md").is_file()
    d["glitch_proofs"] = proofs_glitch(reports, cell)
    return d


# ----------------------------------------------------------------------------- page
def fmt(x, nd=2):
    return NOT_MEASURED if x is None else f"{x:.{nd}f}"


ROW_IN = 0.145                  # table row height (inch)


def draw_table(ax, header, rows, col_w, fontsize=6.5, title=None, header_color="#dde4ee"):
    """Table from the top of `ax` with fixed row height; returns the bottom (axes fraction)."""
    ax.axis("off")
    if title:
        ax.set_title(title, loc="left", fontsize=8, fontweight="bold", pad=3)
    if not rows:
        return 1.0
    if col_w is None:
        col_w = [1.0 / len(header)] * len(header)
    fig_h = ax.figure.get_figheight() * ax.get_position().height
    h = ROW_IN / fig_h
    nrows = len(rows) + 1
    t = ax.table(cellText=rows, colLabels=header, colWidths=col_w,
                 bbox=[0, 1 - h * nrows, sum(col_w), h * nrows], cellLoc="left", colLoc="left")
    t.auto_set_font_size(False)
    t.set_fontsize(fontsize)
    for (r, c), cellobj in t.get_celld().items():
        cellobj.set_linewidth(0.3)
        cellobj.PAD = 0.03
        if r == 0:
            cellobj.set_facecolor(header_color)
            cellobj.set_text_props(fontweight="bold")
    return 1 - h * nrows


def draw_layout(ax, d, png_dir):
    cell = d["cell"]
    png = pathlib.Path(png_dir) / f"{cell}.png"
    box = pathlib.Path(png_dir) / f"{cell}.box"
    ax.set_title("Layout (GDS, kit layer colours; dashed: LEF outline)", loc="left", fontsize=8, fontweight="bold", pad=3)
    if not png.is_file() or not box.is_file():
        ax.axis("off")
        ax.text(0.5, 0.5, "layout picture not rendered", ha="center", va="center")
        return
    x0, y0, x1, y1 = (float(v) for v in box.read_text().split())
    ax.imshow(plt.imread(str(png)), extent=(x0, x1, y0, y1), interpolation="antialiased")
    ax.set_xlim(x0, x1)
    ax.set_ylim(y0, y1)
    ax.set_aspect("equal")
    ax.set_anchor("NW")
    ax.tick_params(labelsize=5.5, length=2, pad=1)
    ax.set_xlabel("\u00b5m", fontsize=6, labelpad=1)
    if d["macro"]:
        w, h = d["macro"]["size"]
        ax.add_patch(plt.Rectangle((0, 0), w, h, fill=False, ec="black", lw=0.8, ls="--"))
        for pn, p in d["macro"]["pins"].items():
            if p["use"] in ("POWER", "GROUND"):
                if p["rects"] and p["rects"][0][0].startswith("met"):
                    xa, ya, xb, yb = p["rects"][0][1]
                    ax.text((xa + xb) / 2, (ya + yb) / 2, pn, ha="center", va="center", fontsize=6,
                            fontweight="bold", color="white",
                            bbox=dict(boxstyle="round,pad=0.1", fc="black", ec="none", alpha=0.6))
                continue
            rects = [r for lay, r in p["rects"] if lay == "li1"] or [r for _, r in p["rects"]]
            if not rects:
                continue
            xa, ya, xb, yb = max(rects, key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
            ax.text((xa + xb) / 2, (ya + yb) / 2, pn.replace("_", "\u200a_"), ha="center", va="center",
                    fontsize=5.5, rotation=90 if (yb - ya) > 3 * (xb - xa) and (yb - ya) > 1.0 else 0,
                    bbox=dict(boxstyle="round,pad=0.12", fc="white", ec="black", lw=0.3, alpha=0.85))


def is_precharged(cell):
    return cell in FUNCTIONS or (cell in OTHER and OTHER[cell][0] in ("converter", "latch"))


FIG_W, FIG_H = 8.27, 11.69     # A4 portrait (inch)
TITLE_IN = 0.22                 # space for a section title above a table (inch)


def table_at(fig, x, top, w, header, rows, widths, title, fontsize=6.5):
    """Section title + table with its top edge at figure y `top`; returns the table's bottom."""
    h = (len(rows) + 1) * ROW_IN / FIG_H
    top -= TITLE_IN / FIG_H
    ax = fig.add_axes([x, top - h, w, h])
    draw_table(ax, header, rows, widths, fontsize=fontsize, title=title)
    return top - h


def text_at(fig, x, top, text, size=6, color="#333333"):
    """Note whose top is at figure y `top`; returns its bottom (line height 1.3 x font size)."""
    fig.text(x, top, text, fontsize=size, va="top", color=color, linespacing=1.3)
    return top - (text.count("\n") + 1) * size * 1.3 / 72 / FIG_H


def page(d, png_dir):
    cell = d["cell"]
    fig = plt.figure(figsize=(8.27, 11.69))
    # header
    fig.text(0.05, 0.965, cell, fontsize=16, fontweight="bold", va="top")
    sub = d["kind"] or "cell without a declared function (char/functions.py)"
    if d["inputs"]:
        sub += f"  \u2014  inputs {', '.join(d['inputs'])}; outputs {', '.join(d['outputs'])}"
    fig.text(0.05, 0.938, sub, fontsize=9, va="top")
    fig.text(0.95, 0.965, "Skedl \u2014 SKY130, sky130_fd_sc_hd rows", fontsize=7, ha="right", va="top",
             color="#555555")
    fig.add_artist(plt.Line2D([0.05, 0.95], [0.925, 0.925], color="black", lw=0.8))

    # layout (left) and function (right)
    macro = d["macro"]
    boxf = pathlib.Path(png_dir) / f"{cell}.box"
    lay_h = 0.245
    if boxf.is_file():
        x0, y0, x1, y1 = (float(v) for v in boxf.read_text().split())
        lay_h = min(lay_h, 0.50 * FIG_W * (y1 - y0) / (x1 - x0) / FIG_H)
    ax = fig.add_axes([0.07, 0.90 - lay_h, 0.50, lay_h])
    draw_layout(ax, d, png_dir)
    lay_bottom = 0.90 - lay_h - 0.40 / FIG_H          # below the tick labels and the axis label

    header, rows = d["truth"]
    axf = fig.add_axes([0.62, 0.655, 0.33, 0.245])
    if header:
        w_in, w_out = 0.10, 0.10
        widths = [w_in] * len(d["inputs"]) + [w_out] * len(d["outputs"])
        if is_precharged(cell):
            widths.append(1.0 - sum(widths))
            header = header[:-1] + ["rail that fires"]
    else:
        widths, header, rows = [1.0], ["function"], [["not declared in char/functions.py"]]
    y = draw_table(axf, header, rows, widths,
                   title="Function (evaluate, CLK = 1)" if is_precharged(cell) else "Function")
    fn_bottom = 0.655 + y * 0.245
    if cell in FUNCTIONS:
        fn_bottom = text_at(fig, 0.62, fn_bottom - 0.06 / FIG_H,
                            "CLK = 0 (precharge): every output rail low.\n"
                            "Dual-rail input: <n>_T = 1 means 1, <n>_F = 1 means 0;\n"
                            "both rails 0 = null (no output rail fires), both 1 = invalid.\n"
                            "Inputs may only rise during evaluate.")
    elif is_precharged(cell):
        fn_bottom = text_at(fig, 0.62, fn_bottom - 0.06 / FIG_H,
                            "CLK = 0 (precharge): every output rail low.\n"
                            "Single-rail input(s), dual-rail output(s) in evaluate:\n"
                            "<n>_T fires for 1, <n>_F for 0.")

    # area
    gap = 0.10 / FIG_H
    top = min(lay_bottom, fn_bottom) - gap
    fig.text(0.05, top, "Area", fontsize=8, fontweight="bold", va="top")
    if macro and macro["size"]:
        w, h = macro["size"]
        area = w * h
        lines = [f"{w:.3f} \u00d7 {h:.3f} \u00b5m = {area:.3f} \u00b5m\u00b2  (LEF SIZE, site {macro['site']})"]
        if d["kit_same"]:
            n, (kw, kh) = d["kit_same"]
            lines.append(f"Kit {n}: {kw:.3f} \u00d7 {kh:.3f} \u00b5m = {kw * kh:.3f} \u00b5m\u00b2; "
                         f"this cell is {area / (kw * kh):.2f}\u00d7 that area")
        else:
            lines.append("No kit cell of the same name.")
        if d["kit_near"]:
            kw, names = d["kit_near"]
            more = f" and {len(names) - 3} more" if len(names) > 3 else ""
            same = "same width" if abs(kw - w) < 1e-6 else f"nearest width ({kw:.3f} \u00b5m)"
            lines.append(f"Kit cells (drive 1) of the {same}: "
                         f"{', '.join(n.replace(KIT_PREFIX, '') for n in names[:3])}{more}")
    else:
        lines = ["Not in the LEF (build/lef/skedl_dr.lef): area not available."]
    top = text_at(fig, 0.05, top - 0.2 / FIG_H, "\n".join(lines), size=6.8, color="black") - gap

    # pins
    prow = []
    if macro:
        order = sorted(macro["pins"], key=lambda p: (macro["pins"][p]["use"] in ("POWER", "GROUND"),
                                                     macro["pins"][p]["direction"] != "INPUT", p != "CLK", p))
        for pn in order:
            p = macro["pins"][pn]
            caps = []
            for c in LIB_CORNERS:
                if c in d["caps"] and pn in d["caps"][c]:
                    caps.append(f"{d['caps'][c][pn] * 1e3:.3f}")
                else:
                    caps.append(NOT_MEASURED if p["direction"] == "INPUT" else "\u2014")
            prow.append([pn, p["direction"].lower(), p["use"].lower(), pin_role(cell, pn, p)] + caps +
                        [f"{p['gate']:.4f}" if p["gate"] is not None else "\u2014"])
    ptitle = "Pins (LEF) and input capacitance (Liberty: larger of rise and fall)"
    if prow:
        top = table_at(fig, 0.05, top, 0.90, ["pin", "direction", "use", "role", "C tt (fF)", "C ss (fF)",
                                              "C ff (fF)", "antenna gate (\u00b5m\u00b2)"], prow,
                       [0.07, 0.08, 0.07, 0.29, 0.11, 0.11, 0.11, 0.16], ptitle) - gap
    else:
        fig.text(0.05, top, ptitle, fontsize=8, fontweight="bold", va="top")
        top = text_at(fig, 0.05, top - TITLE_IN / FIG_H,
                      "Not in the LEF (build/lef/skedl_dr.lef): pin directions, antenna areas not available."
                      + (f"\nLogical pins (char/functions.py): inputs {', '.join(d['inputs'])}; outputs "
                         f"{', '.join(d['outputs'])}" if d["inputs"] else ""), size=6.3, color="black") - gap

    # timing
    trow = []
    for a in d["timing"]:
        r = [a["label"][0], a["label"][1]]
        for c in LIB_CORNERS:
            v = a["vals"].get(c)
            r += [f"{v[0] * 1e3:.1f}", f"{v[1] * 1e3:.1f}" if v[1] is not None else "\u2014"] if v else \
                 [NOT_MEASURED, ""]
        trow.append(r)
    title = "Timing (ps) from lib/skedl_dr__<corner>.lib"
    if trow:
        top = table_at(fig, 0.05, top, 0.90, ["arc", "phase (vector)", "tt delay", "tt slew", "ss delay",
                                              "ss slew", "ff delay", "ff slew"], trow,
                       [0.13, 0.21, 0.11, 0.1, 0.11, 0.1, 0.11, 0.1], title)
        i, j = INDEX_POINT
        pts = "; ".join(f"{c.split('_')[0]} {s * 1e3:.1f} ps, {l * 1e3:.2f} fF" for c, (s, l) in
                        sorted(d["point"].items(), key=lambda kv: LIB_CORNERS.index(kv[0])))
        txt = (f"Index point ({i + 1}, {j + 1}) of the 7\u00d77 tables (input slew, load on each output rail): "
               f"{pts}.\nDelay 50 %\u201350 %, slew 20 %\u201380 %. Evaluate: input code set before CLK "
               "rises; late input: CLK high, that input rising last.")
        missing = [c for c in LIB_CORNERS if not d["lib_cells"][c]]
        if missing:
            txt += "\nNot characterized at " + ", ".join(missing) + " (no entry in that Liberty file)."
    else:
        fig.text(0.05, top, title, fontsize=8, fontweight="bold", va="top")
        top -= TITLE_IN / FIG_H
        txt = ("Not characterized: the cell has no entry in lib/skedl_dr__{tt_025C_1v80, ss_100C_1v60, "
               "ff_n40C_1v95}.lib (make lib).")
    top = text_at(fig, 0.05, top - 0.04 / FIG_H, txt) - gap

    # energy (left) and keeper / noise (right), side by side
    etitle = "Supply charge and energy per cycle (extracted cell)"
    if d["energy"]:
        erow = []
        for c in LIB_CORNERS:
            e = d["energy"].get(c)
            erow.append([c, f"{e['qmean']:.2f}", f"{e['qmin']:.2f}\u2013{e['qmax']:.2f}", f"{e['emean']:.1f}",
                         f"{100 * e['ned']:.2f} %", f"{100 * e['nsd']:.2f} %", f"{e['ok'][0]}/{e['ok'][1]}"]
                        if e else [c, NOT_MEASURED] + ["\u2014"] * 5)
        ebot = table_at(fig, 0.05, top, 0.52, ["corner", "Q/cycle (fC)", "min\u2013max (fC)", "E/cycle (fJ)",
                                               "NED", "NSD", "vectors ok"],
                        erow, [0.17, 0.15, 0.17, 0.14, 0.11, 0.11, 0.15], etitle)
        text_at(fig, 0.05, ebot - 0.04 / FIG_H,
                "reports/proofs.csv: VPWR+VPB charge over an evaluate and the next precharge, every\n"
                "ordered pair of valid codes, 5 fF on every output rail. Q: mean; E = mean Q \u00d7 VDD.\n"
                "Spread: NED = (max\u2212min)/max, NSD = \u03c3/mean over the cycles.", size=5.8)
    else:
        fig.text(0.05, top, etitle, fontsize=8, fontweight="bold", va="top")
        text_at(fig, 0.05, top - TITLE_IN / FIG_H,
                f"Charge and energy per cycle, spread: {NOT_MEASURED} at any corner.\n"
                "No rows for this cell in reports/proofs.csv (make proofs)." +
                ("" if is_precharged(cell) else "\nThe proofs bench applies to dual-rail cells only."),
                size=6.3, color="black")

    lines = []
    kd, k = d["keeper_drawn"], d["keeper"]
    if kd is None:
        lines.append("No keeper: static CMOS, no dynamic node." if cell in OTHER and OTHER[cell][0] == "static"
                     else f"Keeper: none found in cdl/{cell}.cdl")
    else:
        desc = f"one pfet_01v8_hvt, L {kd[1]:g} \u00b5m" if kd[0] == "single" else \
               f"{kd[1]} pfet_01v8_hvt in series"
        lines.append(f"Keeper (cdl/): {desc}, gate from the output")
        if not d["keeper_md"]:
            lines.append("Keeper ratio, noise margin: see issue 5")
        elif k is None:
            lines.append(f"Keeper ratio, noise margin: {NOT_MEASURED}\n  (no entry in reports/keeper.md)")
        else:
            lines.append(f"Keeper ratio (W/L)keeper / (W/L)pull-down: {k['ratio']:.3f}")
            nb = f" at {k['nm_bound'][1]}" if k["nm_bound"] else ""
            lines.append(f"Noise margin (DC, schematic){nb}:")
            for rail, v in sorted(k["rails"].items()):
                rel = f";  delay {v['rel']:.2f}\u00d7 keeperless at ss" if v["rel"] else ""
                lines.append(f"  {rail}: {fmt(v['nm'])} V{rel}")
            if k["nm_bound"]:
                db = k["delay_bound"][0] if k["delay_bound"] else "?"
                lines.append(f"  bounds (reports/keeper.md): NM \u2265 {k['nm_bound'][0]} V, delay \u2264 {db}\u00d7")
            if k["glitch"]:
                lines.append(f"100 ps input glitch survived (ff, schematic): {k['glitch'][0]} V")
    gp = d["glitch_proofs"]
    if gp:
        lines.append(f"1 ns input glitch survived (ff, extracted): {gp[0]}; 0.8 V spec: {gp[1]}")
    elif is_precharged(cell):
        lines.append(f"1 ns input glitch (ff, extracted): {NOT_MEASURED}")
    fig.text(0.61, top, "Keeper and noise", fontsize=8, fontweight="bold", va="top")
    text_at(fig, 0.61, top - TITLE_IN / FIG_H, "\n".join(lines), size=6.1, color="black")

    fig.add_artist(plt.Line2D([0.05, 0.95], [0.035, 0.035], color="#999999", lw=0.5))
    fig.text(0.05, 0.03, "Sources: build/gds, build/lef/skedl_dr.lef (make cells); lib/skedl_dr__<corner>.lib "
             "(make lib); reports/proofs.csv (make proofs); reports/keeper.md, keeper.csv (make keeper);\n"
             "cdl/; kit LEF and sky130A.lyp (read at run time). Generated by `make datasheets` "
             "(emit/datasheet.py).", fontsize=5.5, va="top", color="#555555")
    return fig


# ----------------------------------------------------------------------------- driver
def render_layouts(gds_files, out_dir):
    script = pathlib.Path(__file__).with_name("datasheet_render.py")
    if not LYP.is_file():
        raise SystemExit(f"kit layer properties not found: {LYP}")
    cmd = ["klayout", "-zz", "-r", str(script), "-rd", f"lyp={LYP}", "-rd", f"out={out_dir}",
           "-rd", "gds=" + ",".join(str(g) for g in gds_files), "-rd", "ppu=160"]
    r = subprocess.run(cmd, capture_output=True, text=True, timeout=600)
    if r.returncode != 0:
        raise SystemExit(f"klayout failed ({r.returncode}):\n{r.stdout}\n{r.stderr}")


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--gds", default=str(ROOT / "build/gds"))
    ap.add_argument("--lef", default=str(ROOT / "build/lef/skedl_dr.lef"))
    ap.add_argument("--lib", default=str(ROOT / "lib"))
    ap.add_argument("--reports", default=str(ROOT / "reports"))
    ap.add_argument("--cdl", default=str(ROOT / "cdl"))
    ap.add_argument("--out", default=str(ROOT / "build/datasheets"))
    ap.add_argument("--cells", nargs="*", help="default: every cell in --gds")
    ap.add_argument("--png", action="store_true", help="also write <cell>.png of each page")
    a = ap.parse_args(argv)
    gds = sorted(pathlib.Path(a.gds).glob("*.gds"))
    if a.cells:
        gds = [g for g in gds if g.stem in a.cells]
        missing = set(a.cells) - {g.stem for g in gds}
        if missing:
            raise SystemExit(f"no GDS for {sorted(missing)} in {a.gds}")
    if not gds:
        raise SystemExit(f"no GDS in {a.gds}")
    os.makedirs(a.out, exist_ok=True)
    lef = read_lef(a.lef)
    kit = read_kit_sizes(KIT_LEF)
    libs = {c: read_lib(pathlib.Path(a.lib) / f"skedl_dr__{c}.lib") for c in LIB_CORNERS}
    proofs, proof_ok = read_proofs(pathlib.Path(a.reports) / "proofs.csv")
    with tempfile.TemporaryDirectory() as tmp:
        render_layouts(gds, tmp)
        for g in gds:
            d = collect(g.stem, lef, kit, libs, proofs, proof_ok, a.reports, a.cdl)
            fig = page(d, tmp)
            pdf = pathlib.Path(a.out) / f"{g.stem}.pdf"
            fig.savefig(pdf, metadata={"Title": f"{g.stem} datasheet", "Creator": "Skedl emit/datasheet.py"})
            if a.png:
                fig.savefig(pathlib.Path(a.out) / f"{g.stem}.png", dpi=110)
            plt.close(fig)
            print(f"wrote {pdf}")


if __name__ == "__main__":
    main()
