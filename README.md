# eldwell-pam

eldwell-pam is a PAM4 DQ slice at 8 GBd (16 Gb/s per pin) for the DRAM interface of a mobile application processor, on the ASAP7 predictive FinFET kit at 0.7 V ±5 % from 0 to 100 °C. It sends multilevel baseband symbols on one single-ended line and receives them with a small flash ADC, so equalisation lives in logic. Circuits are hand-written SPICE, the logic is SystemVerilog, and the link model and scripts are Python.

```
 word_tx ─► pam_core ─► tx_gearbox ─► 9 x ser4to1 ─► sst_driver ─► pad ═ channel ═ pad ─┬─► odt
 clk_word   (PRBS, map,  (ck_tx0)      ck_tx[3:0]    15 slices, 12/2.5/0.5 neighbour DQ ├─► adc_even (7 x strongarm)
 500 MHz    FFE, LMS,                                  ▲ zq codes          from bench   └─► adc_odd  (7 x strongarm)
            sequencer)                     zq_replica ─┘                                     ▲ 7 taps ◄─ ref_ladder
 word_rx ◄─ pam_core ◄─ rx_gearbox ◄── 14 SR outputs ◄─────────────────────────────────────── │ ck_even, ck_odd
                        (4 GHz strobe)     dqs pad ═ channel copy ═ pad ─► odt, strobe_rx ─► delay_line ─► clock_buffers
```

## Results

The lane trains itself and carries data at tt, ss and ff. At each corner the `lane` bench characterises the blocks, lets `pam_core` train around the model of that corner, and runs the whole transistor lane with the trained codes, the comparators' mismatch and the neighbouring DQ at its worst skew within the byte's budget: no error in 256 bits of PRBS7 PAM4 through pads and channel, an eye of 36.7 to 44.5 mV at the apertures, and the model's eye on the same symbols within 14.0 %. The split post-cursor FIR (12, 2.5 and 0.5 of 15) brings the link model's error-rate estimate at ss to log10 -13.55 with the logic's own codes and the neighbour 15 ps early, so every binding row of the data path is met. The logic bench passes all six cases, among them open and shorted `zq`, no strobe, a lossy channel and data comparators at four sigma of offset. The OpenROAD flow is not built yet, and the idle state with its wake row comes with it.

Figures are from the schematic (prepared netlists with junction areas and 0.15 fF on every local net, no layout exists) unless they say model. Each names its run. "CI run" is the whole `.ci/run` of commit 68e7c34 on a clean clone held to two cores, described under "Sign-off run" below.

### Rows of the specification

| row | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| `prbs_typical`, `prbs` | 0 errors, logic's codes | 0 of 256 | 0 of 256 | 0 of 256 | schematic, CI run | met |
| `prbs_bits` | at least 254 | 256 | 256 | 256 | schematic, CI run | met |
| `energy` | at most 0.9 pJ/bit | 0.310 pJ/bit | 0.275 pJ/bit | 0.349 pJ/bit | schematic, CI run (the row is judged at tt) | met |
| `eye_agreement` | within 20 % | 8.1 % | 14.0 % | 6.1 % | model against schematic, CI run | met |
| `driver_impedance_low` / `_high` | 45 to 55 Ω | 47.6 to 50.6 Ω | 48.7 to 52.2 Ω | 47.4 to 49.7 Ω | schematic, `impedance`, all 64 driver states, seed 1, CI run | met |
| `termination_low` / `_high` | 45 to 55 Ω | 47.6 to 48.3 Ω | 48.8 to 49.9 Ω | 47.5 to 48.0 Ω | schematic, `impedance`, seed 1, CI run | met |
| `return_loss` | at least 12 dB | 16.4 dB | 15.4 dB | 17.3 dB | schematic, `impedance`, seed 1, CI run | met |
| `return_loss_stretch` | at least 15 dB | 16.4 dB | 15.4 dB | 17.3 dB | schematic, `impedance`, seed 1, CI run | met (stretch) |
| `offset_after_trim`, `offset_samples` | at most 8 mV, 112 comparators | | 2.9 mV worst of 112 (untrimmed sigma 6.0 mV) | | schematic, `offset`, seeds 1 to 8, trims found by `pam_core` in Icarus, CI run | met |
| `delay_range` (shorter clock, `ck_even` / `ck_odd`) | at least 140 ps | 262.1 ps (268.4 / 262.1) | 343.6 ps (354.2 / 343.6) | 215.4 ps (219.4 / 215.4) | schematic, `strobe`, seed 1, CI run | met |
| `delay_step` (worse clock, `ck_even` / `ck_odd`) | at most 4 ps | 2.43 ps (2.43 / 2.38) | 3.24 ps (3.24 / 3.09) | 2.10 ps (2.04 / 2.10) | schematic, `strobe`, seed 1, CI run | met |
| `delay_monotonic` (worse clock, `ck_even` / `ck_odd`) | at least 0 ps | 0.83 ps (0.83 / 0.87) | 0.88 ps (0.88 / 0.96) | 0.69 ps (0.69 / 0.78) | schematic, `strobe`, seed 1, CI run | met |
| `channel_loss` | 7.0 to 7.5 dB | 7.27 dB | 7.27 dB | 7.27 dB | channel model, `channel`, CI run | met |
| `model_ber` | log10 at most -12 at ss | | -13.55 | | model, `link`, CI run (131,072 symbols of PRBS31, 2 mV and 1.5 ps rms, logic's codes, neighbour at -15 ps) | met |
| `logic_unknown` | 0 outputs | 0 | | | Icarus reset test, `logic`, CI run | met |
| `logic_bench` | 0 failed tests | 0 of 6 | | | cocotb and Icarus around the committed tt model, `logic`, CI run | met |
| `flow_*`, `wake_stretch` | | not built | | | | pending |

The project's row `link_training_done` holds the lane's own training on the model to done at every corner, and `link_training_done_ss` the `link` bench's at ss. Both train with the neighbour at the worst skew that the model of the corner finds within ±15 ps, -15 ps at every corner in the CI run. Training took 28,004 word clocks at tt, 23,744 at ss and 33,504 at ff in the `lane` bench, and 23,744 at ss in the `link` bench, which trains around its own characterisation of the same corner. The logic bench's FAIL cases end in FAIL in the right state: open and shorted `zq` in state 2, no strobe in state 4 and a channel too lossy to train in state 5. With every data comparator moved by four sigma of its own offset on top of its drawn offset, training still ends in done, and the centred thresholds move 3.0 mV.

The estimate at ss is met with 1.55 decades to spare (model, `link` in the CI run, delay code 72). The reference centring on the same trained driver codes reaches -14.97, and the logic's codes stay 1.4 decades short of it. Its data thresholds lie 0.57 to 1.92 mV from their eye centres. The margin moves with small changes of the blocks, because it rests on the logic's centring. In the CI runs of 926a071 (the comparator before its present stage) the estimate was -13.04 with the thresholds 0.36 to 1.36 mV off, and of c139e03 (the present comparator with a driver since withdrawn) -11.24 with them up to 2.84 mV off, while the reference stayed at -14.89 to -14.97 (`doc/failures.md`, "Driver levels sagged with slow FinFETs and low resistors"). Before the delay line's 16 buffered taps (the CI run of aaff5cb) the estimate was -12.63, the reference -14.93 and the thresholds 0.33 to 2.01 mV off. At tt the estimate is -14.64 with the logic's codes and -16.66 with the reference centring, and at ff -15.30 and -18.39 (model, `make estimates` on commit c0d5c22, before the new delay line, `doc/estimates.md`; the ff run's tree also held uncommitted edits to two documents and the pending list). How the split FIR was chosen, and the three attempts at the logic's centring, are in `doc/failures.md` ("The 3/15 FIR leaves the worst skew short of 1e-12", "Logic's centring still 2 to 3.7 mV off with the fine step" and "Logic's timing and centring with the split FIR at ss"). The aim of 0.5 decade between the logic's centring and the reference is not met at any corner.

### Lane runs

Schematic, CI run. The model eye is the model of the same corner on the lane's own symbols, neighbour and codes.

| corner | bit errors of 256 | eye at the apertures, even / odd | aperture phase, even / odd | delay code | model eye (worst) | CPU s a simulated bit | energy |
|---|---|---|---|---|---|---|---|
| tt | 0 | 41.5 / 39.3 mV | 0.53 / 0.50 UI | 49 | 42.4 mV | 1.91 | 0.310 pJ/bit |
| ss | 0 | 38.6 / 36.7 mV | 0.53 / 0.50 UI | 72 | 41.8 mV | 1.98 | 0.275 pJ/bit |
| ff | 0 | 44.5 / 43.1 mV | 0.54 / 0.52 UI | 71 | 45.7 mV | 1.79 | 0.349 pJ/bit |

The transient is one piece for 144 symbol times, and its CPU time a bit was read while another bench shared the two cores. The neighbour sat at -15 ps at every corner, and the skew measured between the two pads' crossings read -15.6 ps at tt, -16.8 ps at ss and -14.7 ps at ff. The model eye agrees less well at ss (14.0 %) than before the new delay line (9.3 %), and the cause has not been run down. One candidate is that the model places `ck_odd` a fixed offset after `ck_even`, measured at code 0, while on transistors the two clocks' delays part by up to 10.6 ps over the codes at ss (`range_even_ps` against `range_odd_ps` of the `strobe` bench), and training at ss now settles at code 72 rather than 13.

### Block rows

These rows belong to the project's configuration (`signoff/blocks/`) and guard findings of the design review. The figures come from the schematic in the CI run.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| `comparator_settle` (latch settled before the clock falls, T0 and T6, trim ±127, 2 mV) | at least 0 ps | 45.1 ps | 23.4 ps | 63.2 ps | `strongarm` |
| `comparator_settle_cold` (the same at 0 °C, design review M8) | at least 10 ps | | 17.0 ps | | `strongarm` |
| `comparator_trim_range` | at least 52.6 mV | 58.4 mV | 61.5 mV | 54.0 mV | `strongarm` |
| `comparator_trim_step` | at most 4 mV | 1.43 mV | 0.94 mV | 2.06 mV | `strongarm` |
| `comparator_capture_hold` | at least 0 ps | 23.0 ps | 34.6 ps | 14.3 ps | `strongarm` |
| `comparator_capture_setup` | at least 0 ps | 137 ps | 91 ps | 167 ps | `strongarm` |
| `tx_crossing_spread` (pad crossings, PRBS7, fir 2) | at most 10 ps | 1.58 ps | 0.92 ps | 3.36 ps | `driver` |
| `tx_level_error` | at most 5 mV | 2.98 mV | 2.86 mV | 3.90 mV | `driver` |
| `ser4to1_handoff` (kit flip-flops on ck0, all nine serialisers) | 0 symbols | 0 | 0 | 0 | `ser4to1` |
| `ser4to1_idle` | at most 35 mV | 0.25 mV | 2.96 mV | 0.10 mV | `ser4to1` |
| `ser4to1_window_gap` (every gate of a window off before any gate of the next turns on, at the devices' thresholds) | at least 0 ps | 9.81 ps | 6.07 ps | 9.78 ps | `ser4to1` |
| `strobe_duty` (seeds 1 to 8, after trim and skew) | at most 2 % | 0.36 % | 0.28 % | 0.29 % | `duty` |
| `channel_tan_delta_package` / `_board` | at most 10 % | 3.41 / 3.37 % | same | same | `channel` |

The `driver` bench prints each post-cursor's mean weight error at DC against 2.5/15 and 0.5/15: -0.05 and -0.14 % at tt, -0.09 and -0.05 % at ss, -0.01 and -0.22 % at ff. Its clock-to-pad delay is 84.9, 109.0 and 70.4 ps. Its code table is now read 300 ps after each code step, and at ff it chooses codes 7 and 8, where the crossing spread and level error read 3.36 ps and 3.90 mV against 3.20 ps and 3.59 mV in the CI run of 926a071. That run's codes were not looked up. `make tx-model CORNER=ss` compares the model's transmitter with a transistor run of the driver pattern at fir 2, and the worst level difference at the UI centres was 1.78 mV (`doc/tx_model_ss.md`). The lane measures the comparator's aperture delay at its own corner before it reads any eye (12.8 ps at tt in the CI run).

### Planted faults

Three planted faults come with the parts they test, and `signoff run` plants each in a copy of the project after every other check. All three were caught in the CI run.

| fault | slip | caught by |
|---|---|---|
| `channel_branch_resistor` | a package dielectric branch with its resistor typed ten times too large | `channel_tan_delta_package`, while the channel's loss still reads 7.06 dB |
| `ladder_tap_resistor` | one tap segment of the reference ladder typed ten times too large | `link_training_done_ss`: training around the ss model ends in FAIL |
| `logic_centre_trim_index` | the centring state writes its trims one comparator low | `logic_bench` |

The ladder fault is judged at ss alone, where the `link` bench runs. A fault in the layout waits for a layout.

### Crossed corners

Each block bench also runs once, outside CI, at four corners that cross process, supply, temperature and passives: slow and cold, fast and hot at the low supply, and resistors and capacitors against the FinFETs both ways (`make crossed`, results and notes in `doc/corners.md`). On commit 68e7c34 all 88 figures are met (schematic). The run on commit e3201fa missed three and stopped in one bench:

| corner | finding | mend |
|---|---|---|
| `slow_cold` (ss, 0.665 V, 0 °C) | comparator settled 0.07 ps after its clock fell, T6 at trim +127 | 28-fin tail, low-trip SR drive, settle now 16.8 ps |
| `fast_hot_low` (ff, 0.665 V, 100 °C) | capture hold -0.34 ps against the largest Liberty hold | two inverters between latch and q, hold now 13.5 ps |
| `fast_slow_rc` (ff, passives 1.2) | strongarm bench stopped, its settle run corrected only the mean overdrive | each cycle corrected by its own miss, hold 8.6 ps |
| `slow_fast_rc` (ss, passives 0.8) | driver level error 5.89 mV, the middle levels sagged 5.0 mV, at a pull-up code chosen from an unsettled table | table read after 300 ps, the bench now chooses code 16 and reads 4.66 mV. A base leg with eight times the FinFET read 3.78 mV (`make crossed` on c139e03), but with the new comparator the logic's centring at ss then missed `model_ber` (model, -11.24 in the CI run of c139e03), so it was withdrawn |

The slow-and-cold settle is now also a row of sign-off (`comparator_settle_cold`, the ss run of the `strongarm` bench repeated at 0 °C). The narrowest crossed figures are the driver's level error at `slow_fast_rc` (4.66 mV against 5 mV), its worst state there (54.8 Ω against 55 Ω) and the trim range at `fast_hot_low` (53.1 mV against 52.6 mV).

### Sign-off run

The CI run (commit 68e7c34, a clean clone, `taskset -c 0,1 bash .ci/run` with an empty HOME) ended in SIGNOFF OPEN after 66.9 minutes, within CI's limit of 120 minutes, and took 132.6 CPU minutes. For its first 14 minutes `make crossed` ran on the other six cores. The unit tests (657 passed, one expected failure) ran beside the sign-off run. The spec check took 62.3 minutes and met 37 of its 41 items, and the four left are the pending `flow_*` rows. All three planted faults were caught, in a fault stage of 4.0 minutes.

### Cost

| run | commit | cores | wall | CPU (user and system) |
|---|---|---|---|---|
| earlier CI run | 092e9d8 | 8 | 61 min | about 360 min |
| CI run | e9ead80 | 8 | 36.9 min | 236 min |
| CI run | e49209b | 8 | 41.0 min | 279 min |
| CI run held to two cores | e49209b | 2 | over 132 min (spec check 123 min) | not read, the run outlasted the time available |
| CI run | 706e463 | 8 | 36.4 min | 237 min |
| CI run held to two cores, other simulations on four more cores | 706e463 | 2 | 133.4 min (spec check 122 min) | 262 min |
| CI run | d486225 | 8 | 26.0 min (spec check 22.0, faults 3.3) | 178 min |
| CI run held to two cores | d486225 | 2 | 98.5 min (spec check 90.4, faults 7.3) | 196 min |
| CI run, `link` at ss alone, the lane in one chunk at the worst skew | 6a7c2bb | 8 | 15.7 min (spec check 13.2, faults 2.0) | 89.6 min |
| the same, held to two cores | 930e04b | 2 | 44.1 min (spec check 40.5, faults 3.2) | 87.4 min |
| CI run, split FIR, nine serialisers, 8-bit trims, two training passes (the impedance bench stopped at its first deck) | 917ae16 | 8 | 21.5 min (spec check 17.7, faults 3.4) | 130.4 min |
| CI run, the same with the impedance bench mended | aaff5cb | 2 | 65.9 min (spec check 59.8, faults 5.6) | 130.1 min |
| CI run, the same with documents only | 5b5bb59 | 8 | 22.9 min (spec check 19.0, faults 3.4) | 140.1 min |
| CI run, strobe bench reading both clocks, delay line of 16 buffered taps | 926a071 | 2 | 94.4 min (spec check 86.2, faults 7.5) | not read |
| CI run, comparator with a q stage and a cold settle run at ss, driver bench's code table held 300 ps | 68e7c34 | 2 | 66.9 min (spec check 62.3, faults 4.0) | 132.6 min |
| the same with three more pending rows | f83f146 | 8 | 20.9 min (spec check 17.0, faults 3.5) | 131.1 min |

The aim is 30 minutes on eight cores and 100 minutes on two. The eight-core run of f83f146, which differs from 68e7c34 only in the pending list and the test of a commit hash, meets the first in 20.9 minutes, and the two-core run of 68e7c34 meets the second with 33 minutes to spare. It did more work than the run of 926a071 (60 more FinFETs in the lane's comparators, a second settle search at ss, a longer code table in the driver bench) in 27.5 fewer minutes, and its lanes cost 1.79 to 1.98 CPU s a simulated bit against 2.14 to 2.53, so most of the difference is the host's. The whole run is bound by its CPU time, and on two cores it takes about half its CPU minutes, because sign-off keeps both cores busy to the end. The CPU time of the same work moves from host to host, so compare costs within one run.

Against the run of aaff5cb the two-core run of 926a071 grew by 28.5 minutes. The `strobe` bench now reads both clocks and holds every fine code two periods, and its delay line has 300 FinFETs against 151, so it takes 423 to 449 CPU s a corner against about 150 to 200. The lane's transient costs 2.14 to 2.53 CPU s a simulated bit against 1.74 to 1.85, read in the same way, and the delay line's chain toggles on every strobe edge whatever the code. Against the run of 6a7c2bb the CPU time grew by about 40 minutes. The transistor lane holds three more serialisers, a larger window decoder and the split post slices, and its transient costs 1.74 to 1.85 CPU s a simulated bit against 1.36 to 1.49. Training runs its sweep, alignment, ladder and centring twice and takes 27,000 to 34,000 words against 12,000 to 17,000, and the characterisation of each corner takes about 340 CPU s against 230 in the `link` bench. The `ser4to1` bench now places all nine serialisers with their 36 kit flip-flops and takes about 150 CPU s a corner against 36. In the two-core run the lanes took 18 to 23 minutes of wall time each and the `link` bench at ss 469 s. The unit tests took 8.1 minutes of wall time beside the sign-off run.

Since the run of 092e9d8 the characterisation, the lane's transient and the block benches have been made cheaper (`doc/characterisation.md`, `doc/failures.md`). The logic bench trains around committed block figures of the typical corner and simulates only the channel's responses, the ladder fault is judged at ss alone, and the `link` bench no longer refines a centring that has no eye. The comparator's and the strobe receiver's one-fin unit devices are merged into multi-fin devices whose mismatch draw is the mean of their units' draws, the training loop keeps the thresholds and transition delays it used to build again for every word, and the symbol alignment scores a tenth of its lags first. One window decoder (`tx_phases`) serves all nine serialisers. The impedance bench starts every operating point with gmin stepping, which its decks needed anyway, and the stand-in lane of the training unit tests decides each symbol with one search. The lane's transient runs in one chunk, and sign-off runs `link` at ss alone. The cuts that were tried and dropped are in `doc/failures.md`.

## How the lane works

The transmitter maps two bits to a Gray-coded PAM4 level and each level to a three-bit thermometer. `tx_gearbox` hands four symbols a cycle to nine quarter-rate serialisers on the 2 GHz phases `ck_tx[3:0]`, three for the current symbol and three for each of the two post-cursor groups. `tx_phases` decodes the four windows from pairs of phases once for all nine, and each serialiser opens one transmission gate a window onto its output. It relaunches d0 and d1 in window 3 (`ck_tx[2]` and `ck_tx[3]` high), so every input changes while its own window is shut, and the gearbox orders each group of four symbols as d2, d3, d0, d1 to match. The source-series-terminated driver holds 15 slices of 750 Ω. Twelve form three main segments. Each of the three post slices is split into a 900 Ω leg group on the previous symbol (serialisers p1 to p3) and a 4.5 kΩ group on the symbol before it (q1 to q3), both on the same codes, so a slice stays 750 Ω and the output impedance does not change. With `fir` at 2 (the reset value) both groups carry their symbol's inverted thermometer, which gives cursor weights of 12, 2.5 and 0.5 of 15. At 1 both groups follow the previous symbol (3/15), and at 0 they follow the main data. Each slice is built from binary-weighted legs, each a resistor in series with its own code FinFET, so the 5-bit pull-up and pull-down codes scale resistor and FinFET together. The 4.5 kΩ legs cannot take a sixth of a fin, so they are whole fins and their resistors take the rest of each leg. The `driver` bench prints each post-cursor's weight error at every corner (at most 4 % at ss).

`zq_replica` holds three driver slices of pull-up against the 250 Ω reference resistor, three of pull-down against a calibrated pull-up copy, and one trimmed comparator against half the supply. The logic trims that comparator first and then searches both codes, so a code that gives 250 Ω in the replica gives 50 Ω in the driver.

The channel is our own coupled RLGC ladder (package trace, 5 cm of 50 Ω microstrip beside a neighbouring DQ, a via with its stub, a second package trace) with 7.27 dB of loss at 4 GHz (channel model, CI run of 33a1018), about two thirds in the conductors. Its dielectric is six RC branches spread over the sections, which keeps the loss tangent flat within 3.4 % from 0.1 to 16 GHz. Each end carries a 200 fF pad. The receiver terminates the pad to ground with 15 pull-down slices, so the ADC input stays between 0 and 350 mV and the comparators have PMOS inputs.

A resistor ladder makes seven taps. T1, T3 and T5 are the data thresholds, and T0, T2, T4 and T6 sit on the expected levels, so the 3-bit code carries the symbol in its upper two bits and the sign of its error in the lowest. Two flash ADCs of seven StrongARM comparators sample on the rising and falling edges of the forwarded 4 GHz strobe. Each comparator has an SR latch driven in one stage with a keeper, an 8-bit sign-magnitude capacitive trim and a calibration switch. The latch drives q through two small inverters, which keep the capture flip-flop's pin off the latch and give the flip-flop its hold time. The two lowest trim bits are fine bits of about 0.5 mV at tt and 0.8 mV at ss, so the logic can place a data threshold within about half a millivolt of its eye centre. The ZQ comparator ties them off and keeps a 6-bit field on the upper bits. Its output is captured one period later on its own clock edge by a flip-flop on the same clock net (`rtl/rx_capture.json` holds the window). The strobe crosses its own copy of the channel, is restored by `strobe_rx` against its own filtered mean, and is delayed by a 7-bit line before `clock_buffers` make `ck_even` and `ck_odd`. The line has 16 taps on a chain of slvt inverter groups, a buffer on each tap, a two-level one-hot pass-gate mux and 8 gate-load fine steps, with every fine code loading both nodes of the fine stage so that it delays both strobe edges nearly alike. `ck_even` follows the strobe's rising edge and `ck_odd` its falling edge, and the `strobe` bench reads both at every code.

`pam_core` holds the registers, the PRBS generator and checker, the bounded 3-tap FFE on the codes, sign-sign LMS on its outer taps, word alignment and the training sequencer. The FFE's outer taps are bounded so that it never moves a decision, so every figure "after the FFE" equals the comparators' own decisions, and the transmit FIR does the equalising. Training runs the ZQ comparator's trim, both ZQ searches, every comparator's offset, the strobe-delay sweep with the clock enable closed around every code change, word alignment, the ladder, the centring of each data threshold in its eye and the LMS, and ends in done or in FAIL with the failing state in `status`. The sweep, alignment, ladder and centring run twice, because a sweep judged on thresholds that are not yet centred put the sampling instant two delay codes (about 6 ps) early at ss. The centring finds the first error above and below each data threshold and settles where the trim's shift lies midway between the two edges. It takes the shift from the capacitive trim's nominal curve, which is about a sixth stronger below zero and an eighth weaker past 24 codes, because the midpoint of the two codes left a threshold up to 1.7 mV high.

## The lane bench

`benches/lane.py` is the sign-off bench `lane`. It starts as the `link` bench does: it characterises every block at its corner, builds the link model and lets `pam_core` train itself around that model in Icarus (cocotb, `tests/logic/corner_training.py`). The trained codes (ZQ pull-up and pull-down, ladder base and span, the 14 comparator trims, strobe delay, `ck_odd` skew and strobe trim) then enter the transistor deck as static control inputs. If training ends in FAIL, the lane is not run and its rows fail for want of figures.

The TX RTL (`rtl/tb/lane_tx_tb.sv`) writes the bits that the gearbox would launch. Each serialiser input is a PWL source with 20 ps edges behind 100 Ω, every edge at the kit flip-flop's clock-to-output delay after its `ck_tx[0]` edge, which the bench measures first at its own corner. The deck then holds the whole transistor lane, both channel instances and the neighbouring DQ. The neighbour is another of our DQs: its own PAM4 symbols go through the same FIR setting into the open-circuit levels of our driver, behind the driver's mean impedance and a pad, with every transition shaped by our driver's measured edge and crossing when our own driver would cross for that transition, plus a skew. Its far end carries a pad and the termination's impedance. Before training, a short search on the model of the corner (the coarse reference centring on 8,192 symbols, judged in 7.5 ps steps over the byte's ±15 ps and then halfway to the steps either side of the worst) finds the worst skew, which the bench prints (`neighbour_skew_target_ps`). Training and the transistor transient both run with the neighbour there, and the bench prints the skew it measures between the two pads' crossings (`neighbour_skew_ps`). The comparators carry mismatch seed 1 (`--seed` sets another), the same per-device draw (`eldwell/mismatch.py`, a hash of the seed and the hierarchical instance name into `delvtrand`) that the characterisation gave them, so the trained trims meet the offsets they were trained on. The other blocks stay nominal, as they are in the model. Each SR output carries the capture flip-flop's D pin capacitance, each ADC clock carries seven capture flip-flop clock pins beside its comparators, and the bench reads every SR output at both ends of the capture window. The ladder taps start at their DC values, and the bench measures the comparator's aperture delay at its corner before it reads any eye.

The transient runs as one piece from the first idle cycle. It can be split into time chunks run side by side (`--chunks`), but a chunk that starts later must start 9 ns before its first own symbol, because the supply ramp at its start pulls the ladder taps down by up to 12 mV, and they recover with a time constant of about 5 ns at ss. With a chunk that settled, two chunks cost about 1.5 times the CPU time of one, so the lane runs one. With more than one chunk the bench fails when, from the cut on, the chunks' ADC clocks differ by more than 0.5 ps, or the ADC input or a tap by more than 0.5 mV, or a comparator word differs.

After the transient the bench lines the symbol windows up with the ADC input waveform by correlation and decodes every comparator word as `therm_decode` does. It counts errors against the bits sent, after one alignment offset, and counts every sent bit that was not received as an error. It also prints the RX RTL checker's own count, each comparator's decisions that disagree with the ADC input at its aperture against its tap, the eye at the apertures, the supply power of each group of blocks and of the four transmit phases over the checked symbols, and its CPU seconds a simulated bit. Finally the model of the same corner is run on the lane's own symbols, neighbour and codes (`model/eye.py`), and its worst eye at the apertures is compared with the lane's (`eye_agreement_pct`).

## The error-rate estimate

`benches/link.py` is the sign-off bench `link`, run at ss, where the specification takes the estimate. It characterises the corner (`model/characterise.py`, every block as transistors with the lane's loads, 4 to 9 CPU minutes depending on the host, in three ngspice runs at a time), then works on the model alone. The neighbour in the model is the same other DQ as in the lane, with a skew between the two. Within the byte's skew budget of ±15 ps the bench looks for the skew that gives the highest estimate, with the reference centring refined at zero skew, and trains `pam_core` in Icarus around the model with the neighbour at that skew. The estimate (`ber_log10`) then uses the logic's own codes, with the driver's levels taken at the trained impedance codes and FIR setting, and each data comparator's own trim step. It adds 2 mV rms of noise and 1.5 ps rms of jitter to every comparison over 131,072 symbols of PRBS31 with an independent PRBS31 on the neighbour.

The bench prints beside it the estimate of the reference centring (`ber_log10_ideal`), the worst skew (`skew_ps`) and each data threshold's distance from the centre of its own eye (`centre_error_even1_mv` to `centre_error_odd5_mv`). The reference is centred on the same driver and FIR codes that the logic trained, at the same skew, and refines delay, skew, receiver trim and the data thresholds by the estimate over the whole pattern, so the gap between the two estimates is the logic's centring alone. Both pairs of driver codes are printed, the characterisation's and the trained. When the coarse reference centring already gives an estimate worse than log10 -2 on 8,192 symbols (`reference_open = 0`), as with a ladder tap far off, the bench skips the refinement and the skew search and trains with the neighbour aligned.

Outside CI, `make estimates` runs the bench at tt and ff and writes `doc/estimates.md`, and `make skew CORNER=ss` sweeps the skew over half a unit interval either way and writes `doc/skew_ss.md`. `make seeds CORNER=ss` characterises and trains the lane at comparator mismatch seeds 1 to 8 and writes `doc/seeds_ss.md`.

With the split FIR, `doc/skew_ss.md` was written by `make skew CORNER=ss` on 5b5bb59 with the README edits of the next commit uncommitted, from the ss corner that the `link` bench characterised in the two-core CI run of aaff5cb (model). With the reference timing of the aligned case and the thresholds centred again at every skew, the estimate is worst at -15 ps within the byte's budget (-13.40), and over half a unit interval either way at -32.5 ps (-11.82). Even with the reference centring, a neighbour more than about 26 ps early would miss 1e-12 on this corner. At ss the lane's characterisation and training end in done at each of eight comparator mismatch seeds, in 23,596 to 31,383 words (`doc/seeds_ss.md`, the seeds run of 3d33180 with four seeds at a time, schematic characterisation and model).

## Getting started

Two commands do all the set-up on a fresh machine. The first characterises the typical corner, trains the logic on its model and runs the transistor lane with the trained codes (about 16 minutes with three free cores on the host of the latest CI run), and the second runs the unit tests and the whole sign-off.

```
make lane
make test
```

`make test` is what `.ci/run` calls. It needs these tools on the PATH: ngspice 45, Icarus Verilog, Yosys and `signoff`, the project's sign-off command. The ASAP7 kit must sit under `$PDK_ROOT/asap7`. Python packages come from PyPI into `.venv`. `make bench B=strongarm CORNER=ss` runs one bench at one corner. The logic bench trains around the block figures of the typical corner committed in `tests/cases/logic/corner_tt.json`, and refuses them once a circuit, characterisation deck, model file or kit file that they were made from has changed, or when the netlists carry another wire variant. `make logic-params` characterises the corner again and writes them (4 to 9 CPU minutes).

`signoff run signoff/eldwell-pam.toml` runs every bench at every corner on the netlists that `make netlists` prepares, and judges each figure against the specification and the project's block rows. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists each row, cell and fault that is not met or not built yet, with its reason.

## Layout of the repository

| folder | content |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the parents `adc` and `lane` |
| `rtl/` | SystemVerilog of the logic, testbenches in `rtl/tb/`, the capture window in `rx_capture.json` |
| `benches/` | block benches (plain ngspice decks and command benches), the lane, the link bench and the model's characterisation decks (`char_*.sp`) |
| `eldwell/` | Python: ngspice runner, prepared netlists, mismatch draw, waveform, channel, lane, comparator, transmitter and impedance measurements, RTL wrappers |
| `model/` | the link model, one file a stage |
| `signoff/` | sign-off configuration, block rows in `signoff/blocks/`, the locked limits and the pending list |
| `tests/` | unit tests (`tests/cases/` for inputs we write, `tests/fixtures/` for inputs from elsewhere, `tests/faults/` for planted bugs) |
| `doc/` | design review, failure notes and plots |
