"""GDS and .mag written by the C++ core, checked by independent readers:
gdstk reads our GDS back; Magic loads our .mag and its GDS XORs empty against ours."""
import os
import pathlib
import subprocess

import gdstk
import pytest

from verify.magic import MAGICRC

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = pathlib.Path(os.environ.get("SKEDL_BUILD", ROOT / "build"))
from verify.gds_xor import flat_layers, xor_layers

TOOL = BUILD / "cmake" / "bin" / "skedl_testcells"


def write_testcells(out):
    subprocess.run([str(TOOL), str(out)], check=True)
    return out / "skedl_test.gds"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return write_testcells(tmp_path_factory.mktemp("tc"))


def norm_ring(pts):
    """Closed ring as a tuple starting at its smallest point, counter-clockwise."""
    pts = [(round(x), round(y)) for x, y in pts]
    area2 = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(pts, pts[1:] + pts[:1]))
    if area2 < 0:
        pts.reverse()
    k = pts.index(min(pts))
    return tuple(pts[k:] + pts[:k])


def expected(dump_path):
    shapes, texts, refs = set(), set(), set()
    for line in dump_path.read_text().splitlines():
        kind, cell, *rest = line.split()
        if kind == "shape":
            nums = list(map(int, rest))
            ring = list(zip(nums[2::2], nums[3::2]))
            shapes.add((cell, nums[0], nums[1], norm_ring(ring)))
        elif kind == "text":
            texts.add((cell, int(rest[0]), int(rest[1]), int(rest[2]), int(rest[3]), rest[4]))
        else:
            refs.add((cell, rest[0], int(rest[1]), int(rest[2]), bool(int(rest[3])), int(rest[4])))
    return shapes, texts, refs


def test_gdstk_reads_back_identical(written):
    lib = gdstk.read_gds(str(written), unit=1e-9)
    assert lib.name == "skedl_test"
    unit, precision = gdstk.gds_units(str(written))  # as stored: 1 um user unit, 1 nm dbu
    assert abs(unit - 1e-6) < 1e-15 and abs(precision - 1e-9) < 1e-18
    shapes, texts, refs = set(), set(), set()
    for c in lib.cells:
        for p in c.polygons:
            shapes.add((c.name, p.layer, p.datatype, norm_ring(p.points.tolist())))
        for t in c.labels:
            texts.add((c.name, t.layer, t.texttype, round(t.origin[0]), round(t.origin[1]), t.text))
        for r in c.references:
            refs.add((c.name, r.cell.name, round(r.origin[0]), round(r.origin[1]),
                      bool(r.x_reflection), round(r.rotation * 180 / 3.141592653589793) % 360))
    want = expected(written.parent / "skedl_test.dump")
    assert {c.name for c in lib.cells} == {"skedl_test_inv", "skedl_test_top"}
    assert shapes == want[0]
    assert texts == want[1]
    assert refs == want[2]
    assert len(refs) == 8 and len({(r[4], r[5]) for r in refs}) == 8  # all orientations


def test_output_is_byte_identical(tmp_path):
    a = write_testcells(tmp_path / "a")
    b = write_testcells(tmp_path / "b")
    assert a.read_bytes() == b.read_bytes()
    for mag in (tmp_path / "a" / "mag").glob("*.mag"):
        assert mag.read_bytes() == (tmp_path / "b" / "mag" / mag.name).read_bytes()


def magic_gds(magdir, cell, out):
    tcl = magdir / "write.tcl"
    tcl.write_text(f"load {cell}\ngds write {out}\nquit -noprompt\n")
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
                       cwd=magdir, capture_output=True, text=True, timeout=120)
    assert out.exists(), r.stdout + r.stderr
    return r.stdout + r.stderr


def test_magic_gds_of_our_mag_xors_empty(written, tmp_path):
    out = tmp_path / "magic.gds"
    magic_gds(written.parent / "mag", "skedl_test_top", out)
    ours, our_labels = flat_layers(str(written), "skedl_test_top")
    theirs, their_labels = flat_layers(str(out), "skedl_test_top")
    assert set(ours) == set(theirs)  # same layers, none dropped or added
    assert xor_layers(str(written), str(out), "skedl_test_top") == {}
    key = lambda t: (t.text, t.layer, t.texttype, round(t.origin[0]), round(t.origin[1]))
    assert sorted(map(key, our_labels)) == sorted(map(key, their_labels))


def test_xor_sees_a_difference(written, tmp_path):
    """The comparison can fail: drop one locali rectangle from the .mag and Magic's GDS differs."""
    magdir = tmp_path / "mag"
    magdir.mkdir()
    for f in (written.parent / "mag").glob("*.mag"):
        (magdir / f.name).write_text(f.read_text())
    inv = magdir / "skedl_test_inv.mag"
    lines = inv.read_text().splitlines()
    k = lines.index("<< locali >>")
    del lines[k + 1]
    inv.write_text("\n".join(lines) + "\n")
    out = tmp_path / "magic.gds"
    magic_gds(magdir, "skedl_test_top", out)
    assert (67, 20) in xor_layers(str(written), str(out), "skedl_test_top")
