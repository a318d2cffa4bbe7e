"""Kit (sky130_fd_sc_hd) inputs: cell netlists with estimated junctions, Liberty tables.

Kit files are only read; the annotated netlist copy is written under build/.
"""
import os
import re

import numpy as np

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
LIB = "sky130_fd_sc_hd"
KIT_SPICE = os.path.join(PDK, "libs.ref", LIB, "spice", f"{LIB}.spice")
KIT_LIB = os.path.join(PDK, "libs.ref", LIB, "lib", f"{LIB}__tt_025C_1v80.lib")

# Junction estimate (kit netlists carry no ad/as/pd/ps). Diffusion lengths along the channel,
# as drawn in the kit's hd layouts (licon 0.17 + enclosures / spacing to poly):
END_L = 0.26     # um, contacted diffusion at the end of a strip (one device)
SHARED_L = 0.27  # um, diffusion between two gates, split half/half between the two devices
RAILS = {"VPWR", "VGND", "KAPWR", "VPB", "VNB"}
JUNCTION_RULE = (
    f"per source/drain terminal of width W: a rail net, or a net touching only one device of "
    f"that type, is end diffusion: AD = W*{END_L} um, PD = 2*(W+{END_L}) um; a non-rail net "
    f"touching >= 2 devices of that type is diffusion shared between two gates, split in two: "
    f"AD = W*{SHARED_L}/2, PD = W+{SHARED_L} um (full perimeter, gate edge included, as Magic "
    f"writes it).")


def kit_subckt(cell):
    """The .subckt ... .ends text of `cell` from the kit's spice netlist."""
    name = cell if cell.startswith(LIB) else f"{LIB}__{cell}"
    text = open(KIT_SPICE).read()
    m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise KeyError(f"{name} not in {KIT_SPICE}")
    return m.group(0)


def _si(val):
    """'1e+06u' -> 1e6 * 1e-6 -> 1.0 (the kit writes widths in scale units with a 'u')."""
    mult = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
    v = val.lower()
    return float(v[:-1]) * mult[v[-1]] if v[-1] in mult else float(v)


def add_junctions(subckt):
    """Return the subckt with ad/as/pd/ps estimated by JUNCTION_RULE (values in um, um^2).

    The models set `.option scale=1.0u`, so bare numbers are um and um^2, like Magic emits.
    """
    lines, devs = subckt.splitlines(), {}
    for k, line in enumerate(lines):
        f = line.split()
        if f and f[0][:1].upper() == "X" and "fet" in line:
            model = next(x for x in f if x.startswith("sky130_fd_pr__"))
            w = _si(re.search(r"\bw=(\S+)", line).group(1))  # um: the kit writes 1e+06u, i.e. 1.0 in scale=1u units
            devs[k] = (f, "p" if "pfet" in model else "n", w)
    count = {}
    for f, typ, _ in devs.values():
        for net in (f[1], f[3]):
            count[(net, typ)] = count.get((net, typ), 0) + 1
    out = []
    for k, line in enumerate(lines):
        if k not in devs:
            out.append(line)
            continue
        f, typ, w = devs[k]
        geo = []
        for net, a, p in ((f[1], "ad", "pd"), (f[3], "as", "ps")):
            if net.upper() in RAILS or count[(net, typ)] < 2:
                geo += [f"{a}={w * END_L:.6g}", f"{p}={2 * (w + END_L):.6g}"]
            else:
                geo += [f"{a}={w * SHARED_L / 2:.6g}", f"{p}={w + SHARED_L:.6g}"]
        out.append(line + " " + " ".join(geo))
    return "\n".join(out)


def cell_netlist(cell, build_dir, junctions=True):
    """Write build/char/kit/<cell>.spice (annotated copy) and return its path."""
    os.makedirs(build_dir, exist_ok=True)
    text = kit_subckt(cell)
    text = add_junctions(text) if junctions else text
    path = os.path.join(build_dir, f"{cell}{'' if junctions else '_nojunc'}.spice")
    return write_netlist(path, f"* generated from {KIT_SPICE}\n* junctions: "
                         f"{JUNCTION_RULE if junctions else 'none (as in the kit)'}", text)


def write_netlist(path, header, text):
    """Write `header` and `text` to `path` through a per-process temporary file (parallel
    benches may write the same netlist); returns path."""
    tmp = f"{path}.tmp{os.getpid()}"
    with open(tmp, "w") as fh:
        fh.write(f"{header}\n{text}\n")
    os.replace(tmp, path)
    return path


# ---- Liberty (just enough to read one cell's timing tables, pin caps, leakage) ----

def _cell_block(cell, lib=KIT_LIB):
    name = cell if cell.startswith(LIB) else f"{LIB}__{cell}"
    text = open(lib).read()
    i = text.index(f'cell ("{name}")')
    depth, j = 0, text.index("{", i)
    for k in range(j, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[i:k + 1]
    raise ValueError("unbalanced Liberty")


def _groups(text, head):
    """Yield bodies of `head (...) { body }` groups directly in text (balanced braces)."""
    for m in re.finditer(rf"\b{head}\s*\(([^)]*)\)\s*\{{", text):
        depth, k = 1, m.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            k += 1
        yield m.group(1).strip().strip('"'), text[m.end():k - 1]


def _nums(s):
    return [float(x) for x in re.findall(r"-?[\d.]+(?:e[-+]?\d+)?", s)]


def liberty_cell(cell, lib=KIT_LIB):
    """{'timing': [{related_pin, sense, pin, tables: {cell_rise: (idx1, idx2, 7x7)}}],
        'cap': {pin: pF}, 'leakage': {when: nW}} with times in ns, caps in pF."""
    body = _cell_block(cell, lib)
    res = {"timing": [], "cap": {}, "leakage": {}}
    for _, lk in _groups(body, "leakage_power"):
        res["leakage"][re.search(r'when : "([^"]*)"', lk).group(1)] = \
            float(re.search(r"value : ([-\d.e+]+)", lk).group(1))
    for pin, pb in _groups(body, "pin"):
        cap = re.search(r"^\s*capacitance : ([\d.e+-]+);", pb, re.M)
        if cap:
            res["cap"][pin] = float(cap.group(1))
        for _, tb in _groups(pb, "timing"):
            t = {"pin": pin, "related_pin": re.search(r'related_pin : "(\w+)"', tb).group(1),
                 "sense": re.search(r'timing_sense : "(\w+)"', tb).group(1), "tables": {}}
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for _, g in _groups(tb, kind):
                    i1 = _nums(re.search(r"index_1\(([^)]*)\)", g).group(1))
                    i2 = _nums(re.search(r"index_2\(([^)]*)\)", g).group(1))
                    vals = np.array(_nums(re.search(r"values\((.*?)\);", g, re.S).group(1)))
                    t["tables"][kind] = (i1, i2, vals.reshape(len(i1), len(i2)))
            res["timing"].append(t)
    return res
