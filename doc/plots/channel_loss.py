"""Makes doc/channel_loss.png: the channel model's loss and crosstalk from DC to 16 GHz."""

import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from eldwell import channel  # noqa: E402

STOP = 16e9
POINTS = 321


def main():
    with tempfile.TemporaryDirectory() as folder:
        full = channel.s_parameters(Path(folder) / "full", STOP, POINTS)
        lossless = channel.s_parameters(Path(folder) / "lossless", STOP, POINTS,
                                        lossless_dielectric=True)

    # skip DC, where the crosstalk is exactly zero
    freq = full.f[1:]
    ghz = freq / 1e9
    loss = [channel.loss_db(full, f) for f in freq]
    conductors = [channel.loss_db(lossless, f) for f in freq]
    fext = [channel.fext_db(full, f) for f in freq]
    near = [channel.next_db(full, f) for f in freq]

    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    ax.plot(ghz, -np.array(loss), label="insertion loss")
    ax.plot(ghz, -np.array(conductors), "--", label="conductors only (dielectric lossless)")
    ax.plot(ghz, fext, label="far-end crosstalk")
    ax.plot(ghz, near, label="near-end crosstalk")
    at = channel.loss_db(full, 4e9)
    ax.plot([4], [-at], "ko", markersize=4)
    ax.annotate(f"{at:.2f} dB at 4 GHz", (4, -at), (5, -at + 3))
    ax.set_xlim(0, STOP / 1e9)
    ax.set_ylim(-50, 0)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S| (dB)")
    ax.set_title("Channel model, 50 ohm ports, no pads (doc/plots/channel_loss.py)", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "channel_loss.png", dpi=90)


if __name__ == "__main__":
    main()
