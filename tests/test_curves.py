"""scripts/curves.py: known inputs give known numbers, the worst in both orders, and inputs that must fail."""
import os
import struct
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import curves  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def png_size(path):
    with open(path, "rb") as f:
        head = f.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[n] for n in names))
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.10e}" for v in r) + "\n" for r in rows))


# ---- common mode of each sample ----

def test_worst_cm_sample_per_corner():
    samples, empty = curves.read_cm_samples(case("curves_values.csv"))
    assert curves.worst_per_corner(samples) == {"tt": (2, 52.7), "ss_cold": (1, 59.7), "ff_hot": (2, 57.6)}
    assert empty == ["ss_cold sample 3"]


def test_nominal_run_is_not_a_sample():
    samples, _ = curves.read_cm_samples(case("curves_values.csv"))
    assert (0, 30.0) in samples["tt"]
    assert curves.worst_per_corner({"tt": [(0, 70.0), (1, 40.0)]}) == {"tt": (1, 40.0)}


def test_worst_in_both_orders():
    assert curves.worst_per_corner({"tt": [(1, 40.0), (2, 45.0)]}) == {"tt": (2, 45.0)}
    assert curves.worst_per_corner({"tt": [(1, 45.0), (2, 40.0)]}) == {"tt": (1, 45.0)}
    samples, _ = curves.read_cm_samples(case("curves_values.csv"))
    backward = {c: list(reversed(v)) for c, v in samples.items()}
    assert curves.worst_per_corner(backward) == curves.worst_per_corner(samples)


def test_garbled_values_fail():
    with pytest.raises(ValueError):
        curves.read_cm_samples(case("curves_values_garbled.csv"))


def test_values_in_another_unit_fail():
    with pytest.raises(ValueError):
        curves.read_cm_samples(case("curves_values_volts.csv"))


def test_values_without_samples_fail():
    with pytest.raises(ValueError):
        curves.read_cm_samples(case("curves_values_nominal_only.csv"))


def test_missing_values_fail():
    with pytest.raises(FileNotFoundError):
        curves.read_cm_samples(case("no_such_values.csv"))


# ---- the model's records ----

def test_thd_records_by_corner_and_source():
    data = curves.read_thd_amplitude(case("thd_amplitude.csv"))
    assert set(data) == {("tt", "model"), ("tt", "transistor"), ("ss_cold", "model"), ("ff_hot", "model")}
    i, thd = data[("tt", "model")]
    assert list(i) == [5, 20, 40] and list(thd) == [0.1, 0.2, 0.4]


def test_thd_record_with_an_unknown_source_fails():
    with pytest.raises(ValueError):
        curves.read_thd_amplitude(case("thd_amplitude_garbled.csv"))


def test_missing_thd_record_names_its_maker():
    with pytest.raises(FileNotFoundError, match="make model-thd"):
        curves.read_thd_amplitude(case("no_such_thd.csv"))


def test_trim_records_sorted_by_code():
    data = curves.read_trim_transfer(case("trim_transfer.csv"))
    code, idc = data["ss_cold"]
    assert list(code) == [0, 1, 2] and list(idc) == [-16.0, -15.5, -15.0]
    assert list(data["ff_hot"][0]) == [0, 63]


def test_trim_record_with_a_repeated_code_fails():
    with pytest.raises(ValueError):
        curves.read_trim_transfer(case("trim_transfer_garbled.csv"))


def test_trim_record_with_a_code_out_of_range_fails():
    with pytest.raises(ValueError):
        curves.read_trim_transfer(case("trim_transfer_code_64.csv"))


def test_trim_record_with_another_header_fails():
    with pytest.raises(ValueError):
        curves.read_trim_transfer(case("trim_transfer_other_header.csv"))


# ---- the record benches' tables ----

def test_table_without_its_column_fails(tmp_path):
    write_table(tmp_path / "t.txt", {"frequency": [1, 2, 3], "other": [1, 2, 3]})
    with pytest.raises(ValueError):
        curves.read_table(tmp_path / "t.txt", ["frequency", "iload_ms"])


def test_table_with_nan_fails(tmp_path):
    write_table(tmp_path / "t.txt", {"frequency": [1, 2, 3], "iload_ms": [1, float("nan"), 1]})
    with pytest.raises(ValueError):
        curves.read_table(tmp_path / "t.txt", ["frequency", "iload_ms"])


def test_trim_code_from_the_pins():
    high, low = np.array([1.8]), np.array([0.0])
    # T5..T0 = 100001
    assert curves.trim_code([high, low, low, low, low, high], 1.8)[0] == 33


def frequency_run(root, corners=curves.CORNERS):
    (root / "netlists").mkdir(parents=True)
    (root / "netlists" / "dda_core.spice").write_text("")
    f = np.array([1e4, 1e5, 1e6])
    for c in corners:
        for bench in ("response", "zout"):
            (root / "spec" / bench / c).mkdir(parents=True)
        for load in ("1k", "100k"):
            write_table(root / "spec" / "response" / c / f"response_{load}.txt",
                        {"frequency": f, "iload_ms": [1.0, 1.0, 0.5], "phase_deg": [0, 0, -10]})
        write_table(root / "spec" / "zout" / c / "zout_curve.txt",
                    {"frequency": f, "zdiff_ohm": [1e7, 1e6, 1e5], "zphase_deg": [-90, -90, -90]})
    return root


def test_frequency_record_in_uapp(tmp_path):
    data = curves.read_frequency(frequency_run(tmp_path / "run"))
    f, i = data["tt"]["100 kOhm"]
    assert list(i) == [40.0, 40.0, 20.0]
    assert "extracted" in curves.run_source(tmp_path / "run")


def test_frequency_record_missing_a_corner_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="ff_hot"):
        curves.read_frequency(frequency_run(tmp_path / "run", corners=("tt", "ss_cold")))


def test_source_unknown_without_netlists(tmp_path):
    with pytest.raises(FileNotFoundError):
        curves.run_source(tmp_path)


def test_calibration_record(tmp_path):
    root = tmp_path / "run"
    (root / "spec" / "sequence" / "tt").mkdir(parents=True)
    t = np.linspace(0, 10e-6, 101)
    step = lambda t0: np.where(t >= t0, 1.8, 0.0)  # noqa: E731
    write_table(root / "spec" / "sequence" / "tt" / "sequence_wave.txt", {
        "time": t, "v(rst_n)": step(2e-6), "v(t5)": np.full_like(t, 1.8), "v(t4)": step(20e-6),
        "v(t3)": step(20e-6), "v(t2)": step(20e-6), "v(t1)": step(20e-6), "v(t0)": step(4e-6),
        "v(th)": step(6e-6), "v(cmp)": step(3e-6), "v(done)": step(6e-6), "v(cal)": 1.8 - step(7e-6),
        "idc_ua": np.ones_like(t), "iload_ua": np.full_like(t, 5.0), "v(vddd)": np.full_like(t, 1.8)})
    rec = curves.read_calibration(root)
    assert rec["final_code"] == 33
    assert rec["release_us"] == pytest.approx(1.95, abs=0.05)
    assert rec["done_us"] == pytest.approx(5.95, abs=0.05)
    after = rec["time_us"] > 6.0
    assert np.all(np.isnan(rec["idc_ua"][after])) and np.all(rec["iload_ua"][after] == 5.0)


# ---- the command ----

def test_missing_input_fails_and_draws_nothing(tmp_path, capsys):
    assert curves.main(["thd_amplitude", "--run", "test", "--model", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
    assert "make model-thd" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_model_figures_are_small(tmp_path):
    model = tmp_path / "model"
    model.mkdir()
    for name in ("thd_amplitude.csv", "trim_transfer.csv"):
        (model / name).write_text(open(case(name)).read())
    assert curves.main(["thd_amplitude", "trim_transfer", "--run", "test", "--model", str(model), "--out", str(tmp_path)]) == 0
    for name in ("curve_thd_amplitude.png", "curve_trim_transfer.png"):
        assert png_size(tmp_path / name) == (700, 450)
        assert (tmp_path / name).stat().st_size < 100_000


def test_unknown_figure_is_refused():
    with pytest.raises(SystemExit):
        curves.main(["bode", "--run", "test"])


def test_record_figures_are_small(tmp_path):
    run = frequency_run(tmp_path / "run")
    assert curves.main(["frequency", "--run", "test", "--frequency", str(run), "--out", str(tmp_path)]) == 0
    assert png_size(tmp_path / "curve_frequency.png") == (700, 450)
    assert (tmp_path / "curve_frequency.png").stat().st_size < 100_000


def test_values_path_named_from_the_runs_build_folder():
    assert curves.run_path("/work/clone/build/signoff/destac/spec/values.csv") == "build/signoff/destac/spec/values.csv"
    assert curves.run_path("values.csv") == "values.csv"


# ---- the amplitude setting ----

def write_amp_run(root, corner, text):
    folder = root / "spec" / "amp" / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


AMP_LOG = ("iload_full_uapp = 49.32\nthd_full_pct = 1.06\niload_half_uapp = 24.82\nthd_half_pct = 0.352\n"
           "iload_quarter_uapp = 12.41\nthd_quarter_pct = 0.148\niload_eighth_uapp = 6.21\nthd_eighth_pct = 0.074\n"
           "thd_worst_pct = 1.06\n")


def test_setting_points_in_order(tmp_path):
    write_amp_run(tmp_path, "tt", AMP_LOG)
    data = curves.read_setting(tmp_path, corners=("tt",))
    assert data["tt"] == [(1.0, 49.32, 1.06), (0.5, 24.82, 0.352), (0.25, 12.41, 0.148), (0.125, 6.21, 0.074)]


def test_setting_missing_figure_fails(tmp_path):
    write_amp_run(tmp_path, "tt", AMP_LOG.replace("thd_quarter_pct = 0.148\n", ""))
    with pytest.raises(ValueError, match="thd_quarter_pct"):
        curves.read_setting(tmp_path, corners=("tt",))


def test_setting_garbled_figure_fails(tmp_path):
    write_amp_run(tmp_path, "tt", AMP_LOG.replace("24.82", "nan"))
    with pytest.raises(ValueError, match="iload_half_uapp"):
        curves.read_setting(tmp_path, corners=("tt",))


def test_setting_missing_corner_fails(tmp_path):
    write_amp_run(tmp_path, "tt", AMP_LOG)
    with pytest.raises(FileNotFoundError, match="ss_cold"):
        curves.read_setting(tmp_path, corners=("tt", "ss_cold"))


def test_setting_curve_is_drawn(tmp_path):
    write_amp_run(tmp_path, "tt", AMP_LOG)
    out = curves.draw_setting(curves.read_setting(tmp_path, corners=("tt",)), "a source", "a command", "a run",
                              tmp_path / "curve_setting.png")
    assert png_size(out) == (700, 450)


def test_source_names_both_drawn_cores(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    (netlists / "dda_core.spice").write_text("")
    assert "slave core extracted" in curves.run_source(tmp_path)
    (netlists / "ddta_core.spice").write_text("")
    assert "slave and master cores extracted" in curves.run_source(tmp_path)
