"""skedl_dr__and2_1 end to end: DRC clean in row and abutment contexts, LVS clean, output
rails balanced after extraction; and the checks fail on planted faults."""
import os
import pathlib
import subprocess

import pytest

from verify import flow
from verify.parasitics import mismatch, wiring_caps

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = pathlib.Path(os.environ.get("SKEDL_BUILD", ROOT / "build"))
CELLS_TOOL = BUILD / "cmake" / "bin" / "skedl_cells"
CELL = "skedl_dr__and2_1"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("and2")
    subprocess.run([str(CELLS_TOOL), str(out), CELL], check=True)
    return out


def planted(tmp_path, fault):
    subprocess.run([str(CELLS_TOOL), str(tmp_path), "--fault", fault, CELL], check=True)
    return tmp_path / "gds"


def test_drc_clean_in_row_and_mirrored(built, tmp_path):
    res = flow.drc([CELL], built / "gds", tmp_path)[CELL]
    assert set(res) >= {"row", "row_MX", "self_MY_right", "self_MY_left"}
    assert all(n == 0 for n in res.values()), res


def test_abuts_kit_cells(built, tmp_path):
    res = flow.abut([CELL], built / "gds", tmp_path)[CELL]
    assert len(res) == 12 and all(n == 0 for n in res.values()), res


def test_lvs_matches_cdl(built, tmp_path):
    ok, why = flow.lvs([CELL], built / "gds", ROOT / "cdl", tmp_path)[CELL]
    assert ok, why


def test_output_rails_balanced(built, tmp_path):
    spice = flow.pex([CELL], built / "gds", ROOT / "cdl", tmp_path)[CELL]
    c = wiring_caps(spice)
    assert mismatch(c["X_T"], c["X_F"]) < 0.01, (c["X_T"], c["X_F"])
    assert mismatch(c["D_T"], c["D_F"]) < 0.02, (c["D_T"], c["D_F"])


def test_poly_spacing_fault_fails_drc(tmp_path):
    res = flow.drc([CELL], planted(tmp_path / "cells", "poly_spacing"), tmp_path / "drc")[CELL]
    assert all(n > 0 for n in res.values()), res
    assert "poly.2" in (tmp_path / "drc" / f"{CELL}.drc.txt").read_text()


def test_swapped_pins_fault_fails_lvs(tmp_path):
    ok, why = flow.lvs([CELL], planted(tmp_path / "cells", "swap_pins"), ROOT / "cdl", tmp_path / "lvs")[CELL]
    assert not ok


def test_signal_pins_on_li1_routing_grid(built):
    """Every li1 pin covers a point of the sky130hd li1 routing grid (x 0.23 + 0.46 k,
    y 0.17 + 0.34 k: $FLOW_HOME/platforms/sky130hd/make_tracks.tcl)."""
    import gdstk

    lib = gdstk.read_gds(str(built / "gds" / f"{CELL}.gds"), unit=1e-9)
    cell = next(c for c in lib.cells if c.name == CELL)
    pins = [p for p in cell.polygons if (p.layer, p.datatype) == (67, 16)]
    names = {lab.text for lab in cell.labels if (lab.layer, lab.texttype) == (67, 5)}
    assert names >= {"A_T", "A_F", "B_T", "B_F", "CLK", "X_T", "X_F"}  # plus net labels D_T, D_F
    assert len(pins) == 7
    for p in pins:
        (x0, y0), (x1, y1) = p.bounding_box()
        xs = [230 + 460 * k for k in range(40) if x0 <= 230 + 460 * k <= x1]
        ys = [170 + 340 * k for k in range(8) if y0 <= 170 + 340 * k <= y1]
        assert xs and ys, p.bounding_box()
