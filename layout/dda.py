"""Slave core layout"""
import math
import os
import re
import sys
from datetime import datetime

import gdstk

from drawing import (BUILD, M2, M3, M4, M4_PIN, M4_TEXT, NSDM, HVNTM, PSDM, RPM, ROOT, bar, fingers, generate,
                     rect, ring, via1, via2, via3)

NETLIST = os.path.join(ROOT, "circuit", "dda_core.sp")
PORTS = ["vdd", "vss", "p", "vref", "qd", "q", "ibs"]

# device groups: first match on (name, type) wins
GROUPS = [
    (r"XP[12][SR]$", "pfet", "pair_p"),
    (r"XN[12][SR]$", "nfet", "pair_n"),
    (r"XT1P", "pfet", "tail_p1"),
    (r"XT2P", "pfet", "tail_p2"),
    (r"XT1", "nfet", "tail_n1"),
    (r"XT2", "nfet", "tail_n2"),
    (r"XS[12]", "pfet", "steer"),
    (r"XF[12]|XB17$", "pfet", "floor"),
    (r"XMT", "pfet", "sum_p"),
    (r"XCT", "pfet", "casc_p"),
    (r"XMB", "nfet", "sum_n"),
    (r"XCB|XSF$", "nfet", "casc_n"),
    (r"XOP$|XAP$", "pfet", "out_p"),
    (r"XON$|XAN$", "nfet", "out_n"),
    (r"XB", "pfet", "bias_p"),
    (r"XB", "nfet", "bias_n"),
    (r"XRT", "res", "deg_p"),
    (r"XRB", "res", "deg_n"),
    (r"XB9R$", "res", "replica_r"),
    (r"XR[12][NP]$", "res", "rs"),
    (r"XH[12]N", "res", "tdeg_n"),
    (r"XH[12]P", "res", "tdeg_p"),
    (r"XQ1[NP]$", "res", "lead_r"),
    (r"XRLN$", "res", "rl_n"),
    (r"XRLP$", "res", "rl_p"),
    (r"XC1[NP]$", "cap", "lead_c"),
    (r"XC", "cap", "cap"),
]
# group: widest finger (MOS) or segments (resistor), order, dummy ends
ARRAYS = {
    "pair_p": dict(wmax=8, order="centroid", dummy=True),
    "pair_n": dict(wmax=8, order="centroid", dummy=True),
    "tail_p1": dict(wmax=17, order="mirror", dummy=True),
    "tail_p2": dict(wmax=17, order="mirror", dummy=True),
    "tail_n1": dict(wmax=7, order="mirror", dummy=True),
    "tail_n2": dict(wmax=7, order="mirror", dummy=True),
    "steer": dict(wmax=10, order="interleave", dummy=True),
    "floor": dict(wmax=5, order="name", dummy=False),
    "sum_p": dict(wmax=12, order="centroid", dummy=True),
    "sum_n": dict(wmax=8, order="centroid", dummy=True),
    "casc_p": dict(wmax=10, order="name", dummy=False),
    "casc_n": dict(wmax=5, order="name", dummy=False),
    "out_p": dict(wmax=8, order="name", dummy=False),
    "out_n": dict(wmax=8, order="name", dummy=False),
    "bias_p": dict(wmax=10, order="name", dummy=False),
    "bias_n": dict(wmax=5, order="name", dummy=False),
    "rs": dict(segments=8, order="centroid", dummy=True, ends="bottom"),
    "lead_r": dict(segments=8, order="centroid", dummy=True, ends="bottom"),
    "tdeg_n": dict(segments=2, order="centroid", dummy=True),
    "tdeg_p": dict(segments=2, order="centroid", dummy=True, body="vdd"),
    "lead_c": dict(order="name", dummy=False),
    "deg_p": dict(segments=4, order="centroid", dummy=True, body="vdd"),
    "deg_n": dict(segments=4, order="centroid", dummy=True),
    "replica_r": dict(segments=22, order="name", dummy=False),
    "rl_n": dict(segments=2, order="name", dummy=False),
    "rl_p": dict(segments=2, order="name", dummy=False, island=True, body="vdd"),
    "cap": dict(order="name", dummy=False),
}
# two columns of rows, top to bottom, either side of one spine channel; "above" ends and "below"
# starts at one line across both. The pairs sit above it, each over the mirror its drains fold
# into (pair_p over sum_n, pair_n over sum_p), so the summing nodes cross one row gap only; each
# mirror's degeneration sits in the row right under it, inside the same ring.
COLUMNS = [
    dict(above=[("p", ["bias_p"]), ("p", ["floor"]), ("p", ["steer"]), ("p", ["tdeg_p"]), ("p", ["tail_p1"]),
                ("p", ["tail_p2"]), ("p", ["pair_p"])],
         below=[("n", ["out_n", "sum_n", "casc_n"]), ("n", ["replica_r", "deg_n"]), ("c", ["cap"]),
                ("n", ["bias_n"])]),
    dict(above=[("c", ["lead_c"]), ("r", ["rs", "lead_r"]), ("n", ["tdeg_n"]), ("n", ["tail_n1"]), ("n", ["tail_n2"]),
                ("n", ["pair_n"])],
         below=[("p", ["casc_p", "sum_p", "out_p"]), ("p", ["deg_p"]), ("r", ["rl_n", "rl_p"])]),
]

# nodes inside the slave's loop: shortest wires
FAST = ["gp", "gn", "ta", "tb", "ba", "bb", "tg", "bg", "qd", "q"]
# summing nodes and mirror diodes: in the rows below the line their drain and source stubs go up,
# into the channel that faces the pair above, so each net keeps to one channel and a short spine
FACING = ["ta", "tb", "ba", "bb", "tg", "bg"]
# steering diodes: inside the loop through pair 2's steering (and pair 1's at 1 kOhm)
SPACED = ["d1n", "d1p", "d2n", "d2p"]

GAP = 0.6          # between device cells
PITCH = 1.4        # track pitch
MARGIN = 1.2       # row to channel
RING = 2.5         # region edge to ring centre
SPINE = 1.4        # spine pitch


def fail(message):
    sys.exit("layout/dda.py: " + message)


# ---------------------------------------------------------------- netlist
def read_netlist(path):
    lines, inside = [], False
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    devices = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "dda_core":
            if words[2:] != PORTS:
                fail("dda_core ports %s, expected %s" % (words[2:], PORTS))
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            if not words[0].upper().startswith("X"):
                fail("%s: only kit devices can be drawn" % words[0])
            model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
            if model is None:
                fail("%s: no kit model" % words[0])
            at = words.index(model)
            params = dict(w.lower().split("=") for w in words[at + 1:])
            kind = {"sky130_fd_pr__nfet_g5v0d10v5": "nfet", "sky130_fd_pr__pfet_g5v0d10v5": "pfet",
                    "sky130_fd_pr__res_high_po": "res", "sky130_fd_pr__cap_mim_m3_1": "cap"}.get(model)
            if kind is None:
                fail("%s: model %s not drawn by this script" % (words[0], model))
            if "m" in params or params.get("nf", "1") != "1":
                fail("%s: m or nf not supported" % words[0])
            devices.append(dict(name=words[0], kind=kind, nets=words[1:at],
                                w=float(params["w"]), l=float(params["l"])))
    return devices


def group_of(device):
    for pattern, kind, group in GROUPS:
        if re.match(pattern, device["name"]) and kind == device["kind"]:
            return group
    fail("%s (%s) matches no group" % (device["name"], device["kind"]))


# ---------------------------------------------------------------- units
def split(device, spec):
    """Units of one device, each: cell key, terminal nets."""
    kind, nets = device["kind"], device["nets"]
    if kind in ("nfet", "pfet"):
        rail = "vdd" if kind == "pfet" else "vss"
        if nets[3] != rail:
            fail("%s: bulk %s, expected %s" % (device["name"], nets[3], rail))
        count, width = fingers(device["w"], spec["wmax"])
        return [dict(cell=(kind, width, device["l"]), nets=dict(d=nets[0], g=nets[1], s=nets[2]))
                for _ in range(count)]
    if kind == "res":
        count = spec["segments"]
        body = spec.get("body", "vss")
        if nets[2] != body:
            fail("%s: body %s, expected %s" % (device["name"], nets[2], body))
        length = round(device["l"] / count, 3)
        nodes = [nets[0]] + ["%s_%d" % (device["name"].lower(), i) for i in range(1, count)] + [nets[1]]
        units = []
        flip = spec.get("ends") == "bottom"
        for i in range(count):
            top, bottom = (nodes[i], nodes[i + 1]) if (i % 2 == 0) != flip else (nodes[i + 1], nodes[i])
            units.append(dict(cell=("res", device["w"], length), nets=dict(top=top, bottom=bottom)))
        return units
    return [dict(cell=("cap", device["w"], device["l"]), nets=dict(top=nets[0], bottom=nets[1]))]


def arrange(devices, spec):
    for device in devices:
        device["units"] = split(device, spec)
        for unit in device["units"]:
            unit["device"] = device["name"]
    order = spec["order"]
    if order == "centroid":
        devices = sorted(devices, key=lambda d: d["name"])
        counts = {len(d["units"]) for d in devices}
        if len(counts) != 1 or counts.pop() % 2:
            fail("common centroid needs an even, equal unit count: %s" % [d["name"] for d in devices])
        half = []
        for k in range(len(devices[0]["units"]) // 2):
            half += devices if k % 2 == 0 else devices[::-1]
        sequence, taken = half + half[::-1], {}
        units = []
        for device in sequence:
            units.append(device["units"][taken.setdefault(device["name"], 0)])
            taken[device["name"]] += 1
        return units
    if order == "interleave":
        def key(d):
            match = re.match(r"(X[A-Z]+)([12])(.*)$", d["name"])
            return (match.group(1) + match.group(3), match.group(2)) if match else (d["name"], "")
        devices = sorted(devices, key=key)
    elif order == "mirror":
        # units ...1 to the left of the rest, units ...2 mirrored to the right: A1 B1 D B2 A2
        devices = sorted(devices, key=lambda d: d["name"])
        ones = [d for d in devices if d["name"].endswith("1")]
        twos = [d for d in devices if d["name"].endswith("2")]
        devices = ones + [d for d in devices if d not in ones + twos] + twos[::-1]
    else:
        devices = sorted(devices, key=lambda d: d["name"])
    return [unit for device in devices for unit in device["units"]]


def dummy(unit):
    kind = unit["cell"][0]
    rail = "vdd" if kind == "pfet" else "vss"
    nets = {terminal: rail for terminal in unit["nets"]}
    return dict(cell=unit["cell"], nets=nets, device=None)


def stub(row, unit, terminal, pins):
    """Side of a terminal's stub and its x offset from the terminal."""
    tx, ty, layer, side = pins[terminal]
    if not (row["part"] == "below" and terminal in ("d", "s") and unit["nets"][terminal] in FACING):
        return side, 0.0
    # an up stub beside a short gate's contact jogs away from it (M2 spacing)
    gx = pins["g"][0]
    return "up", (0.0 if abs(tx - gx) > 0.5 else math.copysign(0.3, tx - gx))


# ---------------------------------------------------------------- placement and routing
def lanes(intervals):
    """Left-edge lane assignment: net -> lane index. A SPACED net opens a lane of its own with an
    empty lane after it, so no two of them run side by side."""
    ends, lane_of = [], {}
    for net, (a, b) in sorted(intervals.items(), key=lambda item: (item[1][0], item[0])):
        for i, end in enumerate(ends):
            if net not in SPACED and a > end + 1.0:
                ends[i], lane_of[net] = b, i
                break
        else:
            ends.append(b)
            lane_of[net] = len(ends) - 1
            if net in SPACED:
                ends.append(math.inf)
    return lane_of, len(ends)


def main():
    devices = read_netlist(NETLIST)
    names = [d["name"] for d in devices]
    if len(set(names)) != len(names):
        fail("duplicate instance names")
    by_group = {}
    for device in devices:
        by_group.setdefault(group_of(device), []).append(device)
    plan = [(c, part, region, groups) for c, column in enumerate(COLUMNS)
            for part in ("above", "below") for region, groups in column[part]]
    rowed = [g for *_, groups in plan for g in groups]
    for group in by_group:
        if group not in rowed:
            fail("group %s has no row" % group)

    # units in rows, with dummy ends
    rows = []
    for column, part, region, groups in plan:
        items = []
        for group in groups:
            spec = ARRAYS[group]
            units = arrange(by_group.get(group, []), spec)
            if units and spec["dummy"]:
                units = [dummy(units[0])] + units + [dummy(units[-1])]
            items.append((group, units))
        if any(units for _, units in items):
            rows.append(dict(column=column, part=part, region=region, groups=items))
    placed = [u["device"] for row in rows for _, units in row["groups"] for u in units if u["device"]]
    if set(placed) != set(names):
        fail("not placed: %s; placed but not in the netlist: %s"
             % (sorted(set(names) - set(placed)), sorted(set(placed) - set(names))))

    keys = sorted({u["cell"] for row in rows for _, units in row["groups"] for u in units})
    cells = generate(keys)

    # x placement within each row
    for row in rows:
        x = 0.0
        row["clusters"] = []
        for group, units in row["groups"]:
            if not units:
                continue
            if ARRAYS[group].get("island"):
                x += 8.0
            start = x
            for unit in units:
                (low, high) = cells[unit["cell"]][0].bounding_box()
                step = {"nfet": GAP, "pfet": GAP, "cap": 3.0}.get(unit["cell"][0], 0.0)
                pitch = unit["cell"][1] + 0.48 if unit["cell"][0] == "res" else None
                unit["x"] = x - low[0] if pitch is None else x + pitch / 2
                x += (high[0] - low[0] + step) if pitch is None else pitch
                unit["low"], unit["high"] = low, high
            row["clusters"].append(dict(group=group, x0=start, x1=x, units=units))
            if ARRAYS[group].get("island"):
                x += 8.0
        row["width"] = x
        row["height"] = max(u["high"][1] - u["low"][1] for _, units in row["groups"] for u in units)

    # channels: nets per row side
    for row in rows:
        row["up"], row["down"] = {}, {}
        for _, units in row["groups"]:
            for unit in units:
                pins = cells[unit["cell"]][1]
                for terminal, (tx, ty, layer, side) in pins.items():
                    net = unit["nets"][terminal]
                    side, jog = stub(row, unit, terminal, pins)
                    row[side].setdefault(net, []).append(unit["x"] + tx + jog)
    appear, right_side = {}, {}
    for row in rows:
        for side in ("up", "down"):
            for net in row[side]:
                appear[net] = appear.get(net, 0) + 1
                right_side[net] = right_side.get(net, 0) + row["column"]
    for port in PORTS:
        if port not in appear:
            fail("port %s reaches no device" % port)
    spined = [net for net in appear if appear[net] > 1 or net in PORTS]

    # spine channel between the columns: a net used on one side only has its spine at that edge,
    # loop nodes outermost within their side
    def rank(net):
        score = right_side[net] / appear[net]
        fast = net in FAST
        return (score, (0 if fast else 1) if score < 0.5 else (1 if fast else 0), net)
    order = sorted(spined, key=rank)
    # the two ends of a resistor never run side by side: their coupling bypasses RS (CM)
    ends = [set(d["nets"][:2]) for d in devices if d["kind"] == "res"]
    for i in range(1, len(order) - 1):
        if {order[i - 1], order[i]} in ends:
            order[i], order[i + 1] = order[i + 1], order[i]
    # RS ends as one block, the same read forwards with pair 1 as backwards with pair 2, so both
    # pairs see the same coupling (CM); each resistor's ends four spines apart
    (n1, p1, n2, p2) = [d["nets"][:2] for d in sorted(by_group["rs"], key=lambda d: d["name"])]
    block = [p2[1], n2[1], n1[0], p1[0], p2[0], n2[0], n1[1], p1[1]]
    order = [net for net in order if net not in block]
    at = next((i for i, net in enumerate(order) if rank(net)[0] == 1), len(order))
    order[at:at] = block
    # the steering diodes' spines, long and in antiphase, get an empty slot either side
    slots = []
    for net in order:
        if slots and (net in SPACED or slots[-1] in SPACED):
            slots.append(None)
        slots.append(net)
    start = 2 * RING + 3.0
    spine_x = {net: start + i * SPINE for i, net in enumerate(slots) if net}
    right = start + (len(slots) - 1) * SPINE + 2 * RING + 3.0
    for row in rows:
        shift = -row["width"] if row["column"] == 0 else right
        row["x0"], row["x1"] = shift, shift + row["width"]
        for _, units in row["groups"]:
            for unit in units:
                unit["x"] += shift
        for cluster in row["clusters"]:
            cluster["x0"] += shift
            cluster["x1"] += shift
        for side in ("up", "down"):
            for net in row[side]:
                row[side][net] = [x + shift for x in row[side][net]]

    # y placement, each column top down, shifted so that "above" ends at one line
    def snap(y, column):
        # the columns' tracks meet in the spine channel: their grids are half a pitch apart
        phase = column * PITCH / 2
        return round(math.floor(round((y - phase) / PITCH, 6)) * PITCH + phase, 3)

    def stack(column, y):
        previous, line = None, None
        for row in [r for r in rows if r["column"] == column]:
            if row["part"] == "below" and line is None:
                line = y
            if previous is not None and row["region"] != previous:
                y -= 2 * RING + 4.0
            previous = row["region"]
            for side in ("up", "down"):
                intervals = {}
                for net, xs in row[side].items():
                    span = xs + ([spine_x[net]] if net in spine_x else [])
                    intervals[net] = (min(span), max(span))
                row[side + "_lane"], count = lanes(intervals)
                row[side + "_count"] = count
            row["y_top"] = y
            y = snap(y - MARGIN - (2.0 if row["region"] == "c" else 0.0), column)
            row["up_y"] = {net: y - (count - 1 - lane) * PITCH for net, lane in row["up_lane"].items()
                           for count in [row["up_count"]]}
            y -= row["up_count"] * PITCH + MARGIN
            row["top"] = y
            y -= row["height"]
            row["bottom"] = y
            y = snap(y - MARGIN - (1.0 if row["region"] in ("p", "n") else 2.0 if row["region"] == "c" else 0.0),
                     column)
            row["down_y"] = {net: y - lane * PITCH for net, lane in row["down_lane"].items()}
            y -= row["down_count"] * PITCH + MARGIN
            row["y_bottom"] = y
        return line if line is not None else y

    for column in range(len(COLUMNS)):
        line = stack(column, 0.0)
        stack(column, -round(line / PITCH) * PITCH)
    regions, run = {}, None
    for row in rows:
        if run is None or run[0] != (row["column"], row["region"]) or row["y_top"] < run[1] - 1e-6:
            run = [(row["column"], row["region"]), None, len(regions)]
        key = (row["region"], row["column"], run[2])
        row["ring"] = key
        box = regions.setdefault(key, [1e9, 1e9, -1e9, -1e9])
        box[:] = [min(box[0], row["x0"]), min(box[1], row["y_bottom"]), max(box[2], row["x1"]),
                  max(box[3], row["y_top"])]
        run[1] = row["y_bottom"]

    top = gdstk.Cell("dda_core")
    # devices, stubs, tracks
    tracks = []
    for row in rows:
        for unit in [u for _, units in row["groups"] for u in units]:
            cell, pins = cells[unit["cell"]]
            uy = row["bottom"] - unit["low"][1]
            top.add(gdstk.Reference(cell, (unit["x"], uy)))
            for terminal, (tx, ty, layer, side) in pins.items():
                net = unit["nets"][terminal]
                side, jog = stub(row, unit, terminal, pins)
                x, y0 = unit["x"] + tx, uy + ty
                ty_track = row[side + "_y"][net]
                if layer == "m1" and jog:
                    yj = uy + pins["g"][1] - 0.6
                    via1(top, x, y0)
                    rect(top, M2, x - 0.15, y0, x + 0.15, yj + 0.15)
                    rect(top, M2, min(x, x + jog) - 0.15, yj - 0.15, max(x, x + jog) + 0.15, yj + 0.15)
                    rect(top, M2, x + jog - 0.15, yj - 0.15, x + jog + 0.15, ty_track)
                    via2(top, x + jog, ty_track)
                elif layer == "m1":
                    via1(top, x, y0)
                    rect(top, M2, x - 0.15, y0, x + 0.15, ty_track)
                    via2(top, x, ty_track)
                else:
                    rect(top, M4, x - 0.3, y0 + 0.2, x + 0.3, ty_track)
                    via3(top, x, ty_track)
        for side in ("up", "down"):
            for net, xs in row[side].items():
                ty = row[side + "_y"][net]
                span = xs + ([spine_x[net]] if net in spine_x else [])
                rect(top, M3, min(span) - 0.2, ty - 0.2, max(span) + 0.2, ty + 0.2)
                tracks.append((net, ty, min(span), max(span)))
                if net in spine_x:
                    via3(top, spine_x[net], ty)
        # implants: one run over a MOS row, one a contiguous resistor run
        kind = row["clusters"][0]["units"][0]["cell"][0]
        y0 = row["bottom"]
        if kind in ("nfet", "pfet"):
            units = [u for c in row["clusters"] for u in c["units"]]
            x0 = units[0]["x"] + units[0]["low"][0]
            x1 = units[-1]["x"] + units[-1]["high"][0]
            y1 = y0 + row["height"]
            for layer in ((NSDM, HVNTM) if kind == "nfet" else (PSDM,)):
                rect(top, layer, x0, y0, x1, y1)
        elif kind == "res":
            runs = []
            for cluster in row["clusters"]:
                island = ARRAYS[cluster["group"]].get("island")
                if runs and not island and abs(runs[-1][1] - cluster["x0"]) < 1e-6:
                    runs[-1][1] = cluster["x1"]
                    runs[-1][2] += cluster["units"]
                else:
                    runs.append([cluster["x0"], cluster["x1"], list(cluster["units"])])
                if island:
                    ybox = (min(row["down_y"].values(), default=y0) - 2.0,
                            max(row["up_y"].values(), default=y0) + 2.0)
                    regions["island"] = [cluster["x0"] - 2.5, ybox[0], cluster["x1"] + 2.5, ybox[1]]
            for x0, x1, units in runs:
                y1 = y0 + max(u["high"][1] - u["low"][1] for u in units)
                rect(top, RPM, x0, y0, x1, y1)
                rect(top, PSDM, x0 + 0.18, y0 + 0.09, x1 - 0.18, y1 - 0.09)

    # rings and their taps where a track of their net crosses a side
    rings = {"p": ("n", "vdd", True), "n": ("p", "vss", True), "r": ("p", "vss", False),
             "island": ("n", "vdd", False)}
    for key, (x0, y0, x1, y1) in regions.items():
        region = key if key == "island" else key[0]
        if region == "c":
            continue
        kind, net, hv = rings[region]
        margin = RING if region != "island" else 0.0
        box = (x0 - margin, y0 - margin, x1 + margin, y1 + margin)
        ring(top, box, kind, hv)
        taps = 0
        for track_net, ty, a, b in tracks:
            if track_net != net or not box[1] < ty < box[3]:
                continue
            for edge in (box[0], box[2]):
                if a - 0.2 <= edge <= b + 0.2:
                    via1(top, edge, ty)
                    via2(top, edge, ty)
                    taps += 1
        if not taps:
            fail("ring %s has no %s track across it" % (region, net))
        for row in rows:
            if row["ring"] == key and region in ("p", "n"):
                # LU.2/LU.3: diffusion within 15 um of a tap, so tall rows get a bar above too
                strips = [row["bottom"] - 1.0] + ([row["top"] + 0.9] if row["height"] > 12 else [])
                for strip in strips:
                    bar(top, (box[0], strip), (box[2], strip), kind)

    # spines and port labels
    for net, x in spine_x.items():
        ys = [ty for track_net, ty, _, _ in tracks if track_net == net]
        y0, y1 = min(ys), max(ys) + 1.0
        rect(top, M4, x - 0.3, y0 - 0.3, x + 0.3, y1)
        if net in PORTS:
            rect(top, M4_PIN, x - 0.3, y1 - 1.0, x + 0.3, y1)
            top.add(gdstk.Label(net, (x, y1 - 0.5), layer=M4_TEXT[0], texttype=M4_TEXT[1]))

    library = gdstk.Library("dda_core", unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    out = os.path.join(BUILD, "dda_core.gds")
    library.write_gds(out, timestamp=datetime(2000, 1, 1))
    (x0, y0), (x1, y1) = top.bounding_box()
    print("dda_core: %d devices, %d units, %.1f x %.1f um -> %s"
          % (len(devices), len(placed), x1 - x0, y1 - y0, os.path.relpath(out, ROOT)))


if __name__ == "__main__":
    main()
