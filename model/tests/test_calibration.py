"""Calibration search."""
import numpy as np
import pytest

import calibration as cal

LSB = 0.5e-6


def ideal(offset):
    measured = offset + (np.arange(64) - 32) * LSB
    return cal.transfer(measured, LSB / 2)


@pytest.mark.parametrize("offset_lsb", [-31.4, -10.0, -0.3, 0.0, 0.2, 7.75, 30.9])
def test_residual_within_half_lsb_inside_the_range(offset_lsb):
    code, residual = cal.sar(ideal(offset_lsb * LSB))
    # the search ends on the largest code whose current is not positive, TH adds half an LSB
    assert code == int(np.floor(32 - offset_lsb + 1e-9))
    assert abs(residual) <= LSB / 2 + 1e-15


def test_known_code():
    # offset -5.3 LSB: I(code) = (code - 37.3) LSB, the last negative code is 37
    code, residual = cal.sar(ideal(-5.3 * LSB))
    assert code == 37
    assert residual == pytest.approx((37 - 37.3 + 0.5) * LSB)


def test_comparator_offset_sign():
    # a positive offset at the comparator reads the current as higher, so the code ends lower
    base, _ = cal.sar(ideal(-5.3 * LSB))
    assert cal.sar(ideal(-5.3 * LSB), +2 * LSB)[0] == base - 2
    assert cal.sar(ideal(-5.3 * LSB), -2 * LSB)[0] == base + 2


def test_out_of_range_saturates():
    assert cal.sar(ideal(-40 * LSB))[0] == 63
    assert cal.sar(ideal(40 * LSB))[0] == 0


def test_devices_on_match_the_decoder():
    assert list(cal.devices_on(0, 0)) == [0] * 11
    assert list(cal.devices_on(63, 1)) == [1] * 11
    # code 37 = 0b100101: bits 0 and 2, four segments
    assert list(cal.devices_on(37, 0)) == [1, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0]
    assert cal.devices_on(37, 0) @ cal.device_units() == 37


def test_transfer_refuses_garbled():
    with pytest.raises(ValueError):
        cal.transfer(np.arange(63) * LSB, LSB / 2)
    with pytest.raises(ValueError):
        cal.transfer(np.r_[np.arange(63) * LSB, np.nan], LSB / 2)
    with pytest.raises(ValueError):
        cal.transfer(-np.arange(64) * LSB, LSB / 2)


def test_worst_in_both_orders():
    values = [0.2e-6, -0.7e-6, 0.5e-6]
    assert cal.worst(values) == (pytest.approx(0.7e-6), 1)
    assert cal.worst(values[::-1]) == (pytest.approx(0.7e-6), 1)
    with pytest.raises(ValueError):
        cal.worst([])
