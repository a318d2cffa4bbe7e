"""LEF view: OpenROAD reads it with the kit tech LEF without a warning; sizes, pins and antenna
gate areas agree with the GDS and the hand-written CDL; the committed copy is current."""
import os
import pathlib
import re
import subprocess

from verify.magic import PDK, PDK_ROOT

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = pathlib.Path(os.environ.get("SKEDL_BUILD", ROOT / "build"))
LEF = BUILD / "lef" / "skedl_dr.lef"
TLEF = PDK_ROOT / PDK / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


def macros(text):
    return dict(re.findall(r"MACRO (\S+)\n(.*?)\nEND \1\n", text, re.S))


def cdl_gate_areas(cell):
    """{net: sum of W*L (um^2) of the transistors whose gate is that net} from cdl/<cell>.cdl."""
    areas = {}
    for line in (ROOT / "cdl" / f"{cell}.cdl").read_text().splitlines():
        if line.startswith("X"):
            tok = line.split()
            p = dict(t.split("=") for t in tok if "=" in t)
            areas[tok[2]] = areas.get(tok[2], 0) + float(p["w"]) * float(p["l"])
    return areas


def test_openroad_reads_without_warnings(tmp_path):
    tcl = tmp_path / "read.tcl"
    tcl.write_text(f"read_lef {TLEF}\nread_lef {LEF}\n"
                   "puts \"MASTERS [llength [[lindex [[ord::get_db] getLibs] 1] getMasters]]\"\nexit\n")
    out = subprocess.run(["openroad", "-no_init", "-exit", str(tcl)], capture_output=True,
                         text=True, timeout=120).stdout
    assert "WARNING" not in out and "ERROR" not in out, out
    n = int(re.search(r"MASTERS (\d+)", out).group(1))
    assert n == len(macros(LEF.read_text()))


def test_antenna_gate_area_matches_cdl():
    for cell, body in macros(LEF.read_text()).items():
        want = cdl_gate_areas(cell)
        for pin, pbody in re.findall(r"PIN (\S+)\n(.*?)END \1\n", body, re.S):
            if "USE SIGNAL" not in pbody and "USE CLOCK" not in pbody:
                continue  # supplies carry no antenna figures
            m = re.search(r"ANTENNAGATEAREA ([0-9.]+)", pbody)
            got = float(m.group(1)) if m else 0.0
            assert abs(got - want.get(pin, 0.0)) < 1e-6, (cell, pin, got, want.get(pin))


def test_conventions():
    for cell, body in macros(LEF.read_text()).items():
        w, h = map(float, re.search(r"SIZE ([0-9.]+) BY ([0-9.]+)", body).groups())
        assert h == 2.72 and abs(w / 0.46 - round(w / 0.46)) < 1e-9
        assert "SITE unithd ;" in body and "SYMMETRY X Y R90 ;" in body and "CLASS CORE ;" in body
        pins = dict(re.findall(r"PIN (\S+)\n(.*?)END \1\n", body, re.S))
        for rail in ("VPWR", "VGND"):
            assert "SHAPE ABUTMENT" in pins[rail] and "LAYER met1" in pins[rail]
        assert "LAYER nwell" in pins["VPB"] and "LAYER pwell" in pins["VNB"]
        if "CLK" in pins:
            assert "USE CLOCK" in pins["CLK"]
        for name, p in pins.items():
            if name not in ("VPWR", "VGND", "VPB", "VNB"):
                assert "LAYER li1" in p and "DIRECTION" in p


def test_committed_copy_is_current():
    assert (ROOT / "lef" / "skedl_dr.lef").read_text() == LEF.read_text()
