"""OpenSTA reads every committed Liberty file without a warning, and times a two-stage domino
chain as lib/README.md says: evaluate launched at each cell's CLK rise, data arcs chaining."""
import pathlib
import re
import subprocess

import pytest

from char import converter as C
from char import latch as L
from char import dualrail as D
from char import static as S
from libpaths import CELLS, LIBS

ALL = ["skedl_dr__tt_025C_1v80.lib", "skedl_dr__ss_100C_1v60.lib", "skedl_dr__ff_n40C_1v95.lib"]


def sta(tcl, tmp_path):
    f = tmp_path / "run.tcl"
    f.write_text(tcl + "\nexit\n")
    r = subprocess.run(["sta", "-no_init", "-exit", str(f)], capture_output=True, text=True,
                       timeout=60)
    return r.stdout + r.stderr


def test_three_corners_committed():
    assert sorted(pathlib.Path(p).name for p in LIBS) == sorted(ALL)
    for lib in LIBS:  # each holds exactly the cells built (build/gds)
        assert sorted(re.findall(r'^    cell \("(\w+)"\)', pathlib.Path(lib).read_text(), re.M)) \
            == CELLS, lib


@pytest.mark.parametrize("lib", LIBS, ids=lambda p: pathlib.Path(p).stem)
def test_sta_reads_without_warnings(lib, tmp_path):
    name = pathlib.Path(lib).stem
    out = sta(f"read_liberty {lib}\n" + "".join(
        f"report_lib_cell {name}/{c}\n" for c in CELLS), tmp_path)
    assert not re.search(r"warning|error", out, re.I), out
    assert CELLS and not [c for c in CELLS if f"Cell {c}\n" not in out], out  # every built cell
    for c in CELLS:
        arcs = out.split(f"Cell {c}\n")[1].split("\nCell ")[0]
        if S.is_static(c):
            check_static_arcs(c, arcs)
            continue
        if C.is_converter(c):
            check_converter_arcs(c, arcs)
            continue
        for rail in D.output_rails(c):  # CLK: evaluate rise on CLK rise, precharge fall on CLK fall
            assert f" CLK -> {rail}\n  Reg Clk to Q\n  ^ -> ^" in arcs, arcs
            assert f" CLK -> {rail}\n  Reg Clk to Q\n  v -> v" in arcs, arcs
        # data: rise only (a rail never falls in evaluate), positive unate, exactly the arcs
        # char/dualrail.py derives from the function
        data = re.findall(r" (\w+) -> (\w+)\n  combinational\n  (.*)", arcs)
        assert data and all(e == "^ -> ^" for _, _, e in data), arcs
        assert sorted((p, r) for p, r, _ in data) == sorted(D.data_arcs(c)), arcs
        # latch: a setup check of each D rail's rise against CLK falling, nothing else
        checks = re.findall(r" CLK -> (\w+)\n  (setup|hold)\n  (.*)", arcs)
        assert sorted(checks) == (sorted((r, "setup", "v -> ^") for r in D.input_rails(c))
                                  if L.is_latch(c) else []), arcs


def check_converter_arcs(cell, arcs):
    """Converter: per rail a CLK rising_edge (rise) and falling_edge (fall) arc, no arc from A;
    A has a setup check to CLK rising and a hold check to CLK falling, both edges of A."""
    pin = C.spec(cell)[0]
    for rail in C.rails(cell):
        assert f" CLK -> {rail}\n  Reg Clk to Q\n  ^ -> ^" in arcs, arcs
        assert f" CLK -> {rail}\n  Reg Clk to Q\n  v -> v" in arcs, arcs
    assert "combinational" not in arcs and f" {pin} -> X" not in arcs, arcs
    checks = re.findall(r" CLK -> (\w+)\n  (setup|hold)\n  (.*)\n  (.*)", arcs)
    assert sorted(checks) == [(pin, "hold", "v -> ^", "v -> v"),
                              (pin, "setup", "^ -> ^", "^ -> v")], arcs


def test_sta_times_converter_into_domino(tmp_path):
    """s2dr -> AND2: the converter launches its rail at its CLK rise (evaluate), the AND2's data
    arc chains; A is checked for setup against CLK rising and hold against CLK falling."""
    cells = [c for c in CELLS if C.is_converter(c)]
    if not cells:
        pytest.skip("no converter cell in build/gds")
    conv = cells[0]
    lib = [p for p in LIBS if "tt_025C" in p][0]
    (tmp_path / "top.v").write_text(f"""module top (clk, a, c_t, c_f, y_t, y_f);
  input clk, a, c_t, c_f;  output y_t, y_f;  wire x_t, x_f;
  {conv} u0 (.CLK(clk), .A(a), .X_T(x_t), .X_F(x_f));
  skedl_dr__and2_1 u1 (.CLK(clk), .A_T(x_t), .A_F(x_f), .B_T(c_t), .B_F(c_f), .X_T(y_t), .X_F(y_f));
endmodule
""")
    out = sta(f"""read_liberty {lib}
read_verilog {tmp_path}/top.v
link_design top
create_clock -name clk -period 4 [get_ports clk]
set_input_delay 0.5 -clock clk [get_ports {{a c_t c_f}}]
set_output_delay 0 -clock clk [get_ports {{y_t y_f}}]
report_checks -path_delay max -from [get_pins u0/CLK] -rise_through [get_pins u1/X_T] -format full
report_checks -path_delay max -to [get_pins u0/A] -format full
report_checks -path_delay min -to [get_pins u0/A] -format full
""", tmp_path)
    assert not re.search(r"warning|error", out, re.I), out
    assert re.search(r"\^ u0/CLK", out) and re.search(r"\^ u0/X_T", out) and \
        re.search(r"\^ u1/X_T", out), out
    assert re.search(r"library setup time", out) and re.search(r"library hold time", out), out
    # hold is checked at the falling CLK edge (half a period after the rising one)
    assert re.search(r"2\.00\s+2\.00\s+clock clk \(fall edge\)", out), out


def check_static_arcs(cell, arcs):
    """Static cell: one combinational arc per (input, output) the function depends on, both
    edges, unateness from char/functions.py; no clock arcs."""
    assert "Reg Clk" not in arcs, arcs
    got = re.findall(r" (\w+) -> (\w+)\n  combinational\n  (.*)\n  (.*)", arcs)
    want = []
    for o in S.spec(cell)[1]:
        for pin, sense, _ in S.cell_arcs(cell, o):
            e = ("^ -> ^", "v -> v") if sense == "positive_unate" else ("^ -> v", "v -> ^")
            want.append((pin, o) + e)
    assert sorted(got) == sorted(want), arcs


def test_sta_times_domino_chain(tmp_path):
    lib = [p for p in LIBS if "tt_025C" in p][0]
    (tmp_path / "chain.v").write_text("""module top (clk, a_t, a_f, b_t, b_f, c_t, c_f, y_t, y_f);
  input clk, a_t, a_f, b_t, b_f, c_t, c_f;  output y_t, y_f;  wire x_t, x_f;
  skedl_dr__and2_1 u1 (.CLK(clk), .A_T(a_t), .A_F(a_f), .B_T(b_t), .B_F(b_f), .X_T(x_t), .X_F(x_f));
  skedl_dr__and2_1 u2 (.CLK(clk), .A_T(x_t), .A_F(x_f), .B_T(c_t), .B_F(c_f), .X_T(y_t), .X_F(y_f));
endmodule
""")
    out = sta(f"""read_liberty {lib}
read_verilog {tmp_path}/chain.v
link_design top
create_clock -name clk -period 4 [get_ports clk]
set_input_delay 0 -clock clk [get_ports {{a_t a_f b_t b_f c_t c_f}}]
set_output_delay 0 -clock clk [get_ports {{y_t y_f}}]
report_checks -path_delay max -from [get_pins u1/CLK] -rise_through [get_pins u2/X_T] -format full
""", tmp_path)
    assert not re.search(r"warning|error", out, re.I), out
    # the path starts at u1's CLK rise (evaluate), goes through u1/X_T and u2's data arc
    assert re.search(r"\^ u1/CLK", out) and re.search(r"\^ u1/X_T", out) and \
        re.search(r"\^ u2/X_T", out), out
    assert "clock network delay (ideal)" in out  # the clock stops at CLK: X_T is data


def test_sta_times_clock_driver_and_completion(tmp_path):
    """The clock buffer is part of the clock network (A is a plain input, as in the kit's
    clkbuf: the clock propagates through its combinational arc to the cells' CLK pins), and the
    completion NOR times as a data gate after the rails: u2/X_T rising -> u3/Y falling."""
    lib = [p for p in LIBS if "tt_025C" in p][0]
    (tmp_path / "top.v").write_text("""module top (clk, a_t, a_f, b_t, b_f, c_t, c_f, done_n);
  input clk, a_t, a_f, b_t, b_f, c_t, c_f;  output done_n;  wire ck, x_t, x_f, y_t, y_f;
  skedl_dr__clkbuf_1 ub (.A(clk), .X(ck));
  skedl_dr__and2_1 u1 (.CLK(ck), .A_T(a_t), .A_F(a_f), .B_T(b_t), .B_F(b_f), .X_T(x_t), .X_F(x_f));
  skedl_dr__and2_1 u2 (.CLK(ck), .A_T(x_t), .A_F(x_f), .B_T(c_t), .B_F(c_f), .X_T(y_t), .X_F(y_f));
  skedl_dr__cnor_1 u3 (.A_T(y_t), .A_F(y_f), .Y(done_n));
endmodule
""")
    out = sta(f"""read_liberty {lib}
read_verilog {tmp_path}/top.v
link_design top
create_clock -name clk -period 4 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_delay 0 -clock clk [get_ports {{a_t a_f b_t b_f c_t c_f}}]
set_output_delay 0 -clock clk [get_ports done_n]
report_checks -path_delay max -from [get_pins u1/CLK] -rise_through [get_pins u2/X_T] -format full
report_clock_properties
""", tmp_path)
    assert not re.search(r"warning|error", out, re.I), out
    assert re.search(r"\^ u1/CLK", out) and re.search(r"\^ u2/X_T", out), out
    assert re.search(r"v u3/Y", out) and re.search(r"v done_n", out), out
    m = re.search(r"\n\s+([\d.]+)\s+[\d.]+\s+clock network delay \(propagated\)", out)
    assert m and float(m.group(1)) > 0.05, out  # the clkbuf's A -> X delay is in the clock
