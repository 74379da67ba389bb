"""Every block of the link at one corner, for the model."""

import concurrent.futures
import threading

from . import channel, sampler, strobe, tx

SEED = 1
# base and span after reset (BASE_START and SPAN_START of rtl/pam_train.sv)
LADDER_START = (9, 9)
# ngspice runs at a time
WORKERS = 2


class _Limited:
    """Executor whose tasks each take one of a fixed number of slots while they run."""

    def __init__(self, pool, slots):
        self.pool = pool
        self.slots = slots

    def submit(self, task, *args):
        def held():
            with self.slots:
                return task(*args)
        return self.pool.submit(held)


def characterise(run, log=print, workers=WORKERS):
    """Every block at the corner, with at most `workers` ngspice runs at a time.

    The comparators are characterised on the ladder codes that training starts
    from, beside the transmitter, channel and strobe chain. Their offsets are
    taken against their own tap, so the model uses them at any base and span.
    """
    vdd = run.corner.vdd
    slots = threading.BoundedSemaphore(workers)
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as threads:
        limited = _Limited(threads, slots)
        ladder = limited.submit(sampler.ladder_characterise, run).result()

        def comparators():
            # the threshold run holds its slot itself; the aperture run takes another
            return sampler.characterise(run, ladder, LADDER_START[0], LADDER_START[1], SEED, vdd,
                                        pool=limited, slots=slots)

        pending = threads.submit(comparators)
        odt = limited.submit(channel.odt_characterise, run).result()
        dc = limited.submit(tx.driver, run).result()
        log(f"driver calibrated to codes {dc['pu']} and {dc['pd']}")
        # the chunks take their own slots, so this call must not hold one
        tx_params = tx.transitions(run, dc, pool=limited)
        channel_params = limited.submit(channel.characterise, run, tx_params, odt,
                                        tx_params["pd"]).result()
        strobe_params = limited.submit(strobe.characterise, run, channel_params, vdd,
                                       run.corner.cfactor).result()
        sampler_params = pending.result()
    log(f"transmitter: {tx_params['transitions']} transitions")
    log(f"comparators on base {LADDER_START[0]} and span {LADDER_START[1]}")
    return {
        "corner": vars(run.corner),
        "seed": SEED,
        "made_by": "model/characterise.py",
        "tx": tx_params,
        "channel": channel_params,
        "sampler": sampler_params,
        "strobe": strobe_params,
    }
