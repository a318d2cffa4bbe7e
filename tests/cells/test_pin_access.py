"""Router access: OpenROAD's pin_access finds an access point on every signal pin of every
library cell in all four row orientations, on a site-aligned floorplan (verify/pin_access.py)."""
import os
import pathlib
import subprocess

from verify import pin_access

ROOT = pathlib.Path(__file__).resolve().parents[2]
BUILD = pathlib.Path(os.environ.get("SKEDL_BUILD", ROOT / "build"))
CELLS = subprocess.run([str(BUILD / "cmake" / "bin" / "skedl_cells"), "--list"], capture_output=True,
                       text=True, check=True).stdout.split()


def test_every_pin_has_an_access_point():
    assert pin_access.check(str(BUILD / "lef" / "skedl_dr.lef"), CELLS) == {}
