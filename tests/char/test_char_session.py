"""Session behaviour on kit cells: alters between runs, corners, circuit switching, charge."""
import pytest

from char.cell import CellBench


def test_alter_supply_and_temperature(bench):
    b = bench("nand2_1")
    base = b.timing_point("A", {"B": 1}, 50e-12, 5e-15)
    b.s.set(temp=100.0)
    hot = b.timing_point("A", {"B": 1}, 50e-12, 5e-15)
    b.s.set(temp=25.0)
    assert hot["cell_fall"] > base["cell_fall"]
    b.s.set(sources={"vdd": 1.6})
    b.vdd = 1.6
    low = b.timing_point("A", {"B": 1}, 50e-12, 5e-15)
    b.s.set(sources={"vdd": 1.8})
    b.vdd = 1.8
    assert low["cell_fall"] > base["cell_fall"] * 1.05
    again = b.timing_point("A", {"B": 1}, 50e-12, 5e-15)
    assert again["cell_fall"] == pytest.approx(base["cell_fall"], rel=1e-6)


def test_corners_and_switching(bench, kit_netlist):
    tt, ss = bench("nand2_1"), bench("nand2_1", "ss")
    d_ss = ss.timing_point("A", {"B": 1}, 50e-12, 5e-15)["cell_rise"]
    d_tt = tt.timing_point("A", {"B": 1}, 50e-12, 5e-15)["cell_rise"]  # reloads tt circuit
    assert d_ss > 1.1 * d_tt
    ff = CellBench(kit_netlist("nand2_1"), "nand2_1", "Y", "ff", vdd=1.95, temp=-40)
    assert ff.timing_point("A", {"B": 1}, 50e-12, 5e-15)["cell_rise"] < d_tt


def test_charge_is_data_dependent(bench):
    b = bench("nand2_1")
    q_rise, _ = b.transition_charge((1, 1), (0, 1))  # output 0->1 charges the load from VPWR
    q_fall, _ = b.transition_charge((0, 1), (1, 1))
    assert q_rise > 5e-15 * 1.8 * 0.9          # at least C_load * VDD
    assert q_fall < 0.5 * q_rise
