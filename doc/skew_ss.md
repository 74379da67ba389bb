# Error-rate estimate against neighbour skew at ss

Written by `make skew CORNER=ss` (benches/link.py --sweep-skew) at 5b5bb59-dirty, from the link model of the ss corner read with PARAMS. Model figures over 131072 symbols with 2 mV rms noise and 1.5 ps rms jitter.

A positive skew means the neighbour crosses later than the victim. The timing codes are those of the reference centring with the neighbour aligned, and the data thresholds are centred again by the estimate at every skew.

The worst skew within the byte's budget of ±15 ps is -15.0 ps.

| Skew (ps) | log10 BER |
|---:|---:|
| -62.5 | -13.87 |
| -60.0 | -13.67 |
| -57.5 | -13.47 |
| -55.0 | -13.27 |
| -52.5 | -13.05 |
| -50.0 | -12.82 |
| -47.5 | -12.59 |
| -45.0 | -12.38 |
| -42.5 | -12.18 |
| -40.0 | -12.02 |
| -37.5 | -11.91 |
| -35.0 | -11.84 |
| -32.5 | -11.82 |
| -30.0 | -11.85 |
| -27.5 | -11.95 |
| -25.0 | -12.08 |
| -22.5 | -12.30 |
| -20.0 | -12.58 |
| -17.5 | -12.95 |
| -15.0 | -13.40 |
| -12.5 | -13.93 |
| -10.0 | -14.53 |
| -7.5 | -15.16 |
| -5.0 | -15.79 |
| -2.5 | -16.36 |
| +0.0 | -16.65 |
| +2.5 | -16.73 |
| +5.0 | -16.69 |
| +7.5 | -16.59 |
| +10.0 | -16.48 |
| +12.5 | -16.37 |
| +15.0 | -16.27 |
| +17.5 | -16.17 |
| +20.0 | -16.09 |
| +22.5 | -16.01 |
| +25.0 | -15.91 |
| +27.5 | -15.81 |
| +30.0 | -15.70 |
| +32.5 | -15.58 |
| +35.0 | -15.45 |
| +37.5 | -15.32 |
| +40.0 | -15.18 |
| +42.5 | -15.03 |
| +45.0 | -14.88 |
| +47.5 | -14.72 |
| +50.0 | -14.57 |
| +52.5 | -14.40 |
| +55.0 | -14.25 |
| +57.5 | -14.09 |
| +60.0 | -13.93 |
| +62.5 | -13.76 |
