"""Logic function of every Skedl cell, declared once: {cell: (inputs, outputs, function)}.

inputs/outputs are base names; each is a dual-rail pair <name>_T / <name>_F on the cell.
function takes the input values (0/1, in `inputs` order) and returns the output values
(in `outputs` order). Liberty (char/liberty.py), Verilog (char/verilog.py) and the tests read
this table; add a line here when a cell is added to the layout. The rail networks must fire
exactly when the inputs present decide the output (char/dualrail.py); a cell whose networks
do not (e.g. a MUX2 without the consensus branch A0&A1) needs its rail products declared.
"""
FUNCTIONS = {
    "skedl_dr__and2_1": (("A", "B"), ("X",), lambda a, b: (a & b,)),
    "skedl_dr__and2_2": (("A", "B"), ("X",), lambda a, b: (a & b,)),
    "skedl_dr__or2_1": (("A", "B"), ("X",), lambda a, b: (a | b,)),
    "skedl_dr__or2_2": (("A", "B"), ("X",), lambda a, b: (a | b,)),
    "skedl_dr__or2_1": (("A", "B"), ("X",), lambda a, b: (a | b,)),
}
