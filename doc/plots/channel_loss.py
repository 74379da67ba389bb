"""Makes doc/channel_loss.png: the channel model's loss, crosstalk and dielectric loss tangent."""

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
        shunt_freq, shunt = channel.shunt_admittance(Path(folder) / "shunt", 10e6, 100e9, 20)

    # skip DC, where the crosstalk is exactly zero
    freq = full.f[1:]
    ghz = freq / 1e9
    loss = [channel.loss_db(full, f) for f in freq]
    conductors = [channel.loss_db(lossless, f) for f in freq]
    fext = [channel.fext_db(full, f) for f in freq]
    near = [channel.next_db(full, f) for f in freq]

    fig, (ax, tan_ax) = plt.subplots(1, 2, figsize=(10.4, 4.0))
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
    ax.set_title("50 ohm ports, no pads", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")

    # loss tangent of one period of three sections
    for kind in ("package", "board"):
        tan_ax.semilogx(shunt_freq / 1e9, channel.loss_tangent(shunt[kind]), label=kind)
    tan_ax.axvspan(0.1, 16, color="0.9", label="0.1 to 16 GHz")
    tan_ax.set_ylim(0, 0.08)
    tan_ax.set_xlabel("frequency (GHz)")
    tan_ax.set_ylabel("G / (omega C) of the shunt admittance")
    tan_ax.set_title("dielectric loss tangent", fontsize=10)
    tan_ax.grid(alpha=0.3, which="both")
    tan_ax.legend(fontsize=8, loc="lower center")

    fig.suptitle("Channel model (doc/plots/channel_loss.py)", fontsize=10)
    fig.tight_layout()
    fig.savefig(ROOT / "doc" / "channel_loss.png", dpi=90)


if __name__ == "__main__":
    main()
