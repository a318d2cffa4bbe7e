"""Router access of every signal pin: OpenROAD's pin_access on each cell in all four row
orientations (R0, MY in a normal row; MX, R180 in a flipped one), on a floorplan whose core
origin is on the site grid (the sky130hd tracks: make_tracks.tcl), as a placed block has it.

    python -m verify.pin_access LEF CELL... -> prints "NOACCESS inst cell orient pin" lines,
    exit 1 if any signal pin has no access point.
"""
import os
import re
import subprocess
import sys
import tempfile

PLATFORM = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "sky130hd")
ORIENTS = ("R0", "MY", "MX", "R180")
SITE, ROW = 0.46, 2.72


def lef_macros(lef):
    """{cell: (width um, [signal pins])} from a LEF."""
    out = {}
    for name, body in re.findall(r"MACRO (\S+)\n(.*?)\nEND \1\n", open(lef).read(), re.S):
        w = float(re.search(r"SIZE ([0-9.]+) BY", body).group(1))
        pins = [p for p, pb in re.findall(r"PIN (\S+)\n(.*?)\n\s*END \1\n", body, re.S)
                if not re.search(r"USE (POWER|GROUND)", pb)]
        out[name] = (w, pins)
    return out


def check(lef, cells):
    """{(inst, cell, orient): [pins without access]} (an empty dict: every pin reachable)."""
    macros = lef_macros(lef)
    missing = [c for c in cells if c not in macros]
    if missing:
        raise SystemExit(f"not in {lef}: {missing}")
    v, place, n = ["module top;"], [], 0
    width = max(macros[c][0] for c in cells) * 2 + 4 * SITE
    for i, cell in enumerate(cells):
        w, pins = macros[cell]
        for k, o in enumerate(ORIENTS):
            inst = f"u{i}_{o}"
            conns = []
            for p in pins:
                n += 1
                v.append(f"  wire n{n};")
                conns.append(f".{p}(n{n})")
            v.append(f"  {cell} {inst} ({', '.join(conns)});")
            x = 2 * SITE + (k % 2) * (round(w / SITE) + 2) * SITE     # on the site grid
            row = 2 * i + (1 if o in ("MX", "R180") else 0)            # flipped rows are odd
            place.append((inst, o, x, row))
    v.append("endmodule")
    rows = 2 * len(cells) + 2
    core = (2 * SITE * 3, 2 * ROW, 2 * SITE * 3 + width + 4 * SITE, 2 * ROW + rows * ROW)
    die = (0, 0, core[2] + 6 * SITE, core[3] + 2 * ROW)
    with tempfile.TemporaryDirectory(dir="/tmp") as d:
        open(os.path.join(d, "t.v"), "w").write("\n".join(v) + "\n")
        tcl = [f"read_lef {PLATFORM}/lef/sky130_fd_sc_hd.tlef",
               f"read_lef {PLATFORM}/lef/sky130_fd_sc_hd_merged.lef", f"read_lef {lef}",
               f"read_verilog {d}/t.v", "link_design top",
               "initialize_floorplan -die_area {%g %g %g %g} -core_area {%g %g %g %g} -site unithd"
               % (die + core), f"source {PLATFORM}/make_tracks.tcl",
               "set block [ord::get_db_block]"]
        for inst, o, x, row in place:
            tcl += [f"set i [$block findInst {inst}]", f"$i setOrient {o}",
                    f"$i setLocation {round((core[0] + x) * 1000)} {round((core[1] + row * ROW) * 1000)}",
                    "$i setPlacementStatus FIRM"]
        tcl += ["pin_access",
                "foreach inst [$block getInsts] { foreach it [$inst getITerms] {",
                "  set m [$it getMTerm]",
                "  if {[$m getSigType] eq \"POWER\" || [$m getSigType] eq \"GROUND\"} continue",
                "  if {[llength [$it getPrefAccessPoints]] == 0} {",
                "    puts \"NOACCESS [$inst getName] [[$inst getMaster] getName] [$inst getOrient] [$m getName]\" }",
                "  puts \"CHECKED [$inst getName] [$m getName]\" } }"]
        open(os.path.join(d, "pa.tcl"), "w").write("\n".join(tcl) + "\n")
        r = subprocess.run(["openroad", "-no_init", "-exit", os.path.join(d, "pa.tcl")],
                           capture_output=True, text=True, timeout=900)
    out = r.stdout
    checked = len(re.findall(r"^CHECKED ", out, re.M))
    expect = sum(4 * len(macros[c][1]) for c in cells)
    if r.returncode or checked != expect:
        raise SystemExit(f"openroad pin_access run failed ({checked}/{expect} pins checked):\n"
                         f"{out[-3000:]}\n{r.stderr[-2000:]}")
    res = {}
    for inst, cell, o, pin in re.findall(r"^NOACCESS (\S+) (\S+) (\S+) (\S+)", out, re.M):
        res.setdefault((inst, cell, o), []).append(pin)
    return res


def main(argv=None):
    argv = argv or sys.argv[1:]
    res = check(argv[0], argv[1:])
    for (inst, cell, o), pins in sorted(res.items()):
        print(f"NOACCESS {cell} {o}: {' '.join(pins)}")
    print(f"pin_access: {len(argv) - 1} cells x 4 orientations, "
          f"{sum(len(p) for p in res.values())} pins without access")
    return 1 if res else 0


if __name__ == "__main__":
    sys.exit(main())
