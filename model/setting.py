"""Amplitude setting from the netlist."""
import kit

# the attenuator's cell and the ports that the model needs
CELL = "atten"
PORTS = ("amp0", "amp1", "inp", "inn", "ina", "inb")
RESISTOR = "sky130_fd_pr__res_high_po"
SWITCHES = {"sky130_fd_pr__nfet_g5v0d10v5": True, "sky130_fd_pr__pfet_g5v0d10v5": False}
# the level shifter's ports: input, output in phase, output inverted
SHIFTER = ("a", "y", "yb")


class NetlistError(ValueError):
    pass


def _subckts(text):
    """Every .subckt of a netlist: name -> (ports, instance lines), continuation lines joined."""
    lines = []
    for raw in text.split("\n"):
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    cells, name = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            ports = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
            cells[name] = (ports, [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            cells[name][1].append(line)
    return cells


def _instance(line):
    """Nodes, cell name and parameters of an X line."""
    words = line.split()
    params = {}
    while words and "=" in words[-1]:
        key, value = words.pop().split("=", 1)
        params[key.lower()] = value
    if len(words) < 3:
        raise NetlistError(f"instance line too short: {line!r}")
    return [w.lower() for w in words[1:-1]], words[-1].lower(), params


def _geometry(params, line):
    try:
        return float(params["w"]), float(params["l"])
    except (KeyError, ValueError):
        raise NetlistError(f"res_high_po without a numeric W and L: {line!r}") from None


def attenuator(netlist_text):
    """The string and the taps of the attenuator cell as the netlist holds them: the string's
    resistors (W, L) in order from INP to INN, its nodes, and for each AMP code the indices of
    the two string nodes that the switches connect to INA and INB."""
    cells = _subckts(netlist_text)
    if CELL not in cells:
        raise NetlistError(f".subckt {CELL} not found in the netlist")
    ports, body = cells[CELL]
    if missing := [p for p in PORTS if p not in ports]:
        raise NetlistError(f".subckt {CELL} lacks ports {', '.join(missing)}")

    # string elements: a res_high_po, or a cell that holds one res_high_po and nothing else
    edges, switches, levels = [], [], {}
    for line in body:
        if not line[0] in "xX":
            continue
        nodes, cell, params = _instance(line)
        if cell == RESISTOR:
            edges.append((nodes[0], nodes[1], _geometry(params, line)))
        elif cell in SWITCHES:
            if len(nodes) != 4:
                raise NetlistError(f"switch without four nodes: {line!r}")
            switches.append((nodes[0], nodes[1], nodes[2], SWITCHES[cell]))
        elif cell in cells:
            inner_ports, inner = cells[cell]
            if cell == "lvlshift":
                try:
                    a, y, yb = (nodes[inner_ports.index(p)] for p in SHIFTER)
                except ValueError:
                    raise NetlistError(f"lvlshift lacks ports {SHIFTER}") from None
                levels[y] = (a, True)
                levels[yb] = (a, False)
                continue
            parts = [_instance(x) for x in inner if x[0] in "xX"]
            if len(parts) != 1 or parts[0][1] != RESISTOR or len(inner) != 1:
                raise NetlistError(f"{cell} in {CELL} is neither a string unit nor a level shifter")
            inner_nodes, _, inner_params = parts[0]
            mapping = dict(zip(inner_ports, nodes))
            edges.append((mapping[inner_nodes[0]], mapping[inner_nodes[1]], _geometry(inner_params, inner[0])))
    if not edges:
        raise NetlistError(f"no string resistors in {CELL}")

    # walk the string from INP to INN: every resistor once, no branch
    order, geometry, node, left = ["inp"], [], "inp", list(edges)
    while node != "inn":
        found = [e for e in left if node in e[:2]]
        if len(found) != 1:
            raise NetlistError(f"the string branches or breaks at node {node} ({len(found)} resistors)")
        a, b, wl = found[0]
        left.remove(found[0])
        node = b if a == node else a
        order.append(node)
        geometry.append(wl)
    if left:
        raise NetlistError(f"{len(left)} resistors of {CELL} lie off the string from INP to INN")

    taps = {}
    for code in range(4):
        bits = {"amp0": bool(code & 1), "amp1": bool(code & 2)}
        parent = {}

        def root(x):
            while parent.get(x, x) != x:
                x = parent[x]
            return x

        for drain, gate, source, n_channel in switches:
            if gate not in levels or levels[gate][0] not in bits:
                raise NetlistError(f"switch gate {gate} is not driven from AMP0 or AMP1 through a level shifter")
            driver, in_phase = levels[gate]
            gate_high = bits[driver] == in_phase
            if gate_high == n_channel:
                parent[root(drain)] = root(source)
        ends = []
        for pin in ("ina", "inb"):
            reached = [k for k, n in enumerate(order) if root(n) == root(pin)]
            if len(reached) != 1:
                raise NetlistError(f"AMP code {code}: {pin.upper()} reaches {len(reached)} string nodes, not one")
            ends.append(reached[0])
        taps[code] = tuple(ends)
    return {"nodes": order, "geometry": geometry, "taps": taps}


def string_ohms(att, header_text):
    """Each string resistor's resistance (head and body) at the header's corner, from the kit."""
    cache = {}
    for wl in att["geometry"]:
        if wl not in cache:
            cache[wl] = sum(kit.rf_at_corner(header_text, *wl))
    return [cache[wl] for wl in att["geometry"]]


def tap_ratio(att, code, ohms):
    """a_k: the share of the string's resistance between the two selected taps, signed from INA
    to INB (the gates draw no current, so the switches carry none)."""
    if len(ohms) != len(att["geometry"]):
        raise NetlistError("one resistance a string resistor is needed")
    a, b = att["taps"][code]
    position = [0.0]
    for r in ohms:
        position.append(position[-1] + r)
    return (position[b] - position[a]) / position[-1]

