"""Layout drawing helpers"""
import math
import os
import subprocess

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")

# sky130 GDS layers
TAP, LICON, LI, MCON = (65, 44), (66, 44), (67, 20), (67, 44)
M1, VIA1, M2, VIA2, M3, VIA3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NWELL, NSDM, PSDM, HVI, HVNTM, RPM = (64, 20), (93, 44), (94, 20), (75, 20), (125, 20), (86, 20)
M4_TEXT, M4_PIN = (71, 5), (71, 16)

# ---------------------------------------------------------------- units
def fingers(width, wmax):
    count = math.ceil(width / wmax - 1e-9)
    while abs(round(width / count * 200) - width / count * 200) > 1e-6:
        count += 1
    return count, round(width / count, 3)


# ---------------------------------------------------------------- device cells (Magic)
def cell_name(key):
    kind, width, length = key
    return ("%s_w%g_l%g" % (kind, width, length)).replace(".", "p")


def generate(keys, tag="cells"):
    """Magic draws each device cell into build/layout/cells; tag names its Tcl script and log."""
    os.makedirs(os.path.join(BUILD, "cells"), exist_ok=True)
    script = ["proc make {name dev params} {", "  load $name", "  box 0 0 0 0",
              "  set p [sky130::${dev}_defaults]", "  foreach {k v} $params { dict set p $k $v }",
              "  sky130::${dev}_draw $p", "  gds write cells/$name.gds", "}"]
    for key in keys:
        kind, width, length = key
        if kind in ("nfet", "pfet"):
            dev = "sky130_fd_pr__%s_g5v0d10v5" % kind
            params = "w %g l %g nf 1 guard 0 topc 1 botc 0" % (width, length)
        elif kind == "res":
            dev = "sky130_fd_pr__res_high_po_0p35" if width < 0.69 else "sky130_fd_pr__res_high_po_0p69"
            params = "w %g l %g guard 0" % (width, length)
        else:
            dev, params = "sky130_fd_pr__cap_mim_m3_1", "w %g l %g" % (width, length)
        script.append("make %s %s {%s}" % (cell_name(key), dev, params))
    script.append("quit -noprompt")
    with open(os.path.join(BUILD, tag + ".tcl"), "w") as f:
        f.write("\n".join(script) + "\n")
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    log = open(os.path.join(BUILD, tag + ".log"), "w")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, tag + ".tcl"], cwd=BUILD,
                   stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    cells = {}
    for key in keys:
        name = cell_name(key)
        library = gdstk.read_gds(os.path.join(BUILD, "cells", name + ".gds"))
        cell = next(c for c in library.cells if c.name == name)
        cells[key] = (cell, terminals(key, cell))
    return cells


def terminals(key, cell):
    """Terminal name -> (x, y, layer of the stub, direction), in cell coordinates."""
    boxes = lambda layer: [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    centre = lambda b: ((b[0][0] + b[1][0]) / 2, (b[0][1] + b[1][1]) / 2)
    kind = key[0]
    if kind in ("nfet", "pfet"):
        metal = boxes(M1)
        gate = max(metal, key=lambda b: b[1][1])
        strips = sorted((b for b in metal if b is not gate), key=lambda b: b[0][0])
        (dx, dy), (sx, sy) = centre(strips[0]), centre(strips[-1])
        gx = centre(gate)[0]
        return dict(d=(dx, dy, "m1", "down"), s=(sx, sy, "m1", "down"),
                    g=(gx, gate[0][1] + 0.16, "m1", "up"))
    if kind == "res":
        heads = sorted(boxes(M1), key=lambda b: b[0][1])
        return dict(bottom=centre(heads[0]) + ("m1", "down"), top=centre(heads[-1]) + ("m1", "up"))
    plates = sorted(boxes(M4), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    top, bottom = plates[-1], plates[0]
    return dict(top=(centre(top)[0], top[0][1], "m4", "down"),
                bottom=(centre(bottom)[0], bottom[0][1], "m4", "down"))


# ---------------------------------------------------------------- drawing helpers
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
    rect(cell, layer, x - half, y - half, x + half, y + half)


def via1(cell, x, y):
    square(cell, M1, x, y, 0.16)
    square(cell, VIA1, x, y, 0.075)
    square(cell, M2, x, y, 0.16)


def via2(cell, x, y):
    square(cell, M2, x, y, 0.2)
    square(cell, VIA2, x, y, 0.1)
    square(cell, M3, x, y, 0.2)


def via3(cell, x, y):
    square(cell, M3, x, y, 0.2)
    square(cell, VIA3, x, y, 0.1)
    square(cell, M4, x, y, 0.2)


def bar(cell, a, b, kind):
    """Tap bar from a to b (horizontal or vertical), contacted up to metal 1."""
    half = 0.3
    for layer in (TAP, LI, M1):
        rect(cell, layer, a[0] - half, a[1] - half, b[0] + half, b[1] + half)
    rect(cell, NSDM if kind == "n" else PSDM, a[0] - 0.425, a[1] - 0.425, b[0] + 0.425, b[1] + 0.425)
    length = math.hypot(b[0] - a[0], b[1] - a[1])
    for i in range(int((length - 1.0) / 0.5) + 1):
        t = (0.5 + i * 0.5) / length
        x, y = a[0] + t * (b[0] - a[0]), a[1] + t * (b[1] - a[1])
        square(cell, LICON, x, y, 0.085)
        square(cell, MCON, x, y, 0.085)


def ring(cell, box, kind, hv):
    """Tap ring on the centre line of box; kind 'n' (n-tap in its well) or 'p' (p-tap)."""
    x0, y0, x1, y1 = box
    for a, b in (((x0, y0), (x1, y0)), ((x0, y1), (x1, y1)), ((x0, y0), (x0, y1)), ((x1, y0), (x1, y1))):
        bar(cell, a, b, kind)
    if kind == "n":
        rect(cell, NWELL, x0 - 0.9, y0 - 0.9, x1 + 0.9, y1 + 0.9)
    if hv:
        rect(cell, HVI, x0 - 1.4, y0 - 1.4, x1 + 1.4, y1 + 1.4)
