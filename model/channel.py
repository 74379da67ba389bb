"""Channel with pads and termination: step responses, far-end crosstalk and received levels.

The ADC input is a sum of shaped steps. A driver transition from state a to
b whose pad crosses mid-level at c adds (L[b] - L[a]) * r(t - c), where L is
the settled level at the ADC input and r the response to the driver's own
edge, normalised to settle at 1. The neighbour is another of our DQs behind
an identical driver, so its transition from a to b crossing at c adds
(E[b] - E[a]) * x(t - c), where E is the open-circuit level and x settles
at 0. The run drives a fast step on each line in turn, and r and x are
their responses convolved with the driver's rising or falling edge (or the
strobe's 20 ps ramp).
"""

import numpy as np

from eldwell import waves

from . import corner as setup
from . import tx

SEGMENT = 8e-9
START = 100e-12
# The neighbour steps first, because the victim's own step is still settling
# by a few tenths of a millivolt a segment later and would hide its tail.
NEIGHBOUR_START = START
VICTIM_START = START + SEGMENT
PRE = 100e-12
STEP = 1e-12
STROBE_EDGE = 20e-12
FAST_EDGE = 5e-12
ODT_VOLTS = np.arange(0.0, 0.45 + 1e-9, 0.025)
ODT_MID = 0.15


class ChannelError(setup.CharacterisationError):
    pass


def odt_characterise(run):
    folder = run.folder / "odt"
    setup.run(setup.fill(setup.template("char_odt"), header=run.header, netlist=run.netlist),
              folder, "char_odt")
    table = []
    for code in range(32):
        data = waves.read_wrdata(folder / f"odt_{code}.txt")
        volts = data["time"]
        current = data[[k for k in data if k not in ("time", "v-sweep")][-1]]
        if len(volts) != len(ODT_VOLTS) or not np.allclose(volts, ODT_VOLTS, atol=1e-6):
            raise ChannelError(f"odt code {code}: sweep points do not match")
        table.append(current.tolist())
    return odt_table(table)


def odt_table(currents):
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (32, len(ODT_VOLTS)) or not np.all(np.isfinite(currents)):
        raise ChannelError("odt table needs a current at every sweep point of 32 codes")
    if np.any(np.diff(currents[:, 1:], axis=1) <= 0):
        raise ChannelError("odt current does not rise with the pad voltage")
    return {"volts": ODT_VOLTS.tolist(), "amps": currents.tolist()}


def odt_current(odt, code, volts):
    return np.interp(volts, odt["volts"], odt["amps"][int(code)])


def odt_ohms(odt, code, volts=ODT_MID):
    return float(volts / odt_current(odt, code, volts))


def pwl(points):
    return " ".join(f"{t * 1e12:.2f}p {v:.6g}" for t, v in points)


def ramp(at, width):
    return [(0.0, 0.0), (at - width / 2, 0.0), (at + width / 2, 1.0)]


def deck(run, source_ohms, odt_ohms):
    stop = START + 2 * SEGMENT
    return setup.fill(setup.template("char_channel"), header=run.header, netlist=run.netlist,
                      neighbour=pwl(ramp(NEIGHBOUR_START, FAST_EDGE)),
                      emf=pwl(ramp(VICTIM_START, FAST_EDGE)),
                      source_ohms=f"{source_ohms:.4f}", odt_ohms=f"{odt_ohms:.4f}",
                      stop=f"{stop * 1e12:.0f}p")


def characterise(run, tx_params, odt, pd):
    source = tx.source_ohms(tx_params)
    termination = odt_ohms(odt, pd)
    folder = run.folder / "channel"
    log = setup.run(deck(run, source, termination), folder, "char_channel")
    dc = setup.figures(log, ["channel_tx", "channel_rx", "channel_current"])
    data = waves.read_wrdata(folder / "channel.txt", ["v(dq_rx)"])
    return responses(data["time"], data["v(dq_rx)"], dc, source, termination, pd, odt, tx_params)


def shaped(grid, step, edge_time, edge):
    """A step response convolved with an edge (0 to 1, mid crossing at 0)."""
    slope = np.diff(np.asarray(edge, dtype=float))
    middle = (np.asarray(edge_time[1:]) + np.asarray(edge_time[:-1])) / 2
    out = np.zeros_like(grid)
    for weight, at in zip(slope, middle):
        out += weight * np.interp(grid - at, grid, step, left=0.0, right=step[-1])
    return out / slope.sum()


def responses(t, v, dc, source, termination, pd, odt, tx_params):
    t, v = waves.checked(t, v)
    gain = dc["channel_rx"]
    current = abs(dc["channel_current"])
    if not 0 < gain < 1 or current <= 0:
        raise ChannelError(f"channel DC gain {gain} or current {current} is not physical")
    series = (dc["channel_tx"] - dc["channel_rx"]) / current
    grid = np.arange(-PRE, SEGMENT - PRE, STEP)

    def cut(at):
        if at + grid[-1] > t[-1]:
            raise ChannelError("channel run ends before its last segment")
        return np.interp(at + grid, t, v) - float(np.interp(at - PRE, t, v))

    step = cut(VICTIM_START) / gain
    if abs(step[-1] - 1) > 0.01:
        raise ChannelError(f"step response ends at {step[-1]:.4f} of its DC value")
    if abs(step[0]) > 1e-3:
        raise ChannelError("step response starts before the edge")
    neighbour = cut(NEIGHBOUR_START)
    if abs(neighbour[-1]) > 0.01 * max(np.abs(neighbour).max(), 1e-6):
        raise ChannelError("neighbour crosstalk does not settle back to zero inside its segment")
    time = tx_params["edge_time"]
    strobe_time = np.linspace(-STROBE_EDGE / 2, STROBE_EDGE / 2, 21)
    return {
        "time": grid.tolist(),
        "step": step.tolist(),
        "rise": shaped(grid, step, time, tx_params["edge_rise"]).tolist(),
        "fall": shaped(grid, step, time, tx_params["edge_fall"]).tolist(),
        "strobe": shaped(grid, step, strobe_time, np.linspace(0, 1, 21)).tolist(),
        "neighbour": neighbour.tolist(),
        "neighbour_rise": shaped(grid, neighbour, time, tx_params["edge_rise"]).tolist(),
        "neighbour_fall": shaped(grid, neighbour, time, tx_params["edge_fall"]).tolist(),
        "gain": gain,
        "series_ohms": series,
        "source_ohms": source,
        "odt_ohms": termination,
        "pd": pd,
        "odt": odt,
        "delay": float(grid[np.argmax(step >= 0.5)]),
    }


def received_levels(tx_params, channel_params, pd=None):
    """Settled ADC input of every driver state: the driver's open-circuit level
    behind its impedance and the channel's series resistance into the odt."""
    pd = channel_params["pd"] if pd is None else pd
    emf = tx.emf(tx_params)
    ohms = np.asarray(tx_params["ohms"]) + channel_params["series_ohms"]
    odt = channel_params["odt"]
    levels = []
    for e, r in zip(emf, ohms):
        low, high = 0.0, float(max(e, 0.0))
        for _ in range(60):
            middle = (low + high) / 2
            if (e - middle) / r > odt_current(odt, pd, middle):
                low = middle
            else:
                high = middle
        levels.append((low + high) / 2)
    return levels
