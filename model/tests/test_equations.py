"""Model equations."""
import math

import pytest

import bench
import equations as eq
import kit

RF = 1000.0


def test_ideal_master_gives_vin_over_rf():
    # huge Gm_DDTA, equal legs, nothing lost at P, a perfect inverter: I_L = v_in / Rf
    i_o = eq.master_current(0.02, 1e9, RF, 1.0)
    assert eq.load_current(i_o, math.inf, 100e3, -1.0) == pytest.approx(0.02 / RF, rel=1e-6)


def test_factor_two_in_rf_is_caught():
    good = eq.master_current(0.02, 1e9, RF, 1.0)
    assert eq.master_current(0.02, 1e9, 2 * RF, 1.0) == pytest.approx(good / 2, rel=1e-6)
    assert abs(eq.master_current(0.02, 1e9, 2 * RF, 1.0) / (0.02 / RF) - 1) > 0.4


def test_eq7_finite_gm():
    # Gm_DDTA = 100 mA/V with Rf = 1 kOhm gives 99/100 of 1/Rf, eq. (8)
    assert eq.master_gm(0.1, RF) * RF == pytest.approx(100 / 101, rel=1e-9)


def test_eq6_recovers_gm():
    gm = 0.07
    i_o = eq.master_gm(gm, RF) * 0.02
    assert eq.ddta_gm(i_o, 0.02, i_o * RF) == pytest.approx(gm, rel=1e-9)
    with pytest.raises(ValueError):
        eq.ddta_gm(1e-5, 0.01, 0.01)


def test_eq1_known_loss_and_sign_of_a_cl():
    # Z_P 1 MOhm, 100 kOhm load: A_CL = -1 leaves Z_L / 2 against Z_P
    assert eq.load_current(1.0, 1e6, 100e3, -1.0) == pytest.approx(1e6 / 1.05e6, rel=1e-12)
    # A_CL = -0.9: 1 - A_CL = 1.9
    assert eq.load_current(1.0, 1e6, 100e3, -0.9) == pytest.approx(1e6 / (1e6 + 100e3 / 1.9), rel=1e-12)
    # a swapped sign (A_CL = +0.9) loses ten times as much: caught
    assert abs(1 - eq.load_current(1.0, 1e6, 100e3, 0.9)) > 5 * abs(1 - eq.load_current(1.0, 1e6, 100e3, -0.9))
    with pytest.raises(ValueError):
        eq.load_current(1.0, 1e6, 100e3, 1.0)


def test_eq2_eq4_eq5_known_answers():
    assert eq.output_impedance(1e6, -1.0) == pytest.approx(2e6)
    v_p = eq.node_voltage(20e-6, 1e6, 100e3, -1.0)
    assert v_p == pytest.approx(20e-6 * 1e6 * 100e3 / 2.1e6, rel=1e-12)
    assert eq.common_mode(20e-6, 1e6, 100e3, -1.0) == 0
    # A_CL = -0.98: half of 0.02 of V_P; the sign follows 1 + A_CL
    cm = eq.common_mode(20e-6, math.inf, 100e3, -0.98)
    assert cm == pytest.approx(0.5 * 0.02 * 20e-6 * 100e3 / 1.98, rel=1e-12)
    assert eq.common_mode(20e-6, math.inf, 100e3, -1.02) == pytest.approx(-cm * 1.98 / 2.02, rel=1e-12)


def test_eq12_slave_gain():
    assert eq.slave_gain(8000.0) == pytest.approx(-8000 / 7999, rel=1e-12)
    assert eq.slave_gain(8000.0) + 1 == pytest.approx(-1 / 7999, rel=1e-9)


def test_slave_noise_reaches_the_load_through_twice_z_p():
    assert abs(eq.slave_noise_to_load(100e-9, 1e6, 1e3, -1.0)) == pytest.approx(100e-9 / 2.001e6, rel=1e-12)
    assert eq.slave_noise_to_load(100e-9, math.inf, 1e3, -1.0) == 0


def test_kit_rf_at_typical():
    # the kit's equations at tt, 27 C, nominal res: the simulator reads 1001.056 Ohm for W 1.41 L 3.14
    head, body = kit.res_high_po(1.41, 3.14, 27.0, 325.0, 1.0, 0.0, 345.8312, 0.514e-3, 0.122e-5)
    assert head + body == pytest.approx(1001.056, rel=1e-5)
    # the body follows tc1, tc2 about 30 C; the head stays
    head_hot, hot = kit.res_high_po(1.41, 3.14, 127.0, 325.0, 1.0, 0.0, 345.8312, 0.514e-3, 0.122e-5)
    tc1, tc2 = 0.514e-3, 0.122e-5
    assert hot / body == pytest.approx((1 + tc1 * 97 + tc2 * 97 ** 2) / (1 - tc1 * 3 + tc2 * 9), rel=1e-12)
    assert head_hot == head


def test_kit_expression_is_plain_arithmetic():
    assert kit.evaluate("325.0+corner_factor*-48.0", {"corner_factor": 1.0}) == pytest.approx(277.0)
    for bad in ("__import__('os')", "gauss(0,1)", "unknown*2"):
        with pytest.raises(ValueError):
            kit.evaluate(bad, {"corner_factor": 1.0})


def test_rf_geometry_read_and_missing():
    rf = ".subckt ddta_rf a b vss\nXR a b vss sky130_fd_pr__res_high_po W=1.41 L=3.14 $ Rf\n.ends ddta_rf\n"
    assert bench.rf_geometry("* other\n" + rf) == (1.41, 3.14)
    with pytest.raises(bench.Missing):
        bench.rf_geometry(rf.replace("ddta_rf", "ddta_rg"))
    with pytest.raises(bench.Missing):
        bench.rf_geometry("XRF x y vss sky130_fd_pr__res_high_po W=1.41 L=3.14")


def test_rf_instance_schematic_and_extracted():
    schematic = ".subckt ddta_core vdd vss x y\nXMR1 dnr mb vss vss m\nXRF x y vss ddta_rf $ Rf\n.ends ddta_core\n"
    extracted = (".subckt ddta_core vdd vss x y\nX5 vss vss vss sky130_fd_pr__res_high_po_1p41 l=3.14\n"
                 "X61 x y vss sky130_fd_pr__res_high_po_1p41 l=3.14\n.ends\n")
    assert bench.rf_instance(schematic) == "xrf"
    assert bench.rf_instance(extracted) == "x61"
    with pytest.raises(bench.Missing):
        bench.rf_instance(schematic.replace("XRF x y", "XRF x z"))


def test_sine_phase_for_ngspice():
    # Re(-j A e^(jwt)) = A sin(wt): phase 0; Re(A e^(jwt)) = A cos = sin(wt + 90)
    assert bench.phasor_angle_deg_of_sine(-1j) == pytest.approx(0.0)
    assert bench.phasor_angle_deg_of_sine(1.0) == pytest.approx(90.0)
