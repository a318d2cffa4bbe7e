"""Issue 9: the S-box block. The generated netlist (every library cell, the S-box mapped onto
them) and the routed one (`make block`, run by `make test` before pytest) simulate all 256
(x, k) combinations against the Python model; a planted rail swap is caught; the routed block
is DRC-clean and uses every library cell."""
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = pathlib.Path(os.environ.get("SKEDL_BUILD", ROOT / "build"))
sys.path.insert(0, str(ROOT / "block"))
import sim_sbox  # noqa: E402

CELLS = subprocess.run([str(BUILD / "cmake" / "bin" / "skedl_cells"), "--list"], capture_output=True,
                       text=True, check=True).stdout.split()
RESULTS = BUILD / "block" / "work" / "results" / "sky130hd" / "sbox_dr" / "base"
REPORTS = BUILD / "block" / "work" / "reports" / "sky130hd" / "sbox_dr" / "base"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("block") / "sbox_dr.v"
    subprocess.run([sys.executable, str(ROOT / "block" / "gen_sbox.py"), str(out), "--cells", " ".join(CELLS)],
                   check=True, capture_output=True)
    return out


def used(text):
    return set(re.findall(r"^\s*(skedl_dr__\w+)\s", text, re.M))


def test_generated_netlist_uses_every_library_cell(netlist):
    assert used(netlist.read_text()) == set(CELLS)


def test_generated_netlist_matches_the_model(netlist):
    lines, pairs = sim_sbox.simulate(str(netlist), [str(ROOT / "verilog" / "skedl_dr.v")])
    assert len(lines) == 512 and {"sum", "cout", "maj"} <= set(pairs)
    assert sim_sbox.check(lines, pairs) == []


def test_swapped_rails_are_caught(netlist, tmp_path):
    text = netlist.read_text()
    m = re.search(r"\.X_T\((\w+)\), \.X_F\((\w+)\)", text)          # first gate output pair
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace(m.group(0), f".X_T({m.group(2)}), .X_F({m.group(1)})", 1))
    lines, pairs = sim_sbox.simulate(str(bad), [str(ROOT / "verilog" / "skedl_dr.v")])
    assert len(sim_sbox.check(lines, pairs)) > 0


def test_routed_block_is_drc_clean_and_uses_every_cell():
    final = RESULTS / "6_final.v"
    assert final.exists(), "run `make block` (make test does)"
    assert (REPORTS / "5_route_drc.rpt").read_text().strip() == ""
    assert used(final.read_text()) == set(CELLS)


def test_routed_block_matches_the_model():
    lines, pairs = sim_sbox.simulate(str(RESULTS / "6_final.v"), [str(ROOT / "verilog" / "skedl_dr.v")])
    assert len(lines) == 512 and sim_sbox.check(lines, pairs) == []
