"""`make verilog`: verilog/skedl_dr.v, one behavioural module per cell of char/functions.py.

    python -m char.verilog --lib lib/skedl_dr__tt_025C_1v80.lib --out verilog/skedl_dr.v

CLK = 0: precharge, both rails of every output 0. CLK = 1: evaluate; a rail goes to 1 once the
inputs present decide it (char/dualrail.py) and stays 1 until CLK falls (domino: the dynamic
node does not recharge in evaluate). Any input pair with both rails 1 (invalid), or CLK not
0/1, gives X on every output rail. Specify delays: the tt Liberty tables at the middle grid
point (index_1[3], index_2[3]); CLK -> rail (rise: evaluate, fall: precharge), input rail ->
output rail (rise; a data edge never makes a rail fall, the fall slot repeats the rise).

Static cells (char/functions.py OTHER, kind "static"; char/static.py): a continuous assign of
the function (X or Z inputs give X through the operators), specify delays (rise, fall) per
input -> output arc from the same middle grid point.

Converters (kind "converter"; char/converter.py): CLK = 0 gives both rails 0; CLK = 1 gives
X_T = f(A), X_F = !f(A), monotone as the hardware is (a rail that fired stays 1 until CLK
falls, so A changing in evaluate - a setup/hold violation - shows both rails 1, the invalid
code); A or CLK not 0/1 in evaluate gives X on both rails. Specify: CLK -> rail (rise, fall)
at the middle delay grid point; $setup(A, posedge CLK) and $hold(negedge CLK, A) with the
larger of the rise/fall constraints at the middle point of the constraint grid; a limit below
zero (the measured hold is negative: A may move shortly before CLK falls) is written as 0,
since $setup/$hold limits cannot be negative; a notifier sets both rails to X.

Latches (kind "latch"; char/latch.py): the domino model of Q = D with capture: a Q rail fires
only while the other Q rail is 0 (the rail interlock), so once a rail fired, the other D rail
rising, or D precharging, changes nothing until CLK falls. Specify: the domino arcs and
$setup(posedge D rail, negedge CLK) with the setup_falling value at the middle constraint point.
"""
import argparse
import os

from . import converter as C
from . import dualrail as D
from . import latch as LT
from . import static as S
from .cell import SUPPLY, subckt_ports
from .functions import FUNCTIONS, OTHER
from .libread import timing_groups

MID = 3
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def mid_delays(lib_text, cell):
    """{(related_pin, rail): {'rise': ns, 'fall': ns}} at the middle grid point."""
    out = {}
    for g in timing_groups(lib_text, cell):
        for edge in ("rise", "fall"):
            if f"cell_{edge}" in g["tables"]:
                out.setdefault((g["related_pin"], g["pin"]), {})[edge] = \
                    float(g["tables"][f"cell_{edge}"][2][MID, MID])
    return out


def port_order(cell):
    cdl = os.path.join(ROOT, "cdl", f"{cell}.cdl")
    return [p for p in subckt_ports(cdl, cell)[1] if p not in SUPPLY]


def rail_expr(cell, rail):
    """Verilog expression of the rail's firing condition (the Liberty function without CLK)."""
    f = D.liberty_function(cell, rail).split("&", 1)[1].strip()
    return f


def module(cell, delays, setup=None):
    """Domino (setup None) or latch module (setup: {D rail: ns} of setup_falling)."""
    ins, outs = D.input_rails(cell), D.output_rails(cell)
    invalid = " | ".join(f"({t} & {f})" for t, f in (D.rails(n) for n in D.spec(cell)[0]))
    regs = {o: "q_" + o.lower() for o in outs}
    L = [f"module {cell} ({', '.join(port_order(cell))});",
         f"  input {', '.join([D.CLK] + ins)};", f"  output {', '.join(outs)};",
         f"  reg {', '.join(regs.values())};",
         f"  always @({' or '.join([D.CLK] + ins)}) begin",
         f"    if ({D.CLK} === 1'b0) begin"]
    L += [f"      {r} = 1'b0;" for r in regs.values()]
    if setup is None:
        L += [f"    end else if ({D.CLK} !== 1'b1 || ({invalid}) !== 1'b0) begin"]
    else:  # latch: an invalid input pair only matters before a rail has been captured
        held = " | ".join(regs.values())
        L += [f"    end else if ({D.CLK} !== 1'b1 || (({invalid}) !== 1'b0 && ({held}) !== 1'b1)) begin"]
    L += [f"      {r} = 1'bx;" for r in regs.values()]
    L += ["    end else begin"]
    if setup is None:
        L += [f"      {regs[o]} = {regs[o]} | ({rail_expr(cell, o)});" for o in outs]
    else:  # latch: the rail interlock of each output pair
        other = {t: f for n in D.spec(cell)[1] for t, f in [D.rails(n), D.rails(n)[::-1]]}
        L += [f"      {regs[o]} = {regs[o]} | (({rail_expr(cell, o)}) & ~{regs[other[o]]});"
              for o in outs]
    L += ["    end", "  end"]
    L += [f"  buf ({o}, {r});" for o, r in regs.items()]
    L += ["  specify"]
    for (pin, rail), d in sorted(delays.items(), key=lambda kv: (kv[0][1], kv[0][0] != D.CLK)):
        fall = d.get("fall", d["rise"])
        L.append(f"    ({pin} => {rail}) = ({d['rise']:.4f}, {fall:.4f});")
    for pin, t in sorted((setup or {}).items()):
        L.append(f"    $setup(posedge {pin}, negedge {D.CLK}, {max(0.0, t):.4f});")
    L += ["  endspecify", "endmodule", ""]
    return L


def latch_setup(lib_text, cell):
    """{D rail: ns}: setup_falling at the middle constraint point."""
    out = {}
    for g in timing_groups(lib_text, cell):
        if g["timing_type"] == LT.TIMING_TYPE:
            v = g["tables"]["rise_constraint"]
            out[g["pin"]] = float(v[2][len(v[0]) // 2, len(v[1]) // 2])
    return out


def mid_constraints(lib_text, cell):
    """{timing_type: ns}: the larger of rise/fall_constraint at the middle constraint point."""
    out = {}
    for g in timing_groups(lib_text, cell):
        cons = [v for n, v in g["tables"].items() if n.endswith("_constraint")]
        if cons:
            out[g["timing_type"]] = max(float(v[2][len(v[0]) // 2, len(v[1]) // 2]) for v in cons)
    return out


def converter_module(cell, delays, cons):
    pin = C.spec(cell)[0]
    outs = C.rails(cell)
    regs = {o: "q_" + o.lower() for o in outs}
    expr = {o: C.liberty_function(cell, o).split("&", 1)[1].replace("!", "~") for o in outs}
    L = [f"module {cell} ({', '.join(port_order(cell))});", f"  input {D.CLK}, {pin};",
         f"  output {', '.join(outs)};", f"  reg {', '.join(regs.values())}, notifier;",
         f"  always @({D.CLK} or {pin}) begin", f"    if ({D.CLK} === 1'b0) begin"]
    L += [f"      {r} = 1'b0;" for r in regs.values()]
    L += [f"    end else if ({D.CLK} !== 1'b1 || ({pin} !== 1'b0 && {pin} !== 1'b1)) begin"]
    L += [f"      {r} = 1'bx;" for r in regs.values()]
    L += ["    end else begin"]
    L += [f"      {regs[o]} = {regs[o]} | ({expr[o]});" for o in outs]
    L += ["    end", "  end", "  always @(notifier) begin"]
    L += [f"    {r} = 1'bx;" for r in regs.values()]
    L += ["  end"]
    L += [f"  buf ({o}, {r});" for o, r in regs.items()]
    L += ["  specify"]
    for o in outs:
        d = delays[(D.CLK, o)]
        L.append(f"    ({D.CLK} => {o}) = ({d['rise']:.4f}, {d['fall']:.4f});")
    L.append(f"    $setup({pin}, posedge {D.CLK}, {max(0.0, cons['setup_rising']):.4f}, notifier);")
    L.append(f"    $hold(negedge {D.CLK}, {pin}, {max(0.0, cons['hold_falling']):.4f}, notifier);")
    L += ["  endspecify", "endmodule", ""]
    return L


def static_module(cell, delays):
    ins, outs, _ = S.spec(cell)
    L = [f"module {cell} ({', '.join(port_order(cell))});", f"  input {', '.join(ins)};",
         f"  output {', '.join(outs)};", f"  wire {', '.join('f_' + o.lower() for o in outs)};"]
    for o in outs:
        expr = S.liberty_function(cell, o).replace("!", "~").replace("&", " & ") \
            .replace(" |  ", " | ")
        expr = {"0": "1'b0", "1": "1'b1"}.get(expr, expr)
        L += [f"  assign f_{o.lower()} = {expr};", f"  buf ({o}, f_{o.lower()});"]
    L += ["  specify"]
    for (pin, o), d in sorted(delays.items(), key=lambda kv: (kv[0][1], ins.index(kv[0][0]))):
        L.append(f"    ({pin} => {o}) = ({d['rise']:.4f}, {d['fall']:.4f});")
    L += ["  endspecify", "endmodule", ""]
    return L


def verilog_text(lib_path):
    text = open(lib_path).read()
    out = ["// Skedl dual-rail domino, converter and static cells: behavioural models. Generated by `make verilog`",
           f"// (char/verilog.py) from char/functions.py; delays from {os.path.basename(lib_path)}.",
           "`timescale 1ns / 1ps", ""]
    for cell in FUNCTIONS:
        if f'cell ("{cell}")' in text:
            out += module(cell, mid_delays(text, cell))
    for cell in OTHER:
        if f'cell ("{cell}")' in text:
            if C.is_converter(cell):
                out += converter_module(cell, mid_delays(text, cell), mid_constraints(text, cell))
                continue
            if LT.is_latch(cell):
                out += module(cell, mid_delays(text, cell), latch_setup(text, cell))
                continue
            if not S.is_static(cell):
                raise SystemExit(f"make verilog: {cell}: kind '{OTHER[cell][0]}' has no "
                                 f"Verilog model")
            out += static_module(cell, mid_delays(text, cell))
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="char.verilog", description=__doc__.split("\n")[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "w") as fh:
        fh.write(verilog_text(a.lib))
    print(f"wrote {a.out}")


if __name__ == "__main__":
    main()
