"""Generates the dual-rail block: 4-bit key XOR + PRESENT S-box (+ a checksum of the S-box
outputs through the full adder and MAJ3), as a structural Verilog netlist of Skedl cells.

    x[3:0], k[3:0] (single rail) -> s2dr converters -> xor2 (key) -> S-box logic -> latch -> q
    q pairs -> cnor (active-low done per pair) -> kit nor2/nand2 tree -> done_n (low once every pair
    is valid; two fast kit stages where one or4 cost 1.1 ns at ss)
    CLK -> clkbuf (precharge clock driver) -> every precharged cell

The S-box is mapped by Yosys/ABC onto AND/OR/XOR/MUX/AOI3/OAI3 and their complements; in
dual-rail logic a complement is free (the t and f wires are exchanged), so each gate becomes
one Skedl cell. Drive 2: for every cell kind whose _2 is in the library (--cells, the list of
`skedl_cells --list`), the instance with the largest fanout uses the _2, so every cell of the
library appears. usage: python block/gen_sbox.py OUT.v [--cells "skedl_dr__... ..."]
"""
import json
import os
import subprocess
import sys
import tempfile

PRESENT = [0xC, 0x5, 0x6, 0xB, 0x9, 0x0, 0xA, 0xD, 0x3, 0xE, 0xF, 0x8, 0x4, 0x7, 0x1, 0x2]
LIB = "skedl_dr__"
# Yosys internal gate -> (Skedl cell, input pins, output inverted?, inputs inverted)
GATES = {
    "$_AND_": ("and2_1", ("A", "B"), False, ()), "$_NAND_": ("and2_1", ("A", "B"), True, ()),
    "$_OR_": ("or2_1", ("A", "B"), False, ()), "$_NOR_": ("or2_1", ("A", "B"), True, ()),
    "$_XOR_": ("xor2_1", ("A", "B"), False, ()), "$_XNOR_": ("xor2_1", ("A", "B"), True, ()),
    "$_ANDNOT_": ("and2_1", ("A", "B"), False, ("B",)), "$_ORNOT_": ("or2_1", ("A", "B"), False, ("B",)),
    "$_MUX_": ("mux2_1", ("A", "B", "S"), False, ()),
    "$_AOI3_": ("a21o_1", ("A", "B", "C"), True, ()), "$_OAI3_": ("o21a_1", ("A", "B", "C"), True, ()),
}
# Our cell's pin for each Yosys gate pin.
PINMAP = {"mux2_1": {"A": "A0", "B": "A1", "S": "S"}, "a21o_1": {"A": "A1", "B": "A2", "C": "B1"},
          "o21a_1": {"A": "A1", "B": "A2", "C": "B1"}}


def sbox_verilog():
    cases = " ".join(f"4'h{i:X}: y=4'h{v:X};" for i, v in enumerate(PRESENT))
    return f"module sbox(input [3:0] x, output reg [3:0] y);\nalways @* case (x) {cases} endcase\nendmodule\n"


def map_sbox(library=None):
    """Yosys + ABC mapping of the S-box onto the gates whose Skedl cell is in `library` (all if
    None); returns the JSON netlist module. ABC maps for delay (map -D after choice computation):
    3 gate levels and 17 gates, where ABC's default script gives 4 levels and 18 gates (the
    fourth level cost the ss corner its setup slack at the output latch)."""
    gates = [g.strip("$_") for g, v in GATES.items() if library is None or LIB + v[0] in library]
    with tempfile.TemporaryDirectory(dir="/tmp") as d:
        src, out, script = (os.path.join(d, f) for f in ("sbox.v", "sbox.json", "abc.scr"))
        open(src, "w").write(sbox_verilog())
        open(script, "w").write("strash\ndch\nmap -D 1\n")
        subprocess.run(["yosys", "-q", "-p", f"read_verilog {src}; synth -flatten -top sbox; "
                        f"abc -g {','.join(gates)} -script {script}; opt_clean; "
                        f"write_json {out}"], check=True, env={**os.environ, "TMPDIR": "/tmp"})
        return json.load(open(out))["modules"]["sbox"]


GATE_FN = {"$_AND_": lambda a, b: a & b, "$_NAND_": lambda a, b: 1 - (a & b), "$_OR_": lambda a, b: a | b,
           "$_NOR_": lambda a, b: 1 - (a | b), "$_XOR_": lambda a, b: a ^ b, "$_XNOR_": lambda a, b: 1 - (a ^ b),
           "$_ANDNOT_": lambda a, b: a & (1 - b), "$_ORNOT_": lambda a, b: a | (1 - b),
           "$_MUX_": lambda a, b, s: b if s else a, "$_AOI3_": lambda a, b, c: 1 - ((a & b) | c),
           "$_OAI3_": lambda a, b, c: 1 - ((a | b) & c), "$_NOT_": lambda a: 1 - a}


def check_mapping(mod):
    """The mapped gates compute the PRESENT S-box for all 16 inputs."""
    for v in range(16):
        val = {b: (v >> i) & 1 for i, b in enumerate(mod["ports"]["x"]["bits"])}
        val.update({"0": 0, "1": 1})
        cells = list(mod["cells"].values())
        while cells:
            for c in list(cells):
                conn = c["connections"]
                ins = [conn[k][0] for k in sorted(conn) if k != "Y"]
                if all(i in val for i in ins):
                    order = [k for k in ("A", "B", "C", "S") if k in conn]
                    val[conn["Y"][0]] = GATE_FN[c["type"]](*[val[conn[k][0]] for k in order])
                    cells.remove(c)
        got = sum(val[b] << i for i, b in enumerate(mod["ports"]["y"]["bits"]))
        if got != PRESENT[v]:
            raise SystemExit(f"mapped S-box wrong at x={v}: {got} != {PRESENT[v]}")


class Netlist:
    def __init__(self):
        self.wires, self.cells = [], []

    def pair(self, name):
        self.wires += [f"{name}_t", f"{name}_f"]
        return (f"{name}_t", f"{name}_f")

    def cell(self, kind, pins):
        self.cells.append([kind, pins])

    def use_drive2(self, library, fanout_2=4):
        """Drive 2 where the load needs it: every instance whose outputs drive `fanout_2` or more
        pins, and per kind the instance with the largest fanout (so every _2 of `library`
        appears). A kind keeps at least one _1 (its smallest-fanout instance); a kind used once
        keeps its _1."""
        load = {}
        for _, pins in self.cells:
            for p, w in pins.items():
                load[w] = load.get(w, 0) + 1
        by_kind = {}
        for c in self.cells:
            kind = c[0]
            if kind.endswith("_1") and kind[:-1] + "2" in library:
                fan = sum(load[w] - 1 for p, w in c[1].items() if p.split("_")[0] in ("X", "Y", "Q", "SUM", "COUT"))
                by_kind.setdefault(kind, []).append((fan, c))
        for kind, insts in by_kind.items():
            if len(insts) < 2:
                continue
            insts.sort(key=lambda fc: fc[0])
            for i, (fan, c) in enumerate(insts):
                if i > 0 and (fan >= fanout_2 or i == len(insts) - 1):
                    c[0] = kind[:-1] + "2"

    @property
    def insts(self):
        return [f"  {kind} u{n} ({', '.join(f'.{p}({w})' for p, w in pins.items())});"
                for n, (kind, pins) in enumerate(self.cells, 1)]


def build(mod, library=None):
    nl = Netlist()
    pwr = {}  # supplies: the flow's global connections (a VGND signal net cannot be routed)
    nl.wires.append("clk_p")
    nl.cell(LIB + "clkbuf_1", {"A": "clk", "X": "clk_p", **pwr})
    # Inputs: single rail -> dual rail (s2dr), then the key XOR.
    u = {}
    for i in range(4):
        xr, kr = nl.pair(f"xd{i}"), nl.pair(f"kd{i}")
        nl.cell(LIB + "s2dr_1", {"A": f"x[{i}]", "CLK": "clk_p", "X_T": xr[0], "X_F": xr[1], **pwr})
        nl.cell(LIB + "s2dr_1", {"A": f"k[{i}]", "CLK": "clk_p", "X_T": kr[0], "X_F": kr[1], **pwr})
        ur = nl.pair(f"u{i}")
        nl.cell(LIB + "xor2_1", {"A_T": xr[0], "A_F": xr[1], "B_T": kr[0], "B_F": kr[1], "CLK": "clk_p",
                                  "X_T": ur[0], "X_F": ur[1], **pwr})
        u[i] = ur
    # S-box: Yosys bit numbers -> rail pairs; x[i] of the S-box is u[i].
    ports = mod["ports"]
    bits = {b: u[i] for i, b in enumerate(ports["x"]["bits"])}

    def rails(b, inv=False):
        t, f = bits[b]
        return (f, t) if inv else (t, f)

    pending = list(mod["cells"].values())
    while pending:  # topological: a gate is emitted once its inputs are known
        progress = False
        for c in list(pending):
            conn = c["connections"]
            ins = [k for k in conn if k != "Y"]
            if not all(conn[k][0] in bits for k in ins):
                continue
            if c["type"] == "$_NOT_":  # a complement is free: exchange the rails
                bits[conn["Y"][0]] = rails(conn["A"][0], True)
                pending.remove(c)
                progress = True
                continue
            kind, gpins, out_inv, in_inv = GATES[c["type"]]
            pm = PINMAP.get(kind, {})
            pins = {}
            for gp in gpins:
                t, f = rails(conn[gp][0], gp in in_inv)
                pins[f"{pm.get(gp, gp)}_T"], pins[f"{pm.get(gp, gp)}_F"] = t, f
            y = nl.pair(f"n{conn['Y'][0]}")
            bits[conn["Y"][0]] = (y[1], y[0]) if out_inv else y
            nl.cell(LIB + kind, {**pins, "CLK": "clk_p", "X_T": y[0], "X_F": y[1], **pwr})
            pending.remove(c)
            progress = True
        if not progress:
            raise SystemExit("S-box netlist has a loop or an unknown driver")
    # Outputs: dual-rail latch per S-box bit, completion NOR per pair, then
    # done = NAND(NOR(Y0, Y1), NOR(Y2, Y3)) from kit cells: done_n (active low) falls only when
    # every pair is valid (every cnor Y low).
    done_n = []
    for i, b in enumerate(ports["y"]["bits"]):
        t, f = rails(b)
        nl.cell(LIB + "latch_1", {"D_T": t, "D_F": f, "CLK": "clk_p", "Q_T": f"q_t[{i}]", "Q_F": f"q_f[{i}]", **pwr})
        dn = f"done_n{i}"
        nl.wires.append(dn)
        nl.cell(LIB + "cnor_1", {"A_T": f"q_t[{i}]", "A_F": f"q_f[{i}]", "Y": dn, **pwr})
        done_n.append(dn)
    nl.wires += ["done01", "done23", "done_or"]
    nl.cell("sky130_fd_sc_hd__nor2_1", {"A": done_n[0], "B": done_n[1], "Y": "done01"})
    nl.cell("sky130_fd_sc_hd__nor2_1", {"A": done_n[2], "B": done_n[3], "Y": "done23"})
    nl.cell("sky130_fd_sc_hd__nand2_1", {"A": "done01", "B": "done23", "Y": "done_or"})
    # done_n leaves through a Skedl buffer (the clock driver's _1 here; CLK takes the strongest)
    nl.cell(LIB + "clkbuf_1", {"A": "done_or", "X": "done_n", **pwr})
    # Checksum of the latched S-box outputs q: full adder q0 + q1 + q2 (SUM = xor3, COUT = maj3:
    # the library's full adder is these two cells), MAJ3 (q1, q2, q3), AO21 (q0 q1 + q3) and
    # OA21 ((q2 + q3) q0). Taken after the latch so that the checksum's six loads sit off the
    # S-box's critical path to the latch.
    y = [(f"q_t[{i}]", f"q_f[{i}]") for i in range(len(ports["y"]["bits"]))]
    abc = {"A_T": y[0][0], "A_F": y[0][1], "B_T": y[1][0], "B_F": y[1][1], "C_T": y[2][0], "C_F": y[2][1],
           "CLK": "clk_p"}
    if library is None or LIB + "xor3_1" in library:
        nl.cell(LIB + "xor3_1", {**abc, "X_T": "sum_t", "X_F": "sum_f", **pwr})
    else:  # xor3 not (yet) in the library: two xor2
        s01 = nl.pair("s01")
        nl.cell(LIB + "xor2_1", {**{k: v for k, v in abc.items() if k[0] in "AB" or k == "CLK"},
                                 "X_T": s01[0], "X_F": s01[1], **pwr})
        nl.cell(LIB + "xor2_1", {"A_T": s01[0], "A_F": s01[1], "B_T": y[2][0], "B_F": y[2][1],
                                 "CLK": "clk_p", "X_T": "sum_t", "X_F": "sum_f", **pwr})
    nl.cell(LIB + "maj3_1", {**abc, "X_T": "cout_t", "X_F": "cout_f", **pwr})
    if library is None or LIB + "a21o_1" in library:
        nl.cell(LIB + "a21o_1", {"A1_T": y[0][0], "A1_F": y[0][1], "A2_T": y[1][0], "A2_F": y[1][1],
                                 "B1_T": y[3][0], "B1_F": y[3][1], "CLK": "clk_p", "X_T": "ao_t", "X_F": "ao_f", **pwr})
    if library is None or LIB + "a21o_1" in library:   # a second AO21: y1 y2 + y0
        nl.cell(LIB + "a21o_1", {"A1_T": y[1][0], "A1_F": y[1][1], "A2_T": y[2][0], "A2_F": y[2][1],
                                 "B1_T": y[0][0], "B1_F": y[0][1], "CLK": "clk_p", "X_T": "ao2_t", "X_F": "ao2_f", **pwr})
    if library is None or LIB + "o21a_1" in library:   # a second OA21: (y0 + y1) y3
        nl.cell(LIB + "o21a_1", {"A1_T": y[0][0], "A1_F": y[0][1], "A2_T": y[1][0], "A2_F": y[1][1],
                                 "B1_T": y[3][0], "B1_F": y[3][1], "CLK": "clk_p", "X_T": "oa2_t", "X_F": "oa2_f", **pwr})
    if library is None or LIB + "o21a_1" in library:
        nl.cell(LIB + "o21a_1", {"A1_T": y[2][0], "A1_F": y[2][1], "A2_T": y[3][0], "A2_F": y[3][1],
                                 "B1_T": y[0][0], "B1_F": y[0][1], "CLK": "clk_p", "X_T": "oa_t", "X_F": "oa_f", **pwr})
    nl.cell(LIB + "maj3_1", {"A_T": y[1][0], "A_F": y[1][1], "B_T": y[2][0], "B_F": y[2][1], "C_T": y[3][0],
                             "C_F": y[3][1], "CLK": "clk_p", "X_T": "maj_t", "X_F": "maj_f", **pwr})
    return nl


def verilog(nl):
    wires = "\n".join(f"  wire {w};" for w in sorted(set(nl.wires)))
    driven = {w for _, pins in nl.cells for p, w in pins.items() if p.startswith("X")}
    extra = [f"{c}_{r}" for c in ("sum", "cout", "maj", "ao", "oa", "ao2", "oa2") for r in "tf" if f"{c}_{r}" in driven]
    return f"""// Generated by block/gen_sbox.py: dual-rail key XOR + PRESENT S-box on Skedl cells.
module sbox_dr (clk, x, k, q_t, q_f, done_n, {', '.join(extra)});
  input clk;
  input [3:0] x, k;
  output [3:0] q_t, q_f;
  output done_n, {', '.join(extra)};
{wires}
{chr(10).join(nl.insts)}
endmodule
"""


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("out")
    ap.add_argument("--cells", default="", help="library cells (skedl_cells --list): enables _2 drives")
    a = ap.parse_args()
    library = set(a.cells.split()) or None
    mod = map_sbox(library)
    check_mapping(mod)
    nl = build(mod, library)
    nl.use_drive2(library or set())
    text = verilog(nl)
    tmp = a.out + ".tmp"
    open(tmp, "w").write(text)
    os.replace(tmp, a.out)
    print(f"{a.out}: {text.count('  skedl_dr__') + text.count('  sky130_fd_sc_hd__')} cells")
