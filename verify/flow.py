"""Verification flow: API for tests and the command line used by verify/verify.mk.

    drc(cells, gds_dir, out_dir)            -> {cell: {context: errors}}   (0 everywhere = pass)
    abut(cells, gds_dir, out_dir)           -> {cell: {context: errors}}   (kit neighbours)
    pairs(cells, gds_dir, out_dir)          -> {cell: {context: errors}}   (every cell pair)
    lvs(cells, gds_dir, cdl_dir, out_dir)   -> {cell: (ok, reason)}
    pex(cells, gds_dir, cdl_dir, out_dir)   -> {cell: spice path or None}

Inputs: gds_dir/<cell>.gds (top cell <cell>), cdl_dir/<cell>.cdl (.subckt <cell>).
errors == -1 means the context could not be checked; it counts as a failure.

usage: python -m verify.flow {drc,abut,pairs,lvs,pex} --gds DIR [--cdl DIR] --out DIR CELL...
Exit status 1 if any cell fails (pex: if any extraction is missing).
"""
import argparse
import sys
import time

from verify.drc import abut, drc, pairs
from verify.lvs import lvs, pex

__all__ = ["drc", "abut", "pairs", "lvs", "pex", "main"]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="verify.flow", description=__doc__.split("\n")[0])
    ap.add_argument("check", choices=["drc", "abut", "pairs", "lvs", "pex"])
    ap.add_argument("--gds", required=True, help="folder of <cell>.gds")
    ap.add_argument("--cdl", help="folder of <cell>.cdl (lvs, pex)")
    ap.add_argument("--out", required=True, help="output folder")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    if a.check in ("lvs", "pex") and not a.cdl:
        ap.error("--cdl is required for lvs and pex")
    t0 = time.monotonic()
    failed = []
    if a.check in ("drc", "abut", "pairs"):
        res = {"drc": drc, "abut": abut, "pairs": pairs}[a.check](a.cells, a.gds, a.out)
        for cell, ctxs in res.items():
            bad = {c: n for c, n in ctxs.items() if n != 0}
            print(f"{a.check} {cell}: " + ("clean" if not bad else
                  "FAIL " + ", ".join(f"{c}={'not checked' if n < 0 else n}" for c, n in bad.items())))
            if bad:
                failed.append(cell)
    elif a.check == "lvs":
        for cell, (ok, why) in lvs(a.cells, a.gds, a.cdl, a.out).items():
            print(f"lvs {cell}: {'match' if ok else 'FAIL ' + why}")
            if not ok:
                failed.append(cell)
    else:
        for cell, path in pex(a.cells, a.gds, a.cdl, a.out).items():
            print(f"pex {cell}: {path or 'FAIL no netlist (see extract.log)'}")
            if path is None:
                failed.append(cell)
    dt = time.monotonic() - t0
    print(f"{a.check}: {len(a.cells)} cells in {dt:.1f} s ({dt / len(a.cells):.2f} s/cell), "
          f"report in {a.out}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
