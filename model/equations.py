"""Destac equations."""
import numpy as np

# Equation numbers are those of "A 199 uW, 82.9% Efficiency Current Driver with Active
# Common-Mode Reduction for Impedance-Based Tactile Sensors", sections II and III. The master's
# output impedance R_o of the paper is Z_P here: everything on P that takes current from the load.
REFERENCE = ("A 199 uW, 82.9% Efficiency Current Driver with Active Common-Mode Reduction "
             "for Impedance-Based Tactile Sensors")


def ddta_gm(i_o, v_in, v_rf):
    """Open-loop Gm_DDTA from the loop's own signals, "A 199 uW ... Tactile Sensors" eq. (6):
    Gm_DDTA [(V_1P - V_1N) - I_o R_f] = I_o, where v_rf = I_o R_f is the voltage across Rf."""
    error = v_in - v_rf
    if error == 0:
        raise ValueError("no error voltage at the DDTA's input: Gm_DDTA is unbounded")
    return i_o / error


def master_gm(gm_ddta, rf):
    """Closed-loop transconductance of the master, "A 199 uW ... Tactile Sensors" eq. (7): Gm_M = Gm_DDTA / (1 + Gm_DDTA Rf)."""
    if rf <= 0:
        raise ValueError(f"Rf must be positive, not {rf}")
    return gm_ddta / (1 + gm_ddta * rf)


def master_current(v_in, gm_ddta, rf, leg_ratio):
    """Current the output leg pushes into P held at VREF: I_o = Gm_M v_in, "A 199 uW ... Tactile Sensors" eq. (7), times the
    output leg's copy of the replica leg through Rf."""
    return leg_ratio * master_gm(gm_ddta, rf) * v_in


def attenuator_gain(tap_ratio, r_string, r_source):
    """Input attenuator of the amplitude setting, from the two sources' open-circuit differential
    voltage v_s to the master's input gates: v_in = a_k v_s R_string / (R_string + 2 R_source).
    The string across INP and INN loads the two sources of R_source each; the selected taps feed
    gates that draw no current, so the switches carry none and a_k is the string's own ratio
    (1, 1/2, 1/4, 1/8)."""
    if r_string <= 0 or r_source < 0:
        raise ValueError(f"the string ({r_string} Ohm) must be positive and the sources ({r_source} Ohm) not negative")
    if not 0 < tap_ratio <= 1:
        raise ValueError(f"a tap ratio lies in (0, 1], not {tap_ratio}")
    return tap_ratio * r_string / (r_string + 2 * r_source)


def setting_current(v_source, tap_ratio, r_string, r_source, gm_ddta, rf, leg_ratio):
    """Current into P held at VREF at amplitude setting k: eq. (7) with the attenuator before the
    master, I_o = k_leg Gm_M a_k v_in, v_in = v_s R_string / (R_string + 2 R_source). The setting
    is a step of the master's Gm; the master's loop, legs and Rf are those of the full scale."""
    return master_current(attenuator_gain(tap_ratio, r_string, r_source) * v_source, gm_ddta, rf, leg_ratio)


def load_current(i_o, z_p, z_l, a_cl):
    """Load current, "A 199 uW ... Tactile Sensors" eq. (1): I_L = I_o Z_P / (Z_P + Z_L / (1 - A_CL)).
    z_p = inf stands for a node that loses nothing."""
    if a_cl == 1:
        raise ValueError("A_CL = 1 leaves no current through the load")
    if np.isinf(z_p):
        return i_o
    return i_o * z_p / (z_p + z_l / (1 - a_cl))


def output_impedance(z_p, a_cl):
    """Differential output impedance, "A 199 uW ... Tactile Sensors" eq. (2): R_out = (1 - A_CL) R_o."""
    return (1 - a_cl) * z_p


def node_voltage(i_o, z_p, z_l, a_cl):
    """Signal at P, "A 199 uW ... Tactile Sensors" eq. (4): V_+ = I_o R_o Z_L / (Z_L + (1 - A_CL) R_o)."""
    if np.isinf(z_p):
        return i_o * z_l / (1 - a_cl)
    return i_o * z_p * z_l / (z_l + (1 - a_cl) * z_p)


def common_mode(i_o, z_p, z_l, a_cl):
    """Common mode on the load, "A 199 uW ... Tactile Sensors" eq. (5): V_cm = (1/2) I_o R_o Z_L (1 + A_CL) / (Z_L + (1 - A_CL) R_o)."""
    return 0.5 * (1 + a_cl) * node_voltage(i_o, z_p, z_l, a_cl)


def slave_gain(a_ol):
    """Closed-loop gain of the slave inverter, "A 199 uW ... Tactile Sensors" eq. (12): A_CL = A_OL / (1 - A_OL)."""
    if a_ol == 1:
        raise ValueError("A_OL = 1 has no closed-loop gain")
    return a_ol / (1 - a_ol)


def slave_noise_to_load(v_nq, z_p, z_l, a_cl):
    """Load current from a noise voltage v_nq at the slave's output. KCL at P, "A 199 uW ... Tactile Sensors" eq. (3), with
    V_- = A_CL V_+ + v_nq and no master signal gives I_L = -v_nq / (Z_L + (1 - A_CL) Z_P)."""
    if np.isinf(z_p):
        return 0.0 * v_nq
    return -v_nq / (z_l + (1 - a_cl) * z_p)
