"""Magic extraction of cells from their GDS, Netgen LVS against the hand CDL, and extraction
with capacitance (PEX). One Magic process per call for all cells, one Netgen process for LVS."""
import csv
import json
import pathlib

from verify.magic import NETGEN_SETUP, READ_GDS_TCL, run_magic, run_netgen, tcl_quote


def _extract_script(cells, gds_dir, cdl_dir, out_dir, suffix, options):
    """Magic Tcl: for each cell read GDS, annotate port order from its CDL, extract into
    out_dir/ext, write out_dir/<cell><suffix> with the given ext2spice options."""
    ext = out_dir / "ext"
    ext.mkdir(parents=True, exist_ok=True)
    lines = [READ_GDS_TCL, f"cd {tcl_quote(ext)}"]
    for cell in cells:
        gds, cdl, out = gds_dir / f"{cell}.gds", cdl_dir / f"{cell}.cdl", out_dir / f"{cell}{suffix}"
        out.unlink(missing_ok=True)
        body = [f"skedl_read_gds {tcl_quote(gds)} {tcl_quote(cell)}", f"load {tcl_quote(cell)}"]
        if cdl.exists():
            body.append(f"readspice {tcl_quote(cdl)}")
        body += ["extract do local", "extract all"]
        body += [f"ext2spice {o}" for o in options]
        body.append(f"ext2spice -o {tcl_quote(out)}")
        lines.append("if {[catch {\n    " + "\n    ".join(body) +
                     f"\n}} e]}} {{puts \"SKEDL_FAIL {cell}: $e\"}}")
    return "\n".join(lines)


def extract(cells, gds_dir, cdl_dir, out_dir, suffix=".spice", options=("lvs",)):
    """Extract every cell in one Magic process; returns {cell: spice path or None}."""
    gds_dir, cdl_dir, out_dir = (pathlib.Path(d).resolve() for d in (gds_dir, cdl_dir, out_dir))
    out_dir.mkdir(parents=True, exist_ok=True)
    run_magic(_extract_script(cells, gds_dir, cdl_dir, out_dir, suffix, options), out_dir,
              log_name="extract.log")
    return {c: (p if (p := out_dir / f"{c}{suffix}").exists() else None) for c in cells}


def verdict(out_text, json_text):
    """(ok, reason) under the strict criteria of shared/notes/tool-recipes.md."""
    if "Circuits match uniquely" not in out_text:
        return False, "circuits do not match uniquely"
    if "Property errors" in out_text:
        return False, "property errors"
    if "failed pin matching" in out_text:
        return False, "failed pin matching"
    try:
        last = json.loads(json_text)[-1]
    except (ValueError, IndexError, TypeError) as e:
        return False, f"unreadable netgen json: {e}"
    if last.get("badnets") or last.get("badelements"):
        return False, "bad nets/elements in json"
    if "properties" in last:
        return False, "property mismatch in json"
    if "(no matching pin)" in json.dumps(last.get("pins", [])):
        return False, "unmatched pin"
    if "badnets" not in last or "badelements" not in last:
        return False, "json lacks badnets/badelements"
    return True, "match"


def lvs(cells, gds_dir, cdl_dir, out_dir):
    """Extract (ext2spice lvs) and compare with cdl_dir/<cell>.cdl. Returns {cell: (ok, reason)};
    writes out_dir/report.csv, and per cell <cell>.spice, <cell>.lvs.out, <cell>.lvs.json."""
    out_dir = pathlib.Path(out_dir).resolve()
    cdl_dir = pathlib.Path(cdl_dir).resolve()
    spice = extract(cells, gds_dir, cdl_dir, out_dir)
    script = []
    for cell in cells:
        cdl = cdl_dir / f"{cell}.cdl"
        for ext in (".lvs.out", ".lvs.json"):
            (out_dir / f"{cell}{ext}").unlink(missing_ok=True)
        if spice[cell] is None or not cdl.exists():
            continue
        script.append(
            "if {[catch {\n"
            f"    set c1 [readnet spice {tcl_quote(spice[cell])}]\n"
            f"    set c2 [readnet spice {tcl_quote(cdl)}]\n"
            f"    lvs \"$c1 {cell}\" \"$c2 {cell}\" {tcl_quote(NETGEN_SETUP)} "
            f"{tcl_quote(out_dir / (cell + '.lvs.out'))} -json\n"
            f"}} e]}} {{puts \"SKEDL_FAIL {cell}: $e\"}}\nreinitialize")
    if script:
        run_netgen("\n".join(script) + "\n", out_dir, log_name="netgen.log")
    results = {}
    for cell in cells:
        out, js = out_dir / f"{cell}.lvs.out", out_dir / f"{cell}.lvs.json"
        if not (cdl_dir / f"{cell}.cdl").exists():
            results[cell] = (False, f"no reference {cdl_dir / (cell + '.cdl')}")
        elif spice[cell] is None:
            results[cell] = (False, "extraction failed (see extract.log)")
        elif not (out.exists() and js.exists()):
            results[cell] = (False, "netgen wrote no result (see netgen.log)")
        else:
            results[cell] = verdict(out.read_text(), js.read_text())
    with open(out_dir / "report.csv", "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["cell", "ok", "reason"])
        for cell, (ok, why) in results.items():
            w.writerow([cell, int(ok), why])
    return results


def pex(cells, gds_dir, cdl_dir, out_dir):
    """Extraction with all coupling/ground capacitances (cthresh 0, not LVS mode) to
    out_dir/<cell>.spice, ports in the order of cdl_dir/<cell>.cdl. Returns {cell: path|None}."""
    return extract(cells, gds_dir, cdl_dir, out_dir, options=("format ngspice", "subcircuit top on", "cthresh 0"))
