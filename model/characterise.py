"""Every block of the link at one corner, for the model."""

import concurrent.futures

from . import channel, sampler, strobe, tx

SEED = 1
# base and span after reset (BASE_START and SPAN_START of rtl/pam_train.sv)
LADDER_START = (9, 9)


def characterise(run, log=print):
    """Every block at the corner, with at most two ngspice runs at a time.

    The comparators are characterised on the ladder codes that training starts
    from, beside the transmitter, channel and strobe chain. Their offsets are
    taken against their own tap, so the model uses them at any base and span.
    """
    vdd = run.corner.vdd
    ladder = sampler.ladder_characterise(run)
    odt = channel.odt_characterise(run)
    dc = tx.driver(run)
    log(f"driver calibrated to codes {dc['pu']} and {dc['pd']}")

    def chain():
        tx_params = tx.transitions(run, dc)
        channel_params = channel.characterise(run, tx_params, odt, tx_params["pd"])
        strobe_params = strobe.characterise(run, channel_params, vdd, run.corner.cfactor)
        return tx_params, channel_params, strobe_params

    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        pending = pool.submit(chain)
        sampler_params = sampler.characterise(run, ladder, LADDER_START[0], LADDER_START[1],
                                              SEED, vdd)
        tx_params, channel_params, strobe_params = pending.result()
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
