"""Shared test set-up: repository paths and the kit location."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = pathlib.Path(os.environ.get("SKEDL_BUILD", ROOT / "build"))
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
MAGICRC = PDK_ROOT / PDK / "libs.tech/magic/sky130A.magicrc"

sys.path.insert(0, str(ROOT))
