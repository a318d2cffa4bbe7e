"""Issue 8 claims on extracted netlists at tt (all vectors, charge spec), the ff glitch spec,
the kit's static cells showing data-dependent charge, and planted faults that must fail."""
import os
import pathlib
import re
import subprocess

import pytest

from char import measure as M
from char.functions import FUNCTIONS, OTHER
from char.kit import cell_netlist
from char.noise import survives
from char.proofs import GLITCH_AMP, GLITCH_WIDTH, KIT, LOAD, SPEC_NED, charges, dual_rail_cells, run_cell
from char.proofs_run import static_charges
from verify import flow
from verify.parasitics import mismatch, wiring_caps

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = pathlib.Path(os.environ.get("SKEDL_BUILD", ROOT / "build"))
CELLS_TOOL = BUILD / "cmake" / "bin" / "skedl_cells"
AND2 = "skedl_dr__and2_1"
ALL_CELLS = subprocess.run([str(CELLS_TOOL), "--list"], capture_output=True, text=True,
                           check=True).stdout.split()
LAID_OUT = [c for c in ALL_CELLS if c in dual_rail_cells()]  # domino gates and latches


@pytest.fixture(scope="module")
def pex_dir(tmp_path_factory):
    """Every laid-out cell, built and extracted afresh."""
    out = tmp_path_factory.mktemp("proofs")
    subprocess.run([str(CELLS_TOOL), str(out)], check=True)
    cells = sorted(p.stem for p in (out / "gds").glob("*.gds"))
    res = flow.pex(cells, out / "gds", ROOT / "cdl", out / "pex")
    assert all(res.values()), res
    return out / "pex"


def faulty(tmp_path, fault):
    subprocess.run([str(CELLS_TOOL), str(tmp_path), "--fault", fault, AND2], check=True)
    return flow.pex([AND2], tmp_path / "gds", ROOT / "cdl", tmp_path / "pex")[AND2]


def test_every_cell_has_a_function(pex_dir):
    assert LAID_OUT and set(ALL_CELLS) <= set(FUNCTIONS) | set(OTHER)
    assert {p.stem for p in pex_dir.glob("*.spice")} == set(ALL_CELLS)


@pytest.mark.parametrize("cell", LAID_OUT)
def test_all_vectors_and_charge_spec_tt(pex_dir, cell):
    run = run_cell(pex_dir / f"{cell}.spice", cell, "tt")
    cycles = run.run()
    bad = [(c["prev"], c["code"], c["why"]) for c in cycles if not c["ok"]]
    assert not bad
    # the charge spread is taken over every ordered pair of codes, none left out
    pairs = {(c["prev"], c["code"]) for c in cycles if "charge" in c and c["prev"] is not None}
    assert pairs == {(p, q) for p in run.codes for q in run.codes}
    assert M.ned(charges(cycles)) <= SPEC_NED


@pytest.mark.parametrize("cell", LAID_OUT)
def test_glitch_spec_ff(pex_dir, cell):
    assert survives(run_cell(pex_dir / f"{cell}.spice", cell, "ff"), GLITCH_AMP, GLITCH_WIDTH)


@pytest.mark.parametrize("cell,inputs,output", KIT)
def test_kit_static_charge_is_data_dependent(tmp_path, cell, inputs, output):
    q = [x[2] for x in static_charges(cell_netlist(cell, str(tmp_path)), cell, inputs, output, load=LOAD)]
    assert M.ned(q) > 5 * SPEC_NED


def test_readme_states_the_specs():
    text = (ROOT / "README.md").read_text()
    assert f"NED <= {100 * SPEC_NED:.0f} %" in text
    assert f"{GLITCH_AMP} V" in text and f"{GLITCH_WIDTH * 1e9:.0f} ns" in text


def test_fault_extra_metal_on_x_t_fails_balance(tmp_path):
    c = wiring_caps(faulty(tmp_path, "xt_metal"))
    assert mismatch(c["X_T"], c["X_F"]) > 0.01


def test_fault_open_keeper_drain_fails_vectors(tmp_path):
    cycles = run_cell(faulty(tmp_path, "keeper_drain_open"), AND2, "tt").run()
    assert not all(c["ok"] for c in cycles)


def test_fault_keeper_off_fails_noise(tmp_path):
    assert not survives(run_cell(faulty(tmp_path, "keeper_off"), AND2, "ff"), GLITCH_AMP, GLITCH_WIDTH)


A21O = "skedl_dr__a21o_1"


def test_fault_a21o_swapped_a1_b1_fails_lvs_and_vectors(tmp_path):
    """Issue 8, fault 3: A1 and B1 of the AO21 exchanged in layout."""
    subprocess.run([str(CELLS_TOOL), str(tmp_path), "--fault", "swap_a1_b1", A21O], check=True)
    ok, why = flow.lvs([A21O], tmp_path / "gds", ROOT / "cdl", tmp_path / "lvs")[A21O]
    assert not ok
    net = flow.pex([A21O], tmp_path / "gds", ROOT / "cdl", tmp_path / "pex")[A21O]
    cycles = run_cell(net, A21O, "tt").run()
    assert any(not c["ok"] for c in cycles)
