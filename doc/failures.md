# Design failures

Each entry gives what failed, its cause and the fix. Figures come from the run named in the entry.

## Channel pulse test on an ideal through
The first known-answer test of the inverse-FFT pulse response checked the peak value and time of a flat-topped pulse. Cutting the spectrum at 50 GHz leaves 1 % ripple on the top, so the peak could land anywhere along it. We now compare the whole waveform with the exact trapezoid, within 6 % of amplitude, which the rounded corners set.

## Crosstalk in dB refused every value
`transfer_db` first refused every crosstalk figure because it checked the whole sweep for zeros, and coupling is exactly zero at DC. It now checks only the grid points used for the interpolation.

## Lane operating point with the capture flip-flops
The first lane deck with 24 kit flip-flops on `ck_tx[0]` failed its operating point (gmin and source stepping both failed, nodes at NaN), although one flip-flop alone converged. A gigaohm from every node to ground (`.option rshunt=1e9`) lets the bistable latches settle, and it draws under 1 nA a node, so the lane deck now sets it.
