"""Run Magic and Netgen in batch, and find the kit files they use (read at run time only)."""
import os
import pathlib
import re
import subprocess

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")
TECH = PDK_ROOT / PDK / "libs.tech"
MAGICRC = TECH / "magic" / f"{PDK}.magicrc"
NETGEN_SETUP = TECH / "netgen" / f"{PDK}_setup.tcl"
KIT_MAG = PDK_ROOT / PDK / "libs.ref" / "sky130_fd_sc_hd" / "mag"


def tcl_quote(s):
    """A Tcl word for an arbitrary path or name (braces, no substitution)."""
    s = str(s)
    if re.search(r"[{}\\]", s):
        raise ValueError(f"unsupported character in {s!r}")
    return "{" + s + "}"


def run_magic(script, workdir, log_name="magic.log", timeout=1800):
    """Run one batch Magic process on a Tcl script text; returns the log text.

    The script runs with cwd=workdir; the log (stdout+stderr) is kept in workdir/log_name.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / (pathlib.Path(log_name).stem + ".tcl")
    tcl.write_text(script + "\nquit -noprompt\n")
    p = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(tcl)],
        cwd=workdir, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    log = p.stdout + p.stderr
    (workdir / log_name).write_text(log)
    if p.returncode != 0:
        raise RuntimeError(f"magic exited {p.returncode}; see {workdir / log_name}")
    return log


def run_netgen(script, workdir, log_name="netgen.log", timeout=1800):
    """Run one batch Netgen process on a Tcl script text; returns the log text."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / (pathlib.Path(log_name).stem + ".tcl")
    tcl.write_text(script)
    p = subprocess.run(["netgen", "-batch", "source", str(tcl)], cwd=workdir,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    log = p.stdout + p.stderr
    (workdir / log_name).write_text(log)
    return log


# Tcl helper, prepended to every Magic script: read one cell's GDS by absolute path and make
# sure the cell now in memory came from that file (not a kit .mag of the same name).
READ_GDS_TCL = r"""
proc skedl_read_gds {path cell} {
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "SKEDL: cell $cell already in memory before reading $path"
    }
    gds read $path
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "SKEDL: $path holds no cell $cell"
    }
}
"""
