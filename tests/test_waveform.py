"""benches/waveform.py: known signals, the order of the two windows, and inputs that must fail."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import waveform as wave  # noqa: E402

F = wave.F_DRIVE


def write(path, t, cols):
    with open(path, "w") as f:
        f.write(" ".join(["time"] + list(cols)) + "\n")
        for k in range(len(t)):
            f.write(" ".join(f"{v:.12e}" for v in [t[k]] + [c[k] for c in cols.values()]) + "\n")


def record(tmp_path, i, la, lb, t_end=24e-6, n=3000, name="w.txt"):
    # non-uniform time steps, as a transient writes them
    u = np.linspace(0, 1, n)
    t = t_end * (u + 0.02 * np.sin(2 * math.pi * 3 * u) / (2 * math.pi * 3))
    write(tmp_path / name, t, {"iload": i(t), "v(la)": la(t), "v(lb)": lb(t)})
    return name


def run(tmp_path, monkeypatch, capsys, argv):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wave.main(argv) == 0
    out = {}
    for line in capsys.readouterr().out.splitlines():
        k, v = line.split(" = ")
        out[k] = float(v)
    return out


def test_known_sine_with_third_harmonic(tmp_path, monkeypatch, capsys):
    # 20 uA amplitude and 1% third harmonic; CM of 5 mV amplitude at twice the drive frequency
    i = lambda t: 20e-6 * np.sin(2 * math.pi * F * t) + 0.2e-6 * np.sin(2 * math.pi * 3 * F * t)
    la = lambda t: 1.65 + 1.0 * np.sin(2 * math.pi * F * t) + 5e-3 * np.cos(2 * math.pi * 2 * F * t)
    lb = lambda t: 1.65 - 1.0 * np.sin(2 * math.pi * F * t) + 5e-3 * np.cos(2 * math.pi * 2 * F * t)
    name = record(tmp_path, i, la, lb)
    out = run(tmp_path, monkeypatch, capsys, [name, "--start", "8e-6"])
    assert out["thd_pct"] == pytest.approx(1.0, rel=0.02)
    assert out["cm_mvpp"] == pytest.approx(10.0, rel=0.02)
    # pp of the distorted sine: 2 x 20 uA less a little from the third harmonic's phase
    assert 39.0 < out["iload_uapp"] < 40.5


def test_pure_sine_has_no_distortion(tmp_path, monkeypatch, capsys):
    i = lambda t: 20e-6 * np.sin(2 * math.pi * F * t)
    z = lambda t: 1.65 + 0 * t
    name = record(tmp_path, i, z, z)
    out = run(tmp_path, monkeypatch, capsys, [name, "--start", "8e-6"])
    assert out["thd_pct"] < 0.01
    assert out["iload_uapp"] == pytest.approx(40.0, rel=1e-3)
    assert out["cm_mvpp"] < 1e-6


@pytest.mark.parametrize("a1,a2,dev", [(20e-6, 18e-6, 10.0), (18e-6, 20e-6, 100 * (20 / 18 - 1))])
def test_ratio_windows_in_both_orders(tmp_path, monkeypatch, capsys, a1, a2, dev):
    i = lambda t: np.where(t < 24e-6, a1, a2) * np.sin(2 * math.pi * F * t)
    z = lambda t: 0 * t
    name = record(tmp_path, i, z, z, t_end=48e-6, n=6000)
    out = run(tmp_path, monkeypatch, capsys, [name, "--start", "8e-6", "--start", "32e-6"])
    assert out["iload_1k_uapp"] == pytest.approx(2 * a1 * 1e6, rel=1e-3)
    assert out["iload_100k_uapp"] == pytest.approx(2 * a2 * 1e6, rel=1e-3)
    assert out["deviation_pct"] == pytest.approx(dev, rel=1e-2)


def test_window_beyond_record_fails(tmp_path, monkeypatch):
    i = lambda t: 20e-6 * np.sin(2 * math.pi * F * t)
    name = record(tmp_path, i, i, i, t_end=20e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        wave.main([name, "--start", "8e-6"])


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        wave.main(["nothing.txt", "--start", "8e-6"])


@pytest.mark.parametrize("text", [
    "",
    "time iload v(la) v(lb)\n0 1 2 3\n1e-6 1 2\n",           # ragged
    "time iload v(la) v(lb)\n0 1 2 3\n1e-6 1 2 x3\n",        # garbled number
    "time iload v(la) v(lb)\n0 1 2 3\n1e-6 1 nan 3\n",       # not finite
])
def test_garbled_table_fails(tmp_path, text):
    p = tmp_path / "g.txt"
    p.write_text(text)
    with pytest.raises(ValueError):
        wave.read_table(str(p))


def test_missing_column_fails(tmp_path, monkeypatch):
    t = np.linspace(0, 24e-6, 500)
    write(tmp_path / "c.txt", t, {"iload": np.sin(2 * math.pi * F * t)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        wave.main(["c.txt", "--start", "8e-6"])


def test_repeated_breakpoint_is_kept_once(tmp_path, monkeypatch, capsys):
    # ngspice writes a breakpoint twice; the figure must equal that of the clean record
    t = np.linspace(0, 24e-6, 3001)
    i = 20e-6 * np.sin(2 * math.pi * F * t)
    write(tmp_path / "a.txt", t, {"iload": i, "v(la)": 0 * t, "v(lb)": 0 * t})
    t2 = np.insert(t, 1500, t[1500])
    i2 = np.insert(i, 1500, i[1500])
    write(tmp_path / "b.txt", t2, {"iload": i2, "v(la)": 0 * t2, "v(lb)": 0 * t2})
    a = run(tmp_path, monkeypatch, capsys, ["a.txt", "--start", "8e-6"])
    b = run(tmp_path, monkeypatch, capsys, ["b.txt", "--start", "8e-6"])
    assert a["iload_uapp"] == pytest.approx(40.0, rel=1e-3)
    assert b["iload_uapp"] == pytest.approx(a["iload_uapp"], rel=1e-9)


def test_time_going_back_fails(tmp_path, monkeypatch):
    t = np.linspace(0, 24e-6, 3001)
    t[1500], t[1501] = t[1501], t[1500]
    write(tmp_path / "w.txt", t, {"iload": np.sin(2 * math.pi * F * t), "v(la)": 0 * t, "v(lb)": 0 * t})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        wave.main(["w.txt", "--start", "8e-6"])


def split_record(tmp_path, inphase, quad, h2, h4, t_end=24e-6, n=3000, name="s.txt"):
    # P = VREF + 1 V sin(wt); the CM carries the given amplitudes (V) of each part
    u = np.linspace(0, 1, n)
    t = t_end * (u + 0.02 * np.sin(2 * math.pi * 3 * u) / (2 * math.pi * 3))
    w = 2 * math.pi * F
    p = 1.65 + 1.0 * np.sin(w * t)
    cm = (inphase * np.sin(w * t) + quad * np.cos(w * t) + h2 * np.cos(2 * w * t)
          + h4 * np.sin(4 * w * t))
    q = 2 * 1.65 - p + 2 * cm
    write(tmp_path / name, t, {"iload": 20e-6 * np.sin(w * t), "v(la)": p, "v(lb)": q,
                               "v(p)": p, "v(vref)": 1.65 + 0 * t})
    return name


def test_cm_split_known_parts(tmp_path, monkeypatch, capsys):
    # distinct amplitudes: a factor of 2, a swap of in-phase and quadrature, or a reference taken
    # from Q (which flips both signs) each moves a figure far outside the tolerance
    name = split_record(tmp_path, inphase=3e-3, quad=-7e-3, h2=2e-3, h4=0.5e-3)
    out = run(tmp_path, monkeypatch, capsys, [name, "--start", "8e-6", "--split"])
    assert out["cm_h1_inphase_mvpp"] == pytest.approx(6.0, abs=0.05)
    assert out["cm_h1_quad_mvpp"] == pytest.approx(-14.0, abs=0.05)
    assert out["cm_h2_mvpp"] == pytest.approx(4.0, abs=0.05)
    u = np.linspace(0, 1, 100000, endpoint=False)
    even = 2e-3 * np.cos(2 * 2 * math.pi * u) + 0.5e-3 * np.sin(4 * 2 * math.pi * u)
    assert out["cm_even_mvpp"] == pytest.approx(1e3 * (even.max() - even.min()), abs=0.05)
    assert out["cm_mvpp"] > 14.0


def test_cm_split_quadrature_lead_is_positive(tmp_path, monkeypatch, capsys):
    # the slave's lag: Q = -P (1 - j e) puts a CM that leads P by 90 degrees
    name = split_record(tmp_path, inphase=0.0, quad=10e-3, h2=0.0, h4=0.0)
    out = run(tmp_path, monkeypatch, capsys, [name, "--start", "8e-6", "--split"])
    assert out["cm_h1_quad_mvpp"] == pytest.approx(20.0, abs=0.05)
    assert abs(out["cm_h1_inphase_mvpp"]) < 0.05
    assert out["cm_h2_mvpp"] < 0.05 and out["cm_even_mvpp"] < 0.05


def test_cm_split_needs_its_columns(tmp_path, monkeypatch):
    i = lambda t: 20e-6 * np.sin(2 * math.pi * F * t)
    name = record(tmp_path, i, i, i)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        wave.main([name, "--start", "8e-6", "--split"])


def test_cm_split_short_record_fails(tmp_path, monkeypatch):
    name = split_record(tmp_path, 3e-3, 7e-3, 2e-3, 0.0, t_end=20e-6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        wave.main([name, "--start", "8e-6", "--split"])


def test_cm_split_garbled_record_fails(tmp_path, monkeypatch):
    name = split_record(tmp_path, 3e-3, 7e-3, 2e-3, 0.0)
    lines = (tmp_path / name).read_text().splitlines()
    lines[1500] = lines[1500].replace("e-", "x-", 1)
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        wave.main([name, "--start", "8e-6", "--split"])


def step_record(tmp_path, first, second, t_step, t_end, n):
    # a sine of amplitude `first` to t_step, then `second`; the load's ends held at 1.65 V
    i = lambda t: np.where(t < t_step, first, second) * np.sin(2 * math.pi * F * t)
    z = lambda t: 1.65 + 0 * t
    return record(tmp_path, i, z, z, t_end=t_end, n=n)


def test_swing_fixed_window(tmp_path, monkeypatch, capsys):
    # 25 uA amplitude to 24 us, then 28 uA (the fixed input at a low Rf)
    name = step_record(tmp_path, 25e-6, 28e-6, 24e-6, 48e-6, 6000)
    out = run(tmp_path, monkeypatch, capsys, [name, "--start", "8e-6", "--fixed-start", "32e-6"])
    assert out["iload_uapp"] == pytest.approx(50.0, rel=1e-3)
    assert out["iload_fixed_uapp"] == pytest.approx(56.0, rel=1e-3)
    assert out["thd_fixed_pct"] < 0.01


def test_drive_input_window(tmp_path, monkeypatch, capsys):
    # 20 uA amplitude to 42.5 us (40 uA pp set from Rf), then 17.9 uA (40 mV pp at a high Rf)
    i = lambda t: np.where(t < 42.5e-6, 20e-6, 17.9e-6) * np.sin(2 * math.pi * F * t)
    la = lambda t: 1.5 + 1.0 * np.sin(2 * math.pi * F * t) + 4e-3 * np.sign(np.sin(2 * math.pi * F * t))
    lb = lambda t: 1.5 - 1.0 * np.sin(2 * math.pi * F * t) + 4e-3 * np.sign(np.sin(2 * math.pi * F * t))
    name = record(tmp_path, i, la, lb, t_end=54.5e-6, n=9000)
    argv = [name, "--start", "26.5e-6", "--input-start", "46.5e-6"]
    out = run(tmp_path, monkeypatch, capsys, argv)
    assert out["iload_set_uapp"] == pytest.approx(40.0, rel=1e-3)
    assert out["iload_uapp"] == pytest.approx(35.8, rel=1e-3)
    assert out["cm_mvpp"] == pytest.approx(8.0, rel=0.02)
    assert out["thd_pct"] < 0.01


def test_drive_input_window_larger(tmp_path, monkeypatch, capsys):
    # the other order: the fixed input drives more than the set 40 uA pp (a low Rf)
    name = step_record(tmp_path, 20e-6, 22.3e-6, 42.5e-6, 54.5e-6, 9000)
    out = run(tmp_path, monkeypatch, capsys, [name, "--start", "26.5e-6", "--input-start", "46.5e-6"])
    assert out["iload_set_uapp"] == pytest.approx(40.0, rel=1e-3)
    assert out["iload_uapp"] == pytest.approx(44.6, rel=1e-3)


def test_drive_input_window_past_record_fails(tmp_path, monkeypatch, capsys):
    # the record ends at 50 us, before the fixed window's period from 46.5 us does
    name = step_record(tmp_path, 20e-6, 20e-6, 42.5e-6, 50e-6, 9000)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        wave.main([name, "--start", "26.5e-6", "--input-start", "46.5e-6"])


def amp_record(tmp_path, amplitudes, dcs, thirds=(0, 0, 0, 0), idd=(150e-6, 145e-6, 143e-6, 142e-6),
               bits=None, vddd=1.8, name="a.txt"):
    # four settings of 9 us each from 13.5 us (the amplitude bench's timing), AMP counting 00..11
    t = np.linspace(0, 49.5e-6, 12000)
    k = np.clip(((t - 13.5e-6) // 9e-6).astype(int) + 1, 0, 3)
    w = 2 * math.pi * F * t
    a = np.array(amplitudes)[k]
    i = np.array(dcs)[k] + a * np.sin(w) + np.array(thirds)[k] * a * np.sin(3 * w)
    code = k if bits is None else np.array(bits)[k]
    write(tmp_path / name, t, {"iload": i, "idd": np.array(idd)[k], "v(la)": 0 * t, "v(lb)": 0 * t,
                               "v(amp0)": vddd * (code & 1), "v(amp1)": vddd * (code >> 1 & 1)})
    return name


def amp_run(tmp_path, monkeypatch, capsys, name):
    return run(tmp_path, monkeypatch, capsys, [name, "--start", "5.5e-6", "--step", "9e-6", "--periods", "1",
                                               "--vddd", "1.8"])


def test_amp_settings_known_steps(tmp_path, monkeypatch, capsys):
    # half 2% high, quarter exact, eighth 1% low; 1% third harmonic at full scale only
    amps = [25e-6, 12.75e-6, 6.25e-6, 3.09375e-6]
    name = amp_record(tmp_path, amps, [0.30e-6, 0.25e-6, -0.40e-6, 0.20e-6], thirds=(0.01, 0, 0, 0))
    out = amp_run(tmp_path, monkeypatch, capsys, name)
    assert out["step_half_pct"] == pytest.approx(2.0, abs=0.01)
    assert out["step_quarter_pct"] == pytest.approx(0.0, abs=0.01)
    assert out["step_eighth_pct"] == pytest.approx(-1.0, abs=0.01)
    assert out["step_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert out["thd_full_pct"] == pytest.approx(1.0, rel=0.01)
    assert out["thd_worst_pct"] == pytest.approx(1.0, rel=0.01)
    assert out["idc_quarter_ua"] == pytest.approx(-0.40, abs=1e-3)
    assert out["idc_worst_ua"] == pytest.approx(0.40, abs=1e-3)
    assert out["idc_change_ua"] == pytest.approx(0.70, abs=1e-3)
    assert out["idd_full_ua"] == pytest.approx(150.0, rel=1e-6)
    assert out["idd_worst_ua"] == pytest.approx(150.0, rel=1e-6)
    assert out["iload_eighth_uapp"] == pytest.approx(2 * 3.09375, rel=1e-3)


@pytest.mark.parametrize("amps,worst", [([25e-6, 12.0e-6, 6.25e-6, 3.125e-6], 4.0),
                                        ([25e-6, 12.5e-6, 6.25e-6, 3.0e-6], 4.0),
                                        ([25e-6, 12.5e-6, 6.5e-6, 3.125e-6], 4.0)])
def test_amp_settings_worst_step_wherever_it_is(tmp_path, monkeypatch, capsys, amps, worst):
    name = amp_record(tmp_path, amps, [0, 0, 0, 0])
    out = amp_run(tmp_path, monkeypatch, capsys, name)
    assert out["step_error_pct"] == pytest.approx(worst, abs=0.01)


def test_amp_settings_wrong_count_fails(tmp_path, monkeypatch):
    # AMP counting in the wrong order (00, 10, 01, 11): the windows are not the settings named
    name = amp_record(tmp_path, [25e-6, 12.5e-6, 6.25e-6, 3.125e-6], [0, 0, 0, 0], bits=[0, 2, 1, 3])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        wave.main([name, "--start", "5.5e-6", "--step", "9e-6", "--periods", "1", "--vddd", "1.8"])


def test_amp_settings_need_their_columns_and_level(tmp_path, monkeypatch):
    t = np.linspace(0, 49.5e-6, 6000)
    write(tmp_path / "n.txt", t, {"iload": np.sin(2 * math.pi * F * t), "v(la)": 0 * t, "v(lb)": 0 * t})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    with pytest.raises(ValueError):
        wave.main(["n.txt", "--start", "5.5e-6", "--step", "9e-6", "--periods", "1", "--vddd", "1.8"])
    name = amp_record(tmp_path, [25e-6, 12.5e-6, 6.25e-6, 3.125e-6], [0, 0, 0, 0])
    with pytest.raises(ValueError):
        wave.main([name, "--start", "5.5e-6", "--step", "9e-6", "--periods", "1"])
