"""Shared paths for the Liberty / Verilog tests (tests/lib)."""
import glob
import os
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = pathlib.Path(os.environ.get("SKEDL_BUILD", ROOT / "build"))
LIBS = sorted(glob.glob(str(ROOT / "lib" / "*.lib")))
CELLS = sorted(pathlib.Path(p).stem for p in glob.glob(str(BUILD / "gds" / "*.gds")))
