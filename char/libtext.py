"""Pieces shared by the Liberty writers of every cell kind (domino, static, converter)."""

PG_PINS = (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power"))


def pg_pins(indent):
    """The kit's pg_pin groups, one per supply pin."""
    out = []
    for pg, typ in PG_PINS:
        out += [f'{indent}pg_pin ("{pg}") {{', f'{indent}    pg_type : "{typ}";',
                f'{indent}    voltage_name : "{pg}";', f"{indent}}}"]
    return out


_benches = {}


def cached_bench(cls, netlist, cell, corner, nodeset=None):
    """One bench (one ngspice circuit) per (class, netlist, cell, corner, nodeset) in a worker."""
    key = (cls, netlist, cell, corner, tuple(sorted((nodeset or {}).items())))
    if key not in _benches:
        _benches[key] = cls(netlist, cell, corner, *([] if nodeset is None else [nodeset]))
    return _benches[key]
