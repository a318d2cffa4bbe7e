"""Check tech/sky130_rules.csv against the kit's Magic tech file, row by row.

The tech file is parsed here (never copied): $PDK_ROOT/$PDK/libs.tech/magic/$PDK.tech.
Every row must point at the first line of a rule statement inside the `drc` section, quote that
line exactly, name the rule its message names, and carry the statement's own value once
converted from nm back to Magic's DRC units.
"""
import csv
import os
import re
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CSV_PATH = REPO / "tech" / "sky130_rules.csv"
HEADER = ["rule", "kind", "layer", "other", "value_nm", "tech_line", "tech_text"]

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = os.environ.get("PDK", "sky130A")
TECH_PATH = Path(PDK_ROOT) / PDK / "libs.tech" / "magic" / f"{PDK}.tech"

# Index (0 = keyword) of the distance/area argument in each Magic DRC statement type.
VALUE_INDEX = {
    "width": 2,        # width types distance "why"
    "spacing": 3,      # spacing types1 types2 distance flags "why"
    "surround": 3,     # surround types1 types2 distance presence "why"
    "overhang": 3,     # overhang types2 types1 distance "why"
    "extend": 3,       # extend types1 types2 distance "why"
    "area": 2,         # area types area horizon "why"
    "widespacing": 4,  # widespacing types1 wwidth types2 distance flags "why"
    "edge4way": 3,     # edge4way types1 types2 distance OKtypes ctypes cdist "why"
    "cifwidth": 2,     # cifwidth layer distance "why"
    "cifspacing": 3,   # cifspacing layer1 layer2 distance flags "why"
}

# Which statement types may express each `kind` of the table (and extra conditions).
KIND_STATEMENTS = {
    "width": {"width", "edge4way", "cifwidth"},
    "spacing": {"spacing", "edge4way", "cifspacing"},
    "wide_spacing": {"widespacing", "cifspacing"},
    "enclosure": {"surround"},
    "enclosure_dir": {"surround"},
    "extension": {"overhang", "extend"},
    "area": {"area"},
}

TOKEN_RE = re.compile(r'"[^"]*"?|\S+')


class Tech:
    """The drc section of a Magic tech file: statements keyed by their first line number."""

    def __init__(self, path):
        self.path = Path(path)
        self.lines = self.path.read_text().split("\n")
        self.drc_start, self.drc_end = self._section("drc")
        self.statements = self._statements()
        self.nm_per_unit = self._nm_per_unit()

    def _section(self, name):
        start = None
        for i, line in enumerate(self.lines):
            s = line.strip()
            if start is None and s == name and not line[:1].isspace():
                start = i
            elif start is not None and s == "end" and not line[:1].isspace():
                return start, i
        raise ValueError(f"no `{name}` section in {self.path}")

    def _statements(self):
        out = {}
        i = self.drc_start + 1
        while i < self.drc_end:
            first = i
            text = self.lines[i]
            while text.rstrip().endswith("\\") and i + 1 < self.drc_end:
                i += 1
                text = text.rstrip()[:-1] + " " + self.lines[i].strip()
            s = text.strip()
            if s and not s.startswith("#"):
                out[first + 1] = TOKEN_RE.findall(s)  # 1-based line number
            i += 1
        return out

    def _nm_per_unit(self):
        """nm per DRC unit = lambda (nm, from the first cifoutput style) / drc scalefactor."""
        lam = None
        in_cifout = False
        for line in self.lines:
            s = line.split()
            if not s:
                continue
            if s[0] == "cifoutput" and not line[:1].isspace():
                in_cifout = True
            elif in_cifout and s[0] == "scalefactor":
                assert len(s) >= 3 and s[2].startswith("nanometer"), line
                lam = int(s[1])
                break
        drc_scale = None
        for ln in range(self.drc_start, self.drc_end):
            s = self.lines[ln].split()
            if s and s[0] == "scalefactor":
                drc_scale = int(s[1])
                break
        assert lam and drc_scale, "scalefactor not found"
        return lam / drc_scale


def message_rule(tokens):
    """Rule name in the statement's message: the last parenthesised group, spaces removed."""
    msgs = [t for t in tokens if t.startswith('"')]
    if not msgs:
        return None
    groups = re.findall(r"\(([^()]*)\)", msgs[-1])
    return groups[-1].replace(" ", "") if groups else None


def to_units(value_nm, kind, nm_per_unit):
    scale = nm_per_unit ** 2 if kind == "area" else nm_per_unit
    units = value_nm / scale
    return int(units) if units == int(units) else None


def check_row(row, tech):
    """Return a list of problems with one table row (empty if the row is right)."""
    errs = []
    try:
        line_no = int(row["tech_line"])
        value_nm = int(row["value_nm"])
    except (KeyError, ValueError) as e:
        return [f"bad number: {e}"]
    if not (tech.drc_start < line_no - 1 < tech.drc_end):
        return [f"line {line_no} is outside the drc section"]
    if tech.lines[line_no - 1].strip() != row["tech_text"]:
        errs.append(f"line {line_no} reads {tech.lines[line_no - 1].strip()!r}, "
                    f"not {row['tech_text']!r}")
    tokens = tech.statements.get(line_no)
    if tokens is None:
        return errs + [f"line {line_no} does not start a drc statement"]
    kw = tokens[0]
    if kw not in VALUE_INDEX:
        return errs + [f"line {line_no}: statement `{kw}` carries no checked value"]
    if kw not in KIND_STATEMENTS.get(row["kind"], set()):
        errs.append(f"kind {row['kind']!r} cannot come from a `{kw}` statement")
    if row["kind"] == "enclosure" and "absence_illegal" not in tokens:
        errs.append("enclosure row must be a surround ... absence_illegal statement")
    if row["kind"] == "enclosure_dir" and "directional" not in tokens:
        errs.append("enclosure_dir row must be a surround ... directional statement")
    units = to_units(value_nm, row["kind"], tech.nm_per_unit)
    idx = VALUE_INDEX[kw]
    if len(tokens) <= idx or not tokens[idx].isdigit():
        errs.append(f"line {line_no}: no numeric argument at position {idx}")
    elif units is None or int(tokens[idx]) != units:
        errs.append(f"line {line_no}: tech value {tokens[idx]} != {value_nm} nm "
                    f"({units} units)")
    base = row["rule"].split("@")[0]
    named = message_rule(tokens)
    if named != base:
        errs.append(f"line {line_no} message names {named!r}, row says {base!r}")
    return errs


def load_rows(path=CSV_PATH):
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        assert reader.fieldnames == HEADER, reader.fieldnames
        return list(reader)


def rule_components(name):
    """'via.1a+2*via.4a' -> {'via.1a', 'via.4a'}; plain names -> {name}."""
    base = name.split("@")[0]
    return {re.sub(r"^\d+\*", "", p) for p in re.split(r"[+-](?=\d*\*?[a-z])", base)}


@pytest.fixture(scope="module")
def tech():
    if not TECH_PATH.is_file():
        pytest.fail(f"tech file not found: {TECH_PATH} (set PDK_ROOT/PDK)")
    return Tech(TECH_PATH)


ROWS = load_rows()


def test_header_and_types():
    assert len(ROWS) > 50
    for r in ROWS:
        assert r["kind"] in KIND_STATEMENTS, r
        assert r["layer"], r
        assert int(r["value_nm"]) > 0, r


def test_rule_names_unique():
    names = [r["rule"] for r in ROWS]
    dup = {n for n in names if names.count(n) > 1}
    assert not dup
    # a base name is either used bare exactly once, or only with @suffixes
    bases = {}
    for n in names:
        bases.setdefault(n.split("@")[0], []).append(n)
    for base, ns in bases.items():
        assert ns == [base] or all("@" in n for n in ns), ns


def test_units(tech):
    assert tech.nm_per_unit == 1.0  # sky130A: lambda 10 nm, drc scalefactor 10


@pytest.mark.parametrize("row", ROWS, ids=[r["rule"] for r in ROWS])
def test_row_matches_tech(row, tech):
    assert check_row(row, tech) == []


KNOWN_NM = {  # published SKY130 values, independent of the tech file
    "poly.1a": 150, "li.1": 170, "met1.1": 140, "licon.1": 170, "mcon.1": 170,
    "poly.2": 210, "met1.2": 140, "met2.1": 140, "li.3": 170, "licon.11@sc": 50,
}


def test_known_values():
    by_name = {r["rule"]: r for r in ROWS}
    for name, nm in KNOWN_NM.items():
        rows = [r for r in ROWS if r["rule"] == name or r["rule"].startswith(name + "@")]
        assert rows, name
        for r in rows:
            assert int(r["value_nm"]) == nm, r
    assert int(by_name["met1.6"]["value_nm"]) == 83000  # 0.083 um^2 in nm^2
    assert int(by_name["li.6@li"]["value_nm"]) == 56100  # 0.0561 um^2 in nm^2


REQUIRED = [
    "diff/tap.1", "diff/tap.2", "diff/tap.3", "diff/tap.8", "diff/tap.9", "diff/tap.10",
    "diff/tap.11", "diff/tap.5", "nsd.5a", "psd.5a",
    "poly.1a", "poly.2", "poly.4", "poly.5", "poly.6", "poly.7", "poly.8",
    "licon.1", "licon.2", "licon.5a", "licon.5c", "licon.7", "licon.8", "licon.8a",
    "licon.9", "licon.11", "licon.14",
    "li.1", "li.3", "li.5", "li.6",
    "mcon.1", "mcon.2",
    "met1.1", "met1.2", "met1.4", "met1.5", "met1.6",
    "via.1a", "via.2", "via.5a", "met2.1", "met2.2", "met2.5", "met2.6",
    "nwell.1", "nwell.2a", "hvtp.4", "lvtn.3a", "lvtn.3b", "lvtn.9",
]


def test_required_rules_present():
    have = set()
    for r in ROWS:
        have |= rule_components(r["rule"])
    missing = [n for n in REQUIRED if n not in have]
    assert not missing


def test_layers_covered():
    layers = {r["layer"] for r in ROWS} | {r["other"] for r in ROWS}
    for layer in ["diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2",
                  "nwell", "nsdm", "psdm", "hvtp", "lvtn"]:
        assert layer in layers, layer


def test_no_npc_rule_in_drc_section(tech):
    # NPC has no Magic DRC rule (Magic generates it around poly contacts in cifoutput).
    # If a kit update adds one, this fails so the table gets the new row.
    for tokens in tech.statements.values():
        rule = message_rule(tokens) or ""
        assert not rule.lower().startswith("npc."), tokens


# --- the checker must be able to fail ------------------------------------------------------

def _row(name):
    return dict(next(r for r in ROWS if r["rule"] == name))


@pytest.mark.parametrize("name", ["poly.1a", "licon.11@sc", "met1.6", "li.5@pc", "poly.8",
                                  "via.1a+2*via.4a", "lvtn.3b", "met1.3b"])
@pytest.mark.parametrize("delta", [5, -5])
def test_corrupted_value_detected(tech, name, delta):
    row = _row(name)
    assert check_row(row, tech) == []
    row["value_nm"] = str(int(row["value_nm"]) + delta)
    assert check_row(row, tech)


def test_corrupted_fields_detected(tech):
    row = _row("poly.2")
    bad = dict(row, tech_line=str(int(row["tech_line"]) + 1))
    assert check_row(bad, tech)
    bad = dict(row, tech_text=row["tech_text"].replace("210", "215"))
    assert check_row(bad, tech)
    bad = dict(row, rule="poly.1a")
    assert check_row(bad, tech)
    bad = dict(row, kind="width")
    assert check_row(bad, tech)
    bad = dict(_row("met1.5"), kind="enclosure")  # directional surround is not plain
    assert check_row(bad, tech)


def test_corrupted_tech_file_detected(tech, tmp_path):
    """A changed value in the tech file itself is caught too."""
    row = _row("li.1")
    ln = int(row["tech_line"])
    lines = list(tech.lines)
    lines[ln - 1] = lines[ln - 1].replace(" 170 ", " 175 ")
    p = tmp_path / "x.tech"
    p.write_text("\n".join(lines))
    bad = Tech(p)
    errs = check_row(row, bad)
    assert any("tech value" in e for e in errs) and any("reads" in e for e in errs)
