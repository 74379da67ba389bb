from types import SimpleNamespace

import numpy as np
import pytest
import skrf

from eldwell import channel, sim, spice
from model import channel as model_channel

PULSE = dict(width=channel.UI, rise=20e-12, start=100e-12, amplitude=1.0)

# agreement of transient and inverse FFT
PEAK_RATIO = 0.02
PEAK_TIME = 3e-12
WORST_SHARE = 0.02


def network(freq, s21=1.0, entries=None):
    freq = np.asarray(freq, dtype=float)
    s = np.zeros((len(freq), 4, 4), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = s21
    for (i, j), value in (entries or {}).items():
        s[:, i, j] = value
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)


def agreement(time, reference, other):
    t_ref, v_ref = channel.pulse_peak(time, reference)
    t_other, v_other = channel.pulse_peak(time, other)
    _, worst = channel.worst_difference(time, reference, other)
    return v_other / v_ref - 1, t_other - t_ref, worst / v_ref


def agrees(figures):
    ratio, shift, worst = figures
    return abs(ratio) < PEAK_RATIO and abs(shift) < PEAK_TIME and abs(worst) < WORST_SHARE


# ladder against its own S21

@pytest.fixture(scope="module")
def pulses(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    sweep = channel.s_parameters(folder / "sweep")
    t_fft, v_fft = channel.pulse_from_s21(sweep, **PULSE)
    time, volts = channel.transient_pulse(folder / "pulse", stop=3e-9, step=1e-12, **PULSE)
    return time, np.interp(time, t_fft, v_fft), volts, sweep


def test_transient_pulse_agrees_with_inverse_fft(pulses):
    time, from_fft, from_transient, _ = pulses
    ratio, shift, worst = agreement(time, from_fft, from_transient)
    assert abs(ratio) < PEAK_RATIO
    assert abs(shift) < PEAK_TIME
    assert abs(worst) < WORST_SHARE


def test_agreement_sees_double_amplitude(pulses):
    time, from_fft, from_transient, _ = pulses
    assert not agrees(agreement(time, 2 * from_fft, from_transient))
    assert not agrees(agreement(time, from_fft, 2 * from_transient))


def test_agreement_sees_one_ui_of_delay(pulses):
    time, from_fft, from_transient, _ = pulses
    late = np.interp(time - channel.UI, time, from_fft, left=0.0)
    assert not agrees(agreement(time, late, from_transient))
    assert not agrees(agreement(time, from_fft, np.interp(time - channel.UI, time, from_transient,
                                                          left=0.0)))


@pytest.fixture(scope="module")
def lossless(tmp_path_factory):
    return channel.s_parameters(tmp_path_factory.mktemp("lossless"), stop=4e9, points=81,
                                lossless_dielectric=True)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    deck = (spice.ROOT / "benches" / "channel.sp").read_text()
    folder = tmp_path_factory.mktemp("bench")
    return spice.figures(spice.run(sim.compose(deck, "tt", ["channel"]), folder, "bench"))


def test_bench_matches_sweep(pulses, lossless, bench):
    sweep = pulses[3]
    share = 100 * channel.loss_db(lossless, 4e9) / channel.loss_db(sweep, 4e9)
    assert bench["loss_4ghz_db"] == pytest.approx(channel.loss_db(sweep, 4e9), abs=0.01)
    assert bench["fext_4ghz_db"] == pytest.approx(channel.fext_db(sweep, 4e9), abs=0.01)
    assert bench["conductor_share_pct"] == pytest.approx(share, abs=0.1)


def phase_delay(network, frequency):
    k = int(np.searchsorted(network.f, frequency))
    assert network.f[0] == 0 and network.f[k] == pytest.approx(frequency)
    phase = np.unwrap(np.angle(network.s[:k + 1, 1, 0]))
    return -phase[-1] / (2 * np.pi * frequency)


def test_lossless_dielectric_keeps_the_delay_at_4ghz(pulses, lossless):
    # Shorting every branch would leave the low-frequency capacitance, 13 % more delay.
    assert phase_delay(lossless, 4e9) == pytest.approx(phase_delay(pulses[3], 4e9), rel=0.005)


# dielectric loss tangent

@pytest.fixture(scope="module")
def shunt(tmp_path_factory):
    return channel.shunt_admittance(tmp_path_factory.mktemp("shunt"), 0.1e9, 16e9, 20)


@pytest.mark.parametrize("kind", ["package", "board"])
def test_loss_tangent_is_flat_from_100mhz_to_16ghz(shunt, kind):
    freq, admittance = shunt
    assert freq[0] == pytest.approx(0.1e9) and freq[-1] == pytest.approx(16e9)
    assert channel.spread_pct(channel.loss_tangent(admittance[kind])) < 10


@pytest.mark.parametrize("kind", ["package", "board"])
def test_bench_loss_tangent_matches_sweep(shunt, bench, kind):
    freq, admittance = shunt
    tangent = channel.loss_tangent(admittance[kind])
    for label, at in [("100mhz", 0.1e9), ("1ghz", 1e9), ("4ghz", 4e9), ("16ghz", 16e9)]:
        expected = np.interp(np.log(at), np.log(freq), tangent)
        assert bench[f"{kind}_tan_delta_{label}"] == pytest.approx(expected, rel=2e-3)
    assert bench[f"{kind}_tan_delta_spread_pct"] == pytest.approx(channel.spread_pct(tangent),
                                                                   abs=0.2)


def test_loss_tangent_of_one_rc_branch():
    # A series RC alone has G/(omega C) = omega R C.
    omega = 2 * np.pi * np.array([1e9, 4e9])
    r, c = 1e3, 10e-15
    admittance = 1j * omega * c / (1 + 1j * omega * r * c)
    assert channel.loss_tangent(admittance) == pytest.approx(omega * r * c)
    assert channel.loss_tangent(admittance[1]) == pytest.approx([0.2513], abs=1e-4)


def test_one_pole_dielectric_is_far_from_flat():
    omega = 2 * np.pi * np.array([1e9, 4e9, 16e9])
    branch = 1j * omega * 4.85e-15 / (1 + 1j * omega * 5.46e3 * 4.85e-15)
    admittance = 1j * omega * 32.8e-15 + branch
    tangent = channel.loss_tangent(admittance)
    assert tangent == pytest.approx([0.0209, 0.0619, 0.0478], abs=2e-4)
    assert channel.spread_pct(tangent) > 100


def test_spread_in_either_order():
    assert channel.spread_pct([1.0, 1.1, 1.05]) == pytest.approx(10)
    assert channel.spread_pct([1.1, 1.05, 1.0]) == pytest.approx(10)
    assert channel.spread_pct([2.0, 1.0]) == pytest.approx(100)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, 0.0], [1.0, -1.0], [1.0, np.nan],
                                    [[1.0, 1.1]]])
def test_spread_refuses_bad_input(values):
    with pytest.raises(channel.ChannelError):
        channel.spread_pct(values)


@pytest.mark.parametrize("admittance", [[], [1e-5 - 1e-3j], [-1e-5 + 1e-3j], [np.nan + 1e-3j],
                                        [1e-5 + 0j]])
def test_loss_tangent_refuses_bad_input(admittance):
    with pytest.raises(channel.ChannelError):
        channel.loss_tangent(admittance)


# pad

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_pad_capacitance_follows_cfactor(corner, tmp_path):
    deck = "\n".join([
        "Pad capacitance",
        "Vpad p 0 dc 0 ac 1",
        "Xpad p 0 pad",
        ".control",
        "ac lin 1 1e9 1e9",
        "let pad_ff = real(-1e15*imag(i(vpad))/(2*pi*frequency))",
        "print pad_ff",
        ".endc",
        ".end",
    ])
    figures = spice.figures(spice.run(sim.compose(deck, corner, ["pad"]), tmp_path))
    assert figures["pad_ff"] == pytest.approx(200 * spice.CORNERS[corner]["cfactor"], rel=1e-3)


# pulse spectrum and inverse FFT

def test_pulse_spectrum_area_and_nulls():
    spectrum = channel.pulse_spectrum([0.0, 1 / channel.UI, 1 / 20e-12], **PULSE)
    assert spectrum[0] == pytest.approx(channel.UI)
    assert abs(spectrum[1]) < 1e-20
    assert abs(spectrum[2]) < 1e-20


def trapezoid(time, amplitude, delay=0.0):
    start = PULSE["start"] + delay
    rise, width = PULSE["rise"], PULSE["width"]
    corners = [start, start + rise, start + width, start + width + rise]
    return np.interp(time, corners, [0, amplitude, amplitude, 0])


def test_inverse_fft_of_a_through_gives_half_the_emf():
    freq = np.arange(0, 1001) * 50e6
    time, volts = channel.pulse_from_s21(network(freq), **PULSE)
    _, worst = channel.worst_difference(time, trapezoid(time, 0.5), volts)
    assert abs(worst) < 0.03


def test_inverse_fft_keeps_delay_and_gain():
    freq = np.arange(0, 1001) * 50e6
    delayed = 0.5 * np.exp(-2j * np.pi * freq * 300e-12)
    time, volts = channel.pulse_from_s21(network(freq, delayed), **PULSE)
    _, worst = channel.worst_difference(time, trapezoid(time, 0.25, 300e-12), volts)
    assert abs(worst) < 0.015


def test_inverse_fft_refuses_a_bad_sweep():
    with pytest.raises(channel.ChannelError):
        channel.pulse_from_s21(network(np.arange(1, 1001) * 50e6))
    with pytest.raises(channel.ChannelError):
        channel.pulse_from_s21(network(np.array([0, 1e9, 3e9, 4e9])))
    with pytest.raises(channel.ChannelError):
        channel.pulse_from_s21(network(np.arange(0, 1001) * 50e6), step=50e-12)
    with pytest.raises(channel.ChannelError):
        channel.pulse_from_s21(network(np.arange(0, 3) * 50e6, s21=np.array([1, np.nan, 1])))


# transfer figures

def test_loss_is_positive_and_interpolated_in_db():
    sweep = network([3e9, 5e9], s21=np.array([10 ** (-6 / 20), 10 ** (-8 / 20)]))
    assert channel.loss_db(sweep, 4e9) == pytest.approx(7.0)
    assert channel.loss_db(sweep, 3e9) == pytest.approx(6.0)
    assert channel.loss_db(network([1e9, 5e9], s21=0.5), 4e9) == pytest.approx(6.0206, abs=1e-4)


def test_crosstalk_reads_the_right_entry():
    freq = [1e9, 5e9]
    far, back, near = 10 ** (-30 / 20), 10 ** (-20 / 20), 10 ** (-40 / 20)
    sweep = network(freq, entries={(1, 2): far, (2, 1): back, (0, 2): near})
    assert channel.fext_db(sweep, 4e9) == pytest.approx(-30)
    assert channel.next_db(sweep, 4e9) == pytest.approx(-40)
    swapped = network(freq, entries={(1, 2): back, (2, 1): far, (0, 2): near})
    assert channel.fext_db(swapped, 4e9) == pytest.approx(-20)


def test_crosstalk_next_to_dc():
    # Coupling is exactly zero at DC, which only the points beside it may use.
    sweep = network([0, 1e9, 5e9], entries={(1, 2): np.array([0, 0.1, 0.1])})
    assert channel.fext_db(sweep, 1e9) == pytest.approx(-20)
    with pytest.raises(channel.ChannelError):
        channel.fext_db(sweep, 0.5e9)


def test_transfer_refuses_bad_input():
    sweep = network([1e9, 5e9], s21=0.5)
    with pytest.raises(channel.ChannelError):
        channel.loss_db(sweep, 6e9)
    with pytest.raises(channel.ChannelError):
        channel.transfer_db(sweep, 4e9, "a_out", "c_in")
    with pytest.raises(channel.ChannelError):
        channel.loss_db(network([1e9, 5e9], s21=np.array([0.5, np.nan])), 4e9)
    with pytest.raises(channel.ChannelError):
        channel.fext_db(sweep, 4e9)
    two_port = skrf.Network(frequency=skrf.Frequency.from_f([1e9, 5e9], unit="hz"),
                            s=np.full((2, 2, 2), 0.5), z0=50)
    with pytest.raises(channel.ChannelError):
        channel.loss_db(two_port, 4e9)


# pulse figures

def bump(time, at, height, width=30e-12):
    return height * np.exp(-0.5 * ((time - at) / width) ** 2)


def test_pulse_peak_known_answer():
    time = np.arange(0, 2e-9, 1e-12)
    assert channel.pulse_peak(time, bump(time, 0.6e-9, 0.3)) == pytest.approx((0.6e-9, 0.3))


def test_pulse_peak_picks_the_higher_bump_in_either_order():
    time = np.arange(0, 2e-9, 1e-12)
    first = bump(time, 0.5e-9, 0.3) + bump(time, 1.2e-9, 0.2)
    second = bump(time, 0.5e-9, 0.2) + bump(time, 1.2e-9, 0.3)
    assert channel.pulse_peak(time, first) == pytest.approx((0.5e-9, 0.3))
    assert channel.pulse_peak(time, second) == pytest.approx((1.2e-9, 0.3))
    dip = bump(time, 0.5e-9, -0.4) + bump(time, 1.2e-9, 0.1)
    assert channel.pulse_peak(time, dip) == pytest.approx((1.2e-9, 0.1))


def test_pulse_peak_refuses_bad_input():
    time = np.arange(0, 2e-9, 1e-12)
    volts = bump(time, 0.6e-9, 0.3)
    broken = volts.copy()
    broken[10] = np.nan
    for args in [(time, volts[:-1]), (time, broken), (time[::-1], volts), (time[:2], volts[:2]),
                 (time, time), ([], [])]:
        with pytest.raises(channel.ChannelError):
            channel.pulse_peak(*args)


def test_worst_difference_in_either_order():
    time = np.arange(0, 1e-9, 1e-12)
    reference = bump(time, 0.5e-9, 0.3)
    early = reference + bump(time, 0.2e-9, 0.03, 5e-12) - bump(time, 0.7e-9, 0.05, 5e-12)
    late = reference + bump(time, 0.7e-9, 0.03, 5e-12) - bump(time, 0.2e-9, 0.05, 5e-12)
    assert channel.worst_difference(time, reference, early) == pytest.approx((0.7e-9, -0.05))
    assert channel.worst_difference(time, reference, late) == pytest.approx((0.2e-9, -0.05))
    assert channel.worst_difference(time, early, reference) == pytest.approx((0.7e-9, 0.05))


def test_worst_difference_refuses_bad_input():
    time = np.arange(0, 1e-9, 1e-12)
    reference = bump(time, 0.5e-9, 0.3)
    with pytest.raises(channel.ChannelError):
        channel.worst_difference(time, reference, reference[:-1])
    with pytest.raises(channel.ChannelError):
        channel.worst_difference(time, reference, np.full_like(reference, np.inf))


# ngspice output files

def test_read_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" frequency s_2_1 s_2_1\n 0 1 0\n 1e9 0.5 -0.5\n")
    columns = channel.read_columns(path, ["frequency", "s_2_1"])
    assert columns["s_2_1"][1] == pytest.approx(0.5 - 0.5j)
    assert columns["frequency"][1] == pytest.approx(1e9)


@pytest.mark.parametrize("text", [
    "",
    " frequency s_2_1 s_2_1\n 0 1 0\n",
    " frequency s_2_1 s_2_1\n 0 1 0\n 1e9 0.5\n",
    " frequency s_2_1 s_2_1\n 0 1 0\n 1e9 nan 0\n",
    " frequency s_2_1 s_2_1\n 0 1 0\n 1e9 x 0\n",
    " frequency s_1_1 s_1_1\n 0 1 0\n 1e9 0.5 0\n",
])
def test_read_columns_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(channel.ChannelError):
        channel.read_columns(path, ["frequency", "s_2_1"])


def test_read_columns_needs_the_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.read_columns(tmp_path / "missing.txt", ["frequency"])


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_bench_loss_within_specification(corner, tmp_path):
    # Stands in for the sign-off row channel_loss, which the sign-off tool refuses
    # for a deck without a supply
    deck = (spice.ROOT / "benches" / "channel.sp").read_text()
    figures = spice.figures(spice.run(sim.compose(deck, corner, ["channel"]), tmp_path, "bench"))
    assert 7.0 <= figures["loss_4ghz_db"] <= 7.5


# neighbour DQ in the model's channel run

def neighbour_run(tail=0.0):
    """Victim step of gain 0.5 in the second segment; in the first a crosstalk pulse of
    -10 mV a volt rising over 50 ps from 330 ps and falling over 100 ps, plus tail."""
    t = np.arange(0, model_channel.START + 2 * model_channel.SEGMENT, 1e-12)
    after = t - model_channel.NEIGHBOUR_START
    pulse = -0.01 * np.interp(after, [330e-12, 380e-12, 480e-12], [0.0, 1.0, 0.0]) + tail * (after > 500e-12)
    victim = 0.5 * (1 - np.exp(-np.clip(t - model_channel.VICTIM_START - 300e-12, 0, None) / 40e-12))
    return t, pulse + victim


NEIGHBOUR_EDGES = {"edge_time": np.arange(-40e-12, 91e-12, 1e-12).tolist(),
                   "edge_rise": np.clip(np.arange(-40, 91) / 20 + 0.5, 0, 1).tolist(),
                   "edge_fall": np.clip(np.arange(-40, 91) / 60 + 0.5, 0, 1).tolist()}


def neighbour_responses(tail=0.0):
    t, v = neighbour_run(tail)
    odt = model_channel.odt_table([(model_channel.ODT_VOLTS / 50.0 + 1e-6 * model_channel.ODT_VOLTS).tolist()] * 32)
    dc = {"channel_rx": 0.5, "channel_tx": 0.52, "channel_current": 0.01}
    return model_channel.responses(t, v, dc, 50.0, 50.0, 16, odt, NEIGHBOUR_EDGES)


def test_neighbour_crosstalk_is_shaped_by_the_driver_edges():
    result = neighbour_responses()
    time = np.asarray(result["time"])
    raw = np.asarray(result["neighbour"])
    # a volt of open-circuit step, not normalised: the pulse's own -10 mV and area
    assert raw.min() == pytest.approx(-0.01, rel=1e-3)
    area = raw.sum() * 1e-12
    assert area == pytest.approx(-0.01 * 75e-12, rel=1e-3)
    for name in ("neighbour_rise", "neighbour_fall"):
        shaped = np.asarray(result[name])
        # an edge centred on its mid crossing keeps the area and the centroid
        assert shaped.sum() * 1e-12 == pytest.approx(area, rel=1e-3)
        centroid = (time * shaped).sum() / shaped.sum()
        assert centroid == pytest.approx((time * raw).sum() / raw.sum(), abs=0.5e-12)
    # the slower falling edge spreads the pulse further
    assert result["neighbour_fall"][int(np.argmin(raw))] > result["neighbour_rise"][int(np.argmin(raw))]
    # the victim is still measured as before
    assert result["step"][-1] == pytest.approx(1.0, abs=1e-3)


def test_neighbour_that_never_settles_fails():
    with pytest.raises(model_channel.ChannelError):
        neighbour_responses(tail=1e-3)


def test_neighbour_deck_is_our_driver_into_the_odt():
    run = SimpleNamespace(header="corner.sp", netlist="cells.sp")
    text = model_channel.deck(run, 51.25, 47.5)
    lines = text.splitlines()
    assert "Rneighbour nb_emf nb_in 51.2500" in lines
    assert "Rneighbour_end nb_out 0 47.5000" in lines
    assert "Xpad_nb_tx nb_in 0 pad" in lines and "Xpad_nb_rx nb_out 0 pad" in lines
    assert "Rsource emf dq_tx 51.2500" in lines
    # the neighbour's fast step comes first, mid-way at the start, the victim's a segment later
    neighbour = next(line for line in lines if line.startswith("Vneighbour"))
    victim = next(line for line in lines if line.startswith("Vemf"))
    assert "97.50p 0 102.50p 1" in neighbour
    assert f"{(model_channel.VICTIM_START - 2.5e-12) * 1e12:.2f}p 0" in victim
