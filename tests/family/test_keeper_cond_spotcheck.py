"""Re-run committed points of reports/keeper_cond.md (via reports/keeper_cond.csv) for the chosen
conditional keeper of and2 (no weak keeper, strong 2 x hvt W 0.42, chain L 0.5) and match them
within 2 %: the ss_100C_1v60 delay ratio to keeperless at the nominal 100 ps arrival and at the
latest arrival (outside the window), and the ff_n40C_1v95 noise margin."""
import csv
import os

import pytest

from char import keeper as K
from char import keeper_cond as C
from char.spice import ROOT

CSV = os.path.join(ROOT, "reports", "keeper_cond.csv")
CELL, WEAK, WS, LC = "skedl_dr__and2_1", "none", 0.42, 0.5


def committed(rail, arrival_ps):
    rows = [r for r in csv.DictReader(open(CSV)) if r["kind"] == "point" and
            (r["cell"], r["weak"], float(r["ws"]), float(r["lc"]), r["rail"]) == (CELL, WEAK, WS, LC, rail)
            and abs(float(r["arrival_ps"]) - arrival_ps) < 0.05]
    assert len(rows) == 1, f"{CELL} {WEAK} {WS} {LC} {rail} {arrival_ps} ps not in {CSV}"
    return rows[0]


@pytest.fixture(scope="module")
def path():
    return C.netlist(CELL, WEAK, WS, LC)


def test_delay_ratio_at_100ps_reproduces(path):
    row = committed("X_T", 100.0)
    d, d0, bad = C.ratio_at(CELL, 100e-12, path)
    assert not bad
    assert d["X_T"] / d0["X_T"] == pytest.approx(float(row["ratio"]), rel=0.02)


def test_late_arrival_ratio_reproduces(path):
    late = max(float(r["arrival_ps"]) for r in csv.DictReader(open(CSV))
               if r["kind"] == "point" and r["cell"] == CELL and r["weak"] == WEAK
               and float(r["lc"]) == LC)
    row = committed("X_T", late)
    d, d0, bad = C.ratio_at(CELL, late * 1e-12, path)
    assert not bad
    assert d["X_T"] / d0["X_T"] == pytest.approx(float(row["ratio"]), rel=0.02)


def test_noise_margin_reproduces(path):
    row = committed("X_T", 100.0)
    got = K.noise_margins(CELL, netlist_path=path)
    assert got["X_T"][0] == pytest.approx(float(row["nm_v"]), rel=0.02)
