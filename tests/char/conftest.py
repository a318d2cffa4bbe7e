from char.fixtures import models, kit_netlist, bench  # noqa: F401
