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
