"""Every Skedl cell over all valid dual-rail input codes at tt (precharge between codes).

Domino cells run every ordered pair of codes (an Euler circuit of the code graph): in each
evaluate exactly one rail of every output pair rises (ends above 0.9 VDD, the other never
exceeds 0.1 VDD), both rails are below 0.1 VDD at the end of every precharge, and the risen rail
is the function's. The converter holds its single-rail A through evaluate; the latch is run with
its input rail arriving in precharge, in evaluate (time borrow), and with the other rail rising
after capture (must be ignored). Completion NOR: Y low after a valid code, high after null.
Clock driver: X follows A. One ngspice session per cell.
"""
import os

import pytest

from char import family_bench as F

CELLS = sorted(f"skedl_dr__{c}_{d}" for c in F.CELLS for d in (1, 2))


@pytest.fixture(scope="session", autouse=True)
def models():
    from char.spice import MODELS_DIR
    if not os.path.exists(os.path.join(MODELS_DIR, "tt.spice")):
        pytest.fail(f"{MODELS_DIR} missing: run `make models`")


@pytest.mark.parametrize("cell", CELLS)
def test_cell_function_all_codes(cell):
    bad = F.functional(cell)
    assert not bad, f"{cell}: {len(bad)} failures\n" + "\n".join(bad[:20])


def test_every_release_cell_has_a_cdl():
    for cell in CELLS:
        assert os.path.exists(F.cdl_path(cell)), cell


def expected_ports(cell):
    d = F.CELLS[F.base(cell)]
    k = F.kind(cell)
    if k in ("cnor",):
        return ["A_T", "A_F", "Y", "VGND", "VNB", "VPB", "VPWR"]
    if k in ("clkbuf",):
        return ["A", "X", "VGND", "VNB", "VPB", "VPWR"]
    ins = ["A"] if k == "s2dr" else [f"{i}_{r}" for i in d["ins"] for r in "TF"]
    outs = [f"{o}_{r}" for o in d["outs"] for r in "TF"]
    return ins + ["CLK"] + outs + ["VGND", "VNB", "VPB", "VPWR"]


@pytest.mark.parametrize("cell", CELLS)
def test_cdl_conventions(cell):
    """Port order, device models, the placer's W/L limits, hvt only on keepers."""
    assert F.ports(cell) == expected_ports(cell)
    outs = set(F.output_rails(cell))
    names = [n for n, *_ in F.devices(cell)]
    assert len(names) == len(set(names)), "duplicate instance names"
    for n, d, g, s, b, m, w, l_ in F.devices(cell):
        assert m in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8",
                     "sky130_fd_pr__pfet_01v8_hvt"), (n, m)
        assert 0.42 <= w <= 0.52, (n, w)
        assert b == ("VNB" if "nfet" in m else "VPB"), (n, b)
        if m.endswith("_hvt"):
            assert g in outs, f"{n}: hvt device whose gate is not an output (not a keeper)"
        else:
            assert l_ == 0.15, (n, l_)


def test_declared_rail_products():
    """Cells whose rail networks are declared as products (char/functions.py RAIL_PRODUCTS)
    fire exactly the function's rail on every valid code; the mux2 (no consensus branch)
    leaves both rails low with S null even when A0 == A1."""
    from char import dualrail as D
    from char.functions import FUNCTIONS, RAIL_PRODUCTS
    assert "skedl_dr__mux2_1" in RAIL_PRODUCTS and "skedl_dr__mux2_2" in RAIL_PRODUCTS
    for cell in RAIL_PRODUCTS:
        assert cell in FUNCTIONS, cell
        assert not D.check_products(cell), (cell, D.check_products(cell))
    for a in (0, 1):
        assert D.fired("skedl_dr__mux2_1", (a, a, None)) == {"X_T": 0, "X_F": 0}
    assert D.liberty_function("skedl_dr__mux2_1", "X_T") == "CLK&((A0_T&S_F) | (A1_T&S_T))"
