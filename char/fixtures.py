"""pytest fixtures for cell benches (imported by tests/char/conftest.py).

    def test_x(bench):                      # kit nand2_1 at tt, junctions estimated
        r = bench("nand2_1").timing_point("A", {"B": 1}, 50e-12, 5e-15)
"""
import os

import pytest

from . import kit
from .cell import CellBench
from .spice import MODELS_DIR

KIT_BUILD = os.path.join(os.path.dirname(MODELS_DIR), "char", "kit")
OUTPUTS = {"nand2_1": "Y", "xor2_1": "X"}


@pytest.fixture(scope="session")
def models():
    """The generated per-corner model directory (fails with the command that makes it)."""
    if not os.path.exists(os.path.join(MODELS_DIR, "tt.spice")):
        pytest.fail(f"{MODELS_DIR} missing: run `make models`")
    return MODELS_DIR


@pytest.fixture(scope="session")
def kit_netlist(models):
    """kit_netlist('nand2_1') -> path of the junction-annotated copy in build/."""
    return lambda cell, junctions=True: kit.cell_netlist(cell, KIT_BUILD, junctions)


@pytest.fixture(scope="session")
def bench(kit_netlist):
    """bench(cell, corner='tt') -> a cached CellBench (one ngspice circuit each)."""
    cache = {}

    def get(cell, corner="tt", output=None):
        key = (cell, corner)
        if key not in cache:
            cache[key] = CellBench(kit_netlist(cell), cell, output or OUTPUTS[cell], corner)
        return cache[key]
    return get
