"""Corner, netlists and deck runs shared by the characterisation of every stage."""

import json
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from eldwell import spice

ROOT = spice.ROOT
LIMITS = ROOT / "signoff" / "eldwell-pam.limits.toml"
PREPARED = ROOT / "build" / "netlist" / "single"
CELLS = ["tx_phases", "ser4to1", "sst_driver", "odt", "pad", "channel", "ref_ladder", "strongarm",
         "strobe_rx", "delay_line", "clock_buffers"]


class CharacterisationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    rfactor: float
    cfactor: float


def _param(text, name):
    found = re.findall(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M | re.I)
    if len(found) != 1:
        raise CharacterisationError(f"corner header gives {len(found)} values of {name}")
    return float(found[0])


def corner_from_header(name, text):
    temp = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)", text, re.M | re.I)
    if len(temp) != 1:
        raise CharacterisationError("corner header has no single .temp line")
    values = dict(vdd=_param(text, "vdd"), rfactor=_param(text, "rfactor"),
                  cfactor=_param(text, "cfactor"), temp=float(temp[0]))
    for key, value in values.items():
        if not math.isfinite(value):
            raise CharacterisationError(f"corner header gives {key} = {value}")
    return Corner(name, **values)


def locked_corner(name, limits=LIMITS):
    """A corner of the locked limits, for runs outside signoff."""
    table = tomllib.loads(Path(limits).read_text())
    for entry in table.get("corner", []):
        if entry["name"] == name:
            return entry
    raise CharacterisationError(f"no corner {name} in {limits}")


def header_for(name, limits=LIMITS):
    entry = locked_corner(name, limits)
    params = entry.get("params", {})
    lines = [f"* {name}, from {Path(limits).name}",
             f".include {spice.PDK}/models/ngspice/7nm_{entry['process'].upper()}.pm",
             ".option seed=1",
             f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


@dataclass
class Setup:
    corner: Corner
    header: Path
    netlist: Path
    folder: Path

    @property
    def netlist_text(self):
        return self.netlist.read_text()


def from_environment(corner=None, folder=None):
    """The corner and prepared netlists that signoff gives, or the same built locally."""
    if os.environ.get("SIGNOFF_HEADER"):
        name = os.environ.get("SIGNOFF_CORNER")
        if not name:
            raise CharacterisationError("SIGNOFF_HEADER is set but SIGNOFF_CORNER is not")
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ.get("SIGNOFF_NETLIST", "")).resolve()
        folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
        if not netlist.is_file():
            raise CharacterisationError(f"no netlist at {netlist}")
        return Setup(corner_from_header(name, header.read_text()), header, netlist, folder)

    name = corner or "tt"
    folder = Path(folder or ROOT / "build" / "model" / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(header_for(name))
    missing = [c for c in CELLS if not (PREPARED / f"{c}.sp").is_file()]
    if missing:
        raise CharacterisationError(f"prepared netlists missing for {missing}; run make netlists")
    netlist = folder / "cells.sp"
    netlist.write_text("* prepared cells, written by model/corner.py\n"
                       + "".join(f'.include "{PREPARED / c}.sp"\n' for c in CELLS))
    return Setup(corner_from_header(name, header.read_text()), header, netlist, folder)


_INCLUDE = re.compile(r"""^\s*\.include\s+["']?([^"'\s]+)["']?\s*$""", re.I)


def inline_includes(text, base, depth=0):
    """Netlist text with every .include replaced by the file it names.

    Needed where the whole hierarchy has to be read, as the mismatch draw
    does. The files are taken as they are and never prepared again.
    """
    if depth > 4:
        raise CharacterisationError("includes nested too deep")
    out = []
    for line in text.splitlines():
        m = _INCLUDE.match(line)
        if m:
            path = Path(m.group(1))
            if not path.is_absolute():
                path = Path(base) / path
            if not path.is_file():
                raise CharacterisationError(f"included netlist {path} is missing")
            out.append(inline_includes(path.read_text(), path.parent, depth + 1))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def fill(template, **values):
    """Deck text from a benches/char_*.sp template, every @name@ replaced."""
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@(\w+)@", text)))
    if left:
        raise CharacterisationError(f"deck template leaves {left} unfilled")
    return text


def template(name):
    path = ROOT / "benches" / f"{name}.sp"
    if not path.is_file():
        raise CharacterisationError(f"no deck {path}")
    return path.read_text()


def run(deck, folder, name):
    """Run a deck; a failed or unfinished run raises."""
    try:
        return spice.run(deck, folder, name)
    except spice.SimulationError as err:
        raise CharacterisationError(str(err)) from None


def figures(log, names):
    found = spice.figures(log)
    missing = [n for n in names if n not in found]
    if missing:
        raise CharacterisationError(f"run printed no {missing[:6]}")
    return found


def bits(value, width):
    return [(int(value) >> k) & 1 for k in range(width)]


def save(params, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(params, indent=1, sort_keys=True))
    return path


def load(path):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"no characterised corner at {path}")
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise CharacterisationError(f"{path}: {err}") from None
    for key in ("corner", "tx", "channel", "sampler", "strobe"):
        if key not in params:
            raise CharacterisationError(f"{path}: no {key} section")
    return params
