"""Model decks' output."""
import math

import numpy as np
import pytest

import decks


def test_figures_read_and_missing():
    log = "rf_sim_ohm = 1.0010561079e+03\nnoise: note = text\nidc_p_ua = -2.5e-01\n"
    assert decks.figures(log, ["rf_sim_ohm", "idc_p_ua"]) == {"rf_sim_ohm": pytest.approx(1001.0561079),
                                                               "idc_p_ua": -0.25}
    with pytest.raises(decks.DeckError):
        decks.figures(log, ["gm_ddta"])


@pytest.mark.parametrize("garbled", ["x = nan", "x = 1.2.3", "x = inf", "x = failed"])
def test_figures_garbled(garbled):
    with pytest.raises(decks.DeckError):
        decks.figures(garbled, ["x"])


def write(path, text):
    path.write_text(text)
    return path


def test_table_read(tmp_path):
    path = write(tmp_path / "t.txt", "time v(p)\n0 1.65\n1e-9 1.66\n2e-9 1.67\n")
    data = decks.table(path, ["time", "v(p)"])
    assert np.allclose(data["v(p)"], [1.65, 1.66, 1.67])


@pytest.mark.parametrize("text", ["", "time v(p)\n", "time v(p)\n0 1\n1 x\n2 3\n", "time v(p)\n0 1\n1 2 3\n2 3\n",
                                  "time v(q)\n0 1\n1 2\n2 3\n", "time v(p)\n0 1\n1 nan\n2 3\n"])
def test_table_garbled(tmp_path, text):
    with pytest.raises(decks.DeckError):
        decks.table(write(tmp_path / "t.txt", text), ["time", "v(p)"])


def test_table_missing_file(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.table(tmp_path / "none.txt", ["time"])


NOISE_LOG = """== master
onoise_spectrum = 5.0e-08
onoise_r.xm.x1.xrf.rbody = 3.0e-09
onoise_r.xm.x1.xrf.rbody_thermal = 3.0e-09
onoise.m.xm.x1.xmr1.msky130_fd_pr__nfet_g5v0d10v5 = 4.0e-09
onoise.m.xm.x1.xmr1.msky130_fd_pr__nfet_g5v0d10v5.id = 4.0e-09
onoise.m.xt.xmi5n.msky130_fd_pr__nfet_g5v0d10v5 = -nan
onoise.m.xt.xmi5n.msky130_fd_pr__nfet_g5v0d10v5.id = -nan
onoise.m.xt.xmi5n.msky130_fd_pr__nfet_g5v0d10v5.1overf = 1.0e-12
== slave
onoise_spectrum = 3.0e-07
"""


def test_noise_contributions():
    devices, total, patched = decks.noise_contributions(NOISE_LOG, "master")
    assert total == pytest.approx(5e-8)
    assert devices["onoise_r.xm.x1.xrf.rbody"] == pytest.approx(3e-9)
    assert devices["onoise.m.xm.x1.xmr1.msky130_fd_pr__nfet_g5v0d10v5"] == pytest.approx(4e-9)
    # the fully-on switch keeps only its flicker part
    switch = "onoise.m.xt.xmi5n.msky130_fd_pr__nfet_g5v0d10v5"
    assert devices[switch] == pytest.approx(1e-12)
    assert patched == [switch]
    assert len(devices) == 3


def test_noise_missing_or_garbled():
    with pytest.raises(decks.DeckError):
        decks.noise_contributions(NOISE_LOG, "bias")
    with pytest.raises(decks.DeckError):
        decks.noise_contributions("== master\nonoise_spectrum = nan\n", "master")
    with pytest.raises(decks.DeckError):
        decks.noise_contributions("== master\nonoise_spectrum = 1e-9\n", "master")


def corner(tmp_path):
    header = write(tmp_path / "header.spice", "* tt\n.param corner_factor=1\n.temp 27\n.param vdd=3.3\n.param vddd=1.8\n")
    netlist = write(tmp_path / "cells.spice", "* cells\n")
    c = decks.Corner("tt", header, netlist, tmp_path)
    c.read()
    return c


def test_compose_restates_the_corner_last(tmp_path):
    c = corner(tmp_path)
    harness = decks.BENCHES / "harness.sp"
    deck = write(tmp_path / "d.sp", f"title line\n.param vdd=3.0 x=1\n.include sub.sp\n.include {harness}\n"
                                    "V1 a 0 1\n.control\nop\n.endc\n.end\n")
    write(tmp_path / "sub.sp", "* sub\nR1 a 0 {x}\n")
    text = decks.compose(deck, c, {"x": 2}, before_endc=["print v(a)"])
    lines = text.split("\n")
    assert lines[0] == "title line"
    assert lines[1] == f'.include "{c.header}"' and lines[2] == f'.include "{c.netlist}"'
    # a file outside the project stays an include, with its whole path; the project's own is read in
    assert f'.include "{tmp_path / "sub.sp"}"' in lines
    assert "$ROOT" not in text and str(decks.ROOT / "build/cosim/calctl_cosim.so") in text
    assert lines.index("print v(a)") == lines.index(".endc") - 1
    assert lines[-4] == ".param vdd=3.3 vddd=1.8 x=2"
    assert lines[-1] == "" and lines[-2] == ".end"


def test_compose_needs_an_end(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.compose(write(tmp_path / "d.sp", "title\nV1 a 0 1\n"), corner(tmp_path))


def test_corner_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(decks.DeckError):
        decks.Corner.from_environment()
