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
foreach inst [get_cells *] {{
  set cp [get_pins -quiet [get_full_name $inst]/CLK]
  if {{ ![string match skedl_dr__* [get_property $inst ref_name]] || ![llength $cp] }} {{ continue }}
  set worst ""
  foreach pin [get_pins -of_objects $inst -filter "direction == input"] {{
    if {{ [get_property $pin lib_pin_name] eq "CLK" }} {{ continue }}
    set a [get_property $pin arrival_max_rise]
    if {{ $a ne "" && ($worst eq "" || $a > $worst) }} {{ set worst $a }}
  }}
  puts "ARRIVAL [get_full_name $inst] [get_property $inst ref_name] $worst [get_property $cp arrival_max_rise]"
}}
""")


def arrivals(out):
    """[(instance, cell, latest data-input rise arrival - its CLK rise arrival, ns)] for every
    clocked Skedl instance (report_checks builds the graph first)."""
    return [(i, c, float(a) - float(k)) for i, c, a, k in
            re.findall(r"^ARRIVAL (\S+) (\S+) (\S+) (\S+)$", out, re.M)]


def wire_caps(out, kind="Wire"):
    """{net: capacitance (pF; the larger of a min-max range)} from report_net blocks; kind
    "Wire" (the routed wire alone) or "Total" (wire + pins: what the driver charges)."""
    caps = {}
    for m in re.finditer(rf"^NETCAP (\S+)\n(?:.*\n){{0,3}}? {kind} capacitance: (\S+)", out, re.M):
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


def pair_placement(log_dir):
    """(modelled sum |L_t - L_f| before, after, moves) from the pair placement's log line."""
    text = open(os.path.join(log_dir, "3_5_place_dp.log")).read()
    m = re.search(r"Skedl pair placement: (\d+) pairs, (\d+) moves, sum \|L_t - L_f\| ([\d.]+) -> ([\d.]+) um", text)
    if not m:
        raise SystemExit("3_5_place_dp.log: no pair placement line (block/pair_place.tcl did not run?)")
    return float(m.group(3)), float(m.group(4)), int(m.group(2))


def pair_trim(log_dir):
    """[(round, added, removed, mean |dC| before, after, max before, after, route s)] (fF) from
    block/pair_trim.tcl's log lines."""
    text = open(os.path.join(log_dir, "5_2_route.log")).read()
    return [(int(r), int(a), int(d), float(b), float(e), float(mb), float(me), int(t))
            for r, a, d, b, e, mb, me, t in re.findall(
                r"Skedl pair trim: round (\d+): (\d+) added, (\d+) removed, mean \|dC\| ([\d.]+) -> "
                r"([\d.]+) fF, max ([\d.]+) -> ([\d.]+) fF \((\d+) s\)", text)]


def pair_diodes(def_path, trims=False):
    """{net: diodes on it} for every net of the final DEF that has one: antenna diodes (every
    diode not named SKEDL_TRIM_*), or with trims=True the trim loads of block/pair_trim.tcl."""
    text = open(def_path).read()
    nets = text[text.index("\nNETS"):]
    out = {}
    for m in re.finditer(r"^    - (\S+) (.*?);\s*$", nets, re.M | re.S):
        n = sum(1 for i in re.findall(r"\( (\S+) DIODE \)", m.group(2))
                if i.startswith("SKEDL_TRIM_") == trims)
        if n:
            out[m.group(1).replace("\\", "")] = n
    return out


def picture(src, dst, width=560):
    from PIL import Image
    im = Image.open(src).convert("RGB")
    im.thumbnail((width, width))
    im.convert("P", palette=Image.ADAPTIVE, colors=48).save(dst, optimize=True)


def mismatch_pct(ct, cf):
    return abs(ct - cf) / max(ct, cf) * 100 if max(ct, cf) else 0.0


def pair_stats(pr):
    """(max |dC| fF, mean |dC| fF, max %, mean %) over [(base, t, f, C_t, C_f)] (pF in)."""
    diff = [abs(ct - cf) * 1e3 for _, _, _, ct, cf in pr]
    pct = [mismatch_pct(ct, cf) for _, _, _, ct, cf in pr]
    return max(diff), sum(diff) / len(diff), max(pct), sum(pct) / len(pct)


def routed_pairs(work, design="sbox_dr"):
    """Pairs of a finished run at tt: ([(base, t, f, C_t, C_f)] total, the same wire only) (pF)."""
    res = os.path.join(work, "results", "sky130hd", design, "base")
    out = corner_run(res, CORNERS[0])
    return pairs(wire_caps(out, "Total")), pairs(wire_caps(out))


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("work")
    ap.add_argument("--design", default="sbox_dr")
    ap.add_argument("--md", default=os.path.join(ROOT, "reports", "block.md"))
    ap.add_argument("--csv", default=os.path.join(ROOT, "reports", "block_pairs.csv"))
    ap.add_argument("--png", default=os.path.join(ROOT, "reports", "block.png"))
    ap.add_argument("--baseline", help="WORK_HOME of the same block without pair placement "
                    "(make block-baseline): its pair figures go into the report")
    a = ap.parse_args(argv)
    res = os.path.join(a.work, "results", "sky130hd", a.design, "base")
    rep = os.path.join(a.work, "reports", "sky130hd", a.design, "base")
    runs = {c: corner_run(res, c) for c in CORNERS}
    tt = runs[CORNERS[0]]
    crit = {c: critical(o) for c, o in runs.items()}
    pr, prw = pairs(wire_caps(tt, "Total")), pairs(wire_caps(tt))
    if not pr:
        raise SystemExit("no t/f net pairs in the routed design")
    counts = {}
    for m in re.findall(r"^INST (\S+)", tt, re.M):
        counts[m] = counts.get(m, 0) + 1
    area = re.search(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", tt)
    drc = drc_count(rep)
    logs = os.path.join(a.work, "logs", "sky130hd", a.design, "base")
    pp_before, pp_after, pp_moves = pair_placement(logs)
    diodes = pair_diodes(os.path.join(res, "6_final.def"))
    trims = pair_diodes(os.path.join(res, "6_final.def"), trims=True)
    trim_rounds = pair_trim(logs)
    mis = [(b, t, f, ct, cf, mismatch_pct(ct, cf)) for b, t, f, ct, cf in pr]
    wire = {b: (ct, cf) for b, t, f, ct, cf in prw}
    with open(a.csv, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["pair", "t_net", "f_net", "total_t_fF", "total_f_fF", "diff_fF", "mismatch_pct",
                    "wire_t_fF", "wire_f_fF", "trims_t", "trims_f"])
        for b, t, f, ct, cf, pct in mis:
            wt, wf = wire.get(b, (0.0, 0.0))
            w.writerow([b, t, f, f"{ct * 1e3:.3f}", f"{cf * 1e3:.3f}", f"{(ct - cf) * 1e3:+.3f}",
                        f"{pct:.1f}", f"{wt * 1e3:.3f}", f"{wf * 1e3:.3f}", trims.get(t, 0),
                        trims.get(f, 0)])
    picture(os.path.join(rep, "final_routing.webp.png"), a.png)
    max_ff, mean_ff, max_pct, mean_pct = pair_stats(pr)
    skedl = {k: v for k, v in counts.items() if k.startswith("skedl_dr__")}
    kit_logic = {k: v for k, v in counts.items() if not k.startswith("skedl_dr__") and
                 not re.search(r"__(tap|fill|decap|tapvpwrvgnd)", k)}
    phys = sum(v for k, v in counts.items() if re.search(r"__(tap|fill|decap|tapvpwrvgnd)", k))
    L = ["# Routed dual-rail S-box block", "",
         "Regenerate: `make block block-baseline block-report` (ORFS sky130hd, block/config.mk; this file from",
         "block/report_block.py; pairs in reports/block_pairs.csv).", "",
         f"- Design area {area.group(1)} um^2 ({area.group(2)} % utilization of the core); "
         f"route DRC violations: {drc}.",
         f"- Skedl cells: {sum(skedl.values())} ({', '.join(f'{k[10:]} {v}' for k, v in sorted(skedl.items()))}).",
         f"- Kit logic cells: {sum(kit_logic.values())} ({', '.join(f'{k[16:]} {v}' for k, v in sorted(kit_logic.items()))}); "
         f"taps, fill and decap: {phys}.", "",
         "## Routed t/f capacitance (OpenRCX SPEF, tt)", "",
         f"Pair-aware placement (block/pair_place.tcl): {pp_moves} moves; modelled sum of "
         f"|L_t - L_f| over the pairs {pp_before:.1f} -> {pp_after:.1f} um. Antenna diodes on pair nets: "
         + (", ".join(f"{b} {diodes.get(t, 0)}/{diodes.get(f, 0)}" for b, t, f, _, _ in pr
                      if diodes.get(t) or diodes.get(f)) or "none") + " (t/f; block/pair_antenna.tcl).", "",
         "Capacitance trimming after routing (block/pair_trim.tcl): trim loads (kit diode_2, "
         "SKEDL_TRIM_*) on the lighter rail, re-routed by the flow; per round, |C_t - C_f| "
         "over the pairs as extracted in the flow: "
         + ("; ".join(f"round {r}: +{ad} / -{rm} trims, mean {b:.3f} -> {e:.3f} fF, max {mb:.3f} -> "
                      f"{me:.3f} fF" for r, ad, rm, b, e, mb, me, _ in trim_rounds) or "no round ran")
         + f". {sum(trims.values())} trims in the final block, on {len(trims)} rails.", "",
         f"{len(mis)} pairs. C = total capacitance of the net (wire + pins: what the driver "
         f"charges; a trim load is a pin). |C_t - C_f|: max {max_ff:.3f} fF, mean {mean_ff:.3f} fF; "
         f"mismatch max {max_pct:.1f} %, mean {mean_pct:.1f} %.", "",
         ]
    rows = [("with pair placement and trimming (this block)", pr, prw)]
    if a.baseline:
        rows.insert(0, ("flow only (make block-baseline)",) + routed_pairs(a.baseline, a.design))
    L += ["| block | pairs | total: max abs(C_t - C_f) fF | mean fF | max % | mean % | wire only: mean fF | mean % |",
          "|---|---|---|---|---|---|---|---|"]
    for name, tot, wir in rows:
        x, y = pair_stats(tot), pair_stats(wir)
        L.append(f"| {name} | {len(tot)} | {x[0]:.3f} | {x[1]:.3f} | {x[2]:.1f} | {x[3]:.1f} | {y[1]:.3f} | {y[3]:.1f} |")
    L.append("")
    L += ["| pair | C_t fF | C_f fF | mismatch |", "|---|---|---|---|"]
    for b, t, f, ct, cf, p in sorted(mis, key=lambda m: -m[5])[:12]:
        L.append(f"| {b} | {ct * 1e3:.3f} | {cf * 1e3:.3f} | {p:.1f} % |")
    L += ["", "(the 12 worst; all pairs in the CSV)", "",
          "## Critical path (OpenSTA on the routed netlist + SPEF, block/constraint.sdc)", "",
          "| corner | start | end | arrival ns | slack ns |", "|---|---|---|---|---|"]
    for c in CORNERS:
        k = crit[c]
        L.append(f"| {c} | {k['start']} | {k['end']} | {k['arrival']:.3f} | {k['slack']:.3f} ({k['met']}) |")
    arr = sorted(arrivals(runs["ss_100C_1v60"]), key=lambda x: x[2])
    cond = os.path.join(ROOT, "reports", "keeper_cond.md")
    m = re.search(r"Window: inputs arriving 0 - (\d+) ps", open(cond).read()) if os.path.exists(cond) else None
    win = int(m.group(1)) * 1e-3 if m else None
    L += ["", "## Input arrival after CLK per clocked cell (ss_100C_1v60)", "",
          "Latest data-input rise minus the cell's own CLK rise (OpenSTA, routed). A conditional "
          "keeper on one keeper clock helps only the cells whose inputs arrive inside its window"
          + (f" (reports/keeper_cond.md: 0 - {win * 1e3:.0f} ps at ss for and2)" if win else "")
          + "; later logic levels would need later keeper clocks.", "",
          "| after CLK (ns) | cells |", "|---|---|"]
    edges = [-10.0, 0.0] + ([win] if win else []) + [1.0, 1.5, 2.0, 10.0]
    for lo, hi in zip(edges, edges[1:]):
        grp = [f"{i} ({c[10:]})" for i, c, t in arr if lo <= t < hi]
        if grp:
            name = f"< {hi:g}" if lo == edges[0] else f">= {lo:g}" if hi == edges[-1] else f"{lo:g} - {hi:g}"
            L.append(f"| {name} | {len(grp)}: {', '.join(grp)} |")
    L += ["", "![routed block](block.png)"]
    with open(a.md, "w") as fh:
        fh.write("\n".join(L) + "\n")
    print("\n".join(L))


if __name__ == "__main__":
    sys.exit(main())
