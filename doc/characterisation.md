# Characterisation of the link model

Every bench that needs the link model (`lane`, `link`, `logic`) characterises its own corner with `model/characterise.py`, because benches share no results. Every block is simulated as transistors at the corner with the loads of the lane, and the results are saved as one params JSON that the model and training read.

## Runs

We run the blocks in the order below, with at most three ngspice runs at a time (`WORKERS`). The chain from the driver to the strobe path holds one run slot throughout. Its second transmitter chunk and second strobe run go ahead of the comparator runs, which fill the other slots.

| Block | Deck | What is measured |
|-------|------|------------------|
| Reference ladder | `char_ladder.sp` | Taps at every base and span code, by DC operating points |
| ODT | `char_odt.sp` | Termination at every code |
| Driver | `char_driver.sp` | Impedance of every pull-up and pull-down code by operating points, then level and impedance of all 64 driver states in one transient |
| Transmitter | `char_tx.sp` | Crossing delay of every driver state transition with the FIR on, and the edge shapes |
| Channel | `char_channel.sp` | Step, pulse and strobe responses |
| Strobe path | `char_strobe.sp`, two runs | Delay of every code, then skew and receiver trim, duty cycle |
| Comparators, thresholds | `char_offset.sp` | Offsets, the pooled trim curve and each data comparator's own trim curve |
| Comparators, apertures | `char_comparator.sp`, three rounds | Aperture of T1 and T5 of each ADC |

The transmitter pattern is a de Bruijn sequence of three-symbol words with the FIR on, as the lane runs it. It is played in two chunks side by side. Each chunk repeats the preamble and the two symbols before its cut, and the cut falls on a multiple of four symbols, so every transition is taken in the same serialiser window as in one long run. The FIR-off transitions are no longer measured, and `tx.delay()` falls back to the FIR-on mean of the same direction for them.

The strobe path holds each delay code for two periods and reads it on the second even edge. A code whose coarse part falls from the one before is held for three periods, because the first edge at the new code can land inside the high phase of the last edge at the old code and merge with it.

The strobe schedule is played as two decks side by side (`strobe.parts()`). The first holds the delay codes and the second the skew and trim codes, and each begins with the same 10-period settling window at code 0, skew 4 and trim 8. The insertion delay and duty cycle come from the first deck. A trim shift is read against the settling window of its own deck. The trim windows stay at 12 periods, because the receiver's mean settles with a time constant of about two periods and at ss is still moving 0.13 ps a period at the end of the window.

## Comparator thresholds and trim

All 14 comparators are searched in one transient by successive approximation (`eldwell/offset.py`, the same machinery as the offset bench), one decision a clock cycle and 4 ps maximum step. The run has five phases.

| Phase | Decisions | T0, T2, T4, T6 | T1, T3, T5 |
|-------|-----------|----------------|------------|
| 0 | 9 | Offset, trim 0, over ±64 mV | Offset, trim 0, over ±64 mV |
| 1 | 8 | Pooled codes (even 2, -4, -31, 8 and odd -2, 4, 31, -8) | Code -6 |
| 2 | 7 | T0 at 16 (even) and -16 (odd) | Code -12 |
| 3 | 8 | parked | Code 6 |
| 4 | 7 | parked | Code 12 |

A trim search is placed about the comparator's threshold in its latest phase, so its window is the one that `offset.trim_window()` gives for the code step from there. This keeps every window at 0.3 to 4 mV a code with 10 mV either side, and every interval at about 0.5 mV or finer.

The data comparators (T1, T3 and T5 of each ADC) carry the centring trims that decide the error-rate estimate, so each gets its own curve. The others share the pooled curve, as before. The offset-cancelling codes lie within a few codes of zero, so codes -12, -6, 6 and 12 place two measured codes on each side of them, and the centring trims land within about ±12 codes of them. The characterisation refuses a corner where a data comparator's offset-cancelling code does not have two measured codes on each side.

| Key in `params["sampler"]` | Contents |
|-----------------------------|----------|
| `trim_curve` | Pooled curve, `magnitude`, `plus` and `minus` (unchanged) |
| `trim_points` | Pooled (code, shift) points |
| `trim_curves` | Own curves, `{side: {"k": {"codes": [...], "shifts": [...]}}}`, code 0 at no shift |

`sampler.trim_shift(params, code, side, k)` interpolates a comparator's own curve between its codes and follows the pooled curve's shape beyond its last code. Without `side` and `k`, or for a comparator without its own curve, it reads the pooled curve. `sampler.best_trim(params, offset, wanted, side, k)` searches the same curve. `link.thresholds()` passes each comparator's side and index, so the training model and the estimate both use each comparator's own step. The ZQ comparator keeps the pooled curve.

At tt the own steps differ noticeably between comparators and between the two signs. For example, the even T1 moves 30.2 mV at code 12 against 27.0 mV for the odd T3, and the pooled curve gives 29.9 mV there (schematic, seed 1, characterisation of 8f71bc6).

## Apertures

The apertures of T1 and T5 are found as before, by stepping the input through the threshold at a searched time. The steps straddle the tap by 26 mV, so the aperture runs need no threshold and go beside the threshold run. The threshold is applied afterwards, when the input pin's crossing is read.

The aperture deck places only the four measured comparators, T1 and T5 of each ADC, under their ADC paths, so they draw the same mismatch as in the threshold run. T1 and T5 keep both of their own comparators on the tap. The other taps lose a few femtofarads of gate against their 100 fF of decoupling. Each clock carries a capacitor for the clock pins of the five comparators left out (0.45 fF each, the strongarm's pin at tt), and the clock edges at the comparators lie within 0.05 ps of those of the full deck at tt. Three runs of seven trials over -8 to 56 ps leave an interval of 0.125 ps. With two runs the interval was 1 ps, and a tie near its edge read a whole interval apart from one deck to the next.

The apertures read slightly earlier than with the full deck, probably because the other comparators no longer kick the ladder at the clock edge. At ss they moved by -0.40 to -0.86 ps (schematic, seed 1, the ss pair of the cost table below), within the 1 ps bound. At tt they moved by -0.49 to +0.33 ps and at ff by -0.03 to -0.52 ps.

## Cost

CPU time is that of the ngspice runs (children of the process). Wall time is for the whole characterisation with three runs at a time after the change and two before. The machine is shared with other jobs, and load moves the CPU time of one characterisation by up to 25 %, so only runs made one after the other compare well. Each row below is such a pair, the version of b267226 against that of 8f71bc6, and the second tt pair was run on a lighter load (schematic, seed 1, runs outside CI of those two commits whose commands are not recorded).

| Corner | Before, CPU s | Before, wall s | After, CPU s | After, wall s |
|--------|---------------|----------------|--------------|---------------|
| tt | 554 | 302 | 419 | 180 |
| tt, again | 447 | 252 | 422 | 176 |
| ss | 476 | 267 | 453 | 170 |
| ff | 394 | 271 | 399 | 156 |

At tt the runs now take about 34 s (driver), 77 and 71 s (transmitter chunks), 10 s (channel), 55 and 47 s (the two strobe runs), 115 s (threshold run) and 10, 8 and 12 s (the three aperture rounds). The wall time follows the chain from the driver to the strobe path, and the threshold run and the aperture rounds fit beside it. At ff the CPU time did not fall. With three runs at a time on the shared machine each run took longer (the transmitter chunks 62 and 64 s against 55 and 50 s, the threshold run 108 against 96 s), which ate the 50 s saved on the apertures. The threshold run and the transmitter are now 60 % of the CPU time, so a characterisation still costs about 7 CPU minutes, against about 4 wanted. The transmitter already steps at 2 ps at most and plays each of its 64 words once. The threshold run belongs to `eldwell/offset.py`, which the offset bench shares.

## Agreement with the characterisation it replaced

`tests/test_characterisation_agreement.py` compares 116 figures of the tt corner characterised by the code of commit 092e9d8 and by that of 8f71bc6 (`tests/cases/characterisation/tt.json`, written by the same file run as a script). The bounds are 0.5 ps for strobe, transmitter and channel delays, 0.3 mV for driver levels, 0.5 mV for offsets, 1 ps for apertures and 1 mV for trim shifts.

| Group | Figures | Largest move |
|-------|---------|--------------|
| Strobe delays, skew, trim and duty cycle | 16 | 0.007 ps |
| Driver codes and levels | 8 | 0 |
| Transmitter crossing delays and means | 62 | 0.38 ps |
| Channel gain and delay | 2 | 0 |
| Offsets | 14 | 0.5 mV (two steps of the 0.25 mV resolution) |
| Apertures | 4 | 0.80 ps (odd T1) |
| Pooled trim shifts | 8 | 0.93 mV |
| T3 at ±16 | 2 | 5.1 mV (listed miss) |

Against the characterisation of b267226 run just before, only the apertures moved, by 0.49 ps at most, and the strobe figures by under 0.01 ps.

The two listed misses compare T3's direct point at 16 or -16 from the old pooled curve with T3's own curve, which is measured to 12 and follows the pooled curve's shape beyond it. The pooled points at ±16 now come from T0, whose step there is steeper.

## Effect on training at tt

We trained pam_core around the tt corner characterised by b267226 and by 8f71bc6 with `benches/link.py --params` (model figures, 131,072 symbols, seed 1). The logic trains to the same codes on both.

| Corner | Words to done | Delay, skew | Trims, even T0 to T6 | Trims, odd T0 to T6 | model_ber (log10) | Eye, even and odd (mV) |
|--------|---------------|-------------|----------------------|---------------------|-------------------|------------------------|
| b267226 | 15,925 | 27, 5 | -1 -4 1 3 1 -2 -2 | 0 -2 -2 0 -2 -3 0 | -10.30 | 20.79, 21.52 |
| 8f71bc6 | 15,925 | 27, 5 | -1 -4 1 3 1 -2 -2 | 0 -2 -2 0 -2 -3 0 | -10.34 | 20.83, 21.54 |
