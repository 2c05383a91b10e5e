"""Generates the datasheet's curves from recorded runs."""
import argparse
import csv
import math
import sys
import textwrap
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import waveform  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
RECORDS = "signoff/records/records.toml"
FIGURES = ("frequency", "cm_samples", "calibration", "thd_amplitude", "trim_transfer", "setting")
SETTINGS = (("full", 1.0), ("half", 0.5), ("quarter", 0.25), ("eighth", 0.125))

# 700 x 450 px
SIZE_IN = (7.0, 4.5)
DPI = 100

# limits drawn on the curves (signoff/destac.limits.toml)
CM_LIMIT_MV = 50.0
THD_LIMIT_PCT = 1.0
ZOUT_LIMITS = ((125e3, 1e6), (300e3, 500e3))

INPUT_MVPP = 40.0
SHOWN_BEFORE_RELEASE_US = 2.0
TRIM_CODES = 64


# ---- readers ---------------------------------------------------------------------------------

def read_table(path, columns):
    """A wrdata table with its header row; the named columns, each finite, in order of time or frequency."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing")
    whole = waveform.read_table(path)
    absent = [c for c in columns if c not in whole]
    if absent:
        raise ValueError(f"{path}: no column {', '.join(absent)} (has {' '.join(whole)})")
    table = {c: whole[c] for c in columns}
    if np.any(np.diff(table[columns[0]]) < 0):
        raise ValueError(f"{path}: {columns[0]} not increasing")
    return table


def read_csv(path, header, hint=""):
    """Rows of a CSV file whose header is exactly `header`."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing{hint}")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or [n.strip() for n in reader.fieldnames] != list(header):
            raise ValueError(f"{path}: header is not {','.join(header)}")
        rows = [{k.strip(): (v or "").strip() for k, v in rec.items() if k is not None} for rec in reader]
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def number(path, rec, key):
    try:
        value = float(rec[key])
    except (TypeError, ValueError):
        raise ValueError(f"{path}: {key} is {rec[key]!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}: {key} is {rec[key]}")
    return value


def run_source(run_folder):
    """Which netlists a signoff run simulated, from its netlists/ folder."""
    netlists = Path(run_folder) / "netlists"
    if (netlists / "dda_core.spice").is_file() and (netlists / "ddta_core.spice").is_file():
        return ("analog core on transistors: the slave and master cores extracted from their layouts, "
                "the other blocks on their schematics")
    if (netlists / "dda_core.spice").is_file():
        return "analog core on transistors: the slave core extracted from its layout, the other blocks on their schematics"
    if (netlists / "dda_core.schematic.spice").is_file():
        return "analog core on transistors, every block on its schematic"
    raise FileNotFoundError(f"{netlists}: no dda_core netlist, so the source cannot be named")


def corner_folders(run_folder, bench, corners):
    """The nominal run folder of each corner; every corner asked for must be there."""
    base = Path(run_folder) / "spec" / bench
    missing = [c for c in corners if not (base / c).is_dir()]
    if missing:
        raise FileNotFoundError(f"{base}: no run at {', '.join(missing)}")
    return {c: base / c for c in corners}


def read_frequency(run_folder, corners=CORNERS):
    """Load current (1 kOhm, 100 kOhm) and differential output impedance against frequency, by corner."""
    response = corner_folders(run_folder, "response", corners)
    zout = corner_folders(run_folder, "zout", corners)
    data = {}
    for c in corners:
        lo = read_table(response[c] / "response_1k.txt", ["frequency", "iload_ms"])
        hi = read_table(response[c] / "response_100k.txt", ["frequency", "iload_ms"])
        z = read_table(zout[c] / "zout_curve.txt", ["frequency", "zdiff_ohm"])
        data[c] = {
            "1 kOhm": (lo["frequency"], lo["iload_ms"] * INPUT_MVPP),
            "100 kOhm": (hi["frequency"], hi["iload_ms"] * INPUT_MVPP),
            "zout": (z["frequency"], z["zdiff_ohm"]),
        }
    return data


def read_setting(run_folder, corners=CORNERS):
    """{corner: [(full-scale fraction, uA pp, THD %)]} from the amp bench's post logs of one run."""
    folders = corner_folders(run_folder, "amp", corners)
    data = {}
    for c in corners:
        path = folders[c] / "post.log"
        figures = {}
        for line in path.read_text().splitlines():
            name, sep, value = line.partition(" = ")
            if sep:
                figures[name.strip()] = value.strip()
        points = []
        for setting, fraction in SETTINGS:
            current = number(path, figures, f"iload_{setting}_uapp") if f"iload_{setting}_uapp" in figures else None
            thd = number(path, figures, f"thd_{setting}_pct") if f"thd_{setting}_pct" in figures else None
            if current is None or thd is None:
                raise ValueError(f"{path}: no iload_{setting}_uapp or thd_{setting}_pct")
            points.append((fraction, current, thd))
        data[c] = points
    return data


def read_cm_samples(path, row="cm_100k"):
    """{corner: [(sample, mV pp)]} of one row of values.csv, nominal runs as sample 0, and the runs without a value."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing")
    samples, empty = {}, []
    for rec in datasheet.read_rows(path):
        if rec["row"] != row:
            continue
        if rec["unit"] != "mV":
            raise ValueError(f"{path}: {row} at {rec['where']} is in {rec['unit']!r}, not mV")
        words = rec["where"].split()
        if len(words) == 1:
            corner, sample = words[0], 0
        elif len(words) == 3 and words[1] == "sample" and words[2].isdigit():
            corner, sample = words[0], int(words[2])
        else:
            raise ValueError(f"{path}: {row} at {rec['where']!r}: not a corner or a sample")
        if rec["value"] is None:
            empty.append(rec["where"])
            continue
        samples.setdefault(corner, []).append((sample, rec["value"]))
    if not any(s for recs in samples.values() for s, _ in recs):
        raise ValueError(f"{path}: no mismatch sample of {row}")
    return samples, empty


def worst_per_corner(samples):
    """{corner: (sample, value)}: the largest mismatch sample at each corner (nominal runs left out)."""
    worst = {}
    for corner, recs in samples.items():
        sampled = [(v, s) for s, v in recs if s > 0]
        if sampled:
            v, s = max(sampled)
            worst[corner] = (s, v)
    return worst


def trim_code(bits, vddd):
    """T5..T0 as a number, each bit read against VDDD/2."""
    code = np.zeros_like(bits[0], dtype=int)
    for k, b in enumerate(reversed(bits)):
        code += (b > vddd / 2).astype(int) << k
    return code


def first_rise(t, v, level):
    """Time of the first rise of v through level (linear between points), or None."""
    above = v > level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    if len(k) == 0:
        return None
    k = k[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def read_calibration(run_folder, corner="tt"):
    """The sequence bench's record: pins as logic levels, trim code, current through Rcal, load current."""
    folder = corner_folders(run_folder, "sequence", [corner])[corner]
    bits = ["v(t5)", "v(t4)", "v(t3)", "v(t2)", "v(t1)", "v(t0)"]
    pins = ["v(rst_n)", "v(cmp)", "v(done)", "v(cal)"]
    table = read_table(folder / "sequence_wave.txt", ["time"] + bits + pins + ["idc_ua", "iload_ua", "v(vddd)"])
    t = table["time"]
    vddd = float(np.median(table["v(vddd)"]))
    half = vddd / 2
    done = first_rise(t, table["v(done)"], half)
    release = first_rise(t, table["v(rst_n)"], half)
    if done is None or release is None:
        raise ValueError(f"{folder}: RST_N or DONE never rises")
    cal_low = np.nonzero((t > done) & (table["v(cal)"] < half))[0]
    if len(cal_low) == 0:
        raise ValueError(f"{folder}: CAL does not fall after DONE")
    cal_fall = t[cal_low[0]]
    idc = np.where(t < done, table["idc_ua"], np.nan)
    iload = np.where(t >= done, table["iload_ua"], np.nan)
    code = trim_code([table[b] for b in bits], vddd)
    return {
        "time_us": t * 1e6,
        "logic": {p[2:-1].upper(): table[p] / vddd for p in pins},
        "code": code,
        "idc_ua": idc,
        "iload_ua": iload,
        "release_us": release * 1e6,
        "done_us": done * 1e6,
        "cal_fall_us": cal_fall * 1e6,
        "final_code": int(code[np.searchsorted(t, done)]),
    }


def read_thd_amplitude(path):
    """{(corner, source): (iload_uapp, thd_pct)} sorted by amplitude; source is model or transistor."""
    hint = ": make model-thd writes it"
    rows = read_csv(path, ("corner", "source", "iload_uapp", "thd_pct"), hint)
    out = {}
    for rec in rows:
        if not rec["corner"]:
            raise ValueError(f"{path}: a row without a corner")
        if rec["source"] not in ("model", "transistor"):
            raise ValueError(f"{path}: source {rec['source']!r} is neither model nor transistor")
        i, thd = number(path, rec, "iload_uapp"), number(path, rec, "thd_pct")
        if i <= 0 or thd < 0:
            raise ValueError(f"{path}: {rec['corner']} {rec['source']}: amplitude {i} or THD {thd} out of range")
        out.setdefault((rec["corner"], rec["source"]), []).append((i, thd))
    return {k: tuple(np.array(v) for v in zip(*sorted(recs))) for k, recs in out.items()}


def read_trim_transfer(path):
    """{corner: (code, idc_ua)} over the codes, each code once."""
    hint = ": make model-trim writes it"
    rows = read_csv(path, ("corner", "code", "idc_ua"), hint)
    out = {}
    for rec in rows:
        if not rec["corner"]:
            raise ValueError(f"{path}: a row without a corner")
        code = number(path, rec, "code")
        if code != int(code) or not 0 <= code < TRIM_CODES:
            raise ValueError(f"{path}: code {rec['code']!r} is not one of 0..{TRIM_CODES - 1}")
        recs = out.setdefault(rec["corner"], {})
        if int(code) in recs:
            raise ValueError(f"{path}: {rec['corner']} code {int(code)} twice")
        recs[int(code)] = number(path, rec, "idc_ua")
    return {c: (np.array(sorted(r)), np.array([r[k] for k in sorted(r)])) for c, r in out.items()}


# ---- figures ---------------------------------------------------------------------------------

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7, "lines.linewidth": 1.2})
    return plt


def caption(fig, lines):
    """Text lines at the foot of the figure naming the run and the source."""
    text = "\n".join(textwrap.fill(ln, 128) for ln in lines)
    fig.text(0.01, 0.01, text, fontsize=6.5, va="bottom", ha="left", family="monospace")
    return text.count("\n") + 1


def save(fig, plt, out, n_lines):
    fig.tight_layout(rect=(0, 0.022 * n_lines + 0.01, 1, 1))
    fig.savefig(out, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)
    return out


def run_path(path):
    """A path from the run's build/ folder on, without the machine's folders above it."""
    parts = Path(path).parts
    return str(Path(*parts[len(parts) - 1 - parts[::-1].index("build"):])) if "build" in parts else str(path)


def ordered(corners):
    return sorted(corners, key=lambda c: (CORNERS.index(c) if c in CORNERS else len(CORNERS), c))


def draw_frequency(data, source, command, run, out):
    plt = pyplot()
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN)
    loads = (("100 kOhm", "-"), ("1 kOhm", "--"))
    for c in ordered(data):
        for load, style in loads:
            f, i = data[c][load]
            left.semilogx(f, i, style, color=COLOURS.get(c))
        f, z = data[c]["zout"]
        right.loglog(f, z / 1e6, color=COLOURS.get(c), label=c)
    # the rows' minimum impedances, each at its frequency
    for f, z in ZOUT_LIMITS:
        right.plot([f], [z / 1e6], "k^", ms=5)
        right.annotate(f"min {z / 1e6:g} MOhm", (f, z / 1e6), textcoords="offset points", xytext=(-58, -3), fontsize=6.5)
    # room below the curves for the two legends
    currents = np.concatenate([data[c][load][1] for c in data for load, _ in loads])
    span = max(currents.max() - currents.min(), 1.0)
    left.set_ylim(currents.min() - 0.9 * span, currents.max() + 0.1 * span)
    corner_keys = [left.plot([], [], "-", color=COLOURS.get(c))[0] for c in ordered(data)]
    load_keys = [left.plot([], [], style, color="gray")[0] for _, style in loads]
    first = left.legend(corner_keys, ordered(data), loc="lower left")
    left.add_artist(first)
    left.legend(load_keys, [load for load, _ in loads], loc="lower right")
    left.set_title(f"Load current, {INPUT_MVPP:g} mV pp differential input")
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("load current (uA pp)")
    left.grid(True, which="both", alpha=0.3)
    right.set_title("Differential output impedance |Z(P,Q)|")
    right.set_xlabel("frequency (Hz)")
    right.set_ylabel("impedance (MOhm)")
    right.legend(loc="upper right")
    right.grid(True, which="both", alpha=0.3)
    n = caption(fig, [
        f"Run: {command}; {run}.",
        f"Source: {source}. .ac, trim at mid-code, CAL low, inputs through 1 kOhm each, load between P and Q.",
    ])
    return save(fig, plt, out, n)


def draw_cm_samples(samples, empty, path, source, run, out):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=SIZE_IN)
    corners = ordered(samples)
    worst = worst_per_corner(samples)
    for k, c in enumerate(corners):
        recs = sorted(samples[c])
        sampled = [(s, v) for s, v in recs if s > 0]
        n = max(s for s, _ in sampled) if sampled else 1
        xs = [k + 0.6 * ((s - 1) / max(n - 1, 1) - 0.5) for s, _ in sampled]
        ax.plot(xs, [v for _, v in sampled], "o", color=COLOURS.get(c), ms=4)
        for s, v in recs:
            if s == 0:
                ax.plot([k], [v], "D", mfc="none", color=COLOURS.get(c), ms=6)
        if c in worst:
            s, v = worst[c]
            ax.annotate(f"sample {s}: {v:.1f}", (xs[[q for q, _ in sampled].index(s)], v),
                        textcoords="offset points", xytext=(4, 4), fontsize=7)
    ax.axhline(CM_LIMIT_MV, color="k", ls="--", lw=1)
    ax.text(-0.45, CM_LIMIT_MV, f"limit {CM_LIMIT_MV:g} mV pp", va="bottom", ha="left", fontsize=7)
    if any(s == 0 for recs in samples.values() for s, _ in recs):
        ax.plot([], [], "D", mfc="none", color="gray", label="nominal")
        ax.legend(loc="lower right")
    ax.set_xticks(range(len(corners)))
    ax.set_xticklabels(corners)
    ax.set_xlim(-0.5, len(corners) - 0.5)
    ax.set_ylim(0, max(CM_LIMIT_MV, max(v for recs in samples.values() for _, v in recs)) * 1.15)
    ax.set_ylabel("load common mode (mV pp)")
    ax.set_xlabel("corner; mismatch samples in order of number, left to right")
    ax.set_title("Load common mode on 100 kOhm, 40 uA pp at 125 kHz, each mismatch sample (row cm_100k)")
    ax.grid(True, axis="y", alpha=0.3)
    lines = [f"Run: {run}.", f"Input: row cm_100k of that run's {run_path(path)}.", f"Source: {source}."]
    if empty:
        lines.append("No value: " + ", ".join(empty) + ".")
    return save(fig, plt, out, caption(fig, lines))


def draw_calibration(rec, source, command, run, out):
    plt = pyplot()
    fig, axes = plt.subplots(4, 1, figsize=SIZE_IN, sharex=True, gridspec_kw={"height_ratios": [1.4, 1, 1, 1]})
    t = rec["time_us"]
    logic, code, dc, load = axes
    for k, (name, v) in enumerate(rec["logic"].items()):
        offset = 1.4 * (len(rec["logic"]) - 1 - k)
        logic.plot(t, v + offset, color="k", lw=0.9)
        logic.text(rec["release_us"] - SHOWN_BEFORE_RELEASE_US - 0.01 * (t[-1] - t[0]), offset + 0.4, name,
                   ha="right", va="center", fontsize=7)
    logic.set_yticks([])
    logic.set_xlim(rec["release_us"] - SHOWN_BEFORE_RELEASE_US, t[-1])
    logic.set_title(f"Calibration and drive at tt: RST_N released at {rec['release_us']:.1f} us, "
                    f"DONE at {rec['done_us']:.2f} us with code {rec['final_code']}, CAL falls at {rec['cal_fall_us']:.2f} us")
    code.step(t, rec["code"], where="post", color="tab:blue")
    code.set_ylabel("code T5..T0", fontsize=7)
    dc.plot(t, rec["idc_ua"], color="tab:green")
    dc.axhline(0, color="gray", lw=0.6)
    dc.set_ylabel("I(Rcal) uA", fontsize=7)
    load.plot(t, rec["iload_ua"], color="tab:red")
    shown = t >= rec["release_us"] - SHOWN_BEFORE_RELEASE_US
    for ax, v, pad in ((code, rec["code"], 4), (dc, rec["idc_ua"], 1), (load, rec["iload_ua"], 2)):
        v = v[shown][np.isfinite(v[shown])]
        ax.set_ylim(v.min() - pad, v.max() + pad)
    load.set_ylabel("I(load) uA", fontsize=7)
    load.set_xlabel("time (us)")
    for ax in axes:
        ax.grid(True, alpha=0.3)
        for x in (rec["release_us"], rec["done_us"]):
            ax.axvline(x, color="gray", lw=0.6, ls=":")
    n = caption(fig, [
        f"Run: {command}; {run}.",
        f"Source: {source}; the controller's RTL in d_cosim. Shown from {SHOWN_BEFORE_RELEASE_US:g} us before the release; I(Rcal) = V(CA,CB) over "
        "a replica of Rcal, until DONE; the load (100 kOhm) connects at DONE through the bench's switches.",
    ])
    return save(fig, plt, out, n)


def draw_thd_amplitude(data, path, run, out):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=SIZE_IN)
    corners = ordered({c for c, _ in data})
    for (c, source), (i, thd) in sorted(data.items(), key=lambda kv: (corners.index(kv[0][0]), kv[0][1])):
        if source == "model":
            ax.plot(i, thd, "-", color=COLOURS.get(c), label=f"{c}, model")
        else:
            ax.plot(i, thd, "o", mfc="none", color=COLOURS.get(c), label=f"{c}, transistor")
    ax.axhline(THD_LIMIT_PCT, color="k", ls="--", lw=1)
    top = max(THD_LIMIT_PCT, max(thd.max() for _, thd in data.values()))
    ax.set_ylim(0, 1.45 * top)
    ax.text(ax.get_xlim()[1], THD_LIMIT_PCT, f"limit {THD_LIMIT_PCT:g} % (at 40 and 50 uA pp) ", va="bottom", ha="right", fontsize=7)
    ax.set_xlabel("load current (uA pp)")
    ax.set_ylabel("THD of the load current (%)")
    ax.set_title("Load-current THD against amplitude, 100 kOhm, 125 kHz")
    ax.legend(loc="upper left", ncol=2)
    ax.grid(True, alpha=0.3)
    n = caption(fig, [
        f"Run: the model's records ({path}, make model-thd); {run}.",
        "Source: lines from the model, markers from transistor transients, as each row of the record says.",
    ])
    return save(fig, plt, out, n)


def draw_trim_transfer(data, path, run, out):
    plt = pyplot()
    fig, ax = plt.subplots(figsize=SIZE_IN)
    for c in ordered(data):
        code, idc = data[c]
        ax.plot(code, idc, ".-", color=COLOURS.get(c), ms=3, label=c)
    ax.axhline(0, color="gray", lw=0.6)
    ax.set_xlabel("trim code T5..T0")
    ax.set_ylabel("DC current out of P (uA)")
    ax.set_xlim(-1, TRIM_CODES)
    ax.set_title("Trim transfer: DC current against code")
    ax.legend(loc="upper left")
    ax.grid(True, alpha=0.3)
    n = caption(fig, [
        f"Run: the model's records ({path}, make model-trim); {run}.",
        "Source: schematic (benches/blk_trim.sp: bias, ddta and trimdac on transistors, no drawn block in it).",
    ])
    return save(fig, plt, out, n)


# ---- command line ----------------------------------------------------------------------------

def draw_setting(data, source, command, run, out):
    plt = pyplot()
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN)
    for c in ordered(data):
        fraction = [f for f, _, _ in data[c]]
        left.loglog(fraction, [i for _, i, _ in data[c]], "o-", color=COLOURS.get(c), label=c)
        right.semilogx(fraction, [t for _, _, t in data[c]], "o-", color=COLOURS.get(c), label=c)
    fractions = [f for _, f in SETTINGS]
    for ax in (left, right):
        ax.set_xticks(fractions)
        ax.set_xticklabels(["00", "01", "10", "11"])
        ax.minorticks_off()
        ax.set_xlabel("AMP[1:0] (full scale 1, 1/2, 1/4, 1/8)")
        ax.grid(True, which="both", alpha=0.3)
    left.set_xticks(fractions)
    left.set_yticks([50, 25, 12.5, 6.25])
    left.set_yticklabels(["50", "25", "12.5", "6.25"])
    left.set_title("Load current into 100 kOhm at each full scale")
    left.set_ylabel("load current (uA pp)")
    left.legend(loc="upper left")
    right.axhline(THD_LIMIT_PCT, color="k", lw=0.8, ls="--")
    right.annotate(f"limit {THD_LIMIT_PCT:g}%", (0.125, THD_LIMIT_PCT), textcoords="offset points", xytext=(2, 3), fontsize=6.5)
    right.set_title("Load-current THD at each full scale")
    right.set_ylabel("THD (%)")
    right.legend(loc="upper left")
    n = caption(fig, [
        f"Run: {command}; {run}.",
        f"Source: {source}. Calibrated once at AMP = 00, then AMP stepped 00, 01, 10, 11 into 100 kOhm with "
        "the input set from a replica of Rf for 50 uA pp at full scale; one period a setting.",
    ])
    return save(fig, plt, out, n)


def make(name, args):
    """Read one figure's inputs in full, then draw it; a missing or garbled input raises before drawing."""
    out = Path(args.out) / f"curve_{name}.png"
    if name == "frequency":
        data = read_frequency(args.frequency)
        command = f"signoff sim {RECORDS} response zout --corner {','.join(CORNERS)} --samples 0"
        return draw_frequency(data, run_source(args.frequency), command, args.run, out)
    if name == "cm_samples":
        samples, empty = read_cm_samples(args.values)
        source = run_source(Path(args.values).parent.parent)
        source += "; the controller's RTL in d_cosim"
        return draw_cm_samples(samples, empty, args.values, source, args.values_run or args.run, out)
    if name == "calibration":
        rec = read_calibration(args.calibration)
        command = f"signoff sim {RECORDS} sequence --corner tt --samples 0"
        return draw_calibration(rec, run_source(args.calibration), command, args.run, out)
    if name == "thd_amplitude":
        path = Path(args.model) / "thd_amplitude.csv"
        return draw_thd_amplitude(read_thd_amplitude(path), path, args.model_run or args.run, out)
    if name == "trim_transfer":
        path = Path(args.model) / "trim_transfer.csv"
        return draw_trim_transfer(read_trim_transfer(path), path, args.model_run or args.run, out)
    if name == "setting":
        data = read_setting(args.setting)
        return draw_setting(data, run_source(args.setting), args.setting_command, args.setting_run or args.run, out)
    raise ValueError(f"no figure {name}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("figures", nargs="*", metavar="FIGURE", help=f"some of {', '.join(FIGURES)} (default: all)")
    ap.add_argument("--run", required=True,
                    help="the commit the records were made at, as the caller states it, e.g. 'wt-curves branch at 1a2b3c4'")
    ap.add_argument("--frequency", default="build/curves/frequency", help="signoff sim --out folder of response and zout")
    ap.add_argument("--calibration", default="build/curves/calibration", help="signoff sim --out folder of sequence")
    ap.add_argument("--values", default="build/signoff/destac/spec/values.csv", help="values.csv of a full sign-off run")
    ap.add_argument("--values-run", help="the command and commit of that sign-off run (default: --run)")
    ap.add_argument("--model", default="build/model", help="folder of the model's CSV records")
    ap.add_argument("--model-run", help="the commit of the model's records (default: --run)")
    ap.add_argument("--setting", default="build/signoff/destac", help="signoff run folder whose spec/amp/CORNER/post.log it reads")
    ap.add_argument("--setting-command", default="signoff run signoff/destac.toml", help="the command of that run")
    ap.add_argument("--setting-run", help="the commit of that run (default: --run)")
    ap.add_argument("--out", default="doc")
    args = ap.parse_args(argv)
    unknown = [f for f in args.figures if f not in FIGURES]
    if unknown:
        ap.error(f"no figure {', '.join(unknown)}; the figures are {', '.join(FIGURES)}")
    Path(args.out).mkdir(parents=True, exist_ok=True)
    failed = 0
    for name in args.figures or FIGURES:
        try:
            out = make(name, args)
        except (OSError, ValueError, KeyError) as exc:
            print(f"curves.py: curve_{name}.png not made: {exc}", file=sys.stderr)
            failed += 1
            continue
        print(f"{out}: {out.stat().st_size // 1024} kB")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
