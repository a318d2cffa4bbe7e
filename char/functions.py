"""Logic function of every Skedl cell, declared once: {cell: (inputs, outputs, function)}.

inputs/outputs are base names; each is a dual-rail pair <name>_T / <name>_F on the cell.
function takes the input values (0/1, in `inputs` order) and returns the output values
(in `outputs` order). Liberty (char/liberty.py), Verilog (char/verilog.py) and the tests read
this table; add a line here when a cell is added to the layout. The rail networks must fire
exactly when the inputs present decide the output (char/dualrail.py); a cell whose networks
do not (e.g. a MUX2 without the consensus branch A0&A1) needs its rail products declared
in RAIL_PRODUCTS: {cell: {output rail: [product, ...]}}, a product being {input: 0/1} (the
input rails in series in one branch of that rail's pull-down). Such a rail fires iff some
product is present in the code (char/dualrail.py); every valid code must still fire exactly
one rail of each pair, the function's (char/dualrail.check_products, tests/family).
"""
FUNCTIONS = {
    "skedl_dr__and2_1": (("A", "B"), ("X",), lambda a, b: (a & b,)),
    "skedl_dr__or2_1": (("A", "B"), ("X",), lambda a, b: (a | b,)),
    "skedl_dr__a21o_1": (("A1", "A2", "B1"), ("X",), lambda a1, a2, b1: ((a1 & a2) | b1,)),
    "skedl_dr__o21a_1": (("A1", "A2", "B1"), ("X",), lambda a1, a2, b1: ((a1 | a2) & b1,)),
    "skedl_dr__xor2_1": (("A", "B"), ("X",), lambda a, b: (a ^ b,)),
    "skedl_dr__mux2_1": (("A0", "A1", "S"), ("X",), lambda a0, a1, s: (a1 if s else a0,)),
    "skedl_dr__maj3_1": (("A", "B", "C"), ("X",), lambda a, b, c: ((a & b) | (b & c) | (a & c),)),
    "skedl_dr__xor3_1": (("A", "B", "C"), ("X",), lambda a, b, c: (a ^ b ^ c,)),
}
# Declared rail products (see the module doc). The mux2 has no consensus branch A0&A1
# (cdl/skedl_dr__mux2_1.cdl: branches S_F-A0, S_T-A1 per rail), so with S null and A0 == A1
# neither rail fires, unlike the monotone extension of the function.
RAIL_PRODUCTS = {
    "skedl_dr__mux2_1": {"X_T": [{"A0": 1, "S": 0}, {"A1": 1, "S": 1}],
                         "X_F": [{"A0": 0, "S": 0}, {"A1": 0, "S": 1}]},
}
# Drive 2 computes what drive 1 computes.
FUNCTIONS.update({k[:-1] + "2": v for k, v in list(FUNCTIONS.items())})
RAIL_PRODUCTS.update({k[:-1] + "2": v for k, v in list(RAIL_PRODUCTS.items())})

# Cells that are not dual-rail domino gates; each kind has its own benches and views.
#   static:    ordinary CMOS (pins single-rail or raw rails), function of the pin values
#   converter: single-rail input, dual-rail output in evaluate, both rails low in precharge
#   latch:     dual-rail precharged latch (timing contract in reports/family.md)
OTHER = {
    "skedl_dr__clkbuf_1": ("static", ("A",), ("X",), lambda a: (a,)),
    "skedl_dr__cnor_1": ("static", ("A_T", "A_F"), ("Y",), lambda t, f: (1 - (t | f),)),
    "skedl_dr__s2dr_1": ("converter", ("A",), ("X",), lambda a: (a,)),
    "skedl_dr__latch_1": ("latch", ("D",), ("Q",), lambda d: (d,)),
}
OTHER.update({k[:-1] + "2": v for k, v in list(OTHER.items())})
