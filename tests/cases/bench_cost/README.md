# Shortened benches against the old ones

Figures of the `driver` and `offset` benches at ss, from the benches of commit 092e9d8 (old) and from their shortened versions (new), all schematic. Every run was `signoff sim signoff/eldwell-pam.toml BENCH --corner ss`, one simulation at a time. `extract.py` wrote both tables from the runs' `command.log` and `offset_results.json`:

    python tests/cases/bench_cost/extract.py OLD/command.log NEW/command.log --figures crossing_spread_ps=0.3 ...
    python tests/cases/bench_cost/extract.py OLD/offset_results.json NEW/offset_results.json

| file | content | bound |
|---|---|---|
| driver_ss.csv | pad crossings, levels, driver codes and flip-flop delays, old and new | 0.3 ps, 0.2 mV or 0.3 Ω as in the `bound` column |
| offset_ss.csv | trim, untrimmed offset and trimmed offset of each of the 112 comparators (seeds 1 to 8), in mV | the same trims, offsets within 0.3 mV |

The new driver bench runs 120 symbols after one idle cycle with a 100 ps tail, where the old one ran 128 after two with 400 ps. Its crossing spread then covers 93 transitions instead of 96. The new offset bench differs only in how the logic's lane holds its ladder table, so every trim and offset must come out as before.
