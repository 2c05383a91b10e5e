"""Model records."""
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import calibration  # noqa: E402
import decks  # noqa: E402
import kit  # noqa: E402
import signals  # noqa: E402

OUT = decks.ROOT / "build" / "model"
CONFIG = "signoff/records/model.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
AMPLITUDES_UAPP = [5, 10, 20, 25, 30, 40, 50]
TRANSISTOR_UAPP = [10, 25, 50]
THD_LIMIT_PCT = 1.0
AGREEMENT_PCT = 3.0
# the drive bench's input: 10 mV amplitude a side, its post's window
DRIVE_SIDE_AMPLITUDE = "10m"
DRIVE_WINDOW = 26.5e-6
# trim: range at ss_cold and LSB at ff_hot from review F3; offsets for the yield
RANGE_MIN_UA = 11.0
LSB_MAX_UA = 0.7
DC_LIMIT_UA = 1.0
OFFSETS = 1000
SEED = 20240101
RCAL = 100e3
# comparator: the kit's Pelgrom sigma for the 16/1 input pair, and the largest offset read in place
COMPARATOR_SIGMA_V = 2.9e-3
COMPARATOR_IN_PLACE_V = 16e-3
# trimdac: a unit's relative sigma, as its sizing states
UNIT_SIGMA = 0.035


def rf_of(corner):
    w, l = bench.rf_geometry(corner.netlist.read_text())
    return sum(kit.rf_at_corner(corner.header_text, w, l))


# ---- command benches, run by signoff sim -------------------------------------------------------

def thd_sweep():
    """Model THD, amplitude and CM into 100 kOhm against the output amplitude, at one corner."""
    corner = decks.Corner.from_environment()
    rf = rf_of(corner)
    curves = bench.legs(corner, step=0.015)
    for amplitude in AMPLITUDES_UAPP:
        input_pp = amplitude * 1e-6 * rf
        m = bench.master(corner, input_pp)
        n = bench.node(corner, m, bench.LOAD_100K, f"node_{amplitude}u", input_pp)
        p = bench.predict(m, n, curves, corner.vdd / 2)
        if not p["covered"]:
            print(f"model: {amplitude} uA pp leaves the leg curves' range", flush=True)
        print(f"iload_uapp_{amplitude}u = {p['pp'] * 1e6:.6g}")
        print(f"thd_pct_{amplitude}u = {p['thd']:.6g}")
        print(f"cm_mvpp_{amplitude}u = {p['cm_pp'] * 1e3:.6g}")
    return 0


def drive_points():
    """The drive bench on the whole circuit with its input scaled to a few output amplitudes."""
    corner = decks.Corner.from_environment()
    rf = rf_of(corner)
    for amplitude in TRANSISTOR_UAPP:
        side = f"{amplitude * 1e-6 * rf / 4:.6g}"
        edits = [(f"sin({{vdd/2}} {DRIVE_SIDE_AMPLITUDE} ", f"sin({{vdd/2}} {side} "),
                 (f"sin({{vdd/2}} -{DRIVE_SIDE_AMPLITUDE} ", f"sin({{vdd/2}} -{side} ")]
        decks.run(decks.BENCHES / "drive.sp", corner, f"drive_{amplitude}u", edits=edits)
        data = decks.table(corner.folder / "drive_wave.txt", ["time", "iload"])
        _, i_load = signals.waveform.window(data["time"], data["iload"], DRIVE_WINDOW, 2)
        print(f"tran_iload_uapp_{amplitude}u = {signals.pp(i_load) * 1e6:.6g}")
        print(f"tran_thd_pct_{amplitude}u = {signals.thd_pct(i_load):.6g}")
    return 0


# ---- make targets ------------------------------------------------------------------------------

def signoff_sim(bench_name, corners, out):
    command = ["signoff", "sim", CONFIG, bench_name, "--corner", ",".join(corners), "-j", "3", "--out", str(out)]
    print("records: " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=decks.ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (Path(out).parent / f"{Path(out).name}.log").write_text(done.stdout)
    return done.returncode


def logged(out, bench_name, corner, log):
    path = Path(out) / "spec" / bench_name / corner / log
    if not path.exists():
        raise decks.DeckError(f"{path} missing: the run failed")
    return path.read_text()


def record_thd():
    OUT.mkdir(parents=True, exist_ok=True)
    sweep, points = OUT / "thd-sweep", OUT / "thd-drive"
    signoff_sim("model_sweep", CORNERS, sweep)
    signoff_sim("drive_points", ["tt"], points)
    failures, rows = [], []
    model = {}
    for corner in CORNERS:
        try:
            text = logged(sweep, "model_sweep", corner, "command.log")
            names = [f"{key}_{a}u" for a in AMPLITUDES_UAPP for key in ("iload_uapp", "thd_pct", "cm_mvpp")]
            model[corner] = decks.figures(text, names, f"model_sweep at {corner}")
        except decks.DeckError as error:
            failures.append(f"model at {corner}: {error}")
    try:
        names = [f"tran_{key}_{a}u" for a in TRANSISTOR_UAPP for key in ("iload_uapp", "thd_pct")]
        tran = decks.figures(logged(points, "drive_points", "tt", "command.log"), names, "drive_points at tt")
    except decks.DeckError as error:
        failures.append(f"transistors at tt: {error}")
        tran = {}
    for corner, values in model.items():
        for a in AMPLITUDES_UAPP:
            thd = values[f"thd_pct_{a}u"]
            rows.append(f"| {corner} | {a} | {values[f'iload_uapp_{a}u']:.3f} | {thd:.3f} | {values[f'cm_mvpp_{a}u']:.1f} |")
            if thd > THD_LIMIT_PCT:
                failures.append(f"{corner}, {a} uA pp: model THD {thd:.3f}% above {THD_LIMIT_PCT}%")
    compare = []
    if tran and "tt" in model:
        for a in TRANSISTOR_UAPP:
            model_pp, model_thd = model["tt"][f"iload_uapp_{a}u"], model["tt"][f"thd_pct_{a}u"]
            tran_pp, tran_thd = tran[f"tran_iload_uapp_{a}u"], tran[f"tran_thd_pct_{a}u"]
            error = abs(model_pp - tran_pp) / tran_pp * 100
            compare.append(f"| {a} | {model_pp:.3f} | {tran_pp:.3f} | {error:.3f} | {model_thd:.3f} | {tran_thd:.3f} |")
            if error > AGREEMENT_PCT:
                failures.append(f"tt, {a} uA pp: model amplitude {error:.2f}% from the transistors'")
    # the datasheet's curve reads this table (scripts/curves.py)
    with open(OUT / "thd_amplitude.csv", "w") as out:
        out.write("corner,source,iload_uapp,thd_pct\n")
        for corner, values in model.items():
            out.write("".join(f"{corner},model,{values[f'iload_uapp_{a}u']:.6g},{values[f'thd_pct_{a}u']:.6g}\n"
                              for a in AMPLITUDES_UAPP))
        if tran:
            out.write("".join(f"tt,transistor,{tran[f'tran_iload_uapp_{a}u']:.6g},{tran[f'tran_thd_pct_{a}u']:.6g}\n"
                              for a in TRANSISTOR_UAPP))
    text = ["# Model record: THD and amplitude against output amplitude", "",
            f"From `make model-thd`: `signoff sim {CONFIG} model_sweep` at {', '.join(CORNERS)} (the model, "
            "100 kOhm load) and `drive_points` at tt (the whole circuit on transistors).", "",
            "| Corner | Target (uA pp) | Model load current (uA pp) | Model THD (%) | Model CM (mV pp) |",
            "|---|---|---|---|---|", *rows, ""]
    if compare:
        text += ["Model against transistors at tt (drive bench on the whole circuit, input scaled):", "",
                 "| Target (uA pp) | Model (uA pp) | Transistors (uA pp) | Difference (%) | Model THD (%) | Transistors THD (%) |",
                 "|---|---|---|---|---|---|", *compare, ""]
    return finish("thd", text, failures)


def trim_transfer(text, corner):
    """The 64 currents (uA) that blk_trim prints as the vector ip, and its figures."""
    # ngspice prints a long vector in pages, each under its own header
    start = re.search(r"(?m)^Index\s+ip\s*$", text)
    if not start:
        raise decks.DeckError(f"trim at {corner}: the vector ip was not printed")
    values = {}
    for line in text[start.start():].split("\n")[1:]:
        if re.match(r"^\s*[a-z_]\w*\s*=", line):
            break
        match = re.match(rf"^(\d+)\s+({decks.NUMBER})\s*$", line)
        if match:
            values[int(match[1])] = float(match[2])
    if sorted(values) != list(range(calibration.CODES)):
        raise decks.DeckError(f"trim at {corner}: ip holds {len(values)} codes, not {calibration.CODES}")
    figures = decks.figures(text, ["lsb_ua", "dnl_max_lsb", "inl_max_lsb", "range_lo_ua", "range_hi_ua",
                                   "range_half_ua", "i_mid_ua", "th_step_lsb"], f"trim at {corner}")
    return np.array([values[k] for k in range(calibration.CODES)]), figures


def record_trim():
    OUT.mkdir(parents=True, exist_ok=True)
    runs = OUT / "trim-runs"
    signoff_sim("trim", CORNERS, runs)
    failures, rows, table = [], [], []
    for corner in CORNERS:
        try:
            ip, f = trim_transfer(logged(runs, "trim", corner, "run.log"), corner)
        except decks.DeckError as error:
            failures.append(str(error))
            continue
        table += [f"{corner},{k},{v:.6g}\n" for k, v in enumerate(ip)]
        with open(OUT / f"trim_{corner}.csv", "w") as out:
            out.write("code,ip_ua\n" + "".join(f"{k},{v:.6g}\n" for k, v in enumerate(ip)))
            out.write(f"th_step_ua,{f['th_step_lsb'] * f['lsb_ua']:.6g}\n")
        rows.append(f"| {corner} | {f['lsb_ua']:.4f} | {f['range_lo_ua']:.2f} | {f['range_hi_ua']:.2f} | "
                    f"{f['dnl_max_lsb']:.3f} | {f['inl_max_lsb']:.3f} | {f['th_step_lsb']:.3f} | {f['i_mid_ua']:.3f} |")
        if np.any(np.diff(ip) <= 0):
            failures.append(f"{corner}: the transfer is not monotonic")
        if corner == "ss_cold" and f["range_half_ua"] < RANGE_MIN_UA:
            failures.append(f"ss_cold: range +-{f['range_half_ua']:.2f} uA under +-{RANGE_MIN_UA} uA")
        if corner == "ff_hot" and f["lsb_ua"] > LSB_MAX_UA:
            failures.append(f"ff_hot: LSB {f['lsb_ua']:.3f} uA above {LSB_MAX_UA} uA")
        if f["dnl_max_lsb"] > 0.5:
            failures.append(f"{corner}: DNL {f['dnl_max_lsb']:.3f} LSB above 0.5 LSB")
    # the datasheet's curve reads this table (scripts/curves.py)
    (OUT / "trim_transfer.csv").write_text("corner,code,idc_ua\n" + "".join(table))
    text = ["# Model record: trim transfer over 64 codes", "",
            f"From `make model-trim`: `signoff sim {CONFIG} trim` (benches/blk_trim.sp on transistors, "
            "nominal, no mismatch). Each corner's 64 currents are in build/model/trim_CORNER.csv.", "",
            "| Corner | LSB (uA) | Code 0 (uA) | Code 63 (uA) | DNL max (LSB) | INL max (LSB) | TH step (LSB) | Code 32 (uA) |",
            "|---|---|---|---|---|---|---|---|", *rows, ""]
    return finish("trim", text, failures)


def read_transfer(corner):
    path = OUT / f"trim_{corner}.csv"
    if not path.exists():
        raise decks.DeckError(f"{path} missing: run make model-trim first")
    lines = path.read_text().strip().split("\n")
    if lines[0] != "code,ip_ua" or len(lines) != calibration.CODES + 2:
        raise decks.DeckError(f"{path}: not a trim record")
    ip = np.array([float(line.split(",")[1]) for line in lines[1:calibration.CODES + 1]]) * 1e-6
    th_key, th_value = lines[-1].split(",")
    if th_key != "th_step_ua":
        raise decks.DeckError(f"{path}: no th_step_ua")
    return ip, float(th_value) * 1e-6


def yield_at(ip, th_step, comparator_sigma, comparator_fixed, rng, offsets=OFFSETS):
    """Calibrations of `offsets` master offsets drawn uniformly over 1.1 times the trim range, with
    drawn DAC and comparator mismatch. Returns the residuals (A) and which offsets the range covers."""
    lsb = (ip[-1] - ip[0]) / (calibration.CODES - 1)
    low, high = -(ip[-1] - ip[calibration.MID]), -(ip[0] - ip[calibration.MID])
    centre, half = (low + high) / 2, (high - low) / 2 * 1.1
    offset = centre + half * (2 * rng.random(offsets) - 1)
    residuals, inside = np.empty(offsets), (offset >= low) & (offset <= high)
    for k in range(offsets):
        errors = calibration.unit_mismatch(rng, lsb, UNIT_SIGMA)
        current = calibration.transfer(ip - ip[calibration.MID] + offset[k], th_step, errors)
        comparator = (comparator_fixed + rng.normal(0.0, comparator_sigma)) / RCAL
        residuals[k] = calibration.sar(current, comparator)[1]
    return residuals, inside, lsb


def record_cal():
    OUT.mkdir(parents=True, exist_ok=True)
    failures, rows = [], []
    rng = np.random.default_rng(SEED)
    for corner in CORNERS:
        try:
            ip, th_step = read_transfer(corner)
        except decks.DeckError as error:
            failures.append(str(error))
            continue
        for label, fixed in (("Pelgrom sigma", 0.0), ("plus 16 mV in place", COMPARATOR_IN_PLACE_V)):
            residuals, inside, lsb = yield_at(ip, th_step, COMPARATOR_SIGMA_V, fixed, rng)
            good = np.abs(residuals) <= DC_LIMIT_UA * 1e-6
            worst_inside, _ = calibration.worst(residuals[inside]) if inside.any() else (math.nan, 0)
            rows.append(f"| {corner} | {label} | {lsb * 1e6:.3f} | {good.mean() * 100:.1f} | "
                        f"{good[inside].mean() * 100:.1f} | {worst_inside * 1e6:.3f} | {(~inside).sum()} |")
            missed, beyond = int((~good & inside).sum()), int((~good & ~inside).sum())
            if missed or beyond:
                failures.append(f"{corner}, {label}: {missed + beyond} of {OFFSETS} calibrations end above "
                                f"{DC_LIMIT_UA} uA, {missed} of them with the offset inside the trim range")
    text = ["# Model record: calibration yield over 1000 offsets", "",
            "From `make model-cal`: the SAR of rtl/calctl.sv restated in Python (model/calibration.py), fed by "
            "each corner's measured trim transfer (make model-trim), DAC units with a drawn mismatch and a "
            f"comparator offset drawn with {COMPARATOR_SIGMA_V * 1e3:g} mV sigma, seed {SEED}. "
            "Offsets are drawn uniformly over 1.1 times the trim range, so about one in eleven lies outside it.", "",
            "| Corner | Comparator | LSB (uA) | Yield, all (%) | Yield, inside the range (%) | Worst residual inside (uA) | Offsets outside |",
            "|---|---|---|---|---|---|---|", *rows, ""]
    return finish("cal", text, failures)


def finish(name, text, failures):
    text += ["Failures:", ""] + ([f"- {line}" for line in failures] or ["- none"]) + [""]
    (OUT / f"{name}.md").write_text("\n".join(text))
    print("\n".join(text))
    print(f"records: {name}: {len(failures)} failures, written to {OUT / (name + '.md')}")
    return 0


COMMANDS = {"thd-sweep": thd_sweep, "drive-points": drive_points, "thd": record_thd, "trim": record_trim, "cal": record_cal}


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's long records")
    parser.add_argument("record", choices=sorted(COMMANDS))
    args = parser.parse_args(argv)
    return COMMANDS[args.record]()


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.DeckError, bench.Missing, ValueError, OSError) as error:
        print(f"records: failed: {error}", file=sys.stderr)
        sys.exit(1)
