# Characterisation of the link model

Every bench that needs the link model (`lane`, `link`, `logic`) characterises its own corner with `model/characterise.py`, because benches share no results. Every block is simulated as transistors at the corner with the loads of the lane, and the results are saved as one params JSON that the model and training read.

## Runs

We run the blocks in the order below, with at most two ngspice runs at a time (`WORKERS`). The chain from the driver to the strobe path holds one run slot throughout and goes ahead of the comparator runs, which fill the other slot.

| Block | Deck | What is measured |
|-------|------|------------------|
| Reference ladder | `char_ladder.sp` | Taps at every base and span code, by DC operating points |
| ODT | `char_odt.sp` | Termination at every code |
| Driver | `char_driver.sp` | Impedance of every pull-up and pull-down code, level and impedance of every driver state |
| Transmitter | `char_tx.sp` | Crossing delay of every driver state transition with the FIR on, and the edge shapes |
| Channel | `char_channel.sp` | Step, pulse and strobe responses |
| Strobe path | `char_strobe.sp` | Delay of every code, skew and receiver trim, duty cycle |
| Comparators, thresholds | `char_offset.sp` | Offsets, the pooled trim curve and each data comparator's own trim curve |
| Comparators, apertures | `char_comparator.sp` | Aperture of T1 and T5 of each ADC |

The transmitter pattern is a de Bruijn sequence of three-symbol words with the FIR on, as the lane runs it. It is played in two chunks side by side. Each chunk repeats the preamble and the two symbols before its cut, and the cut falls on a multiple of four symbols, so every transition is taken in the same serialiser window as in one long run. The FIR-off transitions are no longer measured, and `tx.delay()` falls back to the FIR-on mean of the same direction for them.

The strobe path holds each delay code for two periods and reads it on the second even edge. A code whose coarse part falls from the one before is held for three periods, because the first edge at the new code can land inside the high phase of the last edge at the old code and merge with it.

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

At tt the own steps differ noticeably between comparators and between the two signs. For example, the even T1 moves 30.2 mV at code 12 against 27.0 mV for the odd T3, and the pooled curve gives 29.9 mV there (schematic, seed 1, run `new_tt` below).

## Apertures

The apertures of T1 and T5 are found as before, by stepping the input through the threshold at a searched time. The steps straddle the tap by 26 mV, so the aperture runs need no threshold and go beside the threshold run. The threshold is applied afterwards, when the input pin's crossing is read. Two runs of seven trials over -8 to 56 ps leave an interval of 1 ps.

## Cost

CPU time is that of the ngspice runs (children of the process). Wall time is for the whole characterisation with two runs at a time. The machine is shared with other jobs, and the same characterisation took 428 to 583 CPU s at tt as the load moved between about 4 and 8, so only runs made one after the other compare well. Each row below is such a pair.

| Corner | Before, CPU s | Before, wall s | After, CPU s | After, wall s |
|--------|---------------|----------------|--------------|---------------|
| tt | 581 | 312 | 545 | 292 |
| ss | 601 | 332 | 517 | 320 |
| ff | 723 | 425 | 512 | 347 |

At tt the runs take about 35 s (driver), 58 and 74 s (transmitter chunks), 10 s (channel), 91 s (strobe path), 107 s (threshold run) and 38 s for each of the two aperture runs. A characterisation therefore still costs 7 to 9 CPU minutes. The transmitter, the strobe path and the comparators each need a cheaper measurement, not only a shorter schedule, to come near 3 CPU minutes.

## Agreement with the characterisation it replaced

`tests/test_characterisation_agreement.py` compares 116 figures of the tt corner characterised by the code of commit 092e9d8 and by this one (`tests/cases/characterisation/tt.json`, written by the same file run as a script). The bounds are 0.5 ps for strobe, transmitter and channel delays, 0.3 mV for driver levels, 0.5 mV for offsets, 1 ps for apertures and 1 mV for trim shifts.

| Group | Figures | Largest move |
|-------|---------|--------------|
| Strobe delays, skew, trim and duty cycle | 16 | 0.0005 ps |
| Driver codes and levels | 8 | 0 |
| Transmitter crossing delays and means | 62 | 0.38 ps |
| Channel gain and delay | 2 | 0 |
| Offsets | 14 | 0.5 mV (two steps of the 0.25 mV resolution) |
| Apertures | 4 | 0.74 ps |
| Pooled trim shifts | 8 | 0.93 mV |
| T3 at ±16 | 2 | 5.1 mV (listed miss) |

The same comparison at ss (not committed as a case) moves two figures past their bounds besides the T3 pair: the offsets of T0 on both sides read 1.0 mV lower than before. At ss the strobe delays move by up to 0.26 ps (code 100), so a settling error of the two-period code windows there is within the 0.5 ps bound but not negligible.

The two listed misses compare T3's direct point at 16 or -16 from the old pooled curve with T3's own curve, which is measured to 12 and follows the pooled curve's shape beyond it. The pooled points at ±16 now come from T0, whose step there is steeper.

## Effect on training at tt

We trained pam_core around four versions of the tt corner with `benches/link.py --params` (model figures, 131,072 symbols, seed 1). The first is the characterisation of 092e9d8 and the last is this one. The middle two swap one change at a time: the new comparator measurement read with the pooled curve only, and the old measurement with the new own curves added.

| Corner | Words to done | Skew | Trims, even T0 to T6 | Trims, odd T0 to T6 | model_ber (log10) | Eye, even and odd (mV) |
|--------|---------------|------|----------------------|---------------------|-------------------|------------------------|
| Old | 12,267 | 4 | -2 -5 1 3 1 -2 -2 | 0 -4 -2 0 -3 -4 0 | -6.28 | 16.75, 18.76 |
| New, pooled curve only | 12,194 | 4 | -1 -4 1 4 1 -2 -2 | 0 -4 -2 -1 -2 -4 0 | -5.99 | 16.84, 18.98 |
| Old, own curves added | 15,563 | 2 | -2 -4 1 2 1 -2 -2 | 0 -3 -2 1 -3 -4 0 | -5.67 | 16.75, 18.99 |
| New | 15,546 | 2 | -1 -4 1 3 1 -2 -2 | 0 -2 -2 0 -2 -4 0 | -6.22 | 16.84, 18.90 |

The 0.25 to 0.5 mV moves of the offsets shift some trims by one code. The own curves move the skew code from 4 to 2 and lengthen training by about 3,300 word clocks. The error-rate estimate moves by up to 0.6 decades between these cases and misses its row (-12) in every one. `signoff sim signoff/eldwell-pam.toml link --corner tt` on this version gives the last row.
