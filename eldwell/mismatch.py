"""Per-device threshold mismatch keyed on the instance path rather than the netlist order."""

import hashlib
import math
import numbers
import re
from collections import Counter
from statistics import NormalDist

SIGMA = 0.010
GLOBAL_NETS = {"0", "gnd"}

# nets, then names of other elements, ahead of the value or model
ELEMENTS = {
    "n": (4, 0), "r": (2, 0), "c": (2, 0), "l": (2, 0), "d": (2, 0),
    "v": (2, 0), "i": (2, 0), "t": (4, 0), "e": (4, 0), "g": (4, 0),
    "f": (2, 1), "h": (2, 1), "k": (0, 2),
}

# Controlled sources only in their linear form, because nets named inside
# an expression or a polynomial would not be renamed.
LINEAR_ONLY = {"e", "g", "f", "h"}

# ngspice end-of-line comments (the kit cells carry wire geometry after $)
_INLINE_COMMENT = re.compile(r"\s(\$|;|//)")
_DELVTRAND = re.compile(r"\s+delvtrand\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", re.I)
_END = re.compile(r"^\.end\s*$", re.I)

# A FinFET named for a run of one-fin units (nin1to12) stands for nin1 .. nin12
# merged into one device of as many fins, and gets the mean of their draws. The
# comparator keeps the offset it had as twelve devices at a twelfth of the
# evaluations. A name that only looks like a run is refused, because drawn as one
# device it would quietly get the full sigma of a single unit.
_MERGED = re.compile(r"^(?P<stem>n\w*?[a-z_])(?P<first>\d+)to(?P<last>\d+)$")
_MERGED_LOOK = re.compile(r"\dto|to\d")
_FINS = re.compile(r"\bnfin\s*=\s*(\S+)", re.I)


class NetlistError(ValueError):
    pass


class _Subckt:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.cards = []


def draw(seed, path, sigma=SIGMA):
    """`delvtrand` in volts for the device at `path` (e.g. xadc_even.x3.nin1)."""
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral):
        raise TypeError(f"seed must be an integer, not {seed!r}")
    sigma = _check_sigma(sigma)
    path = _check_path(path)
    digest = hashlib.sha256(f"{seed}:{path}".encode()).digest()
    bits = int.from_bytes(digest[:8], "big") >> 11
    return sigma * NormalDist().inv_cdf((bits + 0.5) / 2**53)


def units(path, card):
    """Paths of the units that the device at `path` stands for, only its own unless merged.

    A merged device (xadc_even.x3.nin1to12) must have exactly one fin a unit
    on its `card`.
    """
    path = _check_path(path)
    parent, _, name = path.rpartition(".")
    if not _MERGED_LOOK.search(name):
        return [path]
    found = _MERGED.match(name)
    if not found:
        raise NetlistError(f"{path} is not a run of units such as nin1to12")
    first, last = int(found["first"]), int(found["last"])
    if first >= last:
        raise NetlistError(f"{path} names units {first} to {last}, not a rising run")
    fins = _FINS.search(card)
    count = last - first + 1
    if not fins or fins.group(1) != str(count):
        given = fins.group(1) if fins else "no nfin"
        raise NetlistError(f"{path} stands for {count} one-fin units but has {given}")
    stem = f"{parent}.{found['stem']}" if parent else found["stem"]
    return [f"{stem}{k}" for k in range(first, last + 1)]


def flatten(text, external=(), title=False):
    """Flat netlist text, with the subcircuit definitions expanded away.

    Flat names are the ones ngspice gives during its own expansion (device
    `n.xadc_even.x3.nin1`, net `xadc_even.x3.outp`), so probes and
    measurements written for the hierarchical deck still work.
    `external` names subcircuits defined outside the text (an included
    library, for example), whose instances stay X lines with renamed nets.
    With `title` the first line is a deck title and passes through.
    """
    lines, _ = _flatten(text, external, title)
    return "\n".join(lines) + "\n"


def apply(text, seed, sigma=SIGMA, root=None, external=(), title=False, only=None):
    """Flatten and set a drawn `delvtrand` on every FinFET.

    Returns the flat text and a table of (path, delvtrand) in netlist order.
    Paths are taken below the top-level instance `root`, so a lane deck with
    root "xlane" draws the same values as an ADC bench for `xadc_even`.
    A merged device is drawn as the mean of its units (see `units`), under its
    own path in the table.
    Seed None gives the nominal circuit, with every given `delvtrand` removed.
    With `only`, a list of instance paths below root, devices elsewhere stay
    nominal (the table holds them with 0).

    Note that the kit's BSIM-CMG subtracts `delvtrand` from the threshold
    magnitude, so a positive value makes an n or a p device stronger.
    """
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, numbers.Integral)):
        raise TypeError(f"seed must be an integer or None, not {seed!r}")
    sigma = _check_sigma(sigma)
    lines, devices = _flatten(text, external, title)

    prefix = None
    if root is not None:
        root = root.strip().lower()
        if not any(path.startswith(root + ".") for _, path in devices):
            raise NetlistError(f"no devices under a top-level instance {root}")
        prefix = root + "."

    drawn = None
    if only is not None:
        drawn = tuple(p.strip().lower().rstrip(".") + "." for p in only)
        if not drawn:
            raise NetlistError("only names no instance")

    table, seen = [], set()
    for index, path in devices:
        if prefix and path.startswith(prefix):
            path = path[len(prefix):]
        line = _DELVTRAND.sub("", lines[index])
        parts = units(path, line)
        for part in {path, *parts}:
            if part in seen:
                raise NetlistError(f"two devices share the path {part}")
            seen.add(part)
        if seed is None or (drawn and not path.startswith(drawn)):
            value = 0.0
        else:
            value = math.fsum(draw(seed, part, sigma) for part in parts) / len(parts)
            line += f" delvtrand={value!r}"
        lines[index] = line
        table.append((path, value))
    if drawn and not any(path.startswith(drawn) for path, _ in table):
        raise NetlistError(f"no devices under {', '.join(only)}")
    return "\n".join(lines) + "\n", table


def _check_sigma(sigma):
    sigma = float(sigma)
    if not math.isfinite(sigma) or sigma < 0:
        raise ValueError(f"sigma must be finite and not negative, not {sigma}")
    return sigma


def _check_path(path):
    if not isinstance(path, str):
        raise TypeError(f"path must be a string, not {path!r}")
    path = path.strip().lower()
    if not path or re.search(r"\s", path) or "" in path.split("."):
        raise ValueError(f"malformed instance path {path!r}")
    return path


def _strip_comment(line):
    depth, quoted = 0, False
    for position, char in enumerate(line):
        if char == "'":
            quoted = not quoted
        elif char == "{" and not quoted:
            depth += 1
        elif char == "}" and not quoted:
            depth -= 1
        elif not quoted and depth == 0 and char.isspace():
            if _INLINE_COMMENT.match(line, position):
                return line[:position].rstrip()
    return line.rstrip()


def _tokens(text):
    """Whitespace split that keeps braces, parentheses and quotes whole and joins a = b."""
    words, word, depth, quoted = [], "", 0, False
    for char in text:
        if char == "'":
            quoted = not quoted
        elif not quoted and char in "{(":
            depth += 1
        elif not quoted and char in "})":
            depth -= 1
        if char.isspace() and depth == 0 and not quoted:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if word:
        words.append(word)
    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def _logical_lines(text, title):
    """Cards with continuations joined, and (None, raw) for lines kept as they are."""
    entries, last_card = [], None
    physical = text.splitlines()
    if title and physical:
        entries.append((None, physical.pop(0)))
    in_control = False
    for number, raw in enumerate(physical):
        stripped = raw.strip()
        low = stripped.lower()
        if in_control:
            entries.append((None, raw))
            in_control = not low.startswith(".endc")
            continue
        if low.startswith(".control"):
            entries.append((None, raw))
            in_control = True
            last_card = None
            continue
        if not stripped or stripped.startswith("*"):
            entries.append((None, raw))
            continue
        if stripped.startswith("+"):
            if last_card is None:
                raise NetlistError(f"continuation without a card: {raw}")
            more = _strip_comment(stripped[1:]).strip()
            if more:
                entries[last_card] = ("card", entries[last_card][1] + " " + more)
            continue
        card = _strip_comment(stripped)
        if not card:
            entries.append((None, raw))
            continue
        entries.append(("card", card))
        last_card = len(entries) - 1
        if _END.match(card):
            entries.extend((None, rest) for rest in physical[number + 1:])
            break
    if in_control:
        raise NetlistError(".control without .endc")
    return entries


def _parse(entries):
    top, subckts, global_nets = [], {}, set(GLOBAL_NETS)
    current = None
    for kind, line in entries:
        if kind is None:
            if current is None:
                top.append((None, line))
            elif line.strip().lower().startswith((".control", ".endc")):
                raise NetlistError(f"control block inside subcircuit {current.name}")
            continue

        low = line.lower()
        if low.startswith(".subckt"):
            if current is not None:
                raise NetlistError(f"nested .subckt inside {current.name}")
            fields = _tokens(line)
            if len(fields) < 2:
                raise NetlistError(f"subcircuit without a name: {line}")
            ports = [f.lower() for f in fields[2:]]
            if any("=" in p or p == "params:" for p in ports):
                raise NetlistError(f"subcircuit {fields[1]} takes parameters, "
                                   "which flatten does not substitute")
            if len(set(ports)) != len(ports):
                raise NetlistError(f"subcircuit {fields[1]} repeats a port")
            current = _Subckt(fields[1].lower(), ports)
            continue

        if low.startswith(".ends"):
            if current is None:
                raise NetlistError(f".ends without .subckt: {line}")
            fields = line.split()
            if len(fields) > 1 and fields[1].lower() != current.name:
                raise NetlistError(f".ends {fields[1]} closes subcircuit {current.name}")
            known = subckts.get(current.name)
            if known and (known.ports, known.cards) != (current.ports, current.cards):
                raise NetlistError(f"subcircuit {current.name} is defined twice, differently")
            subckts[current.name] = current
            current = None
            continue

        if current is not None:
            if low.startswith("."):
                raise NetlistError(f"{line.split()[0]} inside subcircuit {current.name} "
                                   "is not supported")
            current.cards.append(line)
            continue

        if low.startswith(".global"):
            global_nets.update(n.lower() for n in line.split()[1:])
        top.append(("card", line))

    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return top, subckts, global_nets


def _flatten(text, external, title):
    if not isinstance(text, str) or not text.strip():
        raise NetlistError("empty netlist")
    external = {name.lower() for name in external}
    top, subckts, global_nets = _parse(_logical_lines(text, title))
    both = external & set(subckts)
    if both:
        raise NetlistError(f"declared external but defined in the text: {', '.join(sorted(both))}")

    lines, devices, names = [], [], []

    def instance(line):
        fields = _tokens(line)
        split = next((i for i, f in enumerate(fields) if "=" in f or f.lower() == "params:"),
                     len(fields))
        positional = fields[1:split]
        if not positional:
            raise NetlistError(f"instance without a subcircuit: {line}")
        return (fields[0].lower(), [n.lower() for n in positional[:-1]],
                positional[-1].lower(), fields[split:])

    def expand(subckt, path, nets, stack):
        if subckt.name in stack:
            chain = " -> ".join(stack + [subckt.name])
            raise NetlistError(f"recursive subcircuit: {chain}")
        if len(nets) != len(subckt.ports):
            raise NetlistError(f"{path} connects {len(nets)} nets to {subckt.name}, "
                               f"which has {len(subckt.ports)} ports")
        ports = dict(zip(subckt.ports, nets))

        def net(name):
            name = name.lower()
            if name in ports:
                return ports[name]
            if name in global_nets:
                return name
            return f"{path}.{name}"

        for card in subckt.cards:
            letter = card[0].lower()
            if letter == "x":
                name, inner, child, params = instance(card)
                inner = [net(n) for n in inner]
                place(f"{path}.{name}", inner, child, params, stack + [subckt.name], card)
                continue
            if letter not in ELEMENTS:
                raise NetlistError(f"element {card.split()[0]} in {subckt.name} is not supported")
            if letter in LINEAR_ONLY and re.search(r"[(=]", card):
                raise NetlistError(f"only linear controlled sources are flattened: {card}")
            node_count, reference_count = ELEMENTS[letter]
            fields = card.split(None, node_count + reference_count + 1)
            if len(fields) < node_count + reference_count + 2:
                raise NetlistError(f"too few fields in {subckt.name}: {card}")
            name, rest = fields[0].lower(), fields[-1]
            nodes = fields[1:1 + node_count]
            references = fields[1 + node_count:-1]
            if any(re.search(r"[={}()']", f) for f in nodes + references):
                raise NetlistError(f"too few nets in {subckt.name}: {card}")
            if letter == "n" and "=" in rest.split()[0]:
                raise NetlistError(f"device without a model in {subckt.name}: {card}")
            flat = [f"{letter}.{path}.{name}"]
            flat += [net(n) for n in nodes]
            flat += [f"{r[0].lower()}.{path}.{r.lower()}" for r in references]
            flat.append(rest)
            if letter == "n":
                devices.append((len(lines), f"{path}.{name}"))
            names.append(flat[0])
            lines.append(" ".join(flat))

    def place(path, nets, child, params, stack, line):
        if child in subckts:
            if params:
                raise NetlistError(f"parameters on instance {path} of {child}, which takes none")
            expand(subckts[child], path, nets, stack)
        elif child in external:
            names.append(path)
            lines.append(" ".join([path] + nets + [child] + params))
        else:
            raise NetlistError(f"undefined subcircuit {child}: {line}")

    for kind, line in top:
        if kind is None:
            lines.append(line)
            continue
        letter = line[0].lower()
        if letter == "x":
            name, nets, child, params = instance(line)
            if child in subckts or child not in external:
                place(name, nets, child, params, [], line)
                continue
        elif letter == "n":
            devices.append((len(lines), line.split()[0].lower()))
        if letter != ".":
            names.append(line.split()[0].lower())
        lines.append(line)

    repeated = [name for name, count in Counter(names).items() if count > 1]
    if repeated:
        raise NetlistError(f"element names repeat after flattening: {', '.join(sorted(repeated))}")
    return lines, devices
