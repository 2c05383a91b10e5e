"""Rf from the kit."""
import ast
import operator
import re
from pathlib import Path

# The geometry of sky130_fd_pr__res_high_po (libs.tech/combined/continuous/models_resistors.spice):
# a head of rhead_ps ohm/sq, one square long and 0.1558 um wider than the body, at r0 only, with no
# temperature coefficient; the body, l + 0.247 um long, at the sheet resistance of the res corner
# with tc1, tc2 about 30 C.
HEAD_WIDENING = 0.1558
BODY_LENGTHENING = 0.247
BODY_TNOM = 30.0

_BINARY = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(text, names):
    """A kit parameter's arithmetic: numbers, names, + - * / and parentheses."""

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise ValueError(f"kit parameter {node.id} is not known")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _BINARY:
            return _BINARY[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        raise ValueError(f"kit expression {text!r} is not plain arithmetic")

    return walk(ast.parse(text.strip(), mode="eval"))


def header_files(header_text):
    """The kit files that a signoff header includes, and its own .param and .temp values."""
    files = [Path(m.strip("\"'")) for m in re.findall(r"(?im)^\.include\s+(\S+)", header_text)]
    names = {}
    for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", header_text):
        names[name.lower()] = float(value)
    temps = re.findall(r"(?im)^\.temp\s+(\S+)", header_text)
    if not temps:
        raise ValueError("the header sets no temperature")
    return files, names, float(temps[-1])


def read_parameters(files, names, wanted):
    """Nominal values (no Monte Carlo term) of the wanted kit parameters, from the files given."""
    found = {}
    for path in files:
        text = path.read_text(errors="replace")
        for name in wanted:
            match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*(\{{[^}}]*\}}|[-+0-9.eE]+)", text)
            if match and name not in found:
                found[name] = evaluate(match[1].strip("{}"), names)
    if missing := [name for name in wanted if name not in found]:
        raise ValueError(f"kit parameters not found in the header's files: {missing}")
    return found


def read_constants(path):
    """rhead_ps and the body's tc1, tc2 from the kit's resistor models."""
    text = Path(path).read_text(errors="replace")
    constants = {}
    for key, pattern in (("rhead_ps", r"rhead_ps\s*=\s*([-+0-9.eE]+)"),
                         ("tc1", r"\.param\s+tc1sky130_fd_pr__res_generic_pobody\s*=\s*([-+0-9.eE]+)"),
                         ("tc2", r"\.param\s+tc2sky130_fd_pr__res_generic_pobody\s*=\s*([-+0-9.eE]+)")):
        match = re.search(pattern, text, re.I)
        if not match:
            raise ValueError(f"{path}: {key} not found")
        constants[key] = float(match[1])
    return constants


def res_high_po(w, l, temp, sheet, head_factor, polycd, rhead_ps, tc1, tc2):
    """Head and body resistance in ohm of one res_high_po of w, l in um."""
    dw = -0.001 + polycd * 2e6
    weff = w + dw - 0.0672 * max(0.69 - w, 0) + 2 * polycd
    head = rhead_ps * head_factor / (weff + HEAD_WIDENING)
    dt = temp - BODY_TNOM
    body = sheet * (l + BODY_LENGTHENING) / weff * (1 + tc1 * dt + tc2 * dt * dt)
    return head, body


def rf_at_corner(header_text, w, l):
    """(head, body) of Rf at the header's corner and temperature."""
    files, names, temp = header_files(header_text)
    names.setdefault("corner_factor", 1.0)
    values = read_parameters(files, names, ["sw_sky130_fd_pr__res_high_po_rs", "sw_poly_head_res", "sw_polycd"])
    models = [path for path in files if path.name == "models_resistors.spice"]
    if not models:
        raise ValueError("the header includes no models_resistors.spice")
    constants = read_constants(models[0])
    return res_high_po(w, l, temp, values["sw_sky130_fd_pr__res_high_po_rs"], values["sw_poly_head_res"],
                       values["sw_polycd"], constants["rhead_ps"], constants["tc1"], constants["tc2"])
