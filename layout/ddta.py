"""Master core layout"""
import math
import os
import re
import sys
from datetime import datetime

import gdstk

from drawing import (BUILD, M2, M3, M4, M4_PIN, M4_TEXT, NSDM, HVNTM, PSDM, RPM, ROOT, bar, fingers, generate,
                     rect, ring, via1, via2, via3)

NETLIST = os.path.join(ROOT, "circuit", "ddta_core.sp")
PORTS = ["vdd", "vss", "inp", "inn", "vref", "p", "fa", "fb", "ibm", "xd", "x", "yd", "y"]
KIT = {"sky130_fd_pr__nfet_g5v0d10v5": "nfet", "sky130_fd_pr__pfet_g5v0d10v5": "pfet",
       "sky130_fd_pr__res_high_po": "res", "sky130_fd_pr__cap_mim_m3_1": "cap"}

# device groups: first match on (name, type) wins
GROUPS = [
    (r"XMP[12][AB]$", "pfet", "pair_p"),
    (r"XMPT[12]$", "pfet", "tail_p"),
    (r"XMPT[AB]$", "pfet", "top"),
    (r"XMPC[AB]$", "pfet", "casc_p"),
    (r"XMP[DF]$", "pfet", "follow_p"),
    (r"XMQ[XP]\d+$", "pfet", "return"),
    (r"XMQ[XP]C$", "pfet", "return_casc"),
    (r"XML[AB]$", "pfet", "amp_p"),
    (r"XM", "pfet", "bias_p"),
    (r"XMN[12][AB]$", "nfet", "pair_n"),
    (r"XMNT[12]$", "nfet", "tail_n"),
    (r"XMNC[AB]$", "nfet", "casc_n"),
    (r"XMNB[AB]$", "nfet", "bottom"),
    (r"XM[RO]\d+$", "nfet", "leg"),
    (r"XM[RO]C$", "nfet", "leg_casc"),
    (r"XMN[FD]$", "nfet", "follow_n"),
    (r"XME[AB]$", "nfet", "amp_n"),
    (r"XM", "nfet", "bias_n"),
    (r"XRF$", "res", "rf"),
    (r"XRS[RO]$", "res", "source"),
    (r"XC", "cap", "cap"),
]
# group: widest finger, order, dummy ends; "drains_up": drain stubs to the channel above, so that a
# cascode's drain (XD, P) and source tracks do not run side by side; "wells": pfets on their own
# n-well (bulk = a net of theirs), one island a well net; "classes": units of each name stem
# (XMR1..4 -> XMR) as one. Units are few and wide: each is a device that every simulation of the
# extracted master evaluates.
ARRAYS = {
    "pair_p": dict(wmax=20, order="centroid", dummy=True, wells=True),
    "pair_n": dict(wmax=15, order="centroid", dummy=True),
    "tail_p": dict(wmax=24, order="centroid", dummy=True),
    "tail_n": dict(wmax=24, order="centroid", dummy=True),
    "top": dict(wmax=8, order="centroid", dummy=True),
    "bottom": dict(wmax=1, order="centroid", dummy=True),
    "casc_p": dict(wmax=4, order="name", dummy=False),
    "casc_n": dict(wmax=4, order="name", dummy=False),
    "leg": dict(wmax=8, order="centroid", dummy=True, classes=True),
    "leg_casc": dict(wmax=20, order="name", dummy=True, reverse=True, drains_up=True),
    "return": dict(wmax=20, order="centroid", dummy=True, classes=True),
    "return_casc": dict(wmax=20, order="name", dummy=True, reverse=True, drains_up=True),
    "amp_p": dict(wmax=4, order="name", dummy=False),
    "amp_n": dict(wmax=8, order="name", dummy=False),
    "follow_p": dict(wmax=20, order="name", dummy=False, wells=True),
    "follow_n": dict(wmax=20, order="name", dummy=False),
    "bias_p": dict(wmax=20, order="name", dummy=False),
    "bias_n": dict(wmax=5, order="name", dummy=False),
    "rf": dict(segments=1, order="name", dummy=True),
    "source": dict(segments=1, order="name", dummy=True),
    "cap": dict(order="name", dummy=False),
}
# two columns of rows, top to bottom, either side of one spine channel; "above" ends and "below"
# starts at one line across both. The master's loop (pairs, folded cascode, legs' gate, replica leg,
# Rf, the x return's cascode) keeps to the right column, so its nets run no track across the
# channel: the pairs sit over the folding sources their drains go to, the folded cascode's n and p
# halves share ma and mb in neighbouring rows, and the legs' gate row is last.
COLUMNS = [
    dict(above=[("c", ["cap"]), ("n", ["bias_n", "amp_n"]), ("n", ["tail_n"])],
         below=[("p", ["return"]), ("p", ["bias_p", "amp_p"]), ("n", ["follow_n"]), ("n", ["follow_p"])]),
    dict(above=[("r", ["rf"]), ("p", ["tail_p"]), ("n", ["pair_n"]), ("n", ["pair_p"])],
         below=[("n", ["bottom", "casc_n"]), ("p", ["casc_p", "top"]), ("p", ["return_casc"]), ("n", ["leg_casc"]),
                ("n", ["leg"]), ("r", ["source"])]),
]

# nodes inside the master's loops: outermost spines on their side
FAST = ["ma", "mb", "ta", "tb", "fa", "fb", "xd", "x", "y", "yd", "ra", "rb"]

GAP = 0.6          # between device cells
PITCH = 1.4        # track pitch
MARGIN = 1.2       # row to channel
RING = 2.5         # region edge to ring centre
SPINE = 1.4        # spine pitch
ISLAND = 4.0       # row space either side of an own-well island
WELL = 1.5         # island devices to their ring's centre


def fail(message):
    sys.exit("layout/ddta.py: " + message)


# ---------------------------------------------------------------- netlist
def read_netlist(path):
    """The devices of ddta_core; an instance of another subcircuit of the file is drawn as its
    one kit device under the instance's name."""
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    bodies, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            bodies[current] = dict(ports=words[2:], lines=[])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            bodies[current]["lines"].append(words)
    if "ddta_core" not in bodies:
        fail("no subcircuit ddta_core in %s" % path)
    if bodies["ddta_core"]["ports"] != PORTS:
        fail("ddta_core ports %s, expected %s" % (bodies["ddta_core"]["ports"], PORTS))
    devices = []
    for words in bodies["ddta_core"]["lines"]:
        name = words[0]
        if not name.upper().startswith("X"):
            fail("%s: only kit devices can be drawn" % name)
        model = next((w for w in words[1:] if w.startswith("sky130_fd_pr__") or w in bodies), None)
        if model is None:
            fail("%s: no kit model or subcircuit of the file" % name)
        if model in bodies:
            body = bodies[model]
            inner = [w for w in body["lines"] if w[0].upper().startswith("X")]
            if len(inner) != 1 or len(body["lines"]) != 1:
                fail("%s: subcircuit %s is not one kit device" % (name, model))
            sub, ports = model, dict(zip(body["ports"], words[1:words.index(model)]))
            words = [name] + [ports.get(w, w) if "=" not in w else w for w in inner[0][1:]]
            model = next((w for w in words[1:] if w.startswith("sky130_fd_pr__")), None)
            if any(w not in ports.values() for w in words[1:words.index(model)]):
                fail("%s: subcircuit %s has an inner net" % (name, sub))
        at = words.index(model)
        params = dict(w.lower().split("=") for w in words[at + 1:])
        kind = KIT.get(model)
        if kind is None:
            fail("%s: model %s not drawn by this script" % (name, model))
        if "m" in params or "mult" in params:
            fail("%s: m not supported" % name)
        nf = int(params.get("nf", "1"))
        if nf < 1 or (nf > 1 and kind not in ("nfet", "pfet")):
            fail("%s: nf=%d" % (name, nf))
        devices.append(dict(name=name, kind=kind, nets=words[1:at], nf=nf,
                            w=float(params["w"]), l=float(params["l"])))
    return devices


def group_of(device):
    for pattern, kind, group in GROUPS:
        if re.match(pattern, device["name"]) and kind == device["kind"]:
            return group
    fail("%s (%s) matches no group" % (device["name"], device["kind"]))


# ---------------------------------------------------------------- units
def split(device, spec):
    """Units of one device, each: cell key, terminal nets, own well (or None). A device of nf
    fingers is drawn as parallel units of the same total width."""
    kind, nets = device["kind"], device["nets"]
    if kind in ("nfet", "pfet"):
        rail = "vdd" if kind == "pfet" else "vss"
        well = None
        if nets[3] != rail:
            if kind != "pfet" or not spec.get("wells"):
                fail("%s: bulk %s, expected %s" % (device["name"], nets[3], rail))
            well = nets[3]
        count, width = fingers(device["w"], spec["wmax"])
        return [dict(cell=(kind, width, device["l"]), nets=dict(d=nets[0], g=nets[1], s=nets[2]), well=well)
                for _ in range(count)]
    if kind == "res":
        if spec["segments"] != 1:
            fail("%s: one segment only (a split adds head resistance)" % device["name"])
        if nets[2] != "vss":
            fail("%s: body %s, expected vss" % (device["name"], nets[2]))
        return [dict(cell=("res", device["w"], device["l"]), nets=dict(top=nets[0], bottom=nets[1]), well=None)]
    return [dict(cell=("cap", device["w"], device["l"]), nets=dict(top=nets[0], bottom=nets[1]), well=None)]


def centroid(members):
    """Common centroid of members (name, units), each with the same even unit count."""
    members = sorted(members)
    counts = {len(units) for _, units in members}
    if len(counts) != 1 or counts.pop() % 2:
        fail("common centroid needs an even, equal unit count: %s" % [name for name, _ in members])
    half = []
    for k in range(len(members[0][1]) // 2):
        half += members if k % 2 == 0 else members[::-1]
    sequence, taken = half + half[::-1], {}
    units = []
    for name, pool in sequence:
        units.append(pool[taken.setdefault(name, 0)])
        taken[name] += 1
    return units


def arrange(devices, spec):
    """Islands of units: a list of (well net or None, units)."""
    for device in devices:
        device["units"] = split(device, spec)
        for unit in device["units"]:
            unit["device"] = device["name"]
    devices = sorted(devices, key=lambda d: d["name"], reverse=spec.get("reverse", False))
    if spec["order"] == "name":
        islands = []
        for unit in [u for d in devices for u in d["units"]]:
            if not islands or islands[-1][0] != unit["well"]:
                islands.append((unit["well"], []))
            islands[-1][1].append(unit)
        return islands
    if spec.get("classes"):
        # each name stem's units as one member: replica leg against output leg
        stems = {}
        for device in devices:
            stems.setdefault(re.sub(r"\d+$", "", device["name"]), []).extend(device["units"])
        return [(None, centroid(list(stems.items())))]
    wells = sorted({d["units"][0]["well"] for d in devices}, key=lambda w: (w is not None, w or ""))
    if len(wells) == 1:
        return [(wells[0], centroid([(d["name"], d["units"]) for d in devices]))]
    if len(wells) != 2:
        fail("a centroid over wells takes two well nets: %s" % wells)
    # two wells: the first well's array split in halves either side of the second well's
    outer, inner = ([(d["name"], d["units"]) for d in devices if d["units"][0]["well"] == w] for w in wells)
    ring_units = centroid(outer)
    middle = len(ring_units) // 2
    return [(wells[0], ring_units[:middle]), (wells[1], centroid(inner)), (wells[0], ring_units[middle:])]


def dummy(unit, well):
    kind = unit["cell"][0]
    net = well or ("vdd" if kind == "pfet" else "vss")
    return dict(cell=unit["cell"], nets={terminal: net for terminal in unit["nets"]}, device=None, well=well)


# ---------------------------------------------------------------- placement and routing
def lanes(intervals):
    """Left-edge lane assignment: net -> lane index."""
    ends, lane_of = [], {}
    for net, (a, b) in sorted(intervals.items(), key=lambda item: (item[1][0], item[0])):
        for i, end in enumerate(ends):
            if a > end + 1.0:
                ends[i], lane_of[net] = b, i
                break
        else:
            ends.append(b)
            lane_of[net] = len(ends) - 1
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

    # units in rows, with dummy ends (an own well's dummies on its well net)
    rows = []
    for column, part, region, groups in plan:
        items = []
        for group in groups:
            spec = ARRAYS[group]
            for well, units in arrange(by_group.get(group, []), spec):
                if units and spec["dummy"]:
                    units = [dummy(units[0], well)] + units + [dummy(units[-1], well)]
                for unit in units:
                    unit["up"] = ("d",) if spec.get("drains_up") else ()
                items.append((group, well, units))
        if any(units for *_, units in items):
            rows.append(dict(column=column, part=part, region=region, groups=items))
    placed = [u["device"] for row in rows for *_, units in row["groups"] for u in units if u["device"]]
    if set(placed) != set(names):
        fail("not placed: %s; placed but not in the netlist: %s"
             % (sorted(set(names) - set(placed)), sorted(set(placed) - set(names))))
    for row in rows:
        if any(well for _, well, _ in row["groups"]) and row["region"] != "n":
            fail("own-well islands sit in n regions only (a p region's well is vdd)")

    keys = sorted({u["cell"] for row in rows for *_, units in row["groups"] for u in units})
    cells = generate(keys, "cells_ddta")

    # x placement within each row
    for row in rows:
        x = 0.0
        row["clusters"] = []
        for group, well, units in row["groups"]:
            if not units:
                continue
            if well:
                x += ISLAND
            start = x
            for unit in units:
                (low, high) = cells[unit["cell"]][0].bounding_box()
                step = {"nfet": GAP, "pfet": GAP, "cap": 3.0}.get(unit["cell"][0], 0.0)
                pitch = unit["cell"][1] + 0.48 if unit["cell"][0] == "res" else None
                unit["x"] = x - low[0] if pitch is None else x + pitch / 2
                x += (high[0] - low[0] + step) if pitch is None else pitch
                unit["low"], unit["high"] = low, high
            row["clusters"].append(dict(group=group, well=well, x0=start, x1=x - (GAP if well else 0.0),
                                        units=units))
            if well:
                x += ISLAND
        row["width"] = x
        row["height"] = max(u["high"][1] - u["low"][1] for *_, units in row["groups"] for u in units)

    # channels: nets per row side
    for row in rows:
        row["up"], row["down"] = {}, {}
        for *_, units in row["groups"]:
            for unit in units:
                pins = cells[unit["cell"]][1]
                for terminal, (tx, ty, layer, side) in pins.items():
                    side = "up" if terminal in unit["up"] else side
                    row[side].setdefault(unit["nets"][terminal], []).append(unit["x"] + tx)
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
    # the two ends of a resistor never run side by side (Rf's terminals apart)
    ends = [set(d["nets"][:2]) for d in devices if d["kind"] == "res"]
    for i in range(1, len(order) - 1):
        if {order[i - 1], order[i]} in ends:
            order[i], order[i + 1] = order[i + 1], order[i]
    start = 2 * RING + 3.0
    spine_x = {net: start + i * SPINE for i, net in enumerate(order)}
    right = start + (len(order) - 1) * SPINE + 2 * RING + 3.0
    for row in rows:
        shift = -row["width"] if row["column"] == 0 else right
        row["x0"], row["x1"] = shift, shift + row["width"]
        for *_, units in row["groups"]:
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

    top = gdstk.Cell("ddta_core")
    # devices, stubs, tracks
    tracks, stubs = [], []
    for row in rows:
        for unit in [u for *_, units in row["groups"] for u in units]:
            cell, pins = cells[unit["cell"]]
            uy = row["bottom"] - unit["low"][1]
            top.add(gdstk.Reference(cell, (unit["x"], uy)))
            for terminal, (tx, ty, layer, side) in pins.items():
                side = "up" if terminal in unit["up"] else side
                x, y0 = unit["x"] + tx, uy + ty
                ty_track = row[side + "_y"][unit["nets"][terminal]]
                if layer == "m1":
                    via1(top, x, y0)
                    rect(top, M2, x - 0.15, y0, x + 0.15, ty_track)
                    via2(top, x, ty_track)
                    stubs.append((unit["nets"][terminal], x, min(y0, ty_track), max(y0, ty_track)))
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
        # implants: one run over a MOS row or an own-well island, one over a resistor run
        kind = row["clusters"][0]["units"][0]["cell"][0]
        y0, y1 = row["bottom"], row["bottom"] + row["height"]
        if kind in ("nfet", "pfet"):
            runs = [c["units"] for c in row["clusters"] if c["well"]] or \
                [[u for c in row["clusters"] for u in c["units"]]]
            for units in runs:
                x0 = units[0]["x"] + units[0]["low"][0]
                x1 = units[-1]["x"] + units[-1]["high"][0]
                for layer in ((NSDM, HVNTM) if kind == "nfet" else (PSDM,)):
                    rect(top, layer, x0, y0, x1, y1)
        elif kind == "res":
            x0, x1 = row["clusters"][0]["x0"], row["clusters"][-1]["x1"]
            rect(top, RPM, x0, y0, x1, y1)
            rect(top, PSDM, x0 + 0.18, y0 + 0.09, x1 - 0.18, y1 - 0.09)
        # own-well islands: a tight n-tap ring on the well's net around the devices only (the well's
        # area to the substrate loads the pairs' common sources)
        for cluster in row["clusters"]:
            if cluster["well"]:
                regions[("island", cluster["well"], len(regions))] = [cluster["x0"] - WELL, row["bottom"] - 1.0,
                                                                      cluster["x1"] + WELL, row["top"] + 1.0]

    # rings and their taps where a track of their net crosses a side
    rings = {"p": ("n", "vdd", True), "n": ("p", "vss", True), "r": ("p", "vss", False)}
    for key, (x0, y0, x1, y1) in regions.items():
        region = key[0]
        if region == "c":
            continue
        if region == "island":
            kind, net, hv, margin = "n", key[1], False, 0.0
        else:
            (kind, net, hv), margin = rings[region], RING
        box = (x0 - margin, y0 - margin, x1 + margin, y1 + margin)
        ring(top, box, kind, hv)
        taps = 0
        if region == "island":
            # tapped where a stub of the well's net crosses the ring
            for stub_net, sx, a, b in stubs:
                if stub_net == net and box[0] < sx < box[2]:
                    for edge in (box[1], box[3]):
                        if a <= edge <= b:
                            via1(top, sx, edge)
                            taps += 1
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
            if row["ring"] == key and region in ("p", "n") and not any(c["well"] for c in row["clusters"]):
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

    library = gdstk.Library("ddta_core", unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    out = os.path.join(BUILD, "ddta_core.gds")
    library.write_gds(out, timestamp=datetime(2000, 1, 1))
    (x0, y0), (x1, y1) = top.bounding_box()
    print("ddta_core: %d devices, %d units, %.1f x %.1f um -> %s"
          % (len(devices), len(placed), x1 - x0, y1 - y0, os.path.relpath(out, ROOT)))


if __name__ == "__main__":
    main()
