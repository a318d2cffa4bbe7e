"""reports/block.md (+ reports/block_pairs.csv, reports/block.png) from a finished ORFS run of
the dual-rail block: area, cell count by type, routed wire capacitance of every t/f pair (from
the flow's OpenRCX SPEF) with its mismatch, the critical path at tt, ss and ff, and the
routing picture. One OpenROAD process per corner.

    python block/report_block.py WORK_HOME [--design sbox_dr] [--md reports/block.md]
"""
import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_LIB = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                       "libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__{}.lib")
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
PAIR = re.compile(r"^(.*)_t((?:\[\d+\])?)$")


def openroad(script):
    with tempfile.NamedTemporaryFile("w", suffix=".tcl", dir="/tmp", delete=False) as fh:
        fh.write(script)
    try:
        r = subprocess.run(["openroad", "-no_init", "-exit", fh.name], capture_output=True,
                           text=True, timeout=600)
    finally:
        os.unlink(fh.name)
    if r.returncode or re.search(r"^\[ERROR", r.stdout, re.M):
        raise SystemExit(f"openroad failed:\n{r.stdout[-3000:]}\n{r.stderr[-2000:]}")
    return r.stdout


def corner_run(res, corner):
    """Critical path, net capacitances, instances and area at one corner."""
    ours = os.path.join(ROOT, "lib", f"skedl_dr__{corner}.lib")
    return openroad(f"""read_db {res}/6_final.odb
read_liberty {KIT_LIB.format(corner)}
read_liberty {ours}
read_sdc {res}/6_final.sdc
read_spef {res}/6_final.spef
foreach n [get_nets *] {{ puts "NETCAP [get_full_name $n]"; report_net -digits 6 [get_full_name $n] }}
foreach i [[ord::get_db_block] getInsts] {{ puts "INST [[$i getMaster] getName]" }}
report_checks -path_delay max -digits 3 -format full
report_design_area
""")


def wire_caps(out):
    """{net: wire capacitance (pF; the larger of a min-max range)} from report_net blocks."""
    caps = {}
    for m in re.finditer(r"^NETCAP (\S+)\n(?:.*\n){0,3}? Wire capacitance: (\S+)", out, re.M):
        caps[m.group(1)] = max(float(v) for v in re.split(r"(?<!e)-", m.group(2)) if v)
    return caps


def pairs(caps):
    """[(base, t net, f net, C_t, C_f)] for every routed net ending in _t with an _f partner."""
    out = []
    for n, c in sorted(caps.items()):
        m = PAIR.match(n)
        if m and f"{m.group(1)}_f{m.group(2)}" in caps and (c or caps[f"{m.group(1)}_f{m.group(2)}"]):
            f = f"{m.group(1)}_f{m.group(2)}"
            out.append((m.group(1) + m.group(2), n, f, c, caps[f]))
    return out


def critical(out):
    arr = re.search(r"([-\d.]+)\s+data arrival time", out)
    slack = re.search(r"([-\d.]+)\s+slack \((\w+)\)", out)
    sp = re.search(r"Startpoint: (\S+)", out)
    ep = re.search(r"Endpoint: (\S+)", out)
    if not (arr and slack and sp and ep):
        raise SystemExit("no critical path in the OpenROAD report")
    return dict(arrival=float(arr.group(1)), slack=float(slack.group(1)), met=slack.group(2),
                start=sp.group(1), end=ep.group(1))


def drc_count(rep_dir):
    path = os.path.join(rep_dir, "5_route_drc.rpt")
    text = open(path).read() if os.path.exists(path) else None
    if text is None:
        raise SystemExit(f"{path}: missing (routing did not finish?)")
    return len(re.findall(r"violation type", text, re.I))


def picture(src, dst, width=560):
    from PIL import Image
    im = Image.open(src).convert("RGB")
    im.thumbnail((width, width))
    im.convert("P", palette=Image.ADAPTIVE, colors=48).save(dst, optimize=True)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("work")
    ap.add_argument("--design", default="sbox_dr")
    ap.add_argument("--md", default=os.path.join(ROOT, "reports", "block.md"))
    ap.add_argument("--csv", default=os.path.join(ROOT, "reports", "block_pairs.csv"))
    ap.add_argument("--png", default=os.path.join(ROOT, "reports", "block.png"))
    a = ap.parse_args(argv)
    res = os.path.join(a.work, "results", "sky130hd", a.design, "base")
    rep = os.path.join(a.work, "reports", "sky130hd", a.design, "base")
    runs = {c: corner_run(res, c) for c in CORNERS}
    tt = runs[CORNERS[0]]
    caps, crit = wire_caps(tt), {c: critical(o) for c, o in runs.items()}
    pr = pairs(caps)
    if not pr:
        raise SystemExit("no t/f net pairs in the routed design")
    counts = {}
    for m in re.findall(r"^INST (\S+)", tt, re.M):
        counts[m] = counts.get(m, 0) + 1
    area = re.search(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", tt)
    drc = drc_count(rep)
    mis = [(b, t, f, ct, cf, abs(ct - cf) / max(ct, cf) * 100 if max(ct, cf) else 0.0)
           for b, t, f, ct, cf in pr]
    with open(a.csv, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["pair", "t_net", "f_net", "wire_t_fF", "wire_f_fF", "diff_fF", "mismatch_pct"])
        for b, t, f, ct, cf, pct in mis:
            w.writerow([b, t, f, f"{ct * 1e3:.3f}", f"{cf * 1e3:.3f}", f"{(ct - cf) * 1e3:+.3f}",
                        f"{pct:.1f}"])
    picture(os.path.join(rep, "final_routing.webp.png"), a.png)
    diff = [abs(ct - cf) * 1e3 for _, _, _, ct, cf, _ in mis]
    pct = [m[5] for m in mis]
    skedl = {k: v for k, v in counts.items() if k.startswith("skedl_dr__")}
    kit_logic = {k: v for k, v in counts.items() if not k.startswith("skedl_dr__") and
                 not re.search(r"__(tap|fill|decap|tapvpwrvgnd)", k)}
    phys = sum(v for k, v in counts.items() if re.search(r"__(tap|fill|decap|tapvpwrvgnd)", k))
    L = ["# Routed dual-rail S-box block", "",
         "Regenerate: `make block block-report` (ORFS sky130hd, block/config.mk; this file from",
         "block/report_block.py; pairs in reports/block_pairs.csv).", "",
         f"- Design area {area.group(1)} um^2 ({area.group(2)} % utilization of the core); "
         f"route DRC violations: {drc}.",
         f"- Skedl cells: {sum(skedl.values())} ({', '.join(f'{k[10:]} {v}' for k, v in sorted(skedl.items()))}).",
         f"- Kit logic cells: {sum(kit_logic.values())} ({', '.join(f'{k[16:]} {v}' for k, v in sorted(kit_logic.items()))}); "
         f"taps, fill and decap: {phys}.", "",
         "## Routed t/f wire capacitance (OpenRCX SPEF, tt)", "",
         f"{len(mis)} pairs; |C_t - C_f|: max {max(diff):.3f} fF, mean {sum(diff) / len(diff):.3f} fF; "
         f"mismatch max {max(pct):.1f} %, mean {sum(pct) / len(pct):.1f} % "
         "(wire only; pin capacitance is matched by the cells, reports/cells.md).", "",
         "| pair | C_t fF | C_f fF | mismatch |", "|---|---|---|---|"]
    for b, t, f, ct, cf, p in sorted(mis, key=lambda m: -m[5])[:12]:
        L.append(f"| {b} | {ct * 1e3:.3f} | {cf * 1e3:.3f} | {p:.1f} % |")
    L += ["", "(the 12 worst; all pairs in the CSV)", "",
          "## Critical path (OpenSTA on the routed netlist + SPEF, block/constraint.sdc)", "",
          "| corner | start | end | arrival ns | slack ns |", "|---|---|---|---|---|"]
    for c in CORNERS:
        k = crit[c]
        L.append(f"| {c} | {k['start']} | {k['end']} | {k['arrival']:.3f} | {k['slack']:.3f} ({k['met']}) |")
    L += ["", "![routed block](block.png)"]
    with open(a.md, "w") as fh:
        fh.write("\n".join(L) + "\n")
    print("\n".join(L))


if __name__ == "__main__":
    sys.exit(main())
