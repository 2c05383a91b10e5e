"""Calibration search."""
import numpy as np

CODES = 64
MID = 32
# trimdac: bits 0..2 binary (1, 2, 4 units), bits 3..5 as seven segments of 8 units, a half unit on TH
BINARY_UNITS = (1, 2, 4)
SEGMENTS = 7
SEGMENT_UNITS = 8


def sar(current, comparator_offset=0.0):
    """The SAR of calctl: code 32 first, one bit a step from the MSB, the bit dropped when the
    comparator reads a positive current; TH raised with the final code. current(code, th) is
    the DC current out of P in A; comparator_offset is in A at the comparator's input (its
    voltage offset over Rcal). Returns (code, residual with TH on)."""
    code = MID
    for bit in range(5, -1, -1):
        code |= 1 << bit
        if current(code, 0) + comparator_offset > 0:
            code &= ~(1 << bit)
    return code, current(code, 1)


def devices_on(code, th):
    """Which DAC devices steer into FA for a code: three binary bits, the segments, the half unit."""
    on = [bool(code >> bit & 1) for bit in range(3)]
    on += [k < code >> 3 for k in range(SEGMENTS)]
    return np.array(on + [bool(th)], dtype=float)


def device_units():
    return np.array(list(BINARY_UNITS) + [SEGMENT_UNITS] * SEGMENTS + [0.5])


def transfer(measured, th_step, mismatch=None):
    """current(code, th) from a measured transfer: measured[code] in A with TH off, th_step the
    current TH adds. mismatch, if given, holds each device's error in A (bits, segments, half unit)."""
    measured = np.asarray(measured, dtype=float)
    if measured.shape != (CODES,):
        raise ValueError(f"the trim transfer needs {CODES} codes, not {measured.shape}")
    if not np.all(np.isfinite(measured)):
        raise ValueError("the trim transfer holds a value that is not a number")
    if np.any(np.diff(measured) <= 0):
        raise ValueError("the trim transfer does not rise with the code")

    def current(code, th):
        value = measured[code] + th * th_step
        if mismatch is not None:
            value += float(devices_on(code, th) @ mismatch)
        return value

    return current


def unit_mismatch(rng, lsb, unit_sigma):
    """Each device's current error in A: a unit's relative sigma, over the square root of its units."""
    units = device_units()
    return rng.normal(0.0, 1.0, len(units)) * unit_sigma / np.sqrt(units) * units * lsb


def worst(values):
    """The largest magnitude and its index."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no worst of an empty or non-finite list")
    index = int(np.argmax(np.abs(values)))
    return abs(float(values[index])), index
