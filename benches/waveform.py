"""Waveform figures of the whole-circuit benches (a signoff post script)."""
import argparse
import math
import os
import sys

import numpy as np

F_DRIVE = 125e3
N_POINTS = 4096


def read_table(path):
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no data")
    header = lines[0]
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column names {header}")
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as exc:
        raise ValueError(f"{path}: {exc}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: ragged table")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values not finite")
    return {name: data[:, k] for k, name in enumerate(header)}


def window(t, y, t0, periods, f=F_DRIVE, n=N_POINTS):
    """y resampled on n uniform points over `periods` whole periods from t0."""
    t1 = t0 + periods / f
    if t[0] > t0 or t[-1] < t1 * (1 - 1e-9):
        raise ValueError(f"record {t[0]:.3g}..{t[-1]:.3g} s does not cover {t0:.3g}..{t1:.3g} s")
    dt = np.diff(t)
    if np.any(dt < 0):
        raise ValueError("time not increasing")
    if np.any(dt == 0):
        # ngspice writes a breakpoint twice (same time, same values to its precision): keep the last
        keep = np.append(dt > 0, True)
        t, y = t[keep], y[keep]
    tu = t0 + (t1 - t0) * np.arange(n) / n
    return tu, np.interp(tu, t, y)


def harmonics(y, periods, count=10):
    """Amplitudes of harmonics 1..count of the drive in y (whole periods, uniform samples)."""
    spec = np.fft.rfft(y) * 2 / len(y)
    return np.array([abs(spec[k * periods]) for k in range(1, count + 1)])


def phasor(y, periods, k=1):
    """Complex amplitude of harmonic k of the drive in y (whole periods, uniform samples)."""
    return complex(np.fft.rfft(y)[k * periods]) * 2 / len(y)


def cm_split(cm, ref, periods, count=10):
    """The common mode's parts, each in mV pp: its fundamental in phase with ref's (signed, + where
    the CM rises with ref) and in quadrature (signed, + where the CM leads ref), its second harmonic,
    and its even harmonics 2, 4, ... together (pp of their sum)."""
    r = phasor(ref, periods)
    if abs(r) <= 0:
        raise ValueError("no fundamental in the reference")
    n = len(cm)
    spec = np.fft.rfft(cm) * 2 / n
    c = spec[periods] * abs(r) / r
    u = np.arange(n) / n
    even = sum((spec[k * periods] * np.exp(2j * math.pi * k * u)).real for k in range(2, count + 1, 2))
    return {"cm_h1_inphase_mvpp": 2e3 * c.real, "cm_h1_quad_mvpp": 2e3 * c.imag,
            "cm_h2_mvpp": 2e3 * abs(spec[2 * periods]), "cm_even_mvpp": 1e3 * pp(even)}


def thd_pct(y, periods):
    h = harmonics(y, periods)
    if h[0] <= 0:
        raise ValueError("no fundamental")
    return 100 * math.sqrt(float(np.sum(h[1:] ** 2))) / h[0]


def pp(y):
    return float(np.max(y) - np.min(y))


SETTINGS = (("full", 1), ("half", 2), ("quarter", 4), ("eighth", 8))


def setting_figures(tab, start, step, periods, current, vddd_level):
    """The amplitude bench: one window a setting (AMP = 00, 01, 10, 11), the first at start and
    each next one step later. Per setting: the load current's fundamental against its ideal share
    of the full scale's, its THD, its DC (mean over whole periods) and the supply current."""
    t = column(tab, "time")
    out = {}
    h1, dc = {}, {}
    for k, (name, divide) in enumerate(SETTINGS):
        t0 = start + k * step
        for bit, col in enumerate(("v(amp0)", "v(amp1)")):
            _, level = window(t, column(tab, col), t0, periods)
            want = vddd_level * ((k >> bit) & 1)
            if abs(float(np.mean(level)) - want) > 0.1 * vddd_level:
                raise ValueError(f"AMP bit {bit} is not {want:g} V in the {name} window at {t0:.4g} s")
        _, iw = window(t, column(tab, current), t0, periods)
        _, idd = window(t, column(tab, "idd"), t0, periods)
        h1[name] = abs(phasor(iw, periods))
        dc[name] = float(np.mean(iw))
        out[f"iload_{name}_uapp"] = pp(iw) * 1e6
        out[f"thd_{name}_pct"] = thd_pct(iw, periods)
        out[f"idc_{name}_ua"] = dc[name] * 1e6
        out[f"idd_{name}_ua"] = float(np.mean(idd)) * 1e6
        if k:
            out[f"step_{name}_pct"] = 100 * (h1[name] * divide / h1["full"] - 1)
    if h1["full"] <= 0:
        raise ValueError("no fundamental at full scale")
    reduced = [name for name, _ in SETTINGS[1:]]
    out["step_error_pct"] = max(abs(out[f"step_{name}_pct"]) for name in reduced)
    out["thd_worst_pct"] = max(out[f"thd_{name}_pct"] for name, _ in SETTINGS)
    out["idc_worst_ua"] = max(abs(dc[name]) for name, _ in SETTINGS) * 1e6
    out["idc_change_ua"] = (max(dc.values()) - min(dc.values())) * 1e6
    out["idd_worst_ua"] = max(out[f"idd_{name}_ua"] for name, _ in SETTINGS)
    return out


def column(tab, name):
    if name not in tab:
        raise ValueError(f"column {name} missing; have {sorted(tab)}")
    return tab[name]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("table", help="file name inside $SIGNOFF_DIR (or a path)")
    ap.add_argument("--start", type=float, action="append", required=True,
                    help="window start in s; give two for the ratio bench")
    ap.add_argument("--periods", type=int, default=2)
    ap.add_argument("--current", default="iload", help="load-current column, A")
    ap.add_argument("--la", default="v(la)")
    ap.add_argument("--lb", default="v(lb)")
    ap.add_argument("--split", action="store_true",
                    help="also split the CM into parts against V(P) - VREF (columns --p, --vref)")
    ap.add_argument("--p", default="v(p)")
    ap.add_argument("--vref", default="v(vref)")
    ap.add_argument("--fixed-start", type=float,
                    help="swing bench: start of a second window, at the fixed input")
    ap.add_argument("--input-start", type=float,
                    help="drive bench: start of a second window, at the fixed input, whose load "
                         "current is iload_uapp (the first window's is then iload_set_uapp)")
    ap.add_argument("--input-periods", type=int, default=1)
    ap.add_argument("--step", type=float,
                    help="amplitude bench: time from one setting's window to the next one's")
    ap.add_argument("--vddd", type=float, default=float(os.environ.get("SIGNOFF_VDDD", "nan")),
                    help="amplitude bench: the AMP pins' high level, V (default $SIGNOFF_VDDD)")
    args = ap.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.table)
    tab = read_table(path)
    t = column(tab, "time")
    i = column(tab, args.current)
    if args.step is not None:
        if len(args.start) != 1 or not args.vddd > 0:
            raise ValueError("the amplitude bench takes one --start, a --step and the VDDD level")
        for name, value in setting_figures(tab, args.start[0], args.step, args.periods, args.current,
                                           args.vddd).items():
            print(f"{name} = {value:.6g}")
    elif len(args.start) == 1:
        t0 = args.start[0]
        _, iw = window(t, i, t0, args.periods)
        _, la = window(t, column(tab, args.la), t0, args.periods)
        _, lb = window(t, column(tab, args.lb), t0, args.periods)
        cm = (la + lb) / 2
        if args.input_start is not None:
            _, i2 = window(t, i, args.input_start, args.input_periods)
            print(f"iload_set_uapp = {pp(iw) * 1e6:.6g}")
            print(f"iload_uapp = {pp(i2) * 1e6:.6g}")
        else:
            print(f"iload_uapp = {pp(iw) * 1e6:.6g}")
        print(f"thd_pct = {thd_pct(iw, args.periods):.6g}")
        print(f"cm_mvpp = {pp(cm) * 1e3:.6g}")
        if args.split:
            _, vp = window(t, column(tab, args.p), t0, args.periods)
            _, vr = window(t, column(tab, args.vref), t0, args.periods)
            for name, value in cm_split(cm, vp - vr, args.periods).items():
                print(f"{name} = {value:.6g}")
        if args.fixed_start is not None:
            _, i2 = window(t, i, args.fixed_start, args.periods)
            print(f"iload_fixed_uapp = {pp(i2) * 1e6:.6g}")
            print(f"thd_fixed_pct = {thd_pct(i2, args.periods):.6g}")
    elif len(args.start) == 2:
        _, i1 = window(t, i, args.start[0], args.periods)
        _, i2 = window(t, i, args.start[1], args.periods)
        a1, a2 = pp(i1), pp(i2)
        if a1 <= 0:
            raise ValueError("no current in the first window")
        print(f"iload_1k_uapp = {a1 * 1e6:.6g}")
        print(f"iload_100k_uapp = {a2 * 1e6:.6g}")
        print(f"deviation_pct = {abs(a2 / a1 - 1) * 100:.6g}")
    else:
        raise ValueError("one or two windows")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as exc:
        print(f"waveform.py: {exc}", file=sys.stderr)
        sys.exit(1)
