"""Model decks in ngspice."""
import math
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from signals import waveform

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
BENCHES = ROOT / "benches"

# signoff's start-up lines for ngspice, used when a deck runs outside signoff
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
             f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER}|[-+]?nan|[-+]?inf)\s*$", re.I)
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such vector|unknown subckt|unable to open|undefined parameter|too (few|many) parameters",
                    re.I | re.M)


class DeckError(RuntimeError):
    """A deck that did not run, or printed less than was asked of it."""


@dataclass
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    header_text: str = ""
    params: dict = field(default_factory=dict)

    @property
    def vdd(self):
        return self.params["vdd"]

    @classmethod
    def from_environment(cls):
        """The corner that signoff gives a command bench."""
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise DeckError(f"not run by signoff: {', '.join(missing)} unset")
        header = Path(os.environ["SIGNOFF_HEADER"])
        corner = cls(os.environ.get("SIGNOFF_CORNER", header.parent.name), header,
                     Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
        corner.read()
        return corner

    def read(self):
        self.header_text = self.header.read_text()
        # the corner's own parameters follow .temp in a signoff header
        tail = self.header_text.split(".temp", 1)[-1]
        self.params = {name.lower(): float(value)
                       for name, value in re.findall(rf"(?im)^\.param\s+(\w+)\s*=\s*({NUMBER})\s*$", tail)}
        if "vdd" not in self.params:
            raise DeckError(f"{self.header}: no .param vdd")


def _lines(path, inside=()):
    """A file's lines with $ROOT filled in and the project's own includes read in."""
    out = []
    for line in Path(path).read_text().rstrip("\n").split("\n"):
        line = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), line)
        match = re.match(r"(?i)^\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", line)
        if match:
            target = (Path(path).parent / match[1]).resolve()
            if ROOT in target.parents and target not in inside:
                out += _lines(target, (*inside, target))
                continue
            line = f'.include "{target}"'
        out.append(line)
    return out


def compose(deck, corner, params=None, before_endc=()):
    """The deck with the corner's header and cells, the project's includes read in, $ROOT filled
    in, and the corner's parameters (then params) restated at the end, where the last .param wins."""
    lines = _lines(deck)
    if lines[-1].strip().lower() != ".end":
        raise DeckError(f"{deck}: does not end with .end")
    body = []
    for line in lines[1:-1]:
        if line.strip().lower() == ".endc" and before_endc:
            body += list(before_endc)
            before_endc = ()
        body.append(line)
    restated = dict(corner.params) | dict(params or {})
    tail = [".param " + " ".join(f"{name}={value}" for name, value in restated.items()),
            # ngspice forgets one of the last parameters defined twice unless more follow
            ".param " + " ".join(f"model_spare{n}=0" for n in range(100))]
    return "\n".join([lines[0], f'.include "{corner.header}"', f'.include "{corner.netlist}"', *body, *tail, ".end", ""])


def run(deck, corner, name, params=None, before_endc=(), edits=(), quiet=False):
    """Run the composed deck as NAME.sp in the corner's folder; return the log. Raises on any error.
    edits are (old, new) texts replaced in the deck; each old text must be there."""
    folder = corner.folder
    path = folder / f"{name}.sp"
    text = compose(deck, corner, params, before_endc)
    for old, new in edits:
        if old not in text:
            raise DeckError(f"{deck}: {old!r} not found to replace")
        text = text.replace(old, new)
    path.write_text(text)
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    start = time.time()
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    log = done.stdout
    (folder / f"{name}.log").write_text(log)
    found = [line.strip() for line in log.split("\n") if ERRORS.search(line)]
    if done.returncode != 0 or found:
        raise DeckError(f"{name} at {corner.name}: ngspice exit {done.returncode}; "
                        f"{'; '.join(found[:2]) or 'see ' + str(folder / (name + '.log'))}")
    if not quiet:
        print(f"model: {name} at {corner.name} ran in {time.time() - start:.0f} s", flush=True)
    return log


def figures(text, names, where="log"):
    """The last value printed as 'name = number' for each name; a missing or garbled one raises."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name.lower() not in found:
            raise DeckError(f"{where}: {name} was not printed")
        value = float(found[name.lower()])
        if not math.isfinite(value):
            raise DeckError(f"{where}: {name} = {found[name.lower()]}")
        values[name] = value
    return values


def table(path, columns):
    """Columns of a wrdata table (time or sweep first); a missing file, column or number raises."""
    try:
        data = waveform.read_table(str(path))
    except (OSError, ValueError) as error:
        raise DeckError(str(error)) from None
    absent = [name for name in columns if name not in data]
    if absent:
        raise DeckError(f"{path}: no column {', '.join(absent)}; has {', '.join(sorted(data))}")
    return {name: np.asarray(data[name]) for name in columns}


NOISE = re.compile(rf"^\s*(onoise[\w.#]*)\s*=\s*({NUMBER}|[-+]?nan|[-+]?inf)\s*$", re.I)
NOISE_PART = re.compile(r"(\.(1overf|id|ig[bds]|rb\w\w|r[dgs])|_(thermal|1overf))$")


def noise_contributions(text, section):
    """Device noise contributions (V/rtHz) printed after the marker '== section', the total, and
    the devices whose total was not a number: those keep only their finite, positive parts."""
    marker = f"== {section}"
    if marker not in text:
        raise DeckError(f"noise: section {section} missing")
    part = text.split(marker, 1)[1].split("\n== ", 1)[0]
    values = {}
    for line in part.split("\n"):
        match = NOISE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    if "onoise_spectrum" not in values or not math.isfinite(values["onoise_spectrum"]):
        raise DeckError(f"noise: no onoise_spectrum in section {section}")
    devices, patched = {}, []
    for name, value in values.items():
        if name == "onoise_spectrum" or NOISE_PART.search(name):
            continue
        if math.isfinite(value):
            devices[name] = value
            continue
        parts = [v for key, v in values.items()
                 if key != name and key.startswith(name) and NOISE_PART.search(key) and math.isfinite(v) and v > 0]
        devices[name] = math.sqrt(sum(v * v for v in parts))
        patched.append(name)
    if not devices:
        raise DeckError(f"noise: no device contributions in section {section}")
    return devices, values["onoise_spectrum"], patched
