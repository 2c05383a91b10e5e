"""Model signals."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import waveform  # noqa: E402

F_DRIVE = waveform.F_DRIVE
HARMONICS = 10
# pp needs the sharp parts of a waveform: the common mode keeps many harmonics
PP_HARMONICS = 200


def spectrum(t, y, t0, periods=2, count=HARMONICS):
    """Complex amplitudes of harmonics 0..count of y over whole periods from t0: y = sum Re(c_k e^(j k w t))."""
    tu, yu = waveform.window(t, y, t0, periods)
    c = np.fft.rfft(yu) * 2 / len(yu)
    c[0] /= 2
    # window() starts at t0, so turn each phase back to t = 0
    k = np.arange(count + 1)
    return c[k * periods] * np.exp(-2j * math.pi * k * F_DRIVE * tu[0])


def fundamental(t, y, t0, periods=2):
    return spectrum(t, y, t0, periods, 1)[1]


def rotate(harmonics, shift):
    """Harmonics c_k of a signal moved later by the phase shift (radians of the fundamental)."""
    k = np.arange(len(harmonics))
    return harmonics * np.exp(-1j * k * shift)


def synthesise(harmonics, points=waveform.N_POINTS, periods=2):
    """Samples of sum Re(c_k e^(j k w t)) over whole periods."""
    theta = 2 * math.pi * periods * np.arange(points) / points
    k = np.arange(len(harmonics))
    return np.real(np.exp(1j * np.outer(theta, k)) @ harmonics)


def scale_harmonics(samples, ratio, periods=2):
    """A waveform over whole periods with its drive scaled by ratio: harmonic n of the drive
    scaled by ratio**n (a weak, memoryless nonlinearity to its leading order), the mean kept,
    bins between harmonics scaled by ratio."""
    c = np.fft.rfft(np.asarray(samples, dtype=float))
    for b in range(1, len(c)):
        c[b] *= ratio ** (b // periods) if b % periods == 0 else ratio
    return np.fft.irfft(c, len(samples))


def scale_phasors(harmonics, ratio):
    """Harmonics c_0..c_N of the drive (complex amplitudes) with harmonic n scaled by ratio**n."""
    return np.asarray(harmonics, dtype=complex) * ratio ** np.arange(len(harmonics))


class LegCurves:
    """The output leg's I(P) against V(P) at a few input levels (the leg deck's ramps).
    delta(v, i) is the change of the current out of P from its value at VREF."""

    def __init__(self, v, currents, vref):
        v = np.asarray(v, dtype=float)
        currents = np.asarray(currents, dtype=float)
        if currents.ndim != 2 or currents.shape[0] != len(v) or currents.shape[1] < 2:
            raise ValueError("leg curves: need V(P) and at least two current columns of its length")
        if np.any(np.diff(v) <= 0):
            keep = np.append(np.diff(v) > 0, True)
            v, currents = v[keep], currents[keep]
            if np.any(np.diff(v) <= 0):
                raise ValueError("leg curves: V(P) does not rise")
        if not v[0] < vref < v[-1]:
            raise ValueError(f"leg curves: VREF {vref} V outside the ramp {v[0]:.3g}..{v[-1]:.3g} V")
        self.v = v
        self.at_vref = np.array([np.interp(vref, v, currents[:, k]) for k in range(currents.shape[1])])
        order = np.argsort(self.at_vref)
        self.at_vref = self.at_vref[order]
        self.delta_columns = (currents - np.array([np.interp(vref, v, currents[:, k])
                                                   for k in range(currents.shape[1])]))[:, order]

    def delta(self, v, i):
        """Change of I(P) at V(P) = v for a leg whose current at VREF is i (arrays of one length)."""
        v = np.clip(np.asarray(v, dtype=float), self.v[0], self.v[-1])
        by_level = np.array([np.interp(v, self.v, self.delta_columns[:, k]) for k in range(len(self.at_vref))])
        out = np.empty(len(v))
        for n in range(len(v)):
            out[n] = np.interp(i[n], self.at_vref, by_level[:, n])
        return out

    def covers(self, i):
        return self.at_vref[0] <= np.min(i) and np.max(i) <= self.at_vref[-1]


def load_waveform(i_o, r_eff, vref, legs, other, iterations=6):
    """One trajectory of the load current: the master's I_o(t) with P held (samples over whole
    periods), the output leg's change along V_P(t) = VREF + r_eff i_L(t), less what the other
    loads on P take (their samples, aligned). Fixed-point iterations on V_P."""
    i_l = np.array(i_o, dtype=float)
    for _ in range(iterations):
        v_p = vref + r_eff * i_l
        i_l = i_o + legs.delta(v_p, i_o) - other
    return i_l


def leg_conductance(i_o, r_eff, vref, legs, periods=2):
    """The output leg's conductance at the drive frequency along one trajectory of the load
    current (quasi-static, from the leg curves): -Re(dI_leg / V_P) at the fundamental."""
    i_l = load_waveform(i_o, r_eff, vref, legs, np.zeros(len(i_o)))
    v_p = vref + r_eff * i_l
    change = np.fft.rfft(legs.delta(v_p, i_o))[periods]
    swing = np.fft.rfft(v_p)[periods]
    if swing == 0:
        raise ValueError("no swing at P: the leg's conductance is undefined")
    return -float(np.real(change / swing))


def thd_pct(samples, periods=2):
    """THD of harmonics 2..10 over the fundamental, as benches/waveform.py sums it."""
    return waveform.thd_pct(samples, periods)


def pp(samples):
    return waveform.pp(samples)


def noise_sum(contributions):
    """Root sum of squares of device contributions (V/rtHz). A contribution that is not finite or
    not positive (the kit's fully-on nfet_g5v0d10v5 gives negative thermal noise, printed nan)
    is left out and named."""
    kept, dropped = 0.0, []
    for name, value in contributions.items():
        if math.isfinite(value) and value > 0:
            kept += value * value
        elif not (math.isfinite(value) and value == 0):
            dropped.append(name)
    return math.sqrt(kept), dropped
