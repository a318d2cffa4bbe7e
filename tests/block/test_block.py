"""Issue 9: the S-box block. The generated netlist (every library cell, the S-box mapped onto
them) and the routed one (`make block`, run by `make test` before pytest) simulate all 256
(x, k) combinations against the Python model; a planted rail swap is caught; the routed block
is DRC-clean and uses every library cell."""
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = pathlib.Path(os.environ.get("SKEDL_BUILD", ROOT / "build"))
sys.path.insert(0, str(ROOT / "block"))
import sim_sbox  # noqa: E402

CELLS = subprocess.run([str(BUILD / "cmake" / "bin" / "skedl_cells"), "--list"], capture_output=True,
                       text=True, check=True).stdout.split()
RESULTS = BUILD / "block" / "work" / "results" / "sky130hd" / "sbox_dr" / "base"
REPORTS = BUILD / "block" / "work" / "reports" / "sky130hd" / "sbox_dr" / "base"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("block") / "sbox_dr.v"
    subprocess.run([sys.executable, str(ROOT / "block" / "gen_sbox.py"), str(out), "--cells", " ".join(CELLS)],
                   check=True, capture_output=True)
    return out


def used(text):
    return set(re.findall(r"^\s*(skedl_dr__\w+)\s", text, re.M))


def test_generated_netlist_uses_every_library_cell(netlist):
    assert used(netlist.read_text()) == set(CELLS)


def test_generated_netlist_matches_the_model(netlist):
    lines, pairs = sim_sbox.simulate(str(netlist), [str(ROOT / "verilog" / "skedl_dr.v")])
    assert len(lines) == 512 and {"sum", "cout", "maj"} <= set(pairs)
    assert sim_sbox.check(lines, pairs) == []


def test_swapped_rails_are_caught(netlist, tmp_path):
    text = netlist.read_text()
    m = re.search(r"\.X_T\((\w+)\), \.X_F\((\w+)\)", text)          # first gate output pair
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace(m.group(0), f".X_T({m.group(2)}), .X_F({m.group(1)})", 1))
    lines, pairs = sim_sbox.simulate(str(bad), [str(ROOT / "verilog" / "skedl_dr.v")])
    assert len(sim_sbox.check(lines, pairs)) > 0


def test_routed_block_is_drc_clean_and_uses_every_cell():
    final = RESULTS / "6_final.v"
    assert final.exists(), "run `make block` (make test does)"
    assert (REPORTS / "5_route_drc.rpt").read_text().strip() == ""
    assert used(final.read_text()) == set(CELLS)


# Magic full DRC (the DRC of record) on the final block GDS: every cell, route, trim load and
# fill of the block. `plant` paints a 50 nm met2 square into one Skedl cell first: it must count.
BLOCK_DRC_TCL = """gds read {gds}
{plant}
load sbox_dr
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRCCOUNT [drc list count total]"
foreach {{why boxes}} [drc listall why] {{ puts "WHY [llength $boxes] $why" }}
"""


def block_drc(tmp_path, plant=""):
    sys.path.insert(0, str(ROOT))
    from verify.magic import run_magic
    log = run_magic(BLOCK_DRC_TCL.format(gds=RESULTS / "6_final.gds", plant=plant), tmp_path)
    return int(re.search(r"^DRCCOUNT (\d+)", log, re.M).group(1)), re.findall(r"^WHY .*", log, re.M)


def test_routed_block_is_clean_in_magic_full_drc(tmp_path):
    count, why = block_drc(tmp_path)
    assert count == 0, why


def test_magic_block_drc_sees_an_error_inside_a_cell(tmp_path):
    count, why = block_drc(tmp_path, "load skedl_dr__and2_1\nbox 1um 1um 1.05um 1.05um\npaint metal2")
    assert count > 0 and any("met2" in w for w in why), why


def test_routed_block_matches_the_model():
    lines, pairs = sim_sbox.simulate(str(RESULTS / "6_final.v"), [str(ROOT / "verilog" / "skedl_dr.v")])
    assert len(lines) == 512 and sim_sbox.check(lines, pairs) == []


# Pairs, antenna diodes and timing of the routed block (block/pair_place.tcl,
# block/pair_antenna.tcl, reports/block.md). One OpenROAD STA run per corner.
sys.path.insert(0, str(ROOT / "block"))
import report_block  # noqa: E402

WORK = BUILD / "block" / "work"
LOGS = WORK / "logs" / "sky130hd" / "sbox_dr" / "base"


@pytest.fixture(scope="module")
def sta():
    return {c: report_block.corner_run(str(RESULTS), c) for c in report_block.CORNERS}


def test_pair_placement_halves_the_modelled_mismatch():
    before, after, moves = report_block.pair_placement(str(LOGS))
    assert moves > 0 and after <= 0.5 * before, (before, after)


def test_routed_pairs_within_the_block_bound(sta):
    # Wire alone (trim loads are pins): the flow alone gives a mean mismatch of 38-42 % on
    # this block (make block-baseline), pair placement 20-28 %; the bound is 35 % mean.
    pr = report_block.pairs(report_block.wire_caps(sta["tt_025C_1v80"]))
    max_ff, mean_ff, max_pct, mean_pct = report_block.pair_stats(pr)
    assert len(pr) >= 40
    assert mean_pct <= 35.0, (mean_pct, max_ff)


def test_trimmed_pairs_carry_matched_capacitance(sta):
    # Total capacitance (wire + pins), what the driver charges. The flow alone gives 26.8 %
    # mean, 4.9 fF max on this block (make block-baseline), pair placement alone 19 % and
    # 3.0 fF; placement and trimming 7.6 % and 1.9 fF (reports/block.md). Regression bounds.
    pr = report_block.pairs(report_block.wire_caps(sta["tt_025C_1v80"], "Total"))
    max_ff, mean_ff, max_pct, mean_pct = report_block.pair_stats(pr)
    assert len(pr) >= 40
    assert mean_pct <= 12.0 and max_ff <= 2.5, (mean_pct, max_ff)


def test_trimming_lowers_the_mismatch():
    rounds = report_block.pair_trim(str(LOGS))
    assert rounds, "5_2_route.log: no pair trim line (block/pair_trim.tcl did not run?)"
    first, last = rounds[0], rounds[-1]
    assert last[4] <= 0.6 * first[3], rounds    # mean |dC| at least 40 % lower
    assert last[6] <= first[5], rounds          # and the worst pair no worse


def test_trims_sit_on_one_rail_of_a_pair():
    trims = report_block.pair_diodes(str(RESULTS / "6_final.def"), trims=True)
    assert trims, "no SKEDL_TRIM_* load in the final block"
    for net in trims:
        m = re.match(r"^(.*)_([tf])((?:\[\d+\])?)$", net)
        assert m, f"trim load on {net}, not a pair rail"
        partner = f"{m.group(1)}_{'f' if m.group(2) == 't' else 't'}{m.group(3)}"
        assert partner not in trims, (net, trims[net], partner, trims[partner])


def test_antenna_diodes_come_in_pairs():
    diodes = report_block.pair_diodes(str(RESULTS / "6_final.def"))
    swap = {"t": "f", "f": "t"}
    for net, n in diodes.items():
        m = re.match(r"^(.*)_([tf])((?:\[\d+\])?)$", net)
        if m:
            partner = f"{m.group(1)}_{swap[m.group(2)]}{m.group(3)}"
            assert diodes.get(partner, 0) == n, (net, n, partner, diodes.get(partner, 0))


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95"])
def test_setup_met_at_every_corner(sta, corner):
    crit = report_block.critical(sta[corner])
    assert crit["slack"] >= 0 and crit["met"] == "MET", crit


BALANCE_TCL = """read_db {odb}
set ::skedl_pair_antenna_procs_only 1
source {root}/block/pair_antenna.tcl
set block [ord::get_db_block]
set master [[ord::get_db] findMaster sky130_fd_sc_hd__diode_2]
foreach net [$block getNets] {{ $net setDoNotTouch 0 }}   ;# as skedl_pair_antenna releases them
set pairs {{}}
foreach net [$block getNets] {{
  if {{ [regexp {{^(n\\d+)_t$}} [$net getName] -> base] }} {{ lappend pairs $base }}
}}
set pairs [lsort $pairs]
set anchor [lindex [$block getInsts] 0]
# planted: one diode on the t rail of the first pair, two on the f rail of the second
foreach {{net k}} [list [lindex $pairs 0]_t 1 [lindex $pairs 1]_f 2] {{
  for {{ set i 0 }} {{ $i < $k }} {{ incr i }} {{
    set d [odb::dbInst_create $block $master "PLANT_${{net}}_$i"]
    $d setLocation {{*}}[$anchor getLocation]
    $d setPlacementStatus PLACED
    [$d findITerm DIODE] connect [$block findNet $net]
  }}
}}
puts "ADDED [skedl_balance_diodes $block sky130_fd_sc_hd__diode_2]"
foreach base [lrange $pairs 0 1] {{
  puts "PAIR $base [llength [skedl_diodes [$block findNet ${{base}}_t] sky130_fd_sc_hd__diode_2]] \\
[llength [skedl_diodes [$block findNet ${{base}}_f] sky130_fd_sc_hd__diode_2]]"
}}
"""


def test_a_planted_single_rail_diode_gets_its_partner():
    out = report_block.openroad(BALANCE_TCL.format(odb=RESULTS / "5_1_grt.odb", root=ROOT))
    assert re.search(r"^ADDED 3$", out, re.M), out[-2000:]
    got = re.findall(r"^PAIR (\S+)\s+(\d+)\s+(\d+)$", out, re.M)
    assert [(t, f) for _, t, f in got] == [("1", "1"), ("2", "2")], got
