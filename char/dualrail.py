"""Dual-rail view of a cell function (char/functions.py): rail names, codes, rail outputs.

An input pair is valid (`1`: _T=1, `0`: _F=1), null (None: both rails 0, as in precharge) or
invalid (both rails 1). In evaluate a domino rail fires once its value is decided by the inputs
present: X_T fires iff the function is 1 for every completion of the null inputs, X_F iff it is
0 for every completion (the monotone ternary extension the pull-down networks implement),
unless the cell declares its rail products (char/functions.py RAIL_PRODUCTS): then a rail
fires iff one of its products is present in the code.
"""
import itertools

from .functions import FUNCTIONS, OTHER, RAIL_PRODUCTS

CLK = "CLK"


def spec(cell):
    """(inputs, outputs, function) of a domino cell, or of a latch (Q = D, it times as a
    domino buffer: char/latch.py)."""
    if cell in FUNCTIONS:
        return FUNCTIONS[cell]
    if cell in OTHER and OTHER[cell][0] == "latch":
        return OTHER[cell][1:]
    raise KeyError(f"{cell}: not a dual-rail domino cell or latch in char/functions.py")


def rails(name):
    return f"{name}_T", f"{name}_F"


def input_rails(cell):
    return [r for n in spec(cell)[0] for r in rails(n)]


def output_rails(cell):
    return [r for n in spec(cell)[1] for r in rails(n)]


def valid_codes(cell):
    return list(itertools.product((0, 1), repeat=len(spec(cell)[0])))


def codes_with_null(cell):
    return list(itertools.product((None, 0, 1), repeat=len(spec(cell)[0])))


def rail_levels(cell, code):
    """{input rail: 0/1} for a code of 0/1/None per input."""
    out = {}
    for name, v in zip(spec(cell)[0], code):
        t, f = rails(name)
        out[t], out[f] = int(v == 1), int(v == 0)
    return out


def fired(cell, code):
    """{output rail: 0/1} in evaluate for a code of 0/1/None per input (see module doc)."""
    if cell in RAIL_PRODUCTS:
        v = dict(zip(spec(cell)[0], code))
        return {r: int(any(all(v[n] == b for n, b in p.items()) for p in prods))
                for r, prods in RAIL_PRODUCTS[cell].items()}
    _, outs, func = spec(cell)
    free = [k for k, v in enumerate(code) if v is None]
    values = []
    for fill in itertools.product((0, 1), repeat=len(free)):
        c = list(code)
        for k, v in zip(free, fill):
            c[k] = v
        values.append(func(*c))
    res = {}
    for k, name in enumerate(outs):
        t, f = rails(name)
        res[t] = int(all(v[k] for v in values))
        res[f] = int(not any(v[k] for v in values))
    return res


def check_products(cell):
    """Problems of a cell's declared rail products (empty list: consistent). Every output rail
    is declared; every product names the cell's inputs only and decides the rail's value for
    every completion; every valid code fires exactly one rail of each pair, the function's."""
    if cell not in RAIL_PRODUCTS:
        return []
    ins, outs, func = spec(cell)
    decl = RAIL_PRODUCTS[cell]
    bad = []
    if sorted(decl) != sorted(output_rails(cell)):
        bad.append(f"declared rails {sorted(decl)} != {output_rails(cell)}")
        return bad
    for k, name in enumerate(outs):
        for r, want in zip(rails(name), (1, 0)):
            for p in decl[r]:
                if not set(p) <= set(ins) or any(b not in (0, 1) for b in p.values()):
                    bad.append(f"{r}: product {p} names unknown inputs or values")
                    continue
                for c in valid_codes(cell):
                    if all(c[ins.index(n)] == b for n, b in p.items()) and func(*c)[k] != want:
                        bad.append(f"{r}: product {p} present in {c} where {name} = {1 - want}")
    for c in valid_codes(cell):
        f, v = fired(cell, c), func(*c)
        for k, name in enumerate(outs):
            t, fr = rails(name)
            if (f[t], f[fr]) != (v[k], 1 - v[k]):
                bad.append(f"code {c}: {t}={f[t]} {fr}={f[fr]}, function {name}={v[k]}")
    return bad


def clock_arcs(cell):
    """{output rail: [codes that fire it]} (CLK rise -> rail rise, then CLK fall -> rail fall)."""
    return {r: [c for c in valid_codes(cell) if fired(cell, c)[r]] for r in output_rails(cell)}


def data_arcs(cell):
    """{(input rail, output rail): [codes]}: with that input null the rail stays low, with the
    input at the code's value (the other inputs as in the code) it fires."""
    out = {}
    for code in valid_codes(cell):
        after = fired(cell, code)
        for k, name in enumerate(spec(cell)[0]):
            before = fired(cell, code[:k] + (None,) + code[k + 1:])
            pin = rails(name)[0 if code[k] else 1]
            for r in output_rails(cell):
                if after[r] and not before[r]:
                    out.setdefault((pin, r), []).append(code)
    return out


def liberty_function(cell, rail):
    """Liberty function of an output rail: CLK & (sum of the minimal rail products firing it)."""
    terms = []
    for code in codes_with_null(cell):
        if fired(cell, code)[rail]:
            terms.append(frozenset(rails(n)[0 if v else 1]
                                   for n, v in zip(spec(cell)[0], code) if v is not None))
    minimal = sorted({tuple(sorted(t)) for t in terms if not any(o < t for o in terms)})
    expr = " | ".join("&".join(t) if len(t) == 1 or len(minimal) == 1 else "(" + "&".join(t) + ")"
                      for t in minimal)
    return f"{CLK}&({expr})"
