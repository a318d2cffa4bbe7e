"""Every measure on synthetic waveforms with known answers."""
import numpy as np
import pytest

from char import measure as M

VDD = 1.8


def ramp(t, t0, tr, up=True):
    x = np.clip((t - t0) / tr, 0, 1)
    return VDD * (x if up else 1 - x)


T = np.linspace(0, 2e-9, 2001)


def test_crossing_linear_and_direction():
    v = ramp(T, 0.5e-9, 0.2e-9)
    assert M.crossing(T, v, 0.9, "rise") == pytest.approx(0.6e-9, rel=1e-9)
    assert M.crossing(T, v, 0.9, "either") == pytest.approx(0.6e-9, rel=1e-9)
    with pytest.raises(M.MeasureError):
        M.crossing(T, v, 0.9, "fall")
    with pytest.raises(M.MeasureError):
        M.crossing(T, v, 0.9, "rise", after=0.7e-9)


def test_delay50_positive_and_negative():
    vin = ramp(T, 0.2e-9, 0.1e-9)
    vout = ramp(T, 0.3e-9, 0.3e-9, up=False)          # 50 % at 0.45 ns, input at 0.25 ns
    assert M.delay50(T, vin, vout, VDD, "rise", "fall") == pytest.approx(0.2e-9, rel=1e-9)
    slow_in = ramp(T, 0.2e-9, 1.0e-9)                 # 50 % at 0.7 ns
    early = ramp(T, 0.4e-9, 0.2e-9, up=False)         # 50 % at 0.5 ns: output first
    assert M.delay50(T, slow_in, early, VDD, "rise", "fall") == pytest.approx(-0.2e-9, rel=1e-9)


def test_slew_linear_and_rc():
    assert M.slew(T, ramp(T, 0.1e-9, 0.5e-9), VDD, "rise") == pytest.approx(0.3e-9, rel=1e-9)
    assert M.slew(T, ramp(T, 0.1e-9, 0.5e-9, False), VDD, "fall") == pytest.approx(0.3e-9, rel=1e-9)
    tau, t = 100e-12, np.linspace(0, 2e-9, 200001)
    v = VDD * (1 - np.exp(-t / tau))                   # 20-80 % of an RC step: tau * ln 4
    assert M.slew(t, v, VDD, "rise") == pytest.approx(tau * np.log(4), rel=1e-4)
    assert M.slew(t, v, VDD, "rise", lo=0.1, hi=0.9) == pytest.approx(tau * np.log(9), rel=1e-4)


def test_charge_sign_window_and_cycle():
    i = np.full_like(T, -1e-3)                         # supply delivering 1 mA (ngspice sign)
    assert M.charge(T, i) == pytest.approx(2e-12)
    assert M.charge(T, i, 0.25e-9, 0.75e-9) == pytest.approx(0.5e-12)  # off-grid window
    with pytest.raises(M.MeasureError):
        M.charge(T, i, 0, 3e-9)
    t = np.linspace(0, 10e-9, 100001)                  # 2 ns period, 1 mA for 0.5 ns
    ip = np.where((t % 2e-9) < 0.5e-9, -1e-3, 0.0)
    assert M.charge_per_cycle(t, ip, 2e-9) == pytest.approx(0.5e-12, rel=2e-3)


def test_leakage_and_pin_cap():
    assert M.leakage(np.array([-2e-12, -2e-12]), VDD) == pytest.approx(3.6e-12)
    c = 2e-15
    v = ramp(T, 0.5e-9, 0.1e-9)
    i = -c * np.gradient(v, T)                         # source current into + node
    assert M.pin_cap(T, i, VDD) == pytest.approx(c, rel=1e-3)
    assert M.pin_cap(T, -i, -VDD) == pytest.approx(c, rel=1e-3)


def test_ned_nsd():
    q = [10.0, 12.0, 14.0, 16.0]
    assert M.ned(q) == pytest.approx(6 / 16)
    assert M.nsd(q) == pytest.approx(np.std(q) / 13.0)
    assert M.ned([5, 5, 5]) == 0 and M.nsd([5, 5, 5]) == 0


def test_dc_transfer_tanh_inverter():
    g, vm = 8.0, 0.8
    vin = np.linspace(0, VDD, 18001)
    vout = VDD / 2 * (1 - np.tanh(g * (vin - vm)))
    # slope -VDD*g/2 * sech^2(g x) = -1  ->  x = +-acosh(sqrt(VDD*g/2)) / g
    x = np.arccosh(np.sqrt(VDD * g / 2)) / g
    r = M.dc_transfer(vin, vout)
    assert r["VIL"] == pytest.approx(vm - x, abs=1e-3)
    assert r["VIH"] == pytest.approx(vm + x, abs=1e-3)
    voh = VDD / 2 * (1 + np.tanh(g * x))
    assert r["VOH"] == pytest.approx(voh, abs=1e-3)
    assert r["NML"] == pytest.approx((vm - x) - (VDD - voh), abs=2e-3)
    assert r["NMH"] == pytest.approx(voh - (vm + x), abs=2e-3)
    k = np.argmin(abs(vout - vin))
    assert r["VM"] == pytest.approx(vin[k], abs=1e-3)
    with pytest.raises(M.MeasureError):
        M.dc_transfer(vin, 0.1 * (VDD - vin))          # gain never reaches -1
