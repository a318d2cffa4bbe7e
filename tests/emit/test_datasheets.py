"""Datasheets (issue 7): `python -m emit.datasheet` writes a one-page PDF for skedl_dr__and2_1
that names the cell and states the area of its LEF macro."""
import os
import pathlib
import re
import shutil

import pytest

from emit import datasheet

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = pathlib.Path(os.environ.get("SKEDL_BUILD", ROOT / "build"))
LEF = BUILD / "lef" / "skedl_dr.lef"
CELL = "skedl_dr__and2_1"


def pdf_text(data):
    """Text shown by the page's content streams (uncompressed, as emit/datasheet.py writes them):
    the literal strings of every Tj and TJ, one line per operator."""
    assert b"/FlateDecode" not in data, "datasheet PDF must be written uncompressed"

    def literal(s):
        s = re.sub(rb"\\([0-7]{1,3})", lambda m: bytes([int(m.group(1), 8)]), s)
        s = re.sub(rb"\\(.)", rb"\1", s, flags=re.S)
        return s.decode("latin-1")

    lines = []
    for m in re.finditer(rb"\[((?:\((?:\\.|[^\\)])*\)|[^\]])*)\]\s*TJ|\(((?:\\.|[^\\)])*)\)\s*Tj", data, re.S):
        if m.group(1) is not None:
            parts = re.findall(rb"\(((?:\\.|[^\\)])*)\)", m.group(1), re.S)
            lines.append("".join(literal(p) for p in parts))
        else:
            lines.append(literal(m.group(2)))
    return "\n".join(lines)


@pytest.fixture(scope="module")
def and2_pdf(tmp_path_factory):
    if not (BUILD / "gds" / f"{CELL}.gds").is_file() or not LEF.is_file():
        pytest.skip("build/gds and build/lef missing: run `make cells`")
    if shutil.which("klayout") is None:
        pytest.skip("klayout not installed")
    out = tmp_path_factory.mktemp("datasheets")
    datasheet.main(["--gds", str(BUILD / "gds"), "--lef", str(LEF), "--out", str(out), "--cells", CELL])
    return out / f"{CELL}.pdf"


def test_one_page(and2_pdf):
    data = and2_pdf.read_bytes()
    assert data.startswith(b"%PDF")
    assert len(re.findall(rb"/Type\s*/Page\b", data)) == 1
    assert re.search(rb"/Type\s*/Pages\b.*?/Count\s+1\b", data, re.S)


def test_names_cell_and_lef_area(and2_pdf):
    text = pdf_text(and2_pdf.read_bytes())
    assert CELL in text
    m = re.search(rf"MACRO {CELL}\n.*?SIZE ([\d.]+) BY ([\d.]+)", LEF.read_text(), re.S)
    area = float(m.group(1)) * float(m.group(2))
    assert f"{area:.3f}" in text, f"LEF area {area:.3f} not on the page"
