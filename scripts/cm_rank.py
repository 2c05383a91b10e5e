#!/usr/bin/env python3
"""Slave common-mode ranking by matched group."""
import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A/libs.tech/combined"

CORNERS = {
    "ff_hot": {"process": "ff", "vdd": 3.6, "temp": 85, "res": "low", "cap": "low"},
    "ss_cold": {"process": "ss", "vdd": 3.0, "temp": -20, "res": "high", "cap": "high"},
    "tt": {"process": "tt", "vdd": 3.3, "temp": 27, "res": "nom", "cap": "nom"},
}

# Matched groups: the instances of one side, shifted together by the side's sigma.
GROUPS = [
    ("pair 1 n half, signal device", r"XN1S$"),
    ("pair 1 p half, signal device", r"XP1S$"),
    ("pair 2 n half, signal device", r"XN2S$"),
    ("pair 2 p half, signal device", r"XP2S$"),
    ("pair 1 n tail, signal side", r"XT1NA\d+$"),
    ("pair 1 p tail, signal side", r"XT1PA\d+$"),
    ("pair 2 n tail, signal side", r"XT2NA\d+$"),
    ("pair 2 p tail, signal side", r"XT2PA\d+$"),
    ("pair 1 n tail resistors, signal side", r"XH1NA\d+$"),
    ("pair 1 p tail resistors, signal side", r"XH1PA\d+$"),
    ("pair 2 n tail resistors, signal side", r"XH2NA\d+$"),
    ("pair 2 p tail resistors, signal side", r"XH2PA\d+$"),
    ("pair 1 p fold", r"XT1PX$"),
    ("pair 2 p fold", r"XT2PX$"),
    ("pair 1 steering pair", r"XS1A$"),
    ("pair 2 steering pair", r"XS2A$"),
    ("pair 1 floors", r"XF1N$"),
    ("pair 2 floors", r"XF2N$"),
    ("pair 1 RS, n half", r"XR1N$"),
    ("pair 1 RS, p half", r"XR1P$"),
    ("pair 2 RS, n half", r"XR2N$"),
    ("pair 2 RS, p half", r"XR2P$"),
    ("top summing mirror", r"XMT1$"),
    ("top summing mirror, resistor", r"XRT1$"),
    ("bottom summing mirror", r"XMB1$"),
    ("bottom summing mirror, resistor", r"XRB1$"),
    ("class-AB control", r"XAN$"),
]


def pelgrom():
    """Return the kit's Vt mismatch coefficients (V um) and res_high_po's (um)."""
    text = (COMBINED / "continuous/models_global.spice").read_text()
    found = {}
    for key in ("nfet_g5v0d10v5", "pfet_g5v0d10v5"):
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{key}\s*=\s*([-+.\deE]+)", text)
        found[key] = float(match.group(1))
    match = re.search(r"sw_mm_sky130_fd_pr__res_high_po\s*=\s*([-+.\deE]+)", text)
    found["res_high_po"] = float(match.group(1))
    return found


def header(corner, seed=0):
    """Write the model header of one corner, as signoff writes it; seed > 0 draws mismatch."""
    spec = CORNERS[corner]
    process = spec["process"]
    res = spec["res"]
    cap = spec["cap"]
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    lines = [
        f"* {corner}",
        f".param MC_MM_SWITCH={1 if seed else 0} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{res}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{cap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {COMBINED}/continuous/models_{name}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
        f".option seed={max(seed, 1)}",
        f".temp {spec['temp']}",
        f".param vdd={spec['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def instances(netlist):
    """Return (index, name, nodes, model, params) of each kit instance in the netlist."""
    found = []
    for index, line in enumerate(netlist):
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        models = [k for k, w in enumerate(words) if w.startswith("sky130_fd_pr__")]
        if not models:
            continue
        k = models[0]
        params = dict(w.split("=", 1) for w in words[k + 1:] if "=" in w)
        found.append((index, words[0], words[1:k], words[k], params))
    return found


def perturb(netlist, pattern, coefficients):
    """Shift one side of a matched group by its sigma; return the copy and the sigma."""
    chosen = [item for item in instances(netlist) if re.match(pattern, item[1])]
    if not chosen:
        raise SystemExit(f"cm_rank: no instance matches {pattern}")
    kinds = {item[3] for item in chosen}
    if len(kinds) != 1:
        raise SystemExit(f"cm_rank: {pattern} mixes device kinds")
    kind = kinds.pop()
    area = sum(float(item[4]["W"]) * float(item[4]["L"]) for item in chosen)
    copy = list(netlist)
    if "res_high_po" in kind:
        sigma = coefficients["res_high_po"] / math.sqrt(area)
        for index, name, nodes, model, params in chosen:
            length = float(params["L"]) * (1 + sigma)
            copy[index] = re.sub(r"\bL=[\d.]+", f"L={length:.6g}", copy[index].split("$")[0])
        return copy, sigma, "dR/R"
    key = "nfet_g5v0d10v5" if "nfet" in kind else "pfet_g5v0d10v5"
    sigma = coefficients[key] / math.sqrt(area)
    for index, name, nodes, model, params in chosen:
        gate = nodes[1]
        shifted = f"{gate}_shift_{name}"
        words = copy[index].split("$")[0].split()
        words[2] = shifted
        copy[index] = " ".join(words) + f"\nV{name}_shift {shifted} {gate} DC {sigma:.6g}"
    return copy, sigma, "dVt"


def spread(values):
    """Mean, sigma and the worst (largest) value of the samples' figures, with its sample number."""
    if not values:
        raise ValueError("no samples")
    if not all(math.isfinite(v) for v in values):
        raise ValueError("a sample's figure is not finite")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / len(values))
    worst = max(range(len(values)), key=lambda k: values[k])
    return mean, sigma, values[worst], worst + 1


def run_case(folder):
    """Run one deck with ngspice and return its two figures."""
    log = folder / "run.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", "dda_cm.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT,
                                env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    text = log.read_text()
    values = {}
    for name in ("cm_mvpp", "cm_mean_mv"):
        match = re.search(rf"^{name}\s*=\s*([-+.\deE]+)", text, re.M)
        values[name] = float(match.group(1)) if match else None
    if result.returncode != 0 or None in values.values():
        raise SystemExit(f"cm_rank: ngspice failed in {folder}")
    return values


def run_block(args):
    """Run a block deck at each corner with that corner's header in place of its .lib line."""
    deck = (ROOT / args.block).read_text().splitlines()
    name = Path(args.block).stem
    for corner in args.corners.split(","):
        folder = ROOT / args.out / "blocks" / corner
        folder.mkdir(parents=True, exist_ok=True)
        lines = []
        for line in deck:
            if line.startswith(".lib "):
                line = ".include header.spice"
            elif line.startswith(".param vdd="):
                continue
            lines.append(line.replace("../circuit/", f"{ROOT}/circuit/"))
        (folder / "header.spice").write_text(header(corner))
        (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        print(f"cm_rank: {name} at {corner}", flush=True)
        with open(folder / "run.log", "w") as out:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                    stderr=subprocess.STDOUT,
                                    env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        text = (folder / "run.log").read_text()
        figures = re.findall(r"^([a-z][a-z0-9_]*)\s+=\s+(\S+)", text, re.M)
        if result.returncode != 0 or not figures:
            raise SystemExit(f"cm_rank: {name} failed at {corner}, see {folder}/run.log")
        for key, value in figures:
            print(f"{corner} {key} = {value}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/cm-rank")
    parser.add_argument("--corners", default="ff_hot,ss_cold")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--core", default="circuit/dda_core.sp")
    parser.add_argument("--nominal", action="store_true", help="run the unperturbed slave only")
    parser.add_argument("--block", help="run this block deck at each corner instead and print its figures")
    parser.add_argument("--samples", type=int, default=0,
                        help="with --nominal: also run this many fixed-seed mismatch samples")
    args = parser.parse_args()

    if args.block:
        return run_block(args)
    coefficients = pelgrom()
    print(f"cm_rank: kit coefficients nfet {coefficients['nfet_g5v0d10v5'] * 1e3:.1f} mV um, "
          f"pfet {coefficients['pfet_g5v0d10v5'] * 1e3:.1f} mV um, "
          f"res_high_po {coefficients['res_high_po'] * 100:.2f} % um", flush=True)
    netlist = (ROOT / args.core).read_text().splitlines()
    wrapper = (ROOT / "circuit/dda.sp").read_text()
    bench = (ROOT / "benches/blocks/dda_cm.sp").read_text()
    out = ROOT / args.out
    corners = args.corners.split(",")

    # Write one folder a case
    cases = []
    for corner in corners:
        variants = [("nominal", None, netlist, 0.0, "")]
        for group, pattern in ([] if args.nominal else GROUPS):
            copy, sigma, unit = perturb(netlist, pattern, coefficients)
            variants.append((group, pattern, copy, sigma, unit))
        seeds = {0: 0}
        if args.nominal:
            for seed in range(1, args.samples + 1):
                variants.append((f"sample {seed}", None, netlist, 0.0, ""))
                seeds[len(variants) - 1] = seed
        for number, (group, pattern, copy, sigma, unit) in enumerate(variants):
            folder = out / corner / f"{number:02d}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "header.spice").write_text(header(corner, seeds.get(number, 0)))
            (folder / "dda_core.sp").write_text("\n".join(copy) + "\n")
            (folder / "dda.sp").write_text(wrapper)
            (folder / "dda_cm.sp").write_text(bench)
            (folder / ".spiceinit").write_text(
                "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
            cases.append((corner, group, sigma, unit, folder))

    # Run the cases
    print(f"cm_rank: {len(cases)} runs on {args.jobs} processes", flush=True)
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_case, case[4]): case for case in cases}
        for future in concurrent.futures.as_completed(futures):
            corner, group, sigma, unit, folder = futures[future]
            results[(corner, group)] = future.result()
            print(f"cm_rank: {corner} {group} done", flush=True)

    # Print the ranking, largest change first
    def change(group):
        return max(abs(results[(c, group)]["cm_mvpp"] - results[(c, "nominal")]["cm_mvpp"])
                   + abs(results[(c, group)]["cm_mean_mv"] - results[(c, "nominal")]["cm_mean_mv"])
                   for c in corners)

    sigmas = {group: (sigma, unit) for corner, group, sigma, unit, folder in cases}
    order = ["nominal"] + [f"sample {n}" for n in range(1, args.samples + 1) if args.nominal] + ([] if args.nominal else sorted((g for g, p in GROUPS), key=change, reverse=True))
    heads = " | ".join(f"{c} pp mV | {c} mean mV" for c in corners)
    lines = [f"| group | 1 sigma | {heads} |",
             "|---|---|" + "---|" * (2 * len(corners))]
    for group in order:
        sigma, unit = sigmas[group]
        shown = "" if group == "nominal" else (
            f"{unit} {sigma * 1e3:.2f} mV" if unit == "dVt" else f"{unit} {sigma * 100:.3f} %")
        cells = " | ".join(f"{results[(c, group)]['cm_mvpp']:.1f} | {results[(c, group)]['cm_mean_mv']:+.1f}"
                           for c in corners)
        lines.append(f"| {group} | {shown} | {cells} |")
    if args.nominal and args.samples:
        for c in corners:
            mean, sigma, worst, number = spread([results[(c, f"sample {n}")]["cm_mvpp"]
                                                 for n in range(1, args.samples + 1)])
            lines.append("")
            lines.append(f"{c}: {args.samples} samples, cm_mvpp mean {mean:.1f}, sigma {sigma:.1f}, "
                         f"worst {worst:.1f} (sample {number})")
    table = "\n".join(lines)
    print(table)
    (out / "ranking.md").write_text(table + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
