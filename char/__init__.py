"""Skedl characterization: libngspice driver (spice), measures (measure), cell benches (cell),
kit inputs (kit), validation report (validate), benchmark (bench)."""
import os

# One thread per process (before numpy / libgomp start): parallelism comes from processes.
for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

from .spice import Session, SpiceError, CORNERS  # noqa: F401,E402
from . import measure  # noqa: F401,E402
