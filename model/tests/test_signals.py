"""Model signals."""
import math

import numpy as np
import pytest

import signals

F = signals.F_DRIVE


def test_spectrum_known_phasors():
    t = np.linspace(0, 24e-6, 5001)
    y = 0.3 + 2.0 * np.sin(2 * math.pi * F * t) + 0.1 * np.cos(2 * math.pi * 3 * F * t + 0.5)
    c = signals.spectrum(t, y, 8e-6)
    assert c[0] == pytest.approx(0.3, abs=1e-6)
    assert c[1] == pytest.approx(-2.0j, abs=1e-5)
    assert c[3] == pytest.approx(0.1 * np.exp(0.5j), abs=1e-5)
    assert abs(c[2]) < 1e-6


def test_rotate_then_synthesise_is_a_delay():
    c = np.zeros(11, dtype=complex)
    c[1], c[2] = 1.0, 0.2j
    shift = 0.3
    later = signals.synthesise(signals.rotate(c, shift))
    theta = 2 * math.pi * 2 * np.arange(signals.waveform.N_POINTS) / signals.waveform.N_POINTS
    expected = np.cos(theta - shift) + np.real(0.2j * np.exp(2j * (theta - shift)))
    assert np.max(np.abs(later - expected)) < 1e-12


def curves(order):
    v = np.linspace(0.2, 3.1, 300)
    # slopes of -1, 0 and 2 uA/V at -20, 0 and +20 uA
    levels = {-20e-6: -1e-6, 0.0: 0.0, 20e-6: 2e-6}
    columns = [level + slope * (v - 1.65) for level, slope in levels.items()]
    return signals.LegCurves(v, np.column_stack([columns[k] for k in order]), 1.65)


def test_leg_curves_same_in_both_orders():
    a, b = curves([0, 1, 2]), curves([2, 1, 0])
    v = np.array([0.5, 1.65, 2.8])
    i = np.array([-10e-6, 0.0, 15e-6])
    assert np.allclose(a.delta(v, i), b.delta(v, i), rtol=0, atol=1e-18)
    # halfway between levels the slopes interpolate: 0 and 2 uA/V at +10 uA -> 1 uA/V
    assert a.delta(np.array([2.65]), np.array([10e-6]))[0] == pytest.approx(1e-6, rel=1e-6)


def test_leg_curves_refuse_garbled_input():
    v = np.linspace(0.2, 3.1, 10)
    with pytest.raises(ValueError):
        signals.LegCurves(v, np.zeros((10, 1)), 1.65)
    with pytest.raises(ValueError):
        signals.LegCurves(v, np.zeros((9, 3)), 1.65)
    with pytest.raises(ValueError):
        signals.LegCurves(v, np.zeros((10, 3)), 3.5)


def test_trajectory_with_a_linear_leg():
    # a leg that loses g (V_P - VREF): i_L = i_o / (1 + g r_eff)
    v = np.linspace(0.2, 3.1, 300)
    g = 1 / 10e6
    legs = signals.LegCurves(v, np.column_stack([-g * (v - 1.65)] * 2) + np.array([-30e-6, 30e-6]), 1.65)
    theta = 2 * math.pi * 2 * np.arange(4096) / 4096
    i_o = 20e-6 * np.sin(theta)
    i_l = signals.load_waveform(i_o, 50e3, 1.65, legs, np.zeros(4096), iterations=30)
    assert signals.pp(i_l) == pytest.approx(40e-6 / (1 + g * 50e3), rel=1e-9)
    assert signals.thd_pct(i_l) < 1e-6


def test_noise_sum_drops_negative_and_nan_in_any_order():
    parts = {"a": 3e-9, "b": 4e-9, "switch": float("nan"), "c": 0.0}
    total, dropped = signals.noise_sum(parts)
    assert total == pytest.approx(5e-9)
    assert dropped == ["switch"]
    reverse = dict(reversed(list(parts.items())))
    assert signals.noise_sum(reverse) == (total, dropped)
