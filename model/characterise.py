"""Every block of the link at one corner, for the model."""

import concurrent.futures
import heapq
import itertools
import threading

from . import channel, sampler, strobe, tx
from .corner import CharacterisationError

SEED = 1
# base and span after reset (BASE_START and SPAN_START of rtl/pam_train.sv)
LADDER_START = (9, 9)
# ngspice runs at a time
WORKERS = 3
# The transmitter, channel and strobe runs follow one another, so they go
# ahead of the comparator runs, which fill the gaps. The long threshold run
# goes last, so that it never holds up the second transmitter chunk.
CHAIN, APERTURES, THRESHOLDS = 0, 1, 2


class Slots:
    """A fixed number of run slots, handed out by priority and then in order of asking."""

    def __init__(self, count):
        if count < 1:
            raise ValueError(f"{count} run slots")
        self.free = count
        self.waiting = []
        self.order = itertools.count()
        self.lock = threading.Condition()

    def acquire(self, priority):
        with self.lock:
            ticket = (priority, next(self.order))
            heapq.heappush(self.waiting, ticket)
            while self.free == 0 or self.waiting[0] != ticket:
                self.lock.wait()
            heapq.heappop(self.waiting)
            self.free -= 1
            self.lock.notify_all()

    def release(self):
        with self.lock:
            self.free += 1
            self.lock.notify_all()


class Pool:
    """Executor whose tasks each hold a slot at one priority while they run."""

    def __init__(self, threads, slots, priority):
        self.threads = threads
        self.slots = slots
        self.priority = priority

    def submit(self, task, *args):
        def held():
            self.slots.acquire(self.priority)
            try:
                return task(*args)
            finally:
                self.slots.release()
        return self.threads.submit(held)


def characterise(run, log=print, workers=None, seed=SEED):
    """Every block at the corner, with at most `workers` ngspice runs at a time,
    and the comparators at mismatch seed `seed`.

    The comparators are characterised on the ladder codes that training starts
    from, beside the transmitter, channel and strobe chain. Their offsets are
    taken against their own tap, so the model uses them at any base and span.
    """
    workers = WORKERS if workers is None else workers
    # The chain holds its slot while its second transmitter chunk and strobe run
    # wait for another, so one slot would never free.
    if workers < 2:
        raise CharacterisationError(f"{workers} run slots, the characterisation needs two or more")
    vdd = run.corner.vdd
    slots = Slots(workers)
    with concurrent.futures.ThreadPoolExecutor(max_workers=8) as threads:
        chain = Pool(threads, slots, CHAIN)
        ladder = chain.submit(sampler.ladder_characterise, run).result()
        odt = chain.submit(channel.odt_characterise, run).result()

        def blocks():
            # One slot carries the chain from the driver to the strobe path. The
            # second transmitter chunk and the second strobe run each ask for
            # another as soon as their first one starts.
            dc = tx.driver(run)
            log(f"driver calibrated to codes {dc['pu']} and {dc['pd']}")
            tx_params = tx.transitions(run, dc, pool=chain)
            channel_params = channel.characterise(run, tx_params, odt, tx_params["pd"])
            return tx_params, channel_params, strobe.characterise(run, channel_params, vdd,
                                                                   run.corner.cfactor, pool=chain)

        pending = chain.submit(blocks)
        sampler_params = sampler.characterise(run, ladder, LADDER_START[0], LADDER_START[1], seed,
                                              vdd, Pool(threads, slots, APERTURES),
                                              Pool(threads, slots, THRESHOLDS))
        tx_params, channel_params, strobe_params = pending.result()
    log(f"transmitter: {tx_params['transitions']} transitions")
    log(f"comparators on base {LADDER_START[0]} and span {LADDER_START[1]}")
    return {
        "corner": vars(run.corner),
        "seed": seed,
        "made_by": "model/characterise.py",
        "tx": tx_params,
        "channel": channel_params,
        "sampler": sampler_params,
        "strobe": strobe_params,
    }
