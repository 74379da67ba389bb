# Error-rate estimate against neighbour skew at ss

Written by `make skew CORNER=ss` with `PARAMS` set (benches/link.py --sweep-skew) at 118b48b, from the link model of the ss corner characterised at 092e9d8 with its channel measured again at 30f414f, in runs outside CI whose commands are not recorded. Model figures over 131072 symbols with 2 mV rms noise and 1.5 ps rms jitter.

A positive skew means the neighbour crosses later than the victim. The timing codes are those of the reference centring with the neighbour aligned, and the data thresholds are centred again by the estimate at every skew.

The worst skew within the byte's budget of ±15 ps is +15.0 ps.

| Skew (ps) | log10 BER |
|---:|---:|
| -62.5 | -9.09 |
| -60.0 | -8.93 |
| -57.5 | -8.76 |
| -55.0 | -8.61 |
| -52.5 | -8.48 |
| -50.0 | -8.38 |
| -47.5 | -8.31 |
| -45.0 | -8.30 |
| -42.5 | -8.33 |
| -40.0 | -8.41 |
| -37.5 | -8.56 |
| -35.0 | -8.76 |
| -32.5 | -9.02 |
| -30.0 | -9.35 |
| -27.5 | -9.73 |
| -25.0 | -10.16 |
| -22.5 | -10.61 |
| -20.0 | -11.06 |
| -17.5 | -11.43 |
| -15.0 | -11.65 |
| -12.5 | -11.71 |
| -10.0 | -11.69 |
| -7.5 | -11.62 |
| -5.0 | -11.54 |
| -2.5 | -11.45 |
| +0.0 | -11.37 |
| +2.5 | -11.29 |
| +5.0 | -11.22 |
| +7.5 | -11.14 |
| +10.0 | -11.07 |
| +12.5 | -10.99 |
| +15.0 | -10.90 |
| +17.5 | -10.81 |
| +20.0 | -10.70 |
| +22.5 | -10.59 |
| +25.0 | -10.46 |
| +27.5 | -10.34 |
| +30.0 | -10.21 |
| +32.5 | -10.07 |
| +35.0 | -9.94 |
| +37.5 | -9.81 |
| +40.0 | -9.68 |
| +42.5 | -9.55 |
| +45.0 | -9.42 |
| +47.5 | -9.29 |
| +50.0 | -9.17 |
| +52.5 | -9.05 |
| +55.0 | -8.92 |
| +57.5 | -8.80 |
| +60.0 | -8.67 |
| +62.5 | -8.54 |
