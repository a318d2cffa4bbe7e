"""`make lib` models every cell in build/gds or stops: a cell of a kind without a bench, or
without a function, ends the run with a message naming the cell and what is missing; nothing
is skipped."""
import pytest

from char import liberty
from char.functions import OTHER


def fake_gds(tmp_path, names):
    for n in names:
        (tmp_path / f"{n}.gds").write_bytes(b"")
    return str(tmp_path)


def test_modelled_kinds_accepted(tmp_path):
    names = ["skedl_dr__and2_1", "skedl_dr__clkbuf_1", "skedl_dr__cnor_1", "skedl_dr__s2dr_1",
             "skedl_dr__latch_1"]
    assert liberty.cells_built(fake_gds(tmp_path, names)) == sorted(names)


@pytest.mark.parametrize("cell", sorted(c for c, v in OTHER.items()
                                        if v[0] not in liberty.MODELLED) +
                         ["skedl_dr__nope_1", "skedl_dr__widget_1"])
def test_unmodelled_cell_stops_make_lib(cell, tmp_path, monkeypatch):
    # a kind without a bench: a made-up one, since every kind of OTHER has one now
    monkeypatch.setitem(OTHER, "skedl_dr__widget_1", ("widget", ("A",), ("X",), lambda a: (a,)))
    gds = fake_gds(tmp_path, ["skedl_dr__and2_1", cell])
    with pytest.raises(SystemExit) as e:
        liberty.main(["--pex", str(tmp_path), "--gds", gds, "--lef", "none", "--out",
                      str(tmp_path / "out"), "--jobs", "1"])
    msg = str(e.value)
    assert cell in msg and "skedl_dr__and2_1:" not in msg, msg
    kind = OTHER[cell][0] if cell in OTHER else None
    assert (f"kind '{kind}' has no Liberty model" if kind else "no function") in msg, msg
    assert not (tmp_path / "out").exists()
