"""Measures on simulated waveforms: pure functions of numpy arrays (SI units throughout).

Conventions (those of the kit Liberty): delay 50 %-50 %, transition 20 %-80 % of the supply.
Waveforms are linearly interpolated between samples. A measure that cannot be taken
(no crossing, wrong direction) raises MeasureError rather than returning a guess.
"""
import numpy as np


class MeasureError(ValueError):
    pass


def crossing(t, v, level, direction="either", after=None):
    """Time of the first crossing of `level` at or after `after` ('rise', 'fall' or 'either')."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    i0 = 0 if after is None else int(np.searchsorted(t, after, side="left"))
    a, b = v[i0:-1] - level, v[i0 + 1:] - level
    if direction == "rise":
        hit = (a < 0) & (b >= 0)
    elif direction == "fall":
        hit = (a > 0) & (b <= 0)
    elif direction == "either":
        hit = ((a < 0) & (b >= 0)) | ((a > 0) & (b <= 0))
    else:
        raise ValueError(f"direction {direction!r}")
    idx = np.flatnonzero(hit)
    if idx.size == 0:
        raise MeasureError(f"no {direction} crossing of {level:.4g} after {after}")
    k = i0 + idx[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def direction_of(v):
    """'rise' or 'fall' from the first and last samples of a window."""
    return "rise" if v[-1] > v[0] else "fall"


def delay50(t, vin, vout, vdd, in_dir, out_dir, after=None):
    """50 %-50 % delay from the input edge to the output edge, both searched from `after`.

    The output is searched from `after`, not from the input crossing: with slow inputs and
    light loads the output can cross first and the delay is negative (the kit tables have
    such points too). Pass windows (or `after`) that hold one edge of each.
    """
    tin = crossing(t, vin, 0.5 * vdd, in_dir, after)
    return crossing(t, vout, 0.5 * vdd, out_dir, after) - tin


def slew(t, v, vdd, direction, lo=0.2, hi=0.8, after=None):
    """Transition time between lo*vdd and hi*vdd (20-80 % by default) of one edge."""
    if direction == "rise":
        t1 = crossing(t, v, lo * vdd, "rise", after)
        t2 = crossing(t, v, hi * vdd, "rise", t1)
    else:
        t1 = crossing(t, v, hi * vdd, "fall", after)
        t2 = crossing(t, v, lo * vdd, "fall", t1)
    return t2 - t1


def charge(t, i, t0=None, t1=None):
    """Charge delivered by a source over [t0, t1]: -integral of its branch current.

    ngspice's branch current of a voltage source flows into its + node from the circuit, so a
    supply that delivers charge has negative i; the sign flip makes delivered charge positive.
    """
    t, i = np.asarray(t, float), np.asarray(i, float)
    t0 = t[0] if t0 is None else t0
    t1 = t[-1] if t1 is None else t1
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window [{t0}, {t1}] outside the waveform")
    grid = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    y = np.interp(grid, t, i)
    return -float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(grid)))


def charge_per_cycle(t, i, period, t_start=None):
    """Charge per cycle of a periodic waveform, averaged over all whole cycles after t_start."""
    t_start = t[0] if t_start is None else t_start
    n = int((t[-1] - t_start) // period + 1e-9)
    if n < 1:
        raise MeasureError("waveform shorter than one period")
    return charge(t, i, t_start, t_start + n * period) / n


def leakage(i_supply, vdd):
    """Static power (W) from a DC supply branch current (A), sign as ngspice gives it."""
    return -float(np.mean(i_supply)) * vdd


def pin_cap(t, i_src, dv, t0=None, t1=None):
    """Input capacitance (F) from the charge an input source delivers over one edge of dv volts.

    For a falling edge the source takes charge back; both edges give C = Q/dV > 0.
    """
    return charge(t, i_src, t0, t1) / dv


def ned(values):
    """Normalized energy deviation: (max - min) / max."""
    v = np.asarray(values, float)
    return (v.max() - v.min()) / v.max()


def nsd(values):
    """Normalized standard deviation: sigma / mean (population sigma)."""
    v = np.asarray(values, float)
    return v.std() / v.mean()


def dc_transfer(vin, vout):
    """Unity-gain points and noise margins of an inverting DC transfer curve.

    Returns dict VIL, VIH (where dVout/dVin = -1), VOL, VOH (output at VIH, VIL),
    NML = VIL - VOL, NMH = VOH - VIH, VM (vin = vout).
    """
    vin, vout = np.asarray(vin, float), np.asarray(vout, float)
    if vout[0] < vout[-1]:
        raise MeasureError("dc_transfer expects an inverting curve (use 1 - v for buffers)")
    g = np.gradient(vout, vin)
    steep = np.flatnonzero(g < -1)
    if steep.size == 0:
        raise MeasureError("gain never reaches -1: no noise margins")
    k0, k1 = steep[0], steep[-1]
    # Interpolate the gain = -1 crossings on each side of the high-gain region.
    vil = _interp_at(g, vin, -1.0, k0 - 1, k0) if k0 > 0 else vin[0]
    vih = _interp_at(g, vin, -1.0, k1, k1 + 1) if k1 + 1 < len(vin) else vin[-1]
    voh, vol = np.interp(vil, vin, vout), np.interp(vih, vin, vout)
    vm = crossing(vin, vout - vin, 0.0, "fall")
    return dict(VIL=vil, VIH=vih, VOL=vol, VOH=voh, NML=vil - vol, NMH=voh - vih, VM=vm)


def _interp_at(y, x, level, a, b):
    return x[a] + (level - y[a]) * (x[b] - x[a]) / (y[b] - y[a])
