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

`make crossed` runs `signoff sim corners/crossed.toml BENCH --corner C` for every bench and corner, 4 cores at a time, in `build/crossed/`. `corners/crossed.toml` includes the project's configuration and adds the four corners, so every row is judged by `signoff` against the limit it has in sign-off. The benches learn the new corner names through `ELDWELL_CORNERS`, which `eldwell/spice.py` reads and which may never redefine tt, ss or ff. Every figure comes from the schematic (the prepared netlists of `make netlists`, 0.15 fF on every local net, no layout), with each bench's own seeds: `strobe` and `impedance` draw mismatch with seed 1, `duty` with seeds 1 to 8, and the other benches use nominal devices.

The flow's Liberty has no crossed corner, so the `strongarm` bench takes the flip-flop setup and hold of its capture budget (`rtl/rx_capture.json`) at the largest of the Liberty corners (21.2 ps setup and 21.2 ps hold). Both capture margins shrink with it.

This file is written by `python -m eldwell.crossed doc` from `build/crossed/crossed.csv`, which the same `make crossed` leaves. The causes below come from `corners/crossed_notes.toml`, and a miss without a note stops the script. `make crossed` exits with an error while any binding row is missed or not measured. The run took 29 minutes of wall time on 4 cores. Its sources are named in the run's `run.json` by their sha256 at the start, for example `circuits/strongarm.sp` 59393f36bfe4 and `benches/strongarm.py` 5f2900d6a849.

## Results

Of 84 figures, 81 met their row, 3 missed it and 0 were not measured. A missed figure is in bold. A stretch row gates nothing.

| row | bench | limit | `slow_cold` | `fast_hot_low` | `slow_fast_rc` | `fast_slow_rc` |
|---|---|---|---|---|---|---|
| `comparator_settle` | `strongarm` | at least 0 ps | 1.201 ps | 46.93 ps | 18.77 ps | 48.3 ps |
| `comparator_capture_setup` | `strongarm` | at least 0 ps | 111.1 ps | 158.1 ps | 127 ps | 160.8 ps |
| `comparator_trim_range` | `strongarm` | at least 52.6 mV | 60.1 mV | 53.6 mV | 57.11 mV | 61.41 mV |
| `comparator_trim_step` | `strongarm` | at most 4 mV | 3.226 mV | 2.831 mV | 2.794 mV | 3.492 mV |
| `comparator_capture_hold` | `strongarm` | at least 0 ps | 8.795 ps | **-0.5034 ps**, missed | 10.75 ps | **-4.528 ps**, missed |
| `tx_crossing_spread` | `driver` | at most 10 ps | 3.258 ps | 4.758 ps | 6.012 ps | 5.239 ps |
| `tx_transitions` | `driver` | at least 90 transitions | 96 transitions | 96 transitions | 96 transitions | 96 transitions |
| `tx_level_error` | `driver` | at most 5 mV | 2.192 mV | 3.856 mV | **5.781 mV**, missed | 4.165 mV |
| `ser4to1_handoff` | `ser4to1` | at most 0 symbols | 0 symbols | 0 symbols | 0 symbols | 0 symbols |
| `ser4to1_symbols` | `ser4to1` | at least 90 symbols | 94 symbols | 94 symbols | 94 symbols | 94 symbols |
| `ser4to1_idle` | `ser4to1` | at most 35 mV | 0.08836 mV | 3.458 mV | 2.691 mV | 0.1019 mV |
| `strobe_duty` | `duty` | at most 2 % | 0.396 % | 0.3539 % | 0.2446 % | 0.2639 % |
| `delay_range` | `strobe` | at least 140 ps | 291.5 ps | 228.3 ps | 312 ps | 195.3 ps |
| `delay_step` | `strobe` | at most 4 ps | 2.938 ps | 2.888 ps | 3.412 ps | 2.427 ps |
| `delay_monotonic` | `strobe` | at least 0 ps | 0.635 ps | 1.067 ps | 0.8996 ps | 1.023 ps |
| `driver_impedance_low` | `impedance` | at least 45 ohm | 47.63 ohm | 48.47 ohm | 48.11 ohm | 48.27 ohm |
| `driver_impedance_high` | `impedance` | at most 55 ohm | 51.1 ohm | 51.61 ohm | 54.76 ohm | 51.13 ohm |
| `termination_low` | `impedance` | at least 45 ohm | 47.66 ohm | 48.61 ohm | 48.2 ohm | 48.29 ohm |
| `termination_high` | `impedance` | at most 55 ohm | 48.42 ohm | 49.9 ohm | 50.46 ohm | 48.54 ohm |
| `return_loss` | `impedance` | at least 12 dB | 15.54 dB | 17.27 dB | 17.4 dB | 15.36 dB |
| `return_loss_stretch` (stretch) | `impedance` | at least 15 dB | 15.54 dB | 17.27 dB | 17.4 dB | 15.36 dB |

## Misses

### `comparator_capture_hold` at `fast_hot_low`, `fast_slow_rc`

The hold margin is the comparator's fastest output change after its clock edge, less the 5 ps of clock wire and the capture flip-flop's hold time. The fastest change is 25.7 ps at `fast_hot_low` and 21.7 ps at `fast_slow_rc`. No Liberty exists at these corners, so the bench uses the largest hold of the three Liberty corners, 21.2 ps, which belongs to SS at 0.63 V and 100 °C. With the FF Liberty's 13.6 ps the margins would be +7.1 and +3.1 ps.

We estimated DFFHQNx1's hold in a development run on the kit netlist (capacitance only, D falling, 10 % push-out of clock to QN, worst of 5, 20 and 40 ps D edges, 1 ps steps, not part of `make crossed`). It gives 14 ps at `fast_hot_low` and 12 ps at `fast_slow_rc`. The same method reads 11, 16 and 22 ps where the Liberty gives 13.6, 15.5 and 21.2 ps at FF, TT and SS, so it may read up to 2.6 ps low. On these estimates the margins are +4.1 to +6.7 ps at `fast_hot_low` and +2.1 to +4.7 ps at `fast_slow_rc`, so the misses come from the stand-in hold and not from the comparator, but the margin at `fast_slow_rc` is thin.

Characterise the capture flip-flop's setup and hold at each crossed corner and enter them in `rtl/rx_capture.json` under the corner names, so the bench uses them in place of the largest Liberty figure. If a margin then stays below a few picoseconds, a hold delay between each SR output and its flip-flop's D pin (one kit buffer) is the mend. It costs setup margin, of which at least 111 ps is left at every crossing.

### `tx_level_error` at `slow_fast_rc`

The error is static. The driver's settled levels bow below the straight line from level 0 to level 15 by up to 5.05 mV in the middle states (2.13 mV at ss in an earlier `signoff sim` run of the driver bench), and at the sampling instant the pad is within 2.1 mV of those settled levels. Each leg of a driver slice is a resistor in series with a code FinFET and a data switch. At `slow_fast_rc` the resistors are 20 % low and the FinFETs are slow, so the FinFETs carry a larger share of each leg than at any locked corner, and their resistance grows with their drain voltage. The pull-up legs see the largest drain voltage in the middle states, so those levels sag.

Give the resistors a larger share of every leg. We tried this on a copy of `sst_driver` with every leg resistor 1.25 times larger and every leg FinFET 1.5 times wider (the driver bench's DC step alone, a development run that is not part of `make crossed`). The bow at `slow_fast_rc` fell from 5.05 to 1.08 mV, and at ss from 2.13 to 0.96 mV. The codes nearest 50 Ω moved from 15 and 12 to 15 and 14 at `slow_fast_rc`, and from 24 and 22 to 27 and 28 of 31 at ss, which leaves less headroom for the slowest corner. The wider FinFETs add pad capacitance and predriver load, so the return loss (15.36 dB at `fast_slow_rc` against the stretch row's 15 dB) and the energy have to be checked again.

## Other findings

### Driver code table at the pull-up's top bit

The driver bench steps its codes every 150 ps and reads each one at the end of its step. After the pull-up code goes from 15 to 16, where every bit changes, the pad has not settled by then. Code 16 reads lower than code 17 at every corner (49.6 against 51.0 Ω at `fast_slow_rc`, and 45.9 against 47.4 Ω at tt in an earlier `signoff sim` run of the driver bench), which a static leg cannot do, and 30 ps earlier in the same step code 16 reads up to 3 Ω differently while its neighbours do not move. At `fast_slow_rc` the bench chose code 16 from that reading, so its pull-up there may be weaker than the 49.6 Ω it prints. A longer step after the top-bit change would settle it.

### Comparator settling at `slow_cold`

`comparator_settle` is met at `slow_cold` by only 1.2 ps. The worst case is the top tap (T6) at trim +31, where q settles 117.7 ps after the clock rises against a 118.9 ps high phase. An earlier `make crossed` run with the same bench and the previous circuit (`circuits/strongarm.sp` cb2ad5e6579e, trim range 39.5 mV at this corner) had 8.8 ps in the same case. The present circuit's trim range is 60.1 mV here, and the larger trim costs that margin.

### Mended since the previous run

In the previous `make crossed` run `driver_impedance_high` read 57.19 Ω at `slow_fast_rc`, because the ZQ searches kept the last code judged weak (pull-up 13, pull-down 10) and the legs' slope impedance reads 2 to 9 % above the replica's ratio at half the supply. The searches now keep the first code judged strong (14 and 12 here), and the worst state reads 54.76 Ω, within the row by only 0.24 Ω. The serialiser's idle deck found no operating point at `slow_cold`, so `ser4to1` printed nothing there. It now ramps its supply from zero under `uic` and meets all three rows. With the new ZQ codes the impedance bench stopped at `slow_cold` on a "singular matrix" warning that ngspice printed during the gmin stepping of its driver deck, although the stepping completed. Such a warning now counts only outside a stepping that completed (`eldwell/spice.py`).
