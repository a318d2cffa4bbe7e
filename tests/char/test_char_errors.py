"""Failures surface as SpiceError naming cell, corner and vector; the session survives them;
result files are written whole or not at all."""
import os

import pytest

from char import spice, validate
from char.spice import Session, SpiceError

RC = "v1 a 0 PWL(0 0 1n 1)\nr1 a b 1k\nc1 b 0 1p"


def ok(session_run):
    r = session_run()
    assert abs(r["b"][-1] - 1.0) < 0.1  # 1k*1p = 1 ns; at 5 ns b is near 1 V


def run_rc():
    s = Session("tt", RC, cell="rc")
    return s.run_tran(5e-9, 10e-12, ["b"], sources={"v1": [(0, 0), (1e-12, 1)]}, vector="step")


def ctx(e, cell, corner, vector):
    msg = str(e.value)
    assert f"cell={cell}" in msg and f"corner={corner}" in msg and f"vector={vector}" in msg
    assert (e.value.cell, e.value.corner, e.value.vector) == (cell, corner, vector)


def test_missing_model_file(tmp_path, monkeypatch, models):
    monkeypatch.setattr(spice, "MODELS_DIR", str(tmp_path))
    with pytest.raises(SpiceError, match="missing model file") as e:
        Session("ss", RC, cell="rc")
    assert e.value.corner == "ss"
    # a generated file whose kit include has gone
    (tmp_path / "ff.spice").write_text(".include /nonexistent/parameters_fet_ff.spice\n")
    with pytest.raises(SpiceError, match="nonexistent") as e:
        Session("ff", RC, cell="rc")
    assert e.value.corner == "ff"
    monkeypatch.undo()
    ok(run_rc)


def test_unknown_corner(models):
    with pytest.raises(SpiceError, match="unknown corner"):
        Session("xx", RC, cell="rc")


def test_non_convergent_netlist_then_reuse(models):
    bad = "v1 a 0 PWL(0 0 1n 1)\nb1 b 0 v=exp(1e4*v(a))*v(b)\nr1 b 0 1k"
    s = Session("tt", bad, cell="runaway")
    with pytest.raises(SpiceError) as e:
        s.run_tran(2e-9, 1e-11, ["b"], vector="v7")
    ctx(e, "runaway", "tt", "v7")
    ok(run_rc)


def test_unknown_node_then_reuse(models):
    s = Session("tt", RC, cell="rc")
    with pytest.raises(SpiceError, match="unknown node") as e:
        s.run_tran(2e-9, 1e-11, ["nosuchnode"], vector="v3")
    ctx(e, "rc", "tt", "v3")
    assert s.run_tran(5e-9, 10e-12, ["b"])["b"][-1] > 0.9  # same session still works


def test_ngspice_errors(models):
    with pytest.raises(SpiceError, match="unknown subckt") as e:
        Session("tt", "v1 a 0 1\nx1 a 0 nosuchcell", cell="badref")
    ctx(e, "badref", "tt", "load")
    s = Session("tt", RC, cell="rc")
    with pytest.raises(SpiceError, match="no such device") as e:
        s.run_tran(2e-9, 1e-11, ["b"], sources={"vnone": 1.0}, vector="v5")
    ctx(e, "rc", "tt", "v5")
    with pytest.raises(SpiceError, match="no such command"):
        s._do("frobnicate", "v6")
    ok(run_rc)


def test_bench_error_names_cell(bench):
    b = bench("nand2_1")
    with pytest.raises(SpiceError) as e:  # B=0 blocks A: the output never switches
        b.timing_point("A", {"B": 0}, 50e-12, 5e-15, vector="A blocked")
    ctx(e, "nand2_1", "tt", "A blocked")
    assert b.timing_point("A", {"B": 1}, 50e-12, 5e-15)["cell_fall"] > 0


def test_no_half_written_results(tmp_path, monkeypatch, models):
    md, csv = tmp_path / "r.md", tmp_path / "r.csv"
    monkeypatch.setitem(validate.CELLS, "nand2_9", ("Y", lambda v: True))
    with pytest.raises(Exception):
        validate.run(str(md), str(csv), cells=("nand2_9",))
    assert os.listdir(tmp_path) == []
    # all-or-nothing writer: a failing second file leaves neither file nor temp behind
    with pytest.raises(OSError):
        validate.write_all({str(md): "x", str(tmp_path / "no" / "dir.csv"): "y"})
    assert os.listdir(tmp_path) == []
