"""Channel characterisation: S-parameters, pulse responses and figures taken from them."""

from pathlib import Path

import numpy as np
import skrf

from . import sim, spice

PORTS = ("a_in", "a_out", "b_in", "b_out")
Z0 = 50.0
UI = 125e-12

# The channel is not spread over corners, so one header serves every run.
CORNER = "tt"

# Dielectric resistor models of circuits/channel.sp, and the r that makes the dielectric
# lossless while keeping the capacitance at 4 GHz: branches with corners below 4 GHz are
# opened and those above are shorted.
DIELECTRIC_MODELS = ("channel_dielectric_below", "channel_dielectric_above")
LOSSLESS_R = {"channel_dielectric_below": "10k", "channel_dielectric_above": "1m"}


class ChannelError(ValueError):
    pass


def _run(deck, folder, name):
    folder = Path(folder)
    spice.run(sim.compose(deck, CORNER, ["channel"]), folder, name)
    return folder


def read_columns(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), by name.

    A complex vector takes two columns of the same name, real then imaginary.
    """
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ChannelError(f"{path}: fewer than two rows")
    header = lines[0].split()
    try:
        rows = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as err:
        raise ChannelError(f"{path}: {err}") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise ChannelError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(rows)):
        raise ChannelError(f"{path}: non-finite values")
    out = {}
    for name in names:
        where = [i for i, h in enumerate(header) if h.lower() == name.lower()]
        if len(where) == 1:
            out[name] = rows[:, where[0]]
        elif len(where) == 2:
            out[name] = rows[:, where[0]] + 1j * rows[:, where[1]]
        else:
            raise ChannelError(f"{path}: no column {name}")
    return out


def sweep_deck(stop, points, lossless_dielectric=False):
    sources = [f"Vport{i} {p} 0 dc 0 ac 1 portnum {i} z0 {Z0:g}"
               for i, p in enumerate(PORTS, 1)]
    vectors = [f"s_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]
    alter = ([f"altermod {m} r={LOSSLESS_R[m]}" for m in DIELECTRIC_MODELS]
             if lossless_dielectric else [])
    return "\n".join([
        "Channel S-parameters",
        *sources,
        "Xchannel a_in a_out b_in b_out 0 channel",
        ".control",
        *alter,
        f"sp lin {points} 0 {stop:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata sweep.txt {' '.join(vectors)}",
        ".endc",
        ".end",
    ]) + "\n"


def s_parameters(folder, stop=50e9, points=1001, lossless_dielectric=False):
    """Four-port S-parameters of the channel from DC to stop, ports in PORTS order."""
    folder = _run(sweep_deck(stop, points, lossless_dielectric), folder, "sweep")
    names = ["frequency"] + [f"s_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]
    columns = read_columns(folder / "sweep.txt", names)
    freq = columns["frequency"].real
    s = np.empty((len(freq), 4, 4), dtype=complex)
    for i in range(4):
        for j in range(4):
            s[:, i, j] = columns[f"s_{i + 1}_{j + 1}"]
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=Z0,
                        name="channel")


def _port(name):
    if name not in PORTS:
        raise ChannelError(f"no port {name}")
    return PORTS.index(name)


def transfer_db(network, frequency, output, source):
    """|S| from source port to output port in dB at one frequency, interpolated in dB."""
    freq = network.f
    if network.s.ndim != 3 or network.s.shape[1:] != (len(PORTS), len(PORTS)):
        raise ChannelError("not a four-port network")
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise ChannelError("frequencies must rise")
    if not freq[0] <= frequency <= freq[-1]:
        raise ChannelError(f"{frequency:g} Hz is outside the sweep")
    s = network.s[:, _port(output), _port(source)]
    k = int(np.searchsorted(freq, frequency))
    near = [k] if freq[k] == frequency else [k - 1, k]
    magnitude = np.abs(s[near])
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise ChannelError(f"S-parameters near {frequency:g} Hz are zero or non-finite")
    return float(np.interp(frequency, freq[near], 20 * np.log10(magnitude)))


def loss_db(network, frequency):
    """Insertion loss a_in to a_out, positive dB."""
    return -transfer_db(network, frequency, "a_out", "a_in")


def fext_db(network, frequency):
    """Far-end crosstalk from the neighbour's input to the victim's output, dB."""
    return transfer_db(network, frequency, "a_out", "b_in")


def next_db(network, frequency):
    """Near-end crosstalk from the neighbour's input to the victim's input, dB."""
    return transfer_db(network, frequency, "a_in", "b_in")


def pulse_spectrum(freq, width=UI, rise=20e-12, start=100e-12, amplitude=1.0):
    """Spectrum of a trapezoidal pulse, width taken at half height, linear edges."""
    freq = np.asarray(freq, dtype=float)
    centre = start + rise / 2 + width / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * rise)
            * np.exp(-2j * np.pi * freq * centre))


def pulse_from_s21(network, width=UI, rise=20e-12, start=100e-12, amplitude=1.0, step=1e-12):
    """Received pulse at a_out by inverse FFT, for a source of that EMF behind 50 ohm.

    The sweep must start at DC on an even grid. Its step sets the period after which
    the response wraps around, and the grid is zero-padded up to 1/step.
    """
    freq = network.f
    if len(freq) < 2 or freq[0] != 0 or not np.allclose(np.diff(freq), freq[1], rtol=1e-6, atol=0):
        raise ChannelError("the sweep must start at DC on an even grid")
    df = freq[1]
    n = int(round(1 / (step * df)))
    if n // 2 + 1 < len(freq):
        raise ChannelError("time step too coarse for the sweep")
    s21 = network.s[:, _port("a_out"), _port("a_in")]
    if not np.all(np.isfinite(s21)):
        raise ChannelError("non-finite S21")
    # Matched source: the incident wave is half the EMF.
    spectrum = np.zeros(n // 2 + 1, dtype=complex)
    spectrum[:len(freq)] = s21 * pulse_spectrum(freq, width, rise, start, amplitude) / 2
    volts = np.fft.irfft(spectrum, n) / step
    return np.arange(n) * step, volts


def transient_deck(width, rise, start, amplitude, stop, step):
    flat = width - rise
    return "\n".join([
        "Channel pulse response",
        f"Vsource source 0 PULSE(0 {amplitude:g} {start:g} {rise:g} {rise:g} {flat:g} 1)",
        f"Rsource source a_in {Z0:g}",
        f"Rload a_out 0 {Z0:g}",
        f"Rneighbour_in b_in 0 {Z0:g}",
        f"Rneighbour_out b_out 0 {Z0:g}",
        "Xchannel a_in a_out b_in b_out 0 channel",
        ".save v(a_out)",
        ".control",
        f"tran {step:g} {stop:g} 0 {step:g}",
        "linearize v(a_out)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata pulse.txt v(a_out)",
        ".endc",
        ".end",
    ]) + "\n"


def transient_pulse(folder, width=UI, rise=20e-12, start=100e-12, amplitude=1.0,
                    stop=3e-9, step=1e-12):
    """Received pulse at a_out from an ngspice transient, same source as pulse_from_s21."""
    if not 0 < rise < width:
        raise ChannelError("the edges must be shorter than the pulse")
    folder = _run(transient_deck(width, rise, start, amplitude, stop, step), folder, "pulse")
    columns = read_columns(folder / "pulse.txt", ["time", "v(a_out)"])
    return columns["time"].real, columns["v(a_out)"].real


def _waveform(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 3:
        raise ChannelError("time and voltage must be equal vectors of three or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(volts))):
        raise ChannelError("non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise ChannelError("time must rise")
    return time, volts


def pulse_peak(time, volts):
    """Time and value of the highest sample of a pulse."""
    time, volts = _waveform(time, volts)
    k = int(np.argmax(volts))
    if k in (0, len(volts) - 1):
        raise ChannelError("the peak lies at the edge of the record")
    return float(time[k]), float(volts[k])


def worst_difference(time, reference, other):
    """Time and signed value of the largest difference other - reference."""
    time, reference = _waveform(time, reference)
    time, other = _waveform(time, other)
    difference = other - reference
    k = int(np.argmax(np.abs(difference)))
    return float(time[k]), float(difference[k])


# dielectric loss tangent

# Sections of circuits/channel.sp that make up one period of the dielectric branches
PACKAGE_PERIOD = ("channel_package_1", "channel_package_2", "channel_package_3")
BOARD_PERIOD = ("channel_board_1", "channel_board_2", "channel_board_3")


def shunt_deck(start, stop, per_decade):
    # Every port of a section sits on one source, so the series path carries no current
    # and the source sees only the shunt admittance. Both board lines move together,
    # which leaves Cmutual without voltage.
    lines = ["Channel shunt admittance", "Vpackage package 0 dc 0 ac 1", "Vboard board 0 dc 0 ac 1"]
    for k, name in enumerate(PACKAGE_PERIOD, 1):
        lines.append(f"Xpackage{k} package p{k}_1 p{k}_2 p{k}_3 package p{k}_d1 p{k}_d2 0 {name}")
    for k, name in enumerate(BOARD_PERIOD, 1):
        a = f"a{k}_1 a{k}_2 a{k}_3 board a{k}_d1 a{k}_d2"
        b = f"b{k}_1 b{k}_2 b{k}_3 board b{k}_d1 b{k}_d2"
        lines.append(f"Xboard{k} board {a} board {b} 0 {name}")
    return "\n".join([
        *lines,
        ".control",
        f"ac dec {per_decade} {start:g} {stop:g}",
        "let package = -i(vpackage)",
        "let board = -i(vboard)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata shunt.txt package board",
        ".endc",
        ".end",
    ]) + "\n"


def shunt_admittance(folder, start=50e6, stop=20e9, per_decade=20):
    """Admittance of one period of package and board shunts at 1 V, as (frequency, dict)."""
    folder = _run(shunt_deck(start, stop, per_decade), folder, "shunt")
    columns = read_columns(folder / "shunt.txt", ["frequency", "package", "board"])
    return columns["frequency"].real, {"package": columns["package"], "board": columns["board"]}


def loss_tangent(admittance):
    """G / (omega C) of a shunt admittance, which must be capacitive."""
    y = np.atleast_1d(np.asarray(admittance, dtype=complex))
    if y.size == 0 or not np.all(np.isfinite(y)):
        raise ChannelError("admittance missing or non-finite")
    if np.any(y.imag <= 0) or np.any(y.real < 0):
        raise ChannelError("admittance is not a lossy capacitance")
    return y.real / y.imag


def spread_pct(values):
    """Highest over lowest, less one, in percent."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ChannelError("need two or more values")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ChannelError("values must be finite and positive")
    return float(100 * (values.max() / values.min() - 1))
