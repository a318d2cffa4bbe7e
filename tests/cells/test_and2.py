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
