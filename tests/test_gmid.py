"""gm/ID sweep: a physical bound on a real sweep, and garbled ngspice output that must fail."""
import os
import sys
import tempfile

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "gmid"))
import sweep  # noqa: E402

UT_27C = 1.380649e-23 * 300.15 / 1.602176634e-19


def test_gm_id_below_weak_inversion_limit():
    # gm/ID can never exceed 1/UT (38.6 /V at 27 C); subthreshold slope n > 1 keeps it lower.
    with tempfile.TemporaryDirectory() as work:
        for dev in ("nfet", "pfet"):
            rows = sweep.sweep(dev, 1, work)
            peak = max(r["gm_id"] for r in rows)
            assert 10 < peak < 1 / UT_27C, (dev, peak)
            # strong inversion at the top of the sweep: gm/ID well below its peak
            assert rows[-1]["gm_id"] < peak / 2


def test_parse_known_table():
    text = "v-sweep vgs id gm gds vdsat\n 0.5 0.5 1e-6 2e-5 1e-8 0.1\n"
    rows = sweep.table(sweep.parse_wrdata(text), width=2.0)
    assert rows[0]["gm_id"] == pytest.approx(20.0)
    assert rows[0]["id_w"] == pytest.approx(0.5e-6)


@pytest.mark.parametrize("text", [
    "",
    "vgs id gm gds vdsat\n0.5 1e-6 2e-5 1e-8 0.1\n",             # header without the sweep column
    "v-sweep vgs id gm gds vdsat\n0.5 0.5 1e-6 2e-5 1e-8\n",      # a field missing
    "v-sweep vgs id gm gds vdsat\n0.5 0.5 1e-6 nan 1e-8 0.1\n",   # not finite
    "v-sweep vgs id gm gds vdsat\n0.5 0.5 1e-6 2e-5x 1e-8 0.1\n", # garbled number
    "v-sweep vgs id gm gds vdsat\n",                              # no rows
])
def test_garbled_input_fails(text):
    with pytest.raises(ValueError):
        sweep.parse_wrdata(text)
