# Crossed corners

The locked corners move process, supply, temperature and passives together. At ss the FinFETs are slow, the supply is low, the die is hot and the resistors and capacitors are 20 % high, and ff is the opposite in every respect. The specification allows any mix of process, 0.665 to 0.735 V, 0 to 100 °C and passives from 0.8 to 1.2, and we run four mixes that ss and ff do not cover. Two cross the process with temperature and supply (slow and cold, fast and hot at the low supply). In the other two the resistors and capacitors move against the FinFETs, which matters wherever a FinFET and a resistor share a current (driver and termination legs, ZQ replica) or a capacitor and a FinFET set a time constant.

| corner | process | supply | temperature | rfactor, cfactor |
|---|---|---|---|---|
| `slow_cold` | ss | 0.665 V | 0 °C | 1.2, 1.2 |
| `fast_hot_low` | ff | 0.665 V | 100 °C | 0.8, 0.8 |
| `slow_fast_rc` | ss | 0.665 V | 100 °C | 0.8, 0.8 |
| `fast_slow_rc` | ff | 0.735 V | 0 °C | 1.2, 1.2 |

Each block's own bench runs once at each of these corners, outside CI. The corners live in `corners/crossed.toml` and not in `signoff/`, so the sign-off run and the locked tt, ss and ff are not touched. The channel is passive and its model is not spread, so it has no crossed corner.

## How the figures were made

`make crossed` runs `signoff sim corners/crossed.toml BENCH --corner C` for every bench and corner, 6 cores at a time, in `build/crossed/`. The figures below come from its run on commit 68e7c34. `corners/crossed.toml` includes the project's configuration and adds the four corners, so every row is judged by `signoff` against the limit it has in sign-off. The benches learn the new corner names through `ELDWELL_CORNERS`, which `eldwell/spice.py` reads and which may never redefine tt, ss or ff. Every figure comes from the schematic (the prepared netlists of `make netlists`, 0.15 fF on every local net, no layout), with each bench's own seeds: `strobe` and `impedance` draw mismatch with seed 1, `duty` with seeds 1 to 8, and the other benches use nominal devices.

The flow's Liberty has no crossed corner, so the `strongarm` bench takes the flip-flop setup and hold of its capture budget (`rtl/rx_capture.json`) at the largest of the Liberty corners (21.2 ps setup and 21.2 ps hold). Both capture margins shrink with it.

This file is written by `python -m eldwell.crossed doc` from `build/crossed/crossed.csv`, which the same `make crossed` leaves. The causes below come from `corners/crossed_notes.toml`, and a miss without a note stops the script. `make crossed` exits with an error while any binding row is missed or not measured. The run took 10 minutes of wall time on 6 cores. Its sources are named in the run's `run.json` by their sha256 at the start, for example `circuits/strongarm.sp` 817e768544cb and `benches/strongarm.py` c3cfcba10839.

## Results

Of 88 figures, 88 met their row, 0 missed it and 0 were not measured. A missed figure is in bold. A stretch row gates nothing.

| row | bench | limit | `slow_cold` | `fast_hot_low` | `slow_fast_rc` | `fast_slow_rc` |
|---|---|---|---|---|---|---|
| `comparator_settle` | `strongarm` | at least 0 ps | 16.76 ps | 56.33 ps | 33.04 ps | 57.21 ps |
| `comparator_capture_setup` | `strongarm` | at least 0 ps | 89.33 ps | 143.1 ps | 103.5 ps | 148.2 ps |
| `comparator_trim_range` | `strongarm` | at least 52.6 mV | 58.62 mV | 53.09 mV | 56.44 mV | 60.33 mV |
| `comparator_trim_step` | `strongarm` | at most 4 mV | 1.034 mV | 2.024 mV | 1.418 mV | 1.747 mV |
| `comparator_capture_hold` | `strongarm` | at least 0 ps | 30.31 ps | 13.54 ps | 31 ps | 8.567 ps |
| `tx_crossing_spread` | `driver` | at most 10 ps | 2.856 ps | 3.723 ps | 4.318 ps | 3.96 ps |
| `tx_transitions` | `driver` | at least 90 transitions | 93 transitions | 93 transitions | 93 transitions | 93 transitions |
| `tx_level_error` | `driver` | at most 5 mV | 2.37 mV | 3.599 mV | 4.661 mV | 3.448 mV |
| `ser4to1_handoff` | `ser4to1` | at most 0 symbols | 0 symbols | 0 symbols | 0 symbols | 0 symbols |
| `ser4to1_symbols` | `ser4to1` | at least 90 symbols | 423 symbols | 423 symbols | 423 symbols | 423 symbols |
| `ser4to1_idle` | `ser4to1` | at most 35 mV | 0.1371 mV | 3.458 mV | 2.775 mV | 0.1022 mV |
| `ser4to1_window_gap` | `ser4to1` | at least 0 ps | 12.75 ps | 7.24 ps | 7.673 ps | 9.172 ps |
| `strobe_duty` | `duty` | at most 2 % | 0.4763 % | 0.3538 % | 0.5012 % | 0.2382 % |
| `delay_range` | `strobe` | at least 140 ps | 314.3 ps | 248.9 ps | 334.5 ps | 220 ps |
| `delay_step` | `strobe` | at most 4 ps | 2.869 ps | 2.383 ps | 3.17 ps | 2.252 ps |
| `delay_monotonic` | `strobe` | at least 0 ps | 0.9933 ps | 0.6492 ps | 0.9202 ps | 0.8122 ps |
| `driver_impedance_low` | `impedance` | at least 45 ohm | 47.63 ohm | 46.9 ohm | 48.12 ohm | 48.27 ohm |
| `driver_impedance_high` | `impedance` | at most 55 ohm | 51.12 ohm | 53.19 ohm | 54.81 ohm | 49.77 ohm |
| `termination_low` | `impedance` | at least 45 ohm | 47.66 ohm | 47.04 ohm | 48.2 ohm | 48.29 ohm |
| `termination_high` | `impedance` | at most 55 ohm | 48.42 ohm | 48.23 ohm | 50.46 ohm | 48.54 ohm |
| `return_loss` | `impedance` | at least 12 dB | 15.54 dB | 17.29 dB | 17.39 dB | 15.36 dB |
| `return_loss_stretch` (stretch) | `impedance` | at least 15 dB | 15.54 dB | 17.29 dB | 17.39 dB | 15.36 dB |

Every row was met at every crossed corner.

## Other findings

### Comparator settling and capture at the crossings

`comparator_settle` reads the SR latch, which drives q through two inverters, and the capture rows read q, the flip-flop's pin. At `slow_cold` the worst case is the top tap (T6) at trim +127, where the pair has under 0.3 V of gate drive. The latch settles there 16.8 ps before the clock falls, and the ss run of the strongarm bench repeats the settle case at 0 °C for the row `comparator_settle_cold` (at least 10 ps). The inverters reach q 14 to 16 ps after the latch at the fast corners, so `comparator_capture_hold` is met at `fast_hot_low` and `fast_slow_rc` with the largest Liberty hold standing in for the flip-flop's. The trim range is smallest at `fast_hot_low`, 0.5 mV above its row.

### Driver level error at `slow_fast_rc`

The row is met by 0.34 mV. The driver's settled levels sag below the straight line between the end levels in the middle states, because at `slow_fast_rc` the resistors are 20 % low and the FinFETs slow, so the FinFETs carry a larger share of each leg than at any locked corner and their resistance rises with their drain voltage. The run on commit e3201fa read 5.89 mV here (5.02 mV of static sag) with the pull-up at code 15, which the driver bench chose from a code table read before the pad had settled. With the table settled the bench chooses code 16 and reads 4.66 mV. A base leg with eight times its switch's fins brought the error to 3.78 mV and met every driver and impedance row at every corner, but together with the present comparator the logic's centring at ss then left the error-rate estimate at log10 -11.24 against -12, while each change alone met it. That driver was withdrawn (`doc/failures.md`).

### Mended since the previous run

The previous `make crossed` run (commit e3201fa) missed three figures and measured none of the strongarm rows at `fast_slow_rc`. The comparator settled 0.07 ps after its clock fell at `slow_cold`, its capture hold read -0.34 ps at `fast_hot_low` against the largest Liberty hold, and the strongarm bench stopped at `fast_slow_rc` before any row, because the tap drifted under kickback from cycle to cycle while the settle run corrected only the mean miss of each side. The driver's level error read 5.89 mV at `slow_fast_rc`, of which 5.02 mV was the middle levels' static sag below the line between the end levels. The comparator now has a 28-fin tail, set and clear inverters that trip low and a two-inverter q stage, and its settle run corrects each cycle by its own miss. `doc/failures.md` keeps the variants that were tried. The driver's level error is met with the driver bench's code table settled, as noted above.

The driver bench read its code table 140 ps after each code step, and after the step from 15 to 16, which turns off every low bit, the pad was still up to 10 mV high (schematic, the driver bench at tt, `fast_hot_low` and `fast_slow_rc` on commit 6a412ad with the hold changed, on a driver since withdrawn). Code 16 read stronger than code 17 at every corner, so the bench could pick code 16 where the codes nearest 50 Ω lie, as they do at tt. Codes are now held 300 ps, and the pull-up table rises at every code. The codes chosen at those three corners did not change on that driver.
