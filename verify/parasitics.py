"""Extracted wiring capacitance per net from a Magic `ext2spice cthresh 0` netlist.

A net's wiring capacitance is the sum of every C card that touches it (to ground and coupling
to other nets). Device capacitance (junctions from ad/as/pd/ps, gates) is in the device models,
not here; char/ measures it in simulation.
"""
import collections
import re

_SI = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _value(tok):
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)[fF]?", tok)
    if not m:
        raise ValueError(f"bad capacitance {tok!r}")
    return float(m.group(1)) * _SI.get(m.group(2), 1.0)


def wiring_caps(spice_path):
    """{net: capacitance in F} over all C cards of the netlist."""
    tot = collections.Counter()
    for line in open(spice_path):
        if line[:1] in "Cc":
            _, a, b, v = line.split()[:4]
            c = _value(v)
            tot[a] += c
            tot[b] += c
    return dict(tot)


def mismatch(a, b):
    """|a - b| / max(a, b)."""
    return abs(a - b) / max(a, b)
