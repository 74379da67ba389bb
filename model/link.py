"""The ADC input at every sampling instant: transmitter transitions through the channel.

Model time starts at a ck0 edge of the transmitter, where the strobe rises
too. Symbol n leaves at tx.BOUNDARY + n * UI plus its transition's delay.
"""

import numpy as np

from eldwell import lane as measure

from . import channel, sampler, strobe, tx

UI = tx.UI
MEMORY = 64
CHUNK = 16384


class LinkError(ValueError):
    pass


class Response:
    """Step responses on a common grid, 0 before it and settled after it."""

    def __init__(self, channel_params, extra_loss_db=0.0):
        self.time = np.asarray(channel_params["time"])
        self.rise = np.asarray(channel_params["rise"])
        self.fall = np.asarray(channel_params["fall"])
        self.neighbour = np.asarray(channel_params["neighbour"])
        if extra_loss_db:
            self.rise, self.fall, self.neighbour = (
                extra_loss(self.time, r, extra_loss_db)
                for r in (self.rise, self.fall, self.neighbour))
        self.delay = float(self.time[np.argmax(self.rise >= 0.5)])
        if self.time[-1] < MEMORY * UI - 4 * UI:
            raise LinkError("channel response is shorter than the model's memory")

    def step(self, tau, rising):
        up = np.interp(tau, self.time, self.rise, left=0.0, right=1.0)
        down = np.interp(tau, self.time, self.fall, left=0.0, right=1.0)
        return np.where(rising, up, down)

    def crosstalk(self, tau):
        return np.interp(tau, self.time, self.neighbour, left=0.0, right=0.0)


def extra_loss(time, response, loss_db):
    """A step response behind a further skin-effect loss of loss_db at 4 GHz."""
    step = time[1] - time[0]
    impulse = np.diff(response, prepend=0.0)
    size = 2 * len(impulse)
    frequency = np.fft.rfftfreq(size, step)
    alpha = loss_db / 20 * np.log(10) * np.sqrt(frequency / 4e9)
    filtered = np.fft.irfft(np.fft.rfft(impulse, size) * np.exp(-alpha * (1 + 1j)), size)
    return np.cumsum(filtered[:len(impulse)])


class Transmission:
    """Driver states of a symbol stream and the transitions they make."""

    def __init__(self, params, states, fir, neighbour_volts, pd=None, levels=None):
        self.tx = params["tx"]
        self.states = np.asarray(states, dtype=int)
        self.fir = np.broadcast_to(np.asarray(fir, dtype=bool), self.states.shape)
        if np.any((self.states < 0) | (self.states >= tx.STATES)):
            raise LinkError("driver states are 0 to 15")
        self.levels = np.asarray(levels if levels is not None else
                                 channel.received_levels(self.tx, params["channel"], pd))
        count = len(self.states)
        previous = np.insert(self.states[:-1], 0, self.states[0])
        self.step = self.levels[self.states] - self.levels[previous]
        self.crossing = np.array([tx.boundary(n) - tx.T0 for n in range(count)])
        cache = {}
        for n in np.nonzero(self.states != previous)[0]:
            key = (bool(self.fir[n]), int(previous[n]), int(self.states[n]))
            if key not in cache:
                cache[key] = tx.delay(self.tx, *key)
            self.crossing[n] += cache[key]
        self.rising = self.step > 0
        self.neighbour = np.asarray(neighbour_volts, dtype=float)
        if self.neighbour.shape != self.states.shape:
            raise LinkError("the neighbour needs one level a symbol")
        self.neighbour_step = np.diff(self.neighbour, prepend=self.neighbour[0])

    def __len__(self):
        return len(self.states)


def adc_input(transmission, response, times):
    """ADC input voltage at the given model times."""
    times = np.asarray(times, dtype=float)
    out = np.empty_like(times)
    count = len(transmission)
    offsets = np.arange(-MEMORY, 3)
    for start in range(0, times.size, CHUNK):
        t = times.ravel()[start:start + CHUNK]
        latest = np.floor((t - (tx.BOUNDARY)) / UI).astype(int)
        index = latest[:, None] + offsets[None, :]
        valid = (index >= 1) & (index < count)
        clipped = np.clip(index, 0, count - 1)
        first = np.clip(latest - MEMORY - 1, 0, count - 1)
        tau = t[:, None] - transmission.crossing[clipped]
        shaped = response.step(tau, transmission.rising[clipped])
        value = transmission.levels[transmission.states[first]]
        value = value + np.where(valid, transmission.step[clipped] * shaped, 0.0).sum(axis=1)
        nominal = tx.BOUNDARY + clipped * UI
        talk = response.crosstalk(t[:, None] - nominal)
        value += np.where(valid, transmission.neighbour_step[clipped] * talk, 0.0).sum(axis=1)
        out.ravel()[start:start + CHUNK] = value
    if np.any((times < tx.BOUNDARY) | (times > tx.BOUNDARY + (count - 3) * UI)):
        raise LinkError("sampling instant outside the transmitted symbols")
    return out


def slope(transmission, response, times, delta=0.5e-12):
    return (adc_input(transmission, response, np.asarray(times) + delta)
            - adc_input(transmission, response, np.asarray(times) - delta)) / (2 * delta)


def instants(params, cycles, code, skew, trim):
    """Sampling instants of every comparator: arrays [cycle, comparator] for each side."""
    cycles = np.asarray(cycles)
    even = cycles * strobe.PERIOD + strobe.even_time(params["strobe"], 0, code, trim)
    odd = even + strobe.odd_offset(params["strobe"], skew, trim)
    apertures = params["sampler"]["apertures"]
    return {"even": even[:, None] + np.asarray(apertures["even"])[None, :],
            "odd": odd[:, None] + np.asarray(apertures["odd"])[None, :]}


def mean_aperture(params, side):
    return float(np.mean(params["sampler"]["apertures"][side]))


def arrival(params, response):
    """Model time at which symbol 0 starts to arrive at the ADC input."""
    table = params["tx"]["mean_delays"]
    delay = float(np.mean([v for k, v in table.items() if k.startswith("1,")] or list(table.values())))
    return tx.BOUNDARY + delay + response.delay


def symbol_index(params, response, times):
    return np.floor((np.asarray(times) - arrival(params, response)) / UI).astype(int)


def thresholds(params, base, span, trims):
    """Threshold of every comparator, (even, odd) x 7, for signed trims (even 0..6, odd 7..13)."""
    taps = sampler.taps(params["sampler"], base, span)
    offsets = params["sampler"]["offsets"]
    out = {}
    for s, side in enumerate(sampler.SIDES):
        out[side] = np.array([taps[j] + offsets[side][j]
                              + sampler.trim_shift(params["sampler"], trims[7 * s + j], side, j)
                              for j in range(sampler.COMPARATORS)])
    return out


def eye_heights(values, levels):
    """The three PAM4 eye heights, measured exactly as the transistor lane measures them."""
    try:
        return measure.eye_heights(values, levels)
    except measure.MeasureError as err:
        raise LinkError(str(err)) from None
