"""Writes reports/cells.md: every laid-out cell's width, area against the kit's nearest static
cell and against the WDDL equivalent built from kit cells, transistor count, DRC/abutment/LVS
status and extracted t/f balance (from the reports of `make drc abut lvs pex`).

usage: python -m verify.report_cells BUILD_DIR OUT.md
"""
import csv
import pathlib
import re
import sys

from verify.parasitics import mismatch, wiring_caps
from verify.report_and2 import HEIGHT, kit_size

# Nearest kit static cell and the WDDL equivalent (t network + f network from kit cells).
KIT = {
    "and2": ("and2_1", ["and2_1", "or2_1"]), "or2": ("or2_1", ["or2_1", "and2_1"]),
    "a21o": ("a21o_1", ["a21o_1", "o21a_1"]), "o21a": ("o21a_1", ["o21a_1", "a21o_1"]),
    "xor2": ("xor2_1", ["a22o_1", "a22o_1"]), "mux2": ("mux2_1", ["a22o_1", "a22o_1"]),
    "maj3": ("maj3_1", ["maj3_1", "maj3_1"]), "xor3": ("xor3_1", ["a22o_1", "a22o_1", "a22o_1", "a22o_1"]),
    "s2dr": ("buf_1", ["buf_1", "inv_1"]), "latch": ("dlxtp_1", ["dlxtp_1", "dlxtp_1"]),
    "cnor": ("nor2_1", ["nor2_1"]), "clkbuf": ("clkbuf_1", ["clkbuf_1"]),
}


def status(build, check, cell):
    path = build / check / "report.csv"
    if not path.exists():
        return "not run"
    rows = [r for r in csv.DictReader(open(path)) if r["cell"] == cell]
    if not rows:
        return "not run"
    if check == "lvs":
        return "match" if rows[0]["ok"] == "1" else "FAIL"
    bad = sum(int(r["errors"]) != 0 for r in rows)
    return f"0 errors ({len(rows)} contexts)" if not bad else f"FAIL ({bad} contexts)"


def kit_has(cell):
    try:
        kit_size(f"sky130_fd_sc_hd__{cell}")
        return True
    except AttributeError:
        return False


def main(build, out):
    build = pathlib.Path(build)
    lef = (build / "lef" / "skedl_dr.lef").read_text()
    rows = []
    for cell, body in re.findall(r"MACRO (\S+)\n(.*?)\nEND \1\n", lef, re.S):
        w = float(re.search(r"SIZE ([0-9.]+) BY", body).group(1))
        base, drive = re.fullmatch(r"skedl_dr__(\w+)_(\d)", cell).groups()
        kit, wddl = KIT[base]
        if drive != "1" and kit_has(kit[:-1] + drive):
            kit = kit[:-1] + drive      # else the kit has no such drive: compare with its _1
        kw = kit_size(f"sky130_fd_sc_hd__{kit}")[0]
        ww = sum(kit_size(f"sky130_fd_sc_hd__{k}")[0] for k in wddl)
        spice = build / "pex" / f"{cell}.spice"
        n_dev, bal = "-", "-"
        if spice.exists():
            n_dev = sum(1 for line in open(spice) if line.startswith("X"))
            c = wiring_caps(spice)
            outs = [n for n, d in re.findall(r"PIN (\S+)\n\s+DIRECTION (\w+)", body) if d == "OUTPUT"]
            pairs = [(t, t[:-2] + "_F") for t in outs if t.endswith("_T") and t[:-2] + "_F" in outs]
            pairs += [(t, t[:-2] + "_F") for t in c if t.startswith(("D", "Y")) and t.endswith("_T") and t[:-2] + "_F" in c]
            bal = "; ".join(f"{t[:-2]} {100 * mismatch(c[t], c[f]):.2f} %" for t, f in pairs) or "-"
        rows.append(f"| {cell} | {round(w / 0.46)} | {w * HEIGHT:.2f} | {kit} {kw * HEIGHT / (w * HEIGHT):.2f} | "
                    f"{'+'.join(wddl)} {ww * HEIGHT / (w * HEIGHT):.2f} | {n_dev} | {status(build, 'drc', cell)} | "
                    f"{status(build, 'abut', cell)} | {status(build, 'lvs', cell)} | {bal} |")
    text = f"""# Cells in layout

Regenerate: `make reports/cells.md` (builds every cell, runs `make drc abut lvs pex`, writes this file).

Area ratios are kit area / our area (below 1: ours is larger). WDDL: the same function as
wave dynamic differential logic from kit static cells, one network per rail. Balance: extracted
wiring-capacitance mismatch |t - f| / max of the output pairs and of the labelled dynamic-node
pairs (D*, and Y* of the latch); the specs are 1 % and 2 % (tests/cells/test_library.py).

| cell | sites | area um^2 | kit static (ratio) | WDDL (ratio) | transistors | DRC (row, mirrored) | abutment | LVS | t/f balance |
|---|---|---|---|---|---|---|---|---|---|
{chr(10).join(rows)}
"""
    pathlib.Path(out).write_text(text)


if __name__ == "__main__":
    main(*sys.argv[1:3])
