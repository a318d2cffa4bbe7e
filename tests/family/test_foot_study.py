"""reports/foot_study.csv: two committed points re-run, and the variant rewrite checked."""
import csv
import os

import pytest

from char import foot_study as S
from char.spice import ROOT

CSV = os.path.join(ROOT, "reports", "foot_study.csv")


def committed(cell, kind):
    rows = [r for r in csv.DictReader(open(CSV)) if (r["cell"], r["variant"]) == (cell, kind)]
    assert len(rows) == 1, f"{cell} {kind} not in {CSV}"
    return rows[0]


@pytest.mark.parametrize("cell,kind", [("skedl_dr__a21o_1", "floating"), ("skedl_dr__maj3_1", "pre")])
def test_point_reproduces(cell, kind):
    row, got = committed(cell, kind), S.run(cell, kind)
    assert got["ok"]
    assert got["ned"] * 100 == pytest.approx(float(row["ned_pct"]), abs=0.05)
    assert got["q_max"] * 1e15 == pytest.approx(float(row["q_max_fC"]), rel=2e-3)


def test_precharged_foot_lowers_ned_for_every_cell():
    rows = [r for r in csv.DictReader(open(CSV)) if r["variant"] == "floating"]
    assert len(rows) >= 5
    for r in rows:
        assert float(committed(r["cell"], "pre")["ned_pct"]) < float(r["ned_pct"]), r["cell"]


def test_variants_rewrite_only_the_feet():
    text = open(os.path.join(ROOT, "cdl", "skedl_dr__mux2_1.cdl")).read()   # 4 floating feet
    assert len(S.floating_feet(text)) == 4
    pre, shared = S.variant(text, "pre"), S.variant(text, "shared")
    assert pre.count("pfet_01v8 ") == text.count("pfet_01v8 ") + 4      # one per foot
    assert shared.count(" CLK VGND ") == 1 and shared.count("FOOT CLK VPWR") == 1
    assert S.floating_feet(pre) == [] and S.variant(pre, "pre") == pre   # idempotent
    assert S.variant(pre, "floating") == text
    assert S.variant(pre, "shared").count("FOOT CLK VPWR") == 1
    with pytest.raises(ValueError):
        S.variant(".subckt x A\n.ends\n", "pre")
