"""Gate-level simulation of the dual-rail S-box block (issue 9) with Icarus: every one of the
256 (x, k) combinations against a Python model, through precharge and evaluate.

    python block/sim_sbox.py NETLIST.v [--models verilog/skedl_dr.v] [--report out.md]

NETLIST.v: the generated netlist (block/gen_sbox.py; supply connections are dropped, the
behavioural models have no supply pins) or the routed one (ORFS 6_final.v). Kit cells use the
kit's functional Verilog models. One cycle per combination: CLK low (precharge), x and k
applied, CLK high (evaluate) for EVAL ns, then CLK low again. Checked at the end of evaluate:
q_t = S(x ^ k), q_f = ~q_t, done_n = 0 and the checksum pairs (gen_sbox.py: SUM/COUT of
y0 + y1 + y2, MAJ3(y1, y2, y3), y0 y1 + y3, (y2 + y3) y0, y1 y2 + y0, (y0 + y1) y3) on their t rails with the f rails
their complements; at the end of the following precharge: every rail 0 and done_n = 1.
Exits non-zero naming the first mismatches.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "block"))
from gen_sbox import PRESENT  # noqa: E402

KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                           "libs.ref", "sky130_fd_sc_hd", "verilog")
PRE, EVAL = 10, 10   # ns of precharge and evaluate per combination
PAIRS = ("sum", "cout", "maj", "ao", "oa", "ao2", "oa2")
SUPPLY_CONN = re.compile(r",?\s*\.(VPWR|VGND|VPB|VNB)\s*\(\s*\w+\s*\)")


def model(x, k):
    """{signal: value} expected in evaluate for inputs x, k (4-bit)."""
    y = PRESENT[x ^ k]
    b = [(y >> i) & 1 for i in range(4)]
    return {"q": y, "sum": b[0] ^ b[1] ^ b[2],
            "cout": (b[0] & b[1]) | (b[1] & b[2]) | (b[0] & b[2]),
            "maj": (b[1] & b[2]) | (b[2] & b[3]) | (b[1] & b[3]),
            "ao": (b[0] & b[1]) | b[3], "oa": (b[2] | b[3]) & b[0],
            "ao2": (b[1] & b[2]) | b[0], "oa2": (b[0] | b[1]) & b[3]}


def testbench(top, pairs):
    outs = ["q_t", "q_f", "done_n"] + [f"{p}_{r}" for p in pairs for r in "tf"]
    fmt = " ".join(["%h", "%h", "%b"] + ["%b"] * (2 * len(pairs)))
    conns = ", ".join(f".{s}({s})" for s in ["clk", "x", "k"] + outs)
    return f"""`timescale 1ns / 1ps
module tb;
  reg clk; reg [3:0] x, k;
  wire [3:0] q_t, q_f; wire done_n{''.join(f', {p}_t, {p}_f' for p in pairs)};
  {top} dut ({conns});
  integer i;
  initial begin
    clk = 0; x = 0; k = 0;
    #{PRE};
    for (i = 0; i < 256; i = i + 1) begin
      x = i[3:0]; k = i[7:4];
      #{PRE} clk = 1;
      #{EVAL} $display("E %0d {fmt}", i, {', '.join(outs)});
      clk = 0;
      #{PRE} $display("P %0d {fmt}", i, {', '.join(outs)});
    end
    $finish;
  end
endmodule
"""


def check(lines, pairs):
    """Mismatches between the simulation lines and the model (empty list: all good)."""
    bad, seen = [], {"E": set(), "P": set()}
    for line in lines:
        phase, i, *v = line.split()
        i = int(i)
        seen[phase].add(i)
        q_t, q_f, done = v[0], v[1], v[2]
        rails = dict(zip([f"{p}_{r}" for p in pairs for r in "tf"], v[3:]))
        if phase == "E":
            want = model(i & 15, i >> 4)
            got_ok = (q_t == f"{want['q']:x}" and q_f == f"{want['q'] ^ 15:x}" and done == "0" and
                      all(rails[f"{p}_t"] == str(want[p]) and rails[f"{p}_f"] == str(1 - want[p])
                          for p in pairs))
        else:
            got_ok = q_t == "0" and q_f == "0" and done == "1" and all(r == "0" for r in rails.values())
        if not got_ok:
            bad.append(f"{phase} x={i & 15:x} k={i >> 4:x}: {line}")
    for phase in "EP":
        if seen[phase] != set(range(256)):
            bad.append(f"{phase}: {256 - len(seen[phase])} combinations not simulated")
    return bad


def simulate(netlist, models):
    text = open(netlist).read()
    top = re.search(r"^\s*module\s+(\w+)", text, re.M).group(1)
    pairs = [p for p in PAIRS if re.search(rf"\b{p}_t\b", text)]
    with tempfile.TemporaryDirectory(dir="/tmp") as d:
        net = os.path.join(d, "net.v")
        open(net, "w").write(SUPPLY_CONN.sub("", text))
        tb = os.path.join(d, "tb.v")
        open(tb, "w").write(testbench(top, pairs))
        exe = os.path.join(d, "tb.vvp")
        kit = [os.path.join(KIT_VERILOG, f) for f in ("primitives.v", "sky130_fd_sc_hd.v")]
        r = subprocess.run(["iverilog", "-gspecify", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", exe,
                            *kit, *models, net, tb], capture_output=True, text=True)
        if r.returncode:
            raise SystemExit(f"iverilog failed:\n{r.stderr[-3000:]}")
        r = subprocess.run(["vvp", "-n", exe], capture_output=True, text=True, check=True)
    lines = [l for l in r.stdout.splitlines() if l[:2] in ("E ", "P ")]
    return lines, pairs


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("netlist")
    ap.add_argument("--models", nargs="+", default=[os.path.join(ROOT, "verilog", "skedl_dr.v")])
    a = ap.parse_args(argv)
    lines, pairs = simulate(a.netlist, a.models)
    bad = check(lines, pairs)
    if bad:
        raise SystemExit(f"{len(bad)} mismatches, first:\n  " + "\n  ".join(bad[:8]))
    print(f"{a.netlist}: 256/256 combinations match the model in evaluate and precharge "
          f"(q, done_n, {', '.join(pairs)})")


if __name__ == "__main__":
    main()
