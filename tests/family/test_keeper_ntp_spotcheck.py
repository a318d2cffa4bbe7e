"""Re-run committed points of reports/keeper_ntp.md (via reports/keeper_ntp.csv) for the
input-gated (NTP) keeper of and2 at W 0.42 and match them within 2 %: the ss_100C_1v60 delay
ratio to keeperless (inputs 100 ps after CLK) and the ff_n40C_1v95 noise margin. The keeper
networks are also checked to be the pull-downs' duals, and a wrong network to be caught."""
import csv
import os

import pytest

from char import keeper as K
from char import keeper_ntp as N
from char.spice import ROOT

CSV = os.path.join(ROOT, "reports", "keeper_ntp.csv")
CELL, W = "skedl_dr__and2_1", 0.42


def committed(rail):
    rows = [r for r in csv.DictReader(open(CSV))
            if (r["cell"], float(r["w"]), r["rail"]) == (CELL, W, rail)]
    assert len(rows) == 1, f"{CELL} W {W} {rail} not in {CSV}"
    return rows[0]


@pytest.fixture(scope="module")
def path():
    return N.netlist(CELL, W)


@pytest.mark.parametrize("cell", K.CELLS_1)
def test_networks_are_the_pull_down_duals(cell):
    assert N.check_network(cell) == []


def test_a_wrong_network_is_caught(monkeypatch):
    nets = dict(N.NETWORKS)
    nets["and2"] = {"D_T": N.S("A_T", "B_T"), "D_F": N.S("A_F", "B_F")}  # t keeper in series
    monkeypatch.setattr(N, "NETWORKS", nets)
    assert any(p.startswith("D_T") for p in N.check_network(CELL))


def test_delay_ratio_reproduces(path):
    (d, bad), (d0, bad0) = K.delays_ss(CELL, netlist_path=path), K.delays_ss(CELL, keeper=False)
    assert not bad and not bad0
    for rail in ("X_T", "X_F"):
        assert d[rail] / d0[rail] == pytest.approx(float(committed(rail)["ratio"]), rel=0.02)


def test_noise_margin_reproduces(path):
    got = K.noise_margins(CELL, netlist_path=path)
    for rail in ("X_T", "X_F"):
        assert got[rail][0] == pytest.approx(float(committed(rail)["nm_v"]), rel=0.02)
