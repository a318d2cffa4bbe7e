"""Every registered cell: DRC clean in row contexts, abutted to kit cells and to every library
cell (both orientations each), LVS clean against its hand-written CDL, t/f balance after extraction for every labelled pair.
One Magic process per check for the whole library."""
import os
import re
import pathlib
import subprocess

import pytest

from verify import flow
from verify.parasitics import mismatch, wiring_caps

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = pathlib.Path(os.environ.get("SKEDL_BUILD", ROOT / "build"))
CELLS_TOOL = BUILD / "cmake" / "bin" / "skedl_cells"
CELLS = subprocess.run([str(CELLS_TOOL), "--list"], capture_output=True, text=True, check=True).stdout.split()


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    out = tmp_path_factory.mktemp("lib")
    subprocess.run([str(CELLS_TOOL), str(out)], check=True)
    return out


@pytest.fixture(scope="module")
def drc(lib):
    return flow.drc(CELLS, lib / "gds", lib / "drc")


@pytest.fixture(scope="module")
def abut(lib):
    return flow.abut(CELLS, lib / "gds", lib / "abut")


@pytest.fixture(scope="module")
def pairs(lib):
    return flow.pairs(CELLS, lib / "gds", lib / "pairs")


@pytest.fixture(scope="module")
def lvs(lib):
    return flow.lvs(CELLS, lib / "gds", ROOT / "cdl", lib / "lvs")


@pytest.fixture(scope="module")
def pex(lib):
    return flow.pex(CELLS, lib / "gds", ROOT / "cdl", lib / "pex")


@pytest.mark.parametrize("cell", CELLS)
def test_drc(drc, cell):
    assert drc[cell] and all(n == 0 for n in drc[cell].values()), drc[cell]


@pytest.mark.parametrize("cell", CELLS)
def test_abut(abut, cell):
    assert len(abut[cell]) == 12 and all(n == 0 for n in abut[cell].values()), abut[cell]


@pytest.mark.parametrize("cell", CELLS)
def test_abut_every_library_cell(pairs, cell):
    """The cell beside every library cell (itself included), both in both orientations."""
    assert len(pairs[cell]) == 4 and all(n == 0 for n in pairs[cell].values()), pairs[cell]


@pytest.mark.parametrize("cell", CELLS)
def test_lvs(lvs, cell):
    ok, why = lvs[cell]
    assert ok, why


def output_pins(lib, cell):
    body = re.search(rf"MACRO {cell}\n(.*?)\nEND {cell}\n", (lib / "lef" / "skedl_dr.lef").read_text(), re.S)
    return {n for n, d in re.findall(r"PIN (\S+)\n\s+DIRECTION (\w+)", body.group(1)) if d == "OUTPUT"}


@pytest.mark.parametrize("cell", CELLS)
def test_rail_balance(lib, pex, cell):
    """Output rail pairs within 1 % and dynamic-node pairs (nets labelled D*_T / D*_F, or Y*_T /
    Y*_F as in the latch, whose inputs are D_T / D_F and are held to the same 2 %) within
    2 % of extracted wiring capacitance; a dual-rail cell must label its dynamic nodes."""
    c = wiring_caps(pex[cell])
    outs = output_pins(lib, cell)
    pairs = [(t, t[:-2] + "_F") for t in outs if t.endswith("_T") and t[:-2] + "_F" in outs]
    dyn = [(t, t[:-2] + "_F") for t in c if t.startswith(("D", "Y")) and t.endswith("_T") and t[:-2] + "_F" in c]
    if pairs and "CLK" in c:
        assert dyn, f"{cell}: no labelled dynamic-node pair"
    for t, f in pairs:
        assert mismatch(c[t], c[f]) <= 0.01, (t, f, c[t], c[f])
    for t, f in dyn:
        assert mismatch(c[t], c[f]) <= 0.02, (t, f, c[t], c[f])
