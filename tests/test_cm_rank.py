"""scripts/cm_rank.py: the samples' spread on known values, in both orders, and bad input."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import cm_rank  # noqa: E402


def test_spread_known_values():
    mean, sigma, worst, number = cm_rank.spread([10.0, 30.0, 20.0, 40.0])
    assert mean == pytest.approx(25.0)
    assert sigma == pytest.approx(math.sqrt(125.0))
    assert (worst, number) == (40.0, 4)


def test_spread_worst_first():
    mean, sigma, worst, number = cm_rank.spread([40.0, 30.0, 20.0, 10.0])
    assert mean == pytest.approx(25.0)
    assert (worst, number) == (40.0, 1)


def test_spread_fails_on_no_samples_or_nan():
    with pytest.raises(ValueError):
        cm_rank.spread([])
    with pytest.raises(ValueError):
        cm_rank.spread([12.0, float("nan")])
