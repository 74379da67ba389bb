"""The ADC input at every sampling instant: transmitter transitions through the channel.

Model time starts at a ck0 edge of the transmitter, where the strobe rises
too. Symbol n leaves at tx.BOUNDARY + n * UI plus its transition's delay.
"""

import copy
import dataclasses
from dataclasses import dataclass

import numpy as np

from eldwell import lane as measure

from . import channel, sampler, strobe, tx

UI = tx.UI
MEMORY = 64
CHUNK = 16384


class LinkError(ValueError):
    pass


class Response:
    """Step responses on a common uniform grid, 0 before it and settled after it.

    rise and fall are the victim's responses to its own edges, normalised to
    settle at 1. neighbour_rise and neighbour_fall are the crosstalk of a volt
    of the neighbour's open-circuit step through its own driver's edges, and
    settle at 0.
    """

    def __init__(self, channel_params, extra_loss_db=0.0):
        self.time = np.asarray(channel_params["time"], dtype=float)
        try:
            tables = [np.asarray(channel_params[k], dtype=float)
                      for k in ("rise", "fall", "neighbour_rise", "neighbour_fall")]
        except KeyError as err:
            raise LinkError(f"channel response {err} missing, so the channel must be measured again") from None
        if any(t.shape != self.time.shape for t in tables):
            raise LinkError("channel responses and their time grid differ in length")
        if extra_loss_db:
            tables = [extra_loss(self.time, t, extra_loss_db) for t in tables]
        self.rise, self.fall, self.neighbour_rise, self.neighbour_fall = tables
        self.spacing = float(self.time[1] - self.time[0])
        if not np.allclose(np.diff(self.time), self.spacing, rtol=1e-6, atol=1e-18):
            raise LinkError("channel responses need a uniform time grid")
        self.delay = float(self.time[np.argmax(self.rise >= 0.5)])
        if self.time[-1] < MEMORY * UI - 4 * UI:
            raise LinkError("channel response is shorter than the model's memory")

        # falling row first, so a rising flag picks its row by itself
        self._own = self._table(self.fall, self.rise, 1.0)
        self._talk = self._table(self.neighbour_fall, self.neighbour_rise, 0.0)

    def _table(self, falling, rising, settled):
        values = np.array([np.concatenate([[0.0], falling, [settled]]),
                           np.concatenate([[0.0], rising, [settled]])])
        return values, np.diff(values, axis=1, append=values[:, -1:]) / self.spacing

    def _lookup(self, table, tau, rising):
        values, slopes = table
        width = values.shape[1]
        position = np.clip((tau - self.time[0]) / self.spacing + 1.0, 0.0, width - 1.0)
        index = np.minimum(position.astype(np.intp), width - 2)
        fraction = position - index
        flat = index + width * np.asarray(rising, dtype=np.intp)
        below, above = values.ravel()[flat], values.ravel()[flat + 1]
        return below + fraction * (above - below), slopes.ravel()[flat]

    def step(self, tau, rising):
        return self._lookup(self._own, tau, rising)[0]

    def crosstalk(self, tau, rising):
        return self._lookup(self._talk, tau, rising)[0]


def extra_loss(time, response, loss_db):
    """A step response behind a further skin-effect loss of loss_db at 4 GHz."""
    step = time[1] - time[0]
    impulse = np.diff(response, prepend=0.0)
    size = 2 * len(impulse)
    frequency = np.fft.rfftfreq(size, step)
    alpha = loss_db / 20 * np.log(10) * np.sqrt(frequency / 4e9)
    filtered = np.fft.irfft(np.fft.rfft(impulse, size) * np.exp(-alpha * (1 + 1j)), size)
    return np.cumsum(filtered[:len(impulse)])


def driver_at_codes(tx_params, pu, pd):
    """Levels and impedance of every state at other impedance codes.

    The measured states are moved by the difference that a model of 15 equal
    slices gives between the codes, each slice the whole driver's measured
    pull-up or pull-down impedance times 15.
    """
    pu_ohms, pd_ohms = tx_params["pull_up"], tx_params["pull_down"]
    vdd, load = tx_params["vdd"], tx_params["load"]

    count = len(tx_params["levels"])
    n = tx.slices_up(tx.groups_of(count), tx_params.get("group_ohms"))

    def slices(up_code, down_code):
        up, down = n / pu_ohms[up_code], (15 - n) / pd_ohms[down_code]
        ohms = 15 / (up + down)
        return vdd * up / (up + down) * load / (load + ohms), ohms

    if (pu, pd) == (tx_params["pu"], tx_params["pd"]):
        return tx_params
    new_levels, new_ohms = slices(int(pu), int(pd))
    old_levels, old_ohms = slices(tx_params["pu"], tx_params["pd"])
    out = dict(tx_params)
    out["levels"] = (np.asarray(tx_params["levels"]) + new_levels - old_levels).tolist()
    out["ohms"] = (np.asarray(tx_params["ohms"]) * new_ohms / old_ohms).tolist()
    out["pu"], out["pd"] = int(pu), int(pd)
    return out


class Driver:
    """Our driver at a pair of impedance codes, for the victim and for the neighbour.

    levels are the settled ADC inputs of every state, with the odt at the
    pull-down code, and emf the open-circuit level of every state.
    """

    def __init__(self, params, pu=None, pd=None):
        pu = params["tx"]["pu"] if pu is None else int(pu)
        pd = params["tx"]["pd"] if pd is None else int(pd)
        for name, code in (("pu", pu), ("pd", pd)):
            if not 0 <= code < len(params["tx"]["pull_up"]):
                raise LinkError(f"{name} code {code} is outside the driver's table")
        self.pu, self.pd = pu, pd
        self.tx = driver_at_codes(params["tx"], pu, pd)
        self.levels = np.asarray(channel.received_levels(self.tx, params["channel"], pd))
        self.emf = np.asarray(tx.emf(self.tx))
        # looked up by every transmission, which the training loop builds once a word
        self.delays = delay_table(params["tx"])


def delay_table(tx_params):
    """Crossing delay of every transition code (on * S + a) * S + b for S states, 0 where a equals b.

    on is 1 with either FIR on. Transitions time as their basic states do,
    and one that moves the smaller post groups alone takes the mean delay of
    its direction.
    """
    count = len(tx_params["levels"])
    levels = np.asarray(tx_params["levels"])
    groups = tx.groups_of(count)
    basic = tx.basic(np.arange(count))
    table = np.zeros((2, count, count))
    for on in (0, 1):
        timed = np.array([[tx.delay(tx_params, on, tx.full(a, groups), tx.full(b, groups)) if a != b else 0.0
                           for b in range(tx.BASIC)] for a in range(tx.BASIC)])
        table[on] = timed[basic[:, None], basic[None, :]]
        for direction, mask in (("rise", levels[None, :] > levels[:, None]),
                                ("fall", levels[None, :] <= levels[:, None])):
            mean = tx_params["mean_delays"].get(f"{on},{direction}",
                                                tx_params["mean_delays"].get(f"{1 - on},{direction}"))
            alone = (basic[:, None] == basic[None, :]) & mask
            table[on][alone] = mean
        np.fill_diagonal(table[on], 0.0)
    return table.ravel()


@dataclass
class Transitions:
    """Steps of one line, one a symbol, and the delay and direction of each kind of transition."""
    step: np.ndarray
    crossing: np.ndarray
    rising: np.ndarray
    kind: np.ndarray
    kind_delay: np.ndarray
    kind_rising: np.ndarray


class Transmission:
    """Driver states of the victim and of the neighbour and the transitions they make.

    Neighbour symbol n is launched on the same clock as victim symbol n by an
    identical driver, and crosses skew later than our own driver would cross
    for that transition.
    """

    def __init__(self, params, states, fir, neighbour_states, driver, skew=0.0):
        self.tx = params["tx"]
        self.states = np.asarray(states, dtype=int)
        self.fir = np.broadcast_to(np.asarray(fir, dtype=int), self.states.shape)
        self.neighbour_states = np.asarray(neighbour_states, dtype=int)
        if self.neighbour_states.shape != self.states.shape:
            raise LinkError("the neighbour needs one driver state a symbol")
        self.count = len(driver.levels)
        for name, values in (("victim", self.states), ("neighbour", self.neighbour_states)):
            if np.any((values < 0) | (values >= self.count)):
                raise LinkError(f"{name} driver states are 0 to {self.count - 1}")
        if not np.isfinite(skew):
            raise LinkError(f"neighbour skew {skew} is not a time")
        self.driver = driver
        self.levels = driver.levels
        self.skew = float(skew)

        self.own = self._transitions(self.states, driver.levels, 0.0)
        self.talk = self._transitions(self.neighbour_states, driver.emf, self.skew)
        self.step, self.crossing, self.rising = self.own.step, self.own.crossing, self.own.rising
        self.neighbour_step, self.neighbour_crossing, self.neighbour_rising = (
            self.talk.step, self.talk.crossing, self.talk.rising)

    def _transitions(self, states, levels, skew):
        count = len(states)
        previous = np.insert(states[:-1], 0, states[0])
        step = levels[states] - levels[previous]
        size = self.count
        code = ((self.fir != 0).astype(int) * size + previous) * size + states
        keys, index = np.unique(code, return_inverse=True)
        # a symbol without a transition carries no step, so its delay is never used
        delays = self.driver.delays[keys] + skew
        rising = levels[keys % size] > levels[(keys // size) % size]
        crossing = tx.BOUNDARY + np.arange(count) * UI + delays[index]
        return Transitions(step, crossing, step > 0, index, delays, rising)

    def __len__(self):
        return len(self.states)

    def with_skew(self, skew):
        """The same symbols with the neighbour at another skew."""
        other = copy.copy(self)
        shift = float(skew) - self.skew
        other.skew = float(skew)
        other.talk = dataclasses.replace(self.talk, crossing=self.talk.crossing + shift,
                                         kind_delay=self.talk.kind_delay + shift)
        other.neighbour_crossing = other.talk.crossing
        return other


def adc_input(transmission, response, times, with_slope=False):
    """ADC input voltage at the given model times, and its slope if asked."""
    times = np.asarray(times, dtype=float)
    if np.any((times < tx.BOUNDARY) | (times > tx.BOUNDARY + (len(transmission) - 3) * UI)):
        raise LinkError("sampling instant outside the transmitted symbols")
    flat = times.ravel()
    out = np.empty_like(flat)
    rate = np.empty_like(flat)
    count = len(transmission)
    offsets = np.arange(-MEMORY, 3)
    for start in range(0, flat.size, CHUNK):
        t = flat[start:start + CHUNK]
        latest = np.floor((t - tx.BOUNDARY) / UI).astype(int)
        first = np.clip(latest - MEMORY - 1, 0, count - 1)

        # symbol 0 carries no step, so indices before the run fall on it and add nothing
        index = np.clip(latest[:, None] + offsets[None, :], 0, count - 1)
        own, own_slope = response._lookup(response._own, t[:, None] - transmission.crossing[index],
                                          transmission.rising[index])
        talk, talk_slope = response._lookup(response._talk,
                                            t[:, None] - transmission.neighbour_crossing[index],
                                            transmission.neighbour_rising[index])
        step = transmission.step[index]
        neighbour_step = transmission.neighbour_step[index]
        out[start:start + CHUNK] = (transmission.levels[transmission.states[first]]
                                    + np.einsum("ij,ij->i", step, own)
                                    + np.einsum("ij,ij->i", neighbour_step, talk))
        if with_slope:
            rate[start:start + CHUNK] = (np.einsum("ij,ij->i", step, own_slope)
                                         + np.einsum("ij,ij->i", neighbour_step, talk_slope))
    out = out.reshape(times.shape)
    return (out, rate.reshape(times.shape)) if with_slope else out


def slope(transmission, response, times):
    return adc_input(transmission, response, times, with_slope=True)[1]


def periodic_input(transmission, response, cycles, instant, with_slope=False, lines=("own", "talk")):
    """ADC input at instant + cycle * strobe.PERIOD for each cycle, and its slope if asked.

    This gives what adc_input gives for the same times. Every cycle sees each
    kind of transition at the same delay, so the responses are looked up once
    a kind and offset instead of once a sample.
    """
    cycles = np.asarray(cycles, dtype=int)
    count = len(transmission)
    times = instant + cycles * strobe.PERIOD
    if cycles.size and (times.min() < tx.BOUNDARY or times.max() > tx.BOUNDARY + (count - 3) * UI):
        raise LinkError("sampling instant outside the transmitted symbols")
    base = int(np.floor((instant - tx.BOUNDARY) / UI))
    phase = instant - tx.BOUNDARY - base * UI
    stride = int(round(strobe.PERIOD / UI))
    latest = base + stride * cycles
    offsets = np.arange(-MEMORY, 3)
    # whole runs of cycles inside the symbols are read as strided slices, which is quicker
    clipped = not (cycles.size and np.all(np.diff(cycles) == 1) and latest[0] - MEMORY >= 0
                   and latest[-1] + 2 < count)

    out = np.zeros(len(cycles))
    if "own" in lines:
        out += transmission.levels[transmission.states[np.clip(latest - MEMORY - 1, 0, count - 1)]]
    rate = np.zeros(len(cycles))
    for name in lines:
        line, table = getattr(transmission, name), getattr(response, f"_{name}")
        tau = phase - offsets[:, None] * UI - line.kind_delay[None, :]
        value, slope = response._lookup(table, tau, line.kind_rising[None, :])
        for k, offset in enumerate(offsets):
            n = np.clip(latest + offset, 0, count - 1) if clipped else slice(
                int(latest[0]) + offset, int(latest[-1]) + offset + 1, stride)
            kind, step = line.kind[n], line.step[n]
            out += step * value[k, kind]
            if with_slope:
                rate += step * slope[k, kind]
    return (out, rate) if with_slope else out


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
