# Design failures

Each entry gives what failed, its cause and the fix. Figures come from the run named in the entry.

## Channel pulse test on an ideal through
The first known-answer test of the inverse-FFT pulse response checked the peak value and time of a flat-topped pulse. Cutting the spectrum at 50 GHz leaves 1 % ripple on the top, so the peak could land anywhere along it. We now compare the whole waveform with the exact trapezoid, within 6 % of amplitude, which the rounded corners set.

## Crosstalk in dB refused every value
`transfer_db` first refused every crosstalk figure because it checked the whole sweep for zeros, and coupling is exactly zero at DC. It now checks only the grid points used for the interpolation.

## Lane operating point
The first lane deck failed its operating point. Gmin and source stepping both failed, with nodes at NaN in the 24 kit flip-flops on `ck_tx[0]`, although one flip-flop alone converged. A gigaohm from every node (`rshunt`) cured the flip-flops, but the whole transistor lane then failed again, with singular-matrix warnings in the delay line's mux tree. The lane now starts its transient with `uic` and ramps every supply from zero over 200 ps, so the latches power up as on silicon and no operating point is needed.

## Kit flip-flops dominated the lane's CPU time
With the kit's extracted netlists, the 38 bench flip-flops cost 85 % of a 1.2 ns slice of the lane. One flip-flop took 7.8 s for 2 ns with its wire resistors, against 1.7 s with the resistors shorted and its extracted capacitance kept, and the clock-to-output delay moved by 0.3 ps. The bench now takes the kit cells as capacitance only (`eldwell.spice.kit_cells`).
