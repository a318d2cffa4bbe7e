"""Re-run two committed points of reports/keeper.md (via reports/keeper.csv) and match them:
an ss_100C_1v60 evaluate delay and an ff_n40C_1v95 noise margin."""
import csv
import os

import pytest

from char import keeper as K
from char.spice import ROOT

CSV = os.path.join(ROOT, "reports", "keeper.csv")


def committed(cell, topo, par, rail):
    rows = [r for r in csv.DictReader(open(CSV)) if (r["cell"], r["topo"], r["par"], r["rail"]) ==
            (cell, topo, str(par), rail)]
    assert len(rows) == 1, f"{cell} {topo} {par} {rail} not in {CSV}"
    return rows[0]


def test_delay_point_reproduces():
    row = committed("skedl_dr__and2_1", "single", 0.3, "X_T")
    got, bad = K.delays_ss("skedl_dr__and2_1", keeper_l=0.3)
    assert not bad
    assert got["X_T"] * 1e12 == pytest.approx(float(row["delay_ps"]), rel=2e-3)


def test_noise_margin_point_reproduces():
    row = committed("skedl_dr__xor2_1", "stack", 2, "X_T")
    got = K.noise_margins("skedl_dr__xor2_1", stack_n=2)
    assert got["X_T"][0] == pytest.approx(float(row["nm_v"]), rel=2e-3)
