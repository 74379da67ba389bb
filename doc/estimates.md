# Error-rate estimates at tt and ff

Sign-off runs the `link` bench at ss alone, where `model_ber` is judged. The estimates at the other corners come from the same bench run outside CI by `make estimates`. All figures are from the link model of each corner, characterised from the schematic in the same run, over 131,072 symbols of PRBS31 with 2 mV rms noise, 1.5 ps rms jitter and the neighbouring DQ at its worst skew within the byte's ±15 ps. The reference is centred on the driver codes that the logic trained.

| Corner | Commit | log10 BER, logic's codes | log10 BER, reference | Worst skew (ps) | Eye (mV) | Worst centring error (mV) | Trained pu | Trained pd | Characterised pu | Characterised pd |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | c0d5c22 | -14.64 | -16.66 | -15.00 | 29.4 | 2.56 | 16 | 16 | 15 | 15 |
| ff | c0d5c22-dirty | -15.30 | -18.39 | -15.00 | 31.2 | 3.16 | 8 | 8 | 7 | 8 |

Each corner's bench command was:

- tt: `python benches/link.py --corner tt --out build/model/estimates_tt`
- ff: `python benches/link.py --corner ff --out build/model/estimates_ff`
