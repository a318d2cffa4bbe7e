"""Magic full DRC of cells placed in kit rows (row context, self-abutment, kit neighbours).

Each context is a small .mag cell that `use`s the cell under test (read from its GDS) and kit
cells (from the kit's .mag views, at run time). The context is flattened and the flat cell is
checked with `drc style drc(full)`, so every error anywhere in the context is counted,
including errors inside the cell that lie far from any neighbour.
"""
import csv
import pathlib

import gdstk

from verify.magic import KIT_MAG, READ_GDS_TCL, run_magic, tcl_quote

ROW_H = 2720            # nm, sky130_fd_sc_hd row height
MAG_UNIT = 5            # nm per .mag unit (magscale 1 2)
TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
ABUT_NEIGHBOURS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1", TAP)


def cell_width(gds_path, cell):
    """Cell width in nm from prBoundary 235/4, else areaid.standardc 81/4; checks the box."""
    lib = gdstk.read_gds(str(gds_path), unit=1e-9)
    cells = {c.name: c for c in lib.cells}
    if cell not in cells:
        raise ValueError(f"{gds_path}: no cell {cell}")
    for layer in ((235, 4), (81, 4)):
        polys = [p for p in cells[cell].polygons if (p.layer, p.datatype) == layer]
        if polys:
            (x0, y0), (x1, y1) = gdstk.Cell("box").add(*polys).bounding_box()
            x0, y0, x1, y1 = (round(v) for v in (x0, y0, x1, y1))
            if (x0, y0, y1) != (0, 0, ROW_H) or x1 <= 0 or x1 % MAG_UNIT:
                raise ValueError(f"{gds_path}: cell box {(x0, y0, x1, y1)} is not (0,0)-(W,{ROW_H})")
            return x1
    raise ValueError(f"{gds_path}: no 235/4 or 81/4 cell box")


def kit_width(name):
    """Width in nm of a kit cell from FIXED_BBOX in its .mag view."""
    for line in (KIT_MAG / f"{name}.mag").read_text().splitlines():
        if line.startswith("string FIXED_BBOX"):
            x0, y0, x1, y1 = map(int, line.split()[2:6])
            return (x1 - x0) * MAG_UNIT
    raise ValueError(f"{name}: no FIXED_BBOX")


def row_mag(items, flip_row=False):
    """Text of a .mag cell: items [(cell, width_nm, mirror_x, is_kit)] abutted left to right
    from x=0; mirror_x flips the instance left-right (MY); flip_row mirrors the whole row about
    the x axis (MX, row placed upside down at y=0..ROW_H)."""
    out = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    x = 0
    h = ROW_H // MAG_UNIT
    for i, (name, w, mirror, is_kit) in enumerate(items):
        w //= MAG_UNIT
        a, c = (-1, x + w) if mirror else (1, x)
        e, f = (-1, h) if flip_row else (1, 0)
        out += [f"use {name} u{i}" + (f" {KIT_MAG}" if is_kit else ""), "timestamp 0",
                f"transform {a} 0 {c} 0 {e} {f}", f"box 0 0 {w} {h}"]
        x += w
    return "\n".join(out + ["<< end >>", ""])


def row_contexts(cell, w):
    """{name: .mag text}: tap|CELL|tap, the same row flipped (MX), and CELL beside itself
    mirrored (MY) on either side, between taps."""
    tap = (TAP, kit_width(TAP), False, True)
    me, my = (cell, w, False, False), (cell, w, True, False)
    return {
        "row": row_mag([tap, me, tap]),
        "row_MX": row_mag([tap, me, tap], flip_row=True),
        "self_MY_right": row_mag([tap, me, my, tap]),
        "self_MY_left": row_mag([tap, my, me, tap]),
    }


def abut_contexts(cell, w, neighbours=ABUT_NEIGHBOURS):
    """{name: .mag text}: tap|N|CELL|N|tap for each kit neighbour N, with N normal or MY and
    CELL normal or MY (N on both sides, so the cell's left and right edges both see it)."""
    tap = (TAP, kit_width(TAP), False, True)
    out = {}
    for n in neighbours:
        nw = kit_width(n)
        short = n.replace("sky130_fd_sc_hd__", "")
        for n_my in (False, True):
            for c_my in (False, True):
                name = f"{short}{'_MY' if n_my else ''}|cell{'_MY' if c_my else ''}"
                out[name] = row_mag([tap, (n, nw, n_my, True), (cell, w, c_my, False),
                                     (n, nw, n_my, True), tap])
    return out


def pair_contexts(cell, w, others):
    """{name: .mag text}: CELL beside every library cell B (others: [(B, width)]), one row per
    orientation pair (CELL normal/MY, B normal/MY): tap|CELL|B1|tap|CELL|B2|tap... Each CELL|B
    boundary sits between taps (latch-up reach); B's own left edge meets CELL in the row where
    B is the cell under test. An error's x locates its pair (the .drc.txt listing)."""
    tap = (TAP, kit_width(TAP), False, True)
    out = {}
    for c_my in (False, True):
        for o_my in (False, True):
            items = [tap]
            for o, ow in others:
                items += [(cell, w, c_my, False), (o, ow, o_my, False), tap]
            out[f"cell{'_MY' if c_my else ''}|other{'_MY' if o_my else ''}"] = row_mag(items)
    return out


_CHECK_TCL = r"""
drc style drc(full)
proc skedl_drc {ctxmag flat expect res} {
    load $ctxmag
    set kids [lsort [cellname list children [file tail $ctxmag]]]
    if {$kids ne $expect} { error "SKEDL: context children '$kids', expected '$expect'" }
    flatten $flat
    load $flat
    if {[llength [cellname list children $flat]] != 0} { error "SKEDL: $flat not flat" }
    select top cell
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        incr n [llength $boxes]
        foreach b $boxes { puts $res "ERR\t$why\t$b" }
    }
    puts $res "COUNT\t$n"
    # drop the context cells: Magic slows down as checked cells pile up in memory
    load [lindex $expect 0]
    cellname delete $flat
    cellname delete [file tail $ctxmag]
}
"""


def check_contexts(cells, gds_dir, out_dir, make_contexts, report_name="report.csv", preload=()):
    """One Magic process: DRC every context of every cell. Returns {cell: {context: errors}};
    errors is -1 when the context could not be checked (reason in out_dir/<cell>.drc.txt).
    Writes out_dir/report.csv (cell, context, errors) and out_dir/<cell>.drc.txt. preload: cells
    read before any context (contexts that use other cells of gds_dir)."""
    gds_dir, out_dir = pathlib.Path(gds_dir).resolve(), pathlib.Path(out_dir).resolve()
    ctx_dir = out_dir / "ctx"
    ctx_dir.mkdir(parents=True, exist_ok=True)
    lines = [READ_GDS_TCL, _CHECK_TCL]
    for cell in preload:
        lines.append(f"if {{[catch {{skedl_read_gds {tcl_quote(gds_dir / f'{cell}.gds')} "
                     f"{tcl_quote(cell)}}} e]}} {{puts \"SKEDL_READFAIL {cell}: $e\"}}")
    plan = {}
    for cell in cells:
        gds = gds_dir / f"{cell}.gds"
        plan[cell] = {}
        try:
            ctxs = make_contexts(cell, cell_width(gds, cell))
        except (ValueError, OSError) as e:
            plan[cell] = str(e)
            continue
        if cell not in preload:
            lines.append(f"if {{[catch {{skedl_read_gds {tcl_quote(gds)} {tcl_quote(cell)}}} e]}} "
                         f"{{puts \"SKEDL_READFAIL {cell}: $e\"}}")
        for i, (ctx, text) in enumerate(ctxs.items()):
            mag = ctx_dir / f"{cell}__{i}.mag"
            mag.write_text(text)
            res = ctx_dir / f"{cell}__{i}.res"
            res.unlink(missing_ok=True)
            kids = sorted({l.split()[1] for l in text.splitlines() if l.startswith("use ")})
            plan[cell][ctx] = res
            lines.append(
                f"set res [open {tcl_quote(res)} w]\n"
                f"if {{[catch {{skedl_drc {tcl_quote(mag.with_suffix(''))} "
                f"{tcl_quote(f'{cell}__{i}_flat')} {{{' '.join(kids)}}} $res}} e]}} "
                f"{{puts $res \"FAIL\\t$e\"}}\nclose $res")
    run_magic("\n".join(lines), out_dir)
    results = {}
    with open(out_dir / report_name, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["cell", "context", "errors"])
        for cell, ctxs in plan.items():
            listing = ["# error tiles per context; boxes in context coordinates (um): the row"
                       " starts with a 0.46 um kit tap at x=0, then the cell or a neighbour"]
            results[cell] = {}
            if isinstance(ctxs, str):
                results[cell]["setup"] = -1
                listing.append(f"setup: FAIL {ctxs}")
            else:
                for ctx, res in ctxs.items():
                    n, text = _parse_result(res)
                    results[cell][ctx] = n
                    listing.append(f"== {ctx}: {n if n >= 0 else 'NOT CHECKED'}")
                    listing += text
            for ctx, n in results[cell].items():
                w.writerow([cell, ctx, n])
            (out_dir / f"{cell}.drc.txt").write_text("\n".join(listing) + "\n")
    return results


def _parse_result(res):
    """(errors or -1, listing lines) from one context's result file; boxes converted to um."""
    if not res.exists():
        return -1, ["  no result (Magic stopped before this context)"]
    n, text, failed = -1, [], False
    for line in res.read_text().splitlines():
        kind, _, rest = line.partition("\t")
        if kind == "COUNT":
            n = int(rest)
        elif kind == "ERR":
            why, box = rest.rsplit("\t", 1)
            um = " ".join(f"{int(v) * MAG_UNIT / 1000:g}" for v in box.split())
            text.append(f"  {why} @ ({um}) um")
        else:  # FAIL (a Tcl error in this context) or anything unexpected
            text.append("  " + line)
            failed = True
    return (-1 if failed else n), text


def drc(cells, gds_dir, out_dir):
    """Row-context DRC (row, row_MX, self_MY_right, self_MY_left) of gds_dir/<cell>.gds."""
    return check_contexts(cells, gds_dir, out_dir, row_contexts)


def abut(cells, gds_dir, out_dir, neighbours=ABUT_NEIGHBOURS):
    """DRC of each cell between two kit neighbours, all four orientation combinations."""
    return check_contexts(cells, gds_dir, out_dir,
                          lambda c, w: abut_contexts(c, w, neighbours))


def pairs(cells, gds_dir, out_dir):
    """DRC of every cell beside every cell of `cells` (itself included), four orientation pairs."""
    gds_dir = pathlib.Path(gds_dir)
    widths = [(c, cell_width(gds_dir / f"{c}.gds", c)) for c in cells]
    return check_contexts(cells, gds_dir, out_dir, lambda c, w: pair_contexts(c, w, widths),
                          preload=list(cells))
