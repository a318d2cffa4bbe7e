"""The verification flow passes clean cells and fails broken ones.

Stand-ins until our first cell exists: the kit's sky130_fd_sc_hd__inv_1 (copied from the kit
GDS into a temp folder at run time) and skedl_test_inv from build/core/skedl_testcells.
"""
import os
import pathlib
import subprocess

import gdstk
import pytest

from verify import flow
from verify.lvs import verdict

# (not imported from conftest: several tests/ folders hold a conftest.py, the name is ambiguous)
ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = pathlib.Path(os.environ.get("SKEDL_BUILD", ROOT / "build"))
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
KIT_GDS = PDK_ROOT / PDK / "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
INV = "sky130_fd_sc_hd__inv_1"
INV_CDL = f""".subckt {INV} A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""


def write_cell(cell, path, name=None):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = cell.copy(name or cell.name)
    lib.add(c)
    lib.write_gds(str(path))
    return c


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """gds/: kit inv_1; inv_polyspace (inv_1 + a poly bar 0.205 um from the gate: poly.2 is
    0.21 um); inv_nobox (inv_1 without its 81/4 cell box); skedl_test_inv."""
    d = tmp_path_factory.mktemp("verify")
    g = d / "gds"
    g.mkdir()
    kit = {c.name: c for c in gdstk.read_gds(str(KIT_GDS), unit=1e-6).cells}
    inv = kit[INV]
    write_cell(inv, g / f"{INV}.gds")
    bad = write_cell(inv, g / "inv_polyspace.gds", "inv_polyspace")
    gate_right = max(x for p in inv.polygons if (p.layer, p.datatype) == (66, 20)
                     for x, _ in p.points)
    assert abs(gate_right - 0.75) < 1e-9
    bad.add(gdstk.rectangle((gate_right + 0.205, 1.0), (gate_right + 0.505, 1.4), 66, 20))
    write_cell(bad, g / "inv_polyspace.gds")
    nobox = inv.copy("inv_nobox")
    nobox.filter([(81, 4)])
    write_cell(nobox, g / "inv_nobox.gds")
    pinswap = inv.copy("inv_pinswap")  # layout labels A and Y exchanged
    for lab in pinswap.labels:
        lab.text = {"A": "Y", "Y": "A"}.get(lab.text, lab.text)
    write_cell(pinswap, g / "inv_pinswap.gds")
    # our own generator's test cell
    tc = next((p for p in (BUILD / "cmake" / "bin" / "skedl_testcells",
                           BUILD / "core" / "skedl_testcells") if p.exists()), None)
    assert tc, "skedl_testcells not built: run `make core` first"
    subprocess.run([str(tc), str(d / "tc")], check=True, capture_output=True)
    ours = {c.name: c for c in gdstk.read_gds(str(d / "tc" / "skedl_test.gds"), unit=1e-6).cells}
    write_cell(ours["skedl_test_inv"], g / "skedl_test_inv.gds")
    return d


def cdl_dir(d, name, texts):
    p = d / name
    p.mkdir(exist_ok=True)
    for cell, text in texts.items():
        (p / f"{cell}.cdl").write_text(text)
    return p


def test_drc_clean_kit_cell_passes_and_poly_spacing_fails(cells):
    out = cells / "drc"
    res = flow.drc([INV, "inv_polyspace", "inv_nobox", "missing"], cells / "gds", out)
    ctxs = {"row", "row_MX", "self_MY_right", "self_MY_left"}
    assert set(res[INV]) == ctxs and all(n == 0 for n in res[INV].values())
    assert set(res["inv_polyspace"]) == ctxs and all(n > 0 for n in res["inv_polyspace"].values())
    assert "(poly.2)" in (out / "inv_polyspace.drc.txt").read_text()
    assert res["inv_nobox"] == {"setup": -1} and res["missing"] == {"setup": -1}
    rows = (out / "report.csv").read_text().splitlines()
    assert rows[0] == "cell,context,errors" and f"{INV},row,0" in rows
    # the command line exits nonzero on failure, zero on clean input
    args = ["drc", "--gds", str(cells / "gds"), "--out", str(cells / "drc_cli")]
    assert flow.main(args + [INV]) == 0
    assert flow.main(args + [INV, "inv_polyspace"]) == 1


def test_abut_kit_neighbours(cells):
    res = flow.abut([INV, "inv_polyspace"], cells / "gds", cells / "abut")
    assert len(res[INV]) == 12 and all(n == 0 for n in res[INV].values()), res[INV]
    assert len(res["inv_polyspace"]) == 12 and all(n > 0 for n in res["inv_polyspace"].values())


def test_lvs_match_and_mismatches(cells):
    g = cells / "gds"
    good = cdl_dir(cells, "cdl_good", {INV: INV_CDL})
    wrong_w = cdl_dir(cells, "cdl_w", {INV: INV_CDL.replace("w=0.65", "w=0.7")})
    swapped = cdl_dir(cells, "cdl_swap", {INV: INV_CDL.replace("X0 Y A", "X0 A Y")})
    wrong_dev = cdl_dir(cells, "cdl_dev", {INV: INV_CDL.replace("pfet_01v8_hvt", "pfet_01v8")})
    assert flow.lvs([INV], g, good, cells / "lvs_good") == {INV: (True, "match")}
    for ref, reason in ((wrong_w, "property errors"), (swapped, None), (wrong_dev, None)):
        ok, why = flow.lvs([INV], g, ref, cells / f"lvs_{ref.name}")[INV]
        assert not ok and why == (reason or why), (ref.name, why)
    # the layout's pin labels swapped: same devices, same nets, wrong pins
    ref = cdl_dir(cells, "cdl_pinswap", {"inv_pinswap": INV_CDL.replace(INV, "inv_pinswap")})
    ok, why = flow.lvs(["inv_pinswap"], g, ref, cells / "lvs_pinswap")["inv_pinswap"]
    assert not ok, why
    assert flow.lvs([INV], g, cells / "nowhere", cells / "lvs_none")[INV][0] is False
    assert "0" in (cells / "lvs_cdl_w" / "report.csv").read_text().splitlines()[1].split(",")


def test_lvs_and_pex_of_our_test_cell(cells):
    cdl = cdl_dir(cells, "cdl_ours", {"skedl_test_inv": """.subckt skedl_test_inv Y A VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""})
    assert flow.lvs(["skedl_test_inv"], cells / "gds", cdl, cells / "lvs_ours") == \
        {"skedl_test_inv": (True, "match")}
    path = flow.pex(["skedl_test_inv"], cells / "gds", cdl, cells / "pex")["skedl_test_inv"]
    text = pathlib.Path(path).read_text()
    assert ".subckt skedl_test_inv Y A VPWR VGND VPB VNB" in text  # CDL port order, not sorted
    caps = [l for l in text.splitlines() if l.startswith("C")]
    assert caps and all(l.split()[3].endswith("f") for l in caps)


OUT_OK = "Circuits match uniquely.\n"
JSON_OK = '[{"name": ["c", "c"], "badnets": [], "badelements": [], "pins": [["A"], ["A"]]}]'


@pytest.mark.parametrize("out,js,ok", [
    (OUT_OK, JSON_OK, True),
    ("Netlists do not match.\n", JSON_OK, False),
    (OUT_OK + "Property errors were found.\n", JSON_OK, False),
    (OUT_OK + "Cell c: failed pin matching\n", JSON_OK, False),
    (OUT_OK, JSON_OK.replace('"badnets": []', '"badnets": [1]'), False),
    (OUT_OK, JSON_OK.replace('"badelements": []', '"badelements": [1]'), False),
    (OUT_OK, JSON_OK.replace('"pins"', '"properties": [], "pins"'), False),
    (OUT_OK, JSON_OK.replace('["A"]]', '["A (no matching pin)"]]'), False),
    (OUT_OK, "", False),
])
def test_lvs_verdict_is_strict(out, js, ok):
    assert verdict(out, js)[0] is ok
