"""Thin driver over libngspice (ctypes): one process-wide ngspice, one circuit per (cell, corner).

A bench loads a circuit once (models + DUT + named sources/loads) and then runs many vectors,
changing only source waveforms, loads, temperature and supply with `alter` between runs.
Every failure surfaces as SpiceError naming cell, corner and vector; the session stays usable.
"""
import ctypes
import ctypes.util
import os
import re
import threading

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS_DIR = os.environ.get("SKEDL_MODELS", os.path.join(ROOT, "build", "models"))
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# Output lines that mean the run did not produce a trustworthy result.
_ERROR_RE = re.compile(
    r"(^|\s)error\b|timestep too small|simulation\(s\) aborted|singular matrix|"
    r"no such vector|unknown (parameter|subckt|model|device)|could not find|"
    r"can't find|cannot find|not found|gmin stepping failed|source stepping failed|"
    r"iteration limit reached|fatal|no such command|is not available|no such device", re.I)
# Known-harmless lines (model-check chatter etc.) that would otherwise match.
_IGNORE_RE = re.compile(r"warning: can't find the initialization file|"
                        r"note: can't find the initialization file|"
                        r"unsupported option|^\s*$", re.I)


class SpiceError(RuntimeError):
    """An ngspice failure, with the context needed to find it again."""

    def __init__(self, msg, cell=None, corner=None, vector=None, log=()):
        self.cell, self.corner, self.vector, self.log = cell, corner, vector, list(log)
        ctx = f"cell={cell} corner={corner} vector={vector}"
        tail = "\n  ".join(self.log[-8:])
        super().__init__(f"{msg} [{ctx}]" + (f"\n  {tail}" if tail else ""))


def find_libngspice():
    """Path of libngspice: $LIBNGSPICE, then the loader cache, then the usual prefixes."""
    cands = [os.environ.get("LIBNGSPICE"), ctypes.util.find_library("ngspice"),
             "/usr/local/lib/libngspice.so", "/usr/lib/x86_64-linux-gnu/libngspice.so",
             "/usr/lib/libngspice.so", "/usr/local/lib/libngspice.so.0"]
    for c in cands:
        if c and (os.path.exists(c) or "/" not in c):
            return c
    raise SpiceError("libngspice not found (set LIBNGSPICE)")


class _VecInfo(ctypes.Structure):
    _fields_ = [("vname", ctypes.c_char_p), ("vtype", ctypes.c_int), ("vflags", ctypes.c_short),
                ("vrealdata", ctypes.POINTER(ctypes.c_double)),
                ("vcompdata", ctypes.c_void_p), ("vlength", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)


class _Ngspice:
    """The single libngspice instance of this process (the library keeps global state)."""
    _inst = None
    _lock = threading.Lock()

    @classmethod
    def get(cls):
        with cls._lock:
            if cls._inst is None:
                cls._inst = cls()
            return cls._inst

    def __init__(self):
        self.lib = ctypes.CDLL(find_libngspice())
        self.log = []
        self.exited = False
        self.current = None  # the Session whose circuit is loaded
        # Keep references to the callbacks: ngspice calls them for the life of the process.
        self._cb = (_SendChar(self._on_char), _SendStat(lambda *a: 0), _Exit(self._on_exit))
        self.lib.ngSpice_Init.argtypes = [_SendChar, _SendStat, _Exit,
                                          ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p,
                                          ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lib.ngSpice_Init(*self._cb, None, None, None, None)
        # The generated .spiceinit (kit spinit: ngbehavior=hsa, ng_nomodcheck), sent as commands.
        init = os.path.join(MODELS_DIR, ".spiceinit")
        if not os.path.exists(init):
            raise SpiceError(f"missing {init}: run `make models`")
        for line in open(init):
            if line.strip() and not line.startswith("*"):
                self.cmd(line.strip())
        # ngspice sets its own OpenMP thread count (default 2, ignoring OMP_NUM_THREADS), and a
        # second thread per process only contends with parallel workers on these tiny circuits.
        self.cmd("set num_threads=1")

    def _on_char(self, msg, ident, user):
        self.log.append(msg.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        self.log.append(f"stderr ngspice requested exit (status {status})")
        return 0

    def cmd(self, line):
        """Run one command; return (rc, output lines)."""
        start = len(self.log)
        rc = self.lib.ngSpice_Command(line.encode())
        return rc, self.log[start:]

    def circ(self, lines):
        start = len(self.log)
        arr = (ctypes.c_char_p * (len(lines) + 1))(*[l.encode() for l in lines], None)
        rc = self.lib.ngSpice_Circ(arr)
        return rc, self.log[start:]

    def vec(self, name):
        p = self.lib.ngGet_Vec_Info(name.encode())
        if not p or not p.contents.vrealdata:
            return None
        v = p.contents
        return np.ctypeslib.as_array(v.vrealdata, shape=(v.vlength,)).copy()

    def vec_names(self):
        plot = self.lib.ngSpice_CurPlot()
        arr = self.lib.ngSpice_AllVecs(plot)
        out, i = [], 0
        while arr and arr[i]:
            out.append(arr[i].decode())
            i += 1
        return out


def errors_in(lines):
    return [l for l in lines if _ERROR_RE.search(l) and not _IGNORE_RE.search(l)]


def model_file(corner, cell=None):
    """Generated per-corner include file; the exception names what is missing."""
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r} (know {CORNERS})", cell, corner)
    path = os.path.join(MODELS_DIR, f"{corner}.spice")
    if not os.path.exists(path):
        raise SpiceError(f"missing model file {path}: run `make models`", cell, corner)
    for line in open(path):  # every included kit file must exist too
        if line.lower().startswith(".include"):
            inc = line.split(None, 1)[1].strip().strip('"')
            if not os.path.exists(inc):
                raise SpiceError(f"missing model file {inc} (from {path})", cell, corner)
    return path


def pwl(points):
    """'PWL(t0 v0 t1 v1 ...)' from [(t, v), ...] in seconds/volts."""
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def ramp(v0, v1, t0, tr):
    """One full-swing ramp from v0 to v1 starting at t0 over tr seconds."""
    return [(0.0, v0), (t0, v0), (t0 + tr, v1)]


class Session:
    """One ngspice circuit at one corner; run many vectors on it.

    circuit: SPICE lines (subckts, instance, sources, loads) without models, analyses or .end.
    Sources the bench wants to drive per vector must be voltage sources whose values are given
    to run_tran/run_op as {name: volts or [(t, v), ...]}; capacitors as {name: farads}.
    """

    def __init__(self, corner, circuit, cell="?", temp=25.0, vdd=None, options="reltol=1e-4"):
        self.corner, self.cell, self.temp = corner, cell, temp
        models = model_file(corner, cell)  # check the model set before touching ngspice
        self.ng = _Ngspice.get()
        self.loaded = False
        # Voltage sources written as PWL(...) get their waveform replaced per vector.
        self.pwl_sources = {l.split()[0].lower() for l in circuit.splitlines()
                            if l[:1] in "vV" and "pwl" in l.lower()}
        self.lines = [f"* skedl bench {cell} @ {corner}", f".include {models}"]
        self.lines += [l for l in circuit.splitlines() if l.strip()]
        self.lines += [f".option {options}", f".temp {temp}", ".end"]
        self.altered = {}  # last alter/option per target, replayed if the circuit is reloaded
        self._activate()
        self.set(temp=temp)
        if vdd is not None:
            self.set(sources={"vdd": vdd})

    def _activate(self):
        """Make this circuit ngspice's current one (libngspice holds one per process here)."""
        if self.ng.current is self and self.loaded:
            return
        self.ng.cmd("remcirc")  # drop the previous circuit (harmless when none)
        self.ng.current = None
        rc, out = self.ng.circ(self.lines)
        bad = errors_in(out)
        if rc or bad or self.ng.exited:
            self.ng.exited = False
            self.ng.cmd("remcirc")
            raise SpiceError("circuit did not load", self.cell, self.corner, "load", bad or out)
        self.ng.current, self.loaded = self, True
        for line in list(self.altered.values()):
            self._do(line, "reload", replay=True)

    def _do(self, line, vector, replay=False):
        self._activate()
        if not replay and line.startswith(("alter", "option")):
            self.altered[re.split(r"[ =]", line.split(" ", 1)[1])[0]] = line
        rc, out = self.ng.cmd(line)
        bad = errors_in(out)
        if rc or bad or self.ng.exited:
            self.ng.exited = False
            raise SpiceError(f"`{line[:80]}` failed", self.cell, self.corner, vector, bad or out)
        return out

    def set(self, sources=None, caps=None, temp=None, vector="set"):
        """Alter sources (DC volts or PWL points), capacitors and temperature before a run."""
        if temp is not None:
            self.temp = temp
            self._do(f"option temp={temp}", vector)
        for name, val in (sources or {}).items():
            name = name.lower()
            if np.isscalar(val) and name not in self.pwl_sources:
                self._do(f"alter {name} dc={val:.6g}", vector)
                continue
            pts = [(0.0, float(val))] if np.isscalar(val) else [(float(t), float(v)) for t, v in val]
            if any(b[0] < a[0] for a, b in zip(pts, pts[1:])):
                raise SpiceError(f"PWL times of {name} not ascending", self.cell, self.corner, vector)
            if name not in self.pwl_sources:
                raise SpiceError(f"{name} is not a PWL source", self.cell, self.corner, vector)
            flat = " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)
            self._do(f"alter @{name}[pwl] = [ {flat} ]", vector)
        for name, val in (caps or {}).items():
            self._do(f"alter {name} {val:.6g}", vector)

    def _collect(self, nodes, vector, xname):
        out = {}
        names = {n.lower() for n in self.ng.vec_names()}
        for n in nodes:
            key = n.lower()
            m = re.fullmatch(r"i\((\w+)\)", key)  # i(vdd) -> vdd#branch
            key = f"{m.group(1)}#branch" if m else key
            if key not in names:
                raise SpiceError(f"unknown node/vector {n!r}", self.cell, self.corner, vector)
            out[n] = self.ng.vec(key)
        if xname:
            out[xname] = self.ng.vec(xname)
        return out

    def run_tran(self, tstop, step, nodes, sources=None, caps=None, vector="tran", tmax=None):
        """Transient: returns {'time': array, node: array, 'i(vdd)': array, ...}."""
        self.set(sources, caps, vector=vector)
        tmax = tmax or step
        for k in range(3):
            try:
                self._do(f"tran {step:.6g} {tstop:.6g} 0 {tmax:.6g}", vector)
                return self._collect(nodes, vector, "time")
            except SpiceError as e:
                # ngspice can stop on "Timestep too small" at the very end of a run in a session
                # that has run many circuits (the same run alone passes): retry at half the
                # maximum step; any other failure, or a third one, is reported.
                if k == 2 or "Timestep too small" not in str(e):
                    raise
                tmax /= 2
            finally:
                self.ng.cmd("destroy all")

    def run_op(self, nodes, sources=None, caps=None, vector="op"):
        """Operating point: {node: float}."""
        self.set(sources, caps, vector=vector)
        try:
            self._do("op", vector)
            return {k: float(v[0]) for k, v in self._collect(nodes, vector, None).items()}
        finally:
            self.ng.cmd("destroy all")

    def run_dc(self, src, start, stop, step, nodes, sources=None, vector="dc"):
        """DC sweep of source `src`: {'sweep': array, node: array}."""
        self.set(sources, vector=vector)
        try:
            self._do(f"dc {src} {start:.6g} {stop:.6g} {step:.6g}", vector)
            out = self._collect(nodes, vector, None)
            names = self.ng.vec_names()
            sweep = next(n for n in names if n.lower() in ("v-sweep", f"{src}-sweep", "sweep"))
            out["sweep"] = self.ng.vec(sweep)
            return out
        finally:
            self.ng.cmd("destroy all")

    def close(self):
        if self.loaded and self.ng.current is self:
            self.ng.cmd("remcirc")
            self.ng.current = None
        self.loaded = False

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
