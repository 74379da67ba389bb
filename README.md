# eldwell-pam

eldwell-pam is a PAM4 DQ slice at 8 GBd (16 Gb/s per pin) for the DRAM interface of a mobile application processor, on the ASAP7 predictive FinFET kit at 0.7 V ±5 % from 0 to 100 °C. It sends multilevel baseband symbols on one single-ended line and receives them with a small flash ADC, so equalisation lives in logic. Circuits are hand-written SPICE, the logic is SystemVerilog, and the link model and scripts are Python.

```
 word_tx ─► pam_core ─► tx_gearbox ─► 6 x ser4to1 ─► sst_driver ─► pad ═ channel ═ pad ─┬─► odt
 clk_word   (PRBS, map,  (ck_tx0)      ck_tx[3:0]    15 slices, FIR 3/15   neighbour DQ ├─► adc_even (7 x strongarm)
 500 MHz    FFE, LMS,                                  ▲ zq codes          from bench   └─► adc_odd  (7 x strongarm)
            sequencer)                     zq_replica ─┘                                     ▲ 7 taps ◄─ ref_ladder
 word_rx ◄─ pam_core ◄─ rx_gearbox ◄── 14 SR outputs ◄─────────────────────────────────────── │ ck_even, ck_odd
                        (4 GHz strobe)     dqs pad ═ channel copy ═ pad ─► odt, strobe_rx ─► delay_line ─► clock_buffers
```

## Results

The lane trains itself and carries data at tt, ss and ff. At each corner the `lane` bench characterises the blocks, lets `pam_core` train around the model of that corner, and runs the whole transistor lane with the trained codes and the comparators' mismatch: no error in 256 bits of PRBS7 PAM4 through pads and channel, an eye of 36.3 to 39.4 mV at the apertures, and the model's eye on the same symbols within 3.8 %. The logic bench passes all six cases, among them open and shorted `zq`, no strobe, a lossy channel and data comparators at four sigma of offset. The one row of the specification still missed is the link model's error-rate estimate at ss, about 3e-6 with the logic's codes and 4e-10 with ideal centring against the specification's 1e-12. The OpenROAD flow is not built yet.

Figures are from the schematic (prepared netlists with junction areas and 0.15 fF on every local net, no layout exists) unless they say model. Each names its run. "Lane runs" are `signoff sim signoff/eldwell-pam.toml lane --corner C` on a clean clone of commit 27c0cbb, and "CI run" is the whole `.ci/run` of commit 33a1018 described below.

### Rows of the specification

| row | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| `prbs_typical`, `prbs` | 0 errors, logic's codes | 0 of 256 | 0 of 256 | 0 of 256 | schematic, lane runs and CI run | met |
| `prbs_bits` | at least 254 | 256 | 256 | 256 | schematic, lane runs and CI run | met |
| `energy` | at most 0.9 pJ/bit | 0.304 pJ/bit | 0.274 pJ/bit | 0.340 pJ/bit | schematic, lane runs | met |
| `eye_agreement` | within 20 % | 3.8 % | 0.6 % | 1.2 % | model against schematic, lane runs | met |
| `driver_impedance_low` / `_high` | 45 to 55 Ω | 47.6 to 50.6 Ω | 48.7 to 52.2 Ω | 47.4 to 49.7 Ω | schematic, `impedance`, seed 1, CI run | met |
| `termination_low` / `_high` | 45 to 55 Ω | 47.6 to 48.3 Ω | 48.8 to 49.9 Ω | 47.5 to 48.0 Ω | schematic, `impedance`, seed 1, CI run | met |
| `return_loss` | at least 12 dB | 16.4 dB | 15.4 dB | 17.3 dB | schematic, `impedance`, seed 1, CI run | met |
| `return_loss_stretch` | at least 15 dB | 16.4 dB | 15.4 dB | 17.3 dB | schematic, `impedance`, seed 1, CI run | met (stretch) |
| `offset_after_trim`, `offset_samples` | at most 8 mV, 112 comparators | | 4.4 mV worst of 112 (untrimmed sigma 5.9 mV) | | schematic, `offset`, seeds 1 to 8, trims found by `pam_core` in Icarus, offset bench of 27c0cbb | met |
| `delay_range` | at least 140 ps | 237.3 ps | 318.8 ps | 192.0 ps | schematic, `strobe`, seed 1, CI run | met |
| `delay_step` | at most 4 ps | 2.54 ps | 3.28 ps | 2.50 ps | schematic, `strobe`, seed 1, CI run | met |
| `delay_monotonic` | at least 0 ps | 0.91 ps | 0.64 ps | 1.15 ps | schematic, `strobe`, seed 1, CI run | met |
| `channel_loss` | 7.0 to 7.5 dB | 7.27 dB | 7.27 dB | 7.27 dB | channel model, `channel`, CI run | met |
| `model_ber` | log10 at most -12 at ss | | -5.55 | | model, `link` of 27c0cbb (estimate over 131,072 symbols of PRBS31, 2 mV and 1.5 ps rms, logic's codes) | not met (pending) |
| `logic_unknown` | 0 outputs | 0 | | | Icarus reset test, `logic`, CI run | met |
| `logic_bench` | 0 failed tests | 0 of 6 | | | cocotb and Icarus around the tt model of the CI run of 33a1018, logic of 27c0cbb | met |
| `flow_*`, `wake_stretch` | | not built | | | | pending |

The project's row `link_training_done` holds training on the model to done at every corner. In the lane runs it took 12,267 word clocks at tt, 11,974 at ss and 16,935 at ff. The logic bench's FAIL cases end in FAIL in the right state: open and shorted `zq` in state 2, no strobe in state 4 and a channel too lossy to train in state 5. With every data comparator moved by four sigma of its own offset on top of its drawn offset, training still ends in done.

The error-rate estimate is short because the worst eye over 131,072 symbols of PRBS31 with an independent neighbour is 18.2 mV at ss (model, `link` of 27c0cbb), while the lane's 128 PRBS7 symbols meet only runs of up to four equal symbols and give 38 mV. Of an ideal 54 mV eye, the channel's skin-effect tail after the 3/15 FIR takes 30 mV and the neighbour's crosstalk 5 mV. With ideal centring the estimate is -9.36, and the logic's centring leaves the data thresholds a few millivolts from their eye centres, which costs three to four more decades. The estimate with the logic's codes moves between -5.5 and -7.1 with small changes of training (runs of 73e6131 and 27c0cbb), so the centring is the next thing to mend. The three attempts and the circuit changes estimated on the model are in `doc/failures.md`.

### Lane runs

Schematic, lane runs of 27c0cbb. The model eye is the model of the same corner on the lane's own symbols and codes.

| corner | bit errors of 256 | eye at the apertures, even / odd | aperture phase, even / odd | delay code | model eye (worst) | CPU s a simulated bit | energy |
|---|---|---|---|---|---|---|---|
| tt | 0 | 39.2 / 37.6 mV | 0.55 / 0.52 UI | 28 | 36.1 mV | 4.38 | 0.304 pJ/bit |
| ss | 0 | 36.8 / 36.3 mV | 0.51 / 0.48 UI | 100 | 36.1 mV | 4.01 | 0.274 pJ/bit |
| ff | 0 | 39.4 / 38.1 mV | 0.54 / 0.51 UI | 54 | 38.6 mV | 4.44 | 0.340 pJ/bit |

An earlier tt run (commit 73e6131, before the ZQ searches changed) trained to delay 94, one unit interval from 28, which the sweep may do, because every unit interval of the strobe period holds an eye.

### Block rows

These rows belong to the project's configuration (`signoff/blocks/`) and guard findings of the design review. The figures come from the schematic in the CI run of 33a1018.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| `comparator_settle` (q settled before the clock falls, T0 and T6, trim ±31, 2 mV) | at least 0 ps | 34.1 ps | 6.4 ps | 55.4 ps | `strongarm` |
| `comparator_trim_range` | at least 52.6 mV | 59.6 mV | 63.6 mV | 54.4 mV | `strongarm` |
| `comparator_trim_step` | at most 4 mV | 3.03 mV | 3.56 mV | 3.46 mV | `strongarm` |
| `comparator_capture_hold` | at least 0 ps | 7.0 ps | 11.7 ps | 2.5 ps | `strongarm` |
| `comparator_capture_setup` | at least 0 ps | 153 ps | 115 ps | 179 ps | `strongarm` |
| `tx_crossing_spread` (pad crossings, PRBS7, FIR on) | at most 10 ps | 1.63 ps | 2.11 ps | 3.85 ps | `driver` |
| `tx_level_error` | at most 5 mV | 2.93 mV | 2.82 mV | 3.70 mV | `driver` |
| `ser4to1_handoff` (kit flip-flops on ck0) | 0 symbols | 0 | 0 | 0 | `ser4to1` |
| `ser4to1_idle` | at most 35 mV | 0.25 mV | 2.73 mV | 0.10 mV | `ser4to1` |
| `strobe_duty` (seeds 1 to 8, after trim and skew) | at most 2 % | 0.33 % | 0.54 % | 0.26 % | `duty` |
| `channel_tan_delta_package` / `_board` | at most 10 % | 3.41 / 3.37 % | same | same | `channel` |

The comparator's aperture delay is 12.9 ps at tt, 16.9 ps at ss and 9.9 ps at ff (schematic, `strongarm` in the CI run of 33a1018), and the lane measures it again at its own corner before it reads any eye.

### Planted faults

Three planted faults come with the parts they test, and `signoff run` plants each in a copy of the project after every other check.

| fault | slip | caught by |
|---|---|---|
| `channel_branch_resistor` | a package dielectric branch with its resistor typed ten times too large | `channel_tan_delta_package` (158 % at every corner), while the channel's loss still reads 7.06 dB |
| `ladder_tap_resistor` | one tap segment of the reference ladder typed ten times too large | `link_training_done`: training around the ss model ends in FAIL in the sweep, and `model_ber` gets no estimate (`signoff sim ... link --corner ss` on a patched copy, and the fault stage of the CI run) |
| `logic_centre_trim_index` | the centring state writes its trims one comparator low | `logic_bench`: two of six cases fail (`signoff sim ... logic` on a patched clone of a17f69c, and `python benches/logic.py --params` on the tt model of the CI run of 33a1018 with the logic of 7f52bdc) |

A fault in the layout waits for a layout.

### Crossed corners

Each block bench also ran once, outside CI, at four corners that cross process, supply, temperature and passives (schematic, `make crossed` on commit 846616e, results and causes in `doc/corners.md`). Of 84 figures 81 are met. The capture hold at the two fast crossings is judged against the slowest Liberty hold and misses by up to 4.5 ps, and the driver's level error is 5.8 mV at ss with fast passives.

### Sign-off run

The last whole `.ci/run` is that of commit 33a1018 on a clean clone: 74 minutes on 8 cores (the unit tests, 468 passed, ran beside the sign-off run for 19 of them, and the fault stage took 19). It ended in SIGNOFF FAIL for two reasons that later commits mend. The offset bench stopped, because its search window for a trim code's shift (2.2 mV a code) no longer held the wider trim of the comparator. The logic bench's four-sigma case trained to done, but its centred thresholds moved 6.06 mV from the nominal case's, against the case's bound of 6.0 mV. All other rows were met apart from `model_ber` (-5.55 at ss, pending) and the flow rows, and two of the three planted faults were caught. The third, the logic fault, could not be judged while `logic_bench` failed without it.

Commit 27c0cbb judges each centring step over 64 word clocks instead of 32, and the four-sigma case's thresholds then move 2.81 mV (`python benches/logic.py --params` on that CI run's tt model, 6 of 6 cases pass). The offset bench now looks for a trim code's shift at 0.3 to 4 mV a code with one more decision, and meets its rows: 4.4 mV worst of 112 comparators after trim, untrimmed sigma 5.9 mV (`signoff sim signoff/eldwell-pam.toml offset --corner ss`). These mends have been run on their benches but not yet through a whole `.ci/run`.

### Cost

The transistor lane takes 3.1 to 3.6 CPU s a simulated bit for 144 symbol times when three lanes and the logic bench share eight cores (runs of 73e6131 and 1386fb9), and 4.0 to 4.4 in the lane runs above, which ran beside a fourth bench and other work on more threads than cores. The aim is 3. Before it the bench characterises its corner (about 7 minutes on two cores: transmitter, channel and strobe path beside the comparators) and trains (about 2 minutes in Icarus), so a lane corner took 32 minutes of wall time with three lanes and the logic bench on eight cores. The `link` bench characterises and trains as well, and the logic bench characterises tt, because benches share no results. The whole CI run therefore took 74 minutes (CI run of 33a1018), against an aim of 30.

## How the lane works

The transmitter maps two bits to a Gray-coded PAM4 level and each level to a three-bit thermometer. `tx_gearbox` hands four symbols a cycle to six quarter-rate serialisers on the 2 GHz phases `ck_tx[3:0]`, three for the current symbol and three for the post-cursor slices. Each serialiser decodes its four windows from pairs of phases and opens one transmission gate a window onto its output. It relaunches d0 and d1 in window 3 (`ck_tx[2]` and `ck_tx[3]` high), so every input changes while its own window is shut, and the gearbox orders each group of four symbols as d2, d3, d0, d1 to match. The source-series-terminated driver holds 15 slices of 750 Ω. Twelve form three main segments, and the three post slices carry the inverted thermometer of the previous symbol, a post-cursor weight of 3/15. Each slice is built from binary-weighted legs, each a resistor in series with its own code FinFET, so the 5-bit pull-up and pull-down codes scale resistor and FinFET together.

`zq_replica` holds three driver slices of pull-up against the 250 Ω reference resistor, three of pull-down against a calibrated pull-up copy, and one trimmed comparator against half the supply. The logic trims that comparator first and then searches both codes, so a code that gives 250 Ω in the replica gives 50 Ω in the driver.

The channel is our own coupled RLGC ladder (package trace, 5 cm of 50 Ω microstrip beside a neighbouring DQ, a via with its stub, a second package trace) with 7.27 dB of loss at 4 GHz (channel model, CI run of 33a1018), about two thirds in the conductors. Its dielectric is six RC branches spread over the sections, which keeps the loss tangent flat within 3.4 % from 0.1 to 16 GHz. Each end carries a 200 fF pad. The receiver terminates the pad to ground with 15 pull-down slices, so the ADC input stays between 0 and 350 mV and the comparators have PMOS inputs.

A resistor ladder makes seven taps. T1, T3 and T5 are the data thresholds, and T0, T2, T4 and T6 sit on the expected levels, so the 3-bit code carries the symbol in its upper two bits and the sign of its error in the lowest. Two flash ADCs of seven StrongARM comparators sample on the rising and falling edges of the forwarded 4 GHz strobe. Each comparator has an SR latch driven in one stage with a keeper, a 6-bit capacitive trim and a calibration switch. Its output is captured one period later on its own clock edge by a flip-flop on the same clock net (`rtl/rx_capture.json` holds the window). The strobe crosses its own copy of the channel, is restored by `strobe_rx` against its own filtered mean, and is delayed by a 7-bit line of 16 coarse stages and 8 gate-load fine steps before `clock_buffers` make `ck_even` and `ck_odd`.

`pam_core` holds the registers, the PRBS generator and checker, the bounded 3-tap FFE on the codes, sign-sign LMS on its outer taps, word alignment and the training sequencer. Training runs the ZQ comparator's trim, both ZQ searches, every comparator's offset, the strobe-delay sweep with the clock enable closed around every code change, word alignment, the ladder, the centring of each data threshold in its eye and the LMS, and ends in done or in FAIL with the failing state in `status`.

## The lane bench

`benches/lane.py` is the sign-off bench `lane`. It starts as the `link` bench does: it characterises every block at its corner, builds the link model and lets `pam_core` train itself around that model in Icarus (cocotb, `tests/logic/corner_training.py`). The trained codes (ZQ pull-up and pull-down, ladder base and span, the 14 comparator trims, strobe delay, `ck_odd` skew and strobe trim) then enter the transistor deck as static control inputs. If training ends in FAIL, the lane is not run and its rows fail for want of figures.

The TX RTL (`rtl/tb/lane_tx_tb.sv`) writes the bits that the gearbox would launch. Each serialiser input is a PWL source with 20 ps edges behind 100 Ω, every edge at the kit flip-flop's clock-to-output delay after its `ck_tx[0]` edge, which the bench measures first at its own corner. The deck then holds the whole transistor lane, both channel instances and the neighbouring DQ. The neighbour is another of our DQs, aligned with the victim: its own PAM4 symbols go through the same FIR setting into the open-circuit levels of our driver, behind the driver's mean impedance and a pad, with every transition shaped by our driver's measured edge and crossing when our own driver would cross for that transition. Its far end carries a pad and the termination's impedance. The bench prints the measured skew between the two pads' crossings (`neighbour_skew_ps`). The comparators carry mismatch seed 1, the same per-device draw (`eldwell/mismatch.py`, a hash of the seed and the hierarchical instance name into `delvtrand`) that the characterisation gave them, so the trained trims meet the offsets they were trained on. The other blocks stay nominal, as they are in the model. Each SR output carries the capture flip-flop's D pin capacitance, each ADC clock carries seven capture flip-flop clock pins beside its comparators, and the bench reads every SR output at both ends of the capture window. The ladder taps start at their DC values, and the bench measures the comparator's aperture delay at its corner before it reads any eye.

The transient runs as two time chunks side by side, each with its own share of the checked symbols. A chunk ramps its supplies from zero and starts its ladder taps at their DC values 2.5 ns before its first own symbol (the first chunk 2.5 ns before the end of the preamble), because the ADC clocks need about that long to come within 0.5 ps of their final edges. The bench fails if the two chunks decide any comparator word differently where they overlap, and prints how far their clocks, input and taps still differ at the cut.

After the transient the bench lines the symbol windows up with the ADC input waveform by correlation and decodes every comparator word as `therm_decode` does. It counts errors against the bits sent, after one alignment offset, and counts every sent bit that was not received as an error. It also prints the RX RTL checker's own count, each comparator's decisions that disagree with the ADC input at its aperture against its tap, the eye at the apertures, the supply power of each group of blocks and of the four transmit phases over the checked symbols, and its CPU seconds a simulated bit. Finally the model of the same corner is run on the lane's own symbols, neighbour and codes (`model/eye.py`), and its worst eye at the apertures is compared with the lane's (`eye_agreement_pct`).

## The error-rate estimate

`benches/link.py` is the sign-off bench `link`. It characterises the corner (`model/characterise.py`, every block as transistors with the lane's loads, about 7 CPU minutes in three ngspice runs at a time), then works on the model alone. The neighbour in the model is the same other DQ as in the lane, with a skew between the two. Within the byte's skew budget of ±15 ps the bench looks for the skew that gives the highest estimate, with the reference centring found at zero skew, and trains `pam_core` in Icarus around the model with the neighbour at that skew. The estimate (`ber_log10`) then uses the logic's own codes, with the driver's levels taken at the trained impedance codes and FIR setting, and each data comparator's own trim step. It adds 2 mV rms of noise and 1.5 ps rms of jitter to every comparison over 131,072 symbols of PRBS31 with an independent PRBS31 on the neighbour.

The bench prints beside it the estimate of the reference centring (`ber_log10_ideal`), which refines delay, skew, receiver trim and the data thresholds by the estimate over the whole pattern, the worst skew (`skew_ps`) and each data threshold's distance from the centre of its own eye (`centre_error_even1_mv` to `centre_error_odd5_mv`). `make skew CORNER=ss` sweeps the skew over half a unit interval either way and writes `doc/skew_ss.md`.

## Getting started

Two commands do all the set-up on a fresh machine. The first characterises the typical corner, trains the logic on its model and runs the transistor lane with the trained codes (about 17 minutes on an otherwise idle machine with three free cores), and the second runs the unit tests and the whole sign-off.

```
make lane
make test
```

`make test` is what `.ci/run` calls. It needs these tools on the PATH: ngspice 45, Icarus Verilog, Yosys and `signoff`, the project's sign-off command. The ASAP7 kit must sit under `$PDK_ROOT/asap7`. Python packages come from PyPI into `.venv`. `make bench B=strongarm CORNER=ss` runs one bench at one corner.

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
