"""Running ngspice on the kit: corner headers, netlist preparation and run checks."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
OSDI = PDK / "models" / "osdi" / "bsimcmg.osdi"
KIT_CELLS = PDK / "netlist" / "asap7sc7p5t_28_R.sp"

LIMITS = ROOT / "signoff" / "eldwell-pam.limits.toml"


def load_corners(path=LIMITS):
    """Corners of a limits or configuration file, keyed by name."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = {}
    for corner in table.get("corner", []):
        params = corner.get("params", {})
        corners[corner["name"]] = dict(process=corner["process"].upper(), vdd=corner["vdd"],
                                       temp=corner["temp"], rfactor=params["rfactor"],
                                       cfactor=params["cfactor"])
    if not corners:
        raise SimulationError(f"{path}: no corners")
    return corners


# Estimated wire load on every local net, before any layout
CWIRE = 0.15e-15

# Diffusion of one fin: fin pitch times half a contacted gate pitch
FIN_AREA = 27e-9 * 27e-9
FIN_PERIMETER = 2 * (27e-9 + 27e-9)

# Subcircuits that are models rather than circuits get no wire load
NO_WIRE_LOAD = {"channel", "pad"}

END_MARK = "eldwell_run_complete"

# Block benches run behind the lane and link benches, whose chain of
# characterisation, training and transient sets the length of a sign-off run.
BLOCK_BENCH_NICE = 5


def behind_lane():
    """Lower this process's priority, and that of the runs it starts, for a block bench."""
    os.nice(BLOCK_BENCH_NICE)


class SimulationError(RuntimeError):
    pass


def extra_corners(paths, locked):
    """Corners of the files that ELDWELL_CORNERS names, which may never shadow a locked corner."""
    extra = {}
    for name in (p for p in paths.split(os.pathsep) if p):
        path = Path(name) if Path(name).is_absolute() else ROOT / name
        if not path.is_file():
            raise SimulationError(f"ELDWELL_CORNERS names {path}, which is missing")
        for corner, values in load_corners(path).items():
            if corner in locked or corner in extra:
                raise SimulationError(f"{path}: corner {corner} is defined twice")
            extra[corner] = values
    return extra


# The lock's corners, and those that make crossed adds through ELDWELL_CORNERS
LOCKED = load_corners()
CORNERS = {**LOCKED, **extra_corners(os.environ.get("ELDWELL_CORNERS", ""), LOCKED)}


def header(corner):
    """Model, temperature and parameters of a corner, as signoff writes them."""
    c = CORNERS[corner]
    return "\n".join([
        f"* {corner}",
        f".include {PDK}/models/ngspice/7nm_{c['process']}.pm",
        ".option seed=1",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        f".param rfactor={c['rfactor']}",
        f".param cfactor={c['cfactor']}",
        "",
    ])


def spiceinit():
    return f"set num_threads=1\nosdi {OSDI}\n"


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


_DEVICE = re.compile(r"^(N\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.I)


def add_junctions(line):
    """Give a FinFET its source and drain junctions from its fin count."""
    m = _DEVICE.match(line)
    if not m or re.search(r"\basej\s*=", line, re.I):
        return line
    fins = re.search(r"\bnfin\s*=\s*([0-9.eE+-]+)", line, re.I)
    if not fins:
        raise SimulationError(f"device without nfin: {line}")
    n = float(fins.group(1))
    area, perimeter = n * FIN_AREA, n * FIN_PERIMETER
    return (f"{line} asej={area:.4g} adej={area:.4g} "
            f"psej={perimeter:.4g} pdej={perimeter:.4g}")


def _nets_of(line):
    fields = line.split()
    name = fields[0].lower()
    if name.startswith("n"):
        return fields[1:5]
    if name.startswith(("r", "c", "l")):
        return fields[1:3]
    if name.startswith("x"):
        return [f for f in fields[1:-1] if "=" not in f]
    return []


def prepare(text, cwire=CWIRE):
    """Junction areas on every FinFET and a wire load on every local net.

    Ports are left alone, because the level above owns those nets and loads
    them itself.
    """
    out, subckt, ports, nets = [], None, set(), []
    for line in join_continuations(text):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            fields = line.split()
            subckt = fields[1].lower()
            ports = {p.lower() for p in fields[2:] if "=" not in p}
            nets = []
            out.append(line)
            continue
        if low.startswith(".ends") and subckt is not None:
            if subckt not in NO_WIRE_LOAD and cwire > 0:
                for i, net in enumerate(nets):
                    out.append(f"Cwire{i} {net} 0 {{{cwire:.4g}*cfactor}}")
            subckt = None
            out.append(line)
            continue
        if subckt is not None and low and not low.startswith(("*", ".")):
            for net in _nets_of(line):
                n = net.lower()
                if n not in ports and n not in ("0", "gnd") and n not in nets:
                    nets.append(n)
        out.append(add_junctions(line) if low.startswith("n") else line)
    return "\n".join(out) + "\n"


def kit_cells(names, parasitics="c"):
    """Kit standard cells as transistors, with device names the OSDI model accepts.

    The kit's netlists carry extracted wire resistance and capacitance. With
    parasitics "c" the resistors are shorted and the capacitance kept, which
    costs a tenth of the CPU of the full extraction in a transient.
    """
    text = KIT_CELLS.read_text()
    blocks = {}
    for m in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends[^\n]*\n", text, re.M | re.S | re.I):
        blocks[m.group(1)] = m.group(0)
    out = []
    for name in names:
        if name not in blocks:
            raise SimulationError(f"no kit cell {name}")
        body = blocks[name]
        for part in sorted(set(re.findall(rf"(PM_{re.escape(name)}%\w+)", body))):
            out.append(blocks[part])
        out.append(body)
    cells = "\n".join(out)
    cells = re.sub(r"^M(\S+)", r"NM\1", cells, flags=re.M)
    cells = re.sub(r"\s+W=[0-9.eE+-]+", "", cells)
    cells = re.sub(r"\s*\$[XY]2?=\S+", "", cells)
    if parasitics == "rc":
        return cells
    if parasitics != "c":
        raise SimulationError(f"unknown parasitics {parasitics!r}")
    return "\n".join(_capacitance_only(cells, name) for name in names)


def _capacitance_only(cells, name):
    """One kit cell flattened, with every net joined across its wire resistors."""
    from .mismatch import flatten

    header = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", cells, re.M | re.I)
    ports = [p.lower() for p in header.group(1).split()]
    flat = flatten(cells + f"\nxcell {' '.join(ports)} {name}\n")
    parent = {}

    def find(net):
        net = net.lower()
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    def join(a, b):
        a, b = find(a), find(b)
        if a == b:
            return
        if b in ports or b == "0":
            a, b = b, a
        if a in ports and b in ports:
            raise SimulationError(f"{name}: ports {a} and {b} joined by wire resistance")
        parent[b] = a

    lines = [l for l in flat.splitlines() if l.strip() and not l.startswith("*")]
    for line in lines:
        if line[0] in "rR":
            fields = line.split()
            join(fields[1], fields[2])

    names = {}

    def net(n):
        n = find(n)
        if n in ports or n == "0":
            return n
        return names.setdefault(n, f"w{len(names)}")

    body = [f".subckt {name} {' '.join(ports)}"]
    for line in lines:
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "r":
            continue
        if kind == "c":
            a, b = net(fields[1]), net(fields[2])
            if a != b:
                body.append(f"c{len(body)} {a} {b} {fields[3]}")
        elif kind == "n":
            device = fields[0].split(".")[-1]
            body.append(" ".join([device] + [net(f) for f in fields[1:5]] + fields[5:]))
        else:
            raise SimulationError(f"{name}: unexpected element {fields[0]}")
    body.append(f".ends {name}")
    return "\n".join(body)


def resolve_includes(text):
    """Netlist text with every .include line replaced by the file it names."""
    out = []
    for line in text.splitlines():
        m = re.match(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.I)
        if m:
            path = Path(m.group(1))
            if not path.is_file():
                raise SimulationError(f"included netlist {path} is missing")
            out.append(path.read_text())
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def included_folder(text):
    """The one folder that the .include lines of a netlist name."""
    folders = {Path(m).parent for m in re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', text, re.I | re.M)}
    if len(folders) != 1:
        raise SimulationError(f"netlist includes from {len(folders)} folders, one expected")
    return folders.pop()


def bench_inputs(cells, corner, folder):
    """Corner, header, prepared cell text, run folder and supply of a command bench.

    Under signoff they come from its environment. Run alone, the bench takes
    the corner it was given, the netlists that make netlists prepared and
    its own folder.
    """
    if os.environ.get("SIGNOFF_HEADER"):
        corner = os.environ["SIGNOFF_CORNER"]
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        header = globals()["header"](corner)
        prepared = ROOT / "build" / "netlist" / "single"
        text = "".join(f'.include "{prepared / c}.sp"\n' for c in cells)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return corner, header, resolve_includes(text), folder, CORNERS[corner]["vdd"]


def circuit(name):
    return (ROOT / "circuits" / f"{name}.sp").read_text()


PROBLEM = re.compile(r"(^Error|error:|interrupted|Timestep too small|singular matrix"
                     r"|no simulations run|aborted)", re.I)
STEPPING_START = re.compile(r"^Note: Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping", re.I)
STEPPING_DONE = re.compile(r"^Note: (dynamic gmin|true gmin|spice3 gmin|source) stepping completed", re.I)


def log_problems(log):
    """Lines of an ngspice log that make the run a failure.

    A singular matrix met inside a gmin or source stepping that then completed
    is part of finding the operating point, not a failure. Anywhere else, or in
    a stepping that never completed, it counts.
    """
    problems, held = [], None
    for line in log.splitlines():
        text = line.strip()
        if STEPPING_START.match(text):
            if held:
                problems += held
            held = []
        elif STEPPING_DONE.match(text):
            held = None
        elif PROBLEM.search(text):
            if held is not None and re.search("singular matrix", text, re.I):
                held.append(line)
            else:
                problems.append(line)
    return problems + (held or [])


def run(deck, folder, name="run", timeout=None):
    """Run a deck in batch mode and return its log.

    END_MARK is echoed as the control block's last action, so a run that
    stopped early is told from one that finished.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if END_MARK not in deck:
        at = deck.lower().rfind(".endc")
        if at < 0:
            raise SimulationError("deck has no .control block")
        deck = deck[:at] + f"echo {END_MARK}\n" + deck[at:]
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(deck)
    proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                          text=True, timeout=timeout)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.log").write_text(log)
    problems = log_problems(log)
    if proc.returncode != 0 or problems or END_MARK not in log:
        tail = "\n".join((problems or log.splitlines())[-12:])
        raise SimulationError(f"ngspice run {path} failed:\n{tail}")
    return log


def figures(log):
    """Every 'name = number' line of a log, last value kept."""
    out = {}
    for line in log.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s+targ=.*)?\s*$", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out
