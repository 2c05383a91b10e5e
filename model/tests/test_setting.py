"""Amplitude setting."""
import math

import numpy as np
import pytest

import bench
import equations as eq
import setting
import signals

ROOT = bench.decks.ROOT
MOS = "sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=2 as=2 pd=9 ps=9"


def netlist():
    return (ROOT / "circuit" / "lvlshift.sp").read_text() + "\n" + (ROOT / "circuit" / "atten.sp").read_text()


def small(gates=("a0b", "a0"), unit=True, extra=""):
    """A four-unit attenuator: taps at the ends and at the middle units, selected by AMP0 alone."""
    r = "atten_unit" if unit else "sky130_fd_pr__res_high_po w=0.69 l=131.6"
    return f""".subckt lvlshift vdd vss vddd a y yb
.ends lvlshift
.subckt atten_unit a b vss
XR a b vss sky130_fd_pr__res_high_po W=0.69 L=131.6
.ends atten_unit
.subckt atten vdd vss vddd amp0 amp1 inp inn ina inb
Xls0 vdd vss vddd amp0 a0 a0b lvlshift
Xls1 vdd vss vddd amp1 a1 a1b lvlshift
XR1 inp t1 vss {r}
XR2 t1 mid vss {r}
XR3 mid t3 vss {r}
XR4 t3 inn vss {r}
XMa inp {gates[0]} ina vss {MOS}
XMb t1 {gates[1]} ina vss {MOS}
XMc inn {gates[0]} inb vss {MOS}
XMd t3 {gates[1]} inb vss {MOS}
{extra}
.ends atten
"""


def test_the_attenuator_as_built():
    att = setting.attenuator(netlist())
    assert len(att["geometry"]) == 16 and set(att["geometry"]) == {(0.69, 131.6)}
    assert att["taps"] == {0: (0, 16), 1: (4, 12), 2: (6, 10), 3: (7, 9)}
    ohms = [62.5e3] * 16
    assert [setting.tap_ratio(att, k, ohms) for k in range(4)] == pytest.approx([1, 1 / 2, 1 / 4, 1 / 8], rel=1e-12)


def test_taps_follow_the_switches_and_their_polarity():
    att = setting.attenuator(small())
    ohms = [1.0] * 4
    assert setting.tap_ratio(att, 0, ohms) == pytest.approx(1.0)
    assert setting.tap_ratio(att, 1, ohms) == pytest.approx(0.5)
    # AMP1 plays no part here
    assert att["taps"][2] == att["taps"][0] and att["taps"][3] == att["taps"][1]
    # the shifter's two outputs swapped: the codes swap
    swapped = setting.attenuator(small(gates=("a0", "a0b")))
    assert swapped["taps"][0] == att["taps"][1] and swapped["taps"][1] == att["taps"][0]
    # plain resistors in the cell read the same
    assert setting.attenuator(small(unit=False))["taps"] == att["taps"]


def test_unequal_units_give_their_own_ratio():
    att = setting.attenuator(small())
    # the outer units twice the inner ones: the middle taps hold 2 of 6
    assert setting.tap_ratio(att, 1, [2.0, 1.0, 1.0, 2.0]) == pytest.approx(1 / 3, rel=1e-12)
    with pytest.raises(setting.NetlistError):
        setting.tap_ratio(att, 1, [1.0] * 3)


@pytest.mark.parametrize("garble", [
    lambda t: t.replace(".subckt atten vdd", ".subckt attenx vdd"),                  # no cell
    lambda t: t.replace("vddd amp0 amp1 inp inn ina inb", "vddd amp0 amp1 inp inn ina"),  # a port gone
    lambda t: t.replace("XR2 t1 mid vss", "XR2 t1 gap vss"),                         # string broken
    lambda t: t.replace("XMb t1", "XMb t9"),                                         # tap off the string
    lambda t: t.replace("XMd t3 a0 inb", "XMd t3 a7 inb"),                           # gate undriven
    lambda t: t.replace("XMb t1 a0 ina", "XMb t1 a0b ina"),                          # two taps on INA
    lambda t: t.replace("W=0.69 L=131.6", "W=0.69"),                                 # unit without L
])
def test_garbled_attenuator_fails(garble):
    with pytest.raises(setting.NetlistError):
        setting.attenuator(garble(small()))


def test_a_resistor_off_the_string_fails():
    with pytest.raises(setting.NetlistError):
        setting.attenuator(small(extra="XR5 mid ina vss atten_unit"))


def test_attenuator_equation_known_answers():
    # 1/8 of the input, less the string's load on two 1 kOhm sources: 1 MOhm / 1.002 MOhm
    assert eq.attenuator_gain(1 / 8, 1e6, 1e3) == pytest.approx(0.125 / 1.002, rel=1e-12)
    assert eq.attenuator_gain(1, 1e6, 0) == 1
    # a factor of 2 in the string doubles the loss: caught
    loss = 1 - eq.attenuator_gain(1, 1e6, 1e3)
    assert 1 - eq.attenuator_gain(1, 0.5e6, 1e3) == pytest.approx(2 * loss, rel=2e-3)
    for bad in ((0, 1e6, 1e3), (1.5, 1e6, 1e3), (-0.25, 1e6, 1e3), (0.5, 0, 1e3), (0.5, 1e6, -1)):
        with pytest.raises(ValueError):
            eq.attenuator_gain(*bad)


def test_setting_current_is_a_gm_step():
    # an ideal master: I_o = a_k v_s R / (R + 2 Rs) / Rf
    v_s = -0.02j
    full = eq.setting_current(v_s, 1.0, 1e6, 1e3, 1e9, 1e3, 1.0)
    eighth = eq.setting_current(v_s, 1 / 8, 1e6, 1e3, 1e9, 1e3, 1.0)
    assert full == pytest.approx(v_s / 1.002 / 1e3, rel=1e-6)
    assert eighth / full == pytest.approx(1 / 8, rel=1e-12)
    # finite Gm_DDTA: the step is still the tap's ratio, eq. (7) the same at every setting
    assert eq.setting_current(v_s, 1 / 4, 1e6, 1e3, 0.07, 1e3, 1.0) / eq.setting_current(
        v_s, 1.0, 1e6, 1e3, 0.07, 1e3, 1.0) == pytest.approx(0.25, rel=1e-12)


def test_scale_harmonics_known_answer():
    theta = 2 * math.pi * 2 * np.arange(4096) / 4096
    y = 1e-7 + 2.0 * np.sin(theta) + 0.1 * np.cos(2 * theta) + 0.01 * np.sin(3 * theta)
    scaled = signals.scale_harmonics(y, 0.5)
    expected = 1e-7 + 1.0 * np.sin(theta) + 0.025 * np.cos(2 * theta) + 0.00125 * np.sin(3 * theta)
    assert np.max(np.abs(scaled - expected)) < 1e-12
    c = signals.scale_phasors([3.0, 2.0, 1j, 0.5], 0.5)
    assert np.allclose(c, [3.0, 1.0, 0.25j, 0.0625])


def test_leg_conductance_of_a_linear_leg():
    v = np.linspace(0.2, 3.1, 300)
    g = 1 / 10e6
    legs = signals.LegCurves(v, np.column_stack([-g * (v - 1.65)] * 2) + np.array([-30e-6, 30e-6]), 1.65)
    theta = 2 * math.pi * 2 * np.arange(4096) / 4096
    assert signals.leg_conductance(20e-6 * np.sin(theta), 50e3, 1.65, legs) == pytest.approx(g, rel=1e-6)
    # a leg whose loss grows with the swing: a smaller drive reads less conductance
    bent = signals.LegCurves(v, np.column_stack([-g * (v - 1.65) - 4 * g * (v - 1.65) ** 3] * 2)
                             + np.array([-30e-6, 30e-6]), 1.65)
    big = signals.leg_conductance(20e-6 * np.sin(theta), 50e3, 1.65, bent)
    little = signals.leg_conductance(2.5e-6 * np.sin(theta), 50e3, 1.65, bent)
    assert big > 1.5 * g and g < little < 1.05 * g
    with pytest.raises(ValueError):
        signals.leg_conductance(np.zeros(4096), 50e3, 1.65, legs)


def test_amp_bits_from_the_pins():
    t = np.array([0.0, 1e-6, 1.005e-6, 2e-6])
    low_high = np.array([0.0, 0.0, 1.8, 1.8])
    assert bench.amp_bits(t, low_high, low_high, 0.5e-6, 0.9) == 0
    assert bench.amp_bits(t, low_high, low_high, 1.5e-6, 0.9) == 3
    assert bench.amp_bits(t, low_high, 0 * low_high, 1.5e-6, 0.9) == 1
    assert bench.amp_bits(t, 0 * low_high, low_high, 1.5e-6, 0.9) == 2


def test_agreement_known_answer_and_a_wrong_tap():
    assert bench.agreement_pct(4.95, 5.0) == pytest.approx(1.0)
    # a model on the 1/4 tap against transistors on the 1/8 tap reads 100%: far over 3
    assert bench.agreement_pct(10.0, 5.0) == pytest.approx(100.0)
    for bad in (0.0, -5.0, float("nan")):
        with pytest.raises(bench.Missing):
            bench.agreement_pct(5.0, bad)


def test_reduced_setting_with_a_linear_leg():
    v = np.linspace(0.2, 3.1, 300)
    g = 1 / 10e6
    legs = signals.LegCurves(v, np.column_stack([-g * (v - 1.65)] * 2) + np.array([-30e-6, 30e-6]), 1.65)
    theta = 2 * math.pi * 2 * np.arange(4096) / 4096
    m = {"held_samples": 20e-6 * np.sin(theta) + 1e-6 * np.cos(2 * theta)}
    harmonics = np.array([0, 1e-3, 2e-4, 1e-4], dtype=complex)
    n = {"z_l": 100e3, "a_cl": -1.0, "y_p": 1 / 5e6 + 1e-6j, "y_leg": g + 1e-7j, "other": harmonics, "cm": harmonics}
    s = {"code": 3, "i_o": {0: -20e-6j, 3: -2.5e-6j}}
    m_k, n_k, leg = bench.reduced(m, n, s, legs, 1.65)
    assert m_k["i_o"] == s["i_o"][3]
    theta_k = 2.5e-6 * np.sin(theta) + 1e-6 / 64 * np.cos(2 * theta)
    assert np.max(np.abs(m_k["held_samples"] - theta_k)) < 1e-15
    # a linear leg keeps its conductance at any swing: Z_P unchanged
    assert leg["leg_static"] == pytest.approx(leg["leg_static_full"], rel=1e-6)
    assert n_k["y_p"] == pytest.approx(n["y_p"], rel=1e-6)
    assert np.allclose(n_k["other"], harmonics * 0.125 ** np.arange(4))
