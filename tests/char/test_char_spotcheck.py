"""Re-run committed validation points (reports/char_validation.csv) and compare tightly."""
import csv
import os

import pytest

from char.spice import ROOT

CSV = os.path.join(ROOT, "reports", "char_validation.csv")
POINTS = [("nand2_1", "A", "negative_unate", 3, 3), ("xor2_1", "B", "negative_unate", 1, 4),
          ("xor2_1", "A", "positive_unate", 6, 6)]


@pytest.mark.parametrize("cell,pin,sense,i,j", POINTS)
def test_validation_point_reproduces(bench, cell, pin, sense, i, j):
    rows = [r for r in csv.DictReader(open(CSV)) if (r["cell"], r["pin"], r["sense"],
            int(r["i"]), int(r["j"])) == (cell, pin, sense, i, j)]
    assert len(rows) == 4, f"{cell} {pin} {sense} ({i},{j}) not in {CSV}"
    side = dict((kv.split("=")[0], int(kv.split("=")[1])) for kv in rows[0]["side"].split())
    got = bench(cell).timing_point(pin, side, float(rows[0]["slew_ns"]) * 1e-9,
                                   float(rows[0]["load_pf"]) * 1e-12)
    for r in rows:
        assert got[r["kind"]] * 1e9 == pytest.approx(float(r["ours_ns"]), rel=2e-3, abs=2e-5), \
            r["kind"]
