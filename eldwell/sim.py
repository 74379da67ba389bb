"""Run a block bench deck at one corner: python -m eldwell.sim DECK --corner tt --cells a,b."""

import argparse
import sys
from pathlib import Path

from . import spice


def compose(deck_text, corner, cells, kit=(), cwire=spice.CWIRE):
    lines = deck_text.splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    parts = [title, spice.header(corner), f".param cwire={cwire:.4g}"]
    if kit:
        parts.append(spice.kit_cells(kit))
    parts.append(spice.prepare("\n".join(spice.circuit(c) for c in cells), cwire))
    parts.append(body)
    return "\n".join(parts) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    ap.add_argument("--cells", default="", help="circuits/NAME.sp to include, comma separated")
    ap.add_argument("--kit", default="", help="kit standard cells, comma separated")
    ap.add_argument("--out", default=None, help="run folder (default build/sim/DECK/CORNER)")
    args = ap.parse_args(argv)
    deck = Path(args.deck)
    cells = [c for c in args.cells.split(",") if c]
    kit = [c for c in args.kit.split(",") if c]
    out = Path(args.out or spice.ROOT / "build" / "sim" / deck.stem / args.corner)
    text = compose(deck.read_text(), args.corner, cells, kit)
    try:
        log = spice.run(text, out, deck.stem)
    except spice.SimulationError as err:
        print(err, file=sys.stderr)
        return 1
    for name, value in spice.figures(log).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
