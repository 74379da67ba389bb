# eldwell-pam

eldwell-pam is a PAM4 DQ slice at 8 GBd (16 Gb/s per pin) for the DRAM interface of a mobile application processor, on the ASAP7 predictive FinFET kit at 0.7 V ±5 % from 0 to 100 °C. It sends multilevel baseband symbols on one single-ended line and receives them with a small flash ADC, so equalisation lives in logic. Circuits are hand-written SPICE, the logic is SystemVerilog, and the scripts are Python.

```
 word_tx ─► prbs/pam_map ─► tx_gearbox ─► 6 x ser4to1 ─► sst_driver ─► pad ═ channel ═ pad ─┬─► odt
 clk_word 500 MHz            (ck_tx0, 24 bits)  ck_tx[3:0]   15 slices, FIR 3/15   neighbour DQ ├─► adc_even (7 x strongarm)
                                                                                  from bench   └─► adc_odd  (7 x strongarm)
 word_rx ◄─ prbs_check ◄─ therm_decode ◄─ rx_gearbox ◄── 14 SR outputs ◄──────────────────────────── ▲ 7 taps ◄─ ref_ladder
                                          (4 GHz strobe)                                            │ ck_even, ck_odd
                                   dqs pad ═ channel copy ═ pad ─► odt, strobe_rx ─► delay_line ─► clock_buffers
```

## Results

The lane carries data through every block in transistors, but it has not yet decoded it. In the first whole sign-off run, the comparators decided about 65 mV below their intended thresholds (a level-0 symbol at 81 mV at the ADC input set three of the seven comparators), so the PRBS checker never locked, although the eye at the ADC input was open by 37 mV at tt. A block run then showed that the ladder taps, started from 0 V, were still far from their settled values when the data arrived (see `doc/failures.md`). The bench now starts them settled, and no whole lane run has confirmed that yet. Every figure below comes from the sign-off run of commit 067a22a (`signoff run signoff/eldwell-pam.toml`, no mismatch in the lane, seed 1 in the strobe bench), and the status column says whether the specification's row is met.

| row | limit | result | source | status |
|---|---|---|---|---|
| `prbs_typical`, PRBS7 at tt | 0 errors | checker never locked, 0 of 256 bits compared | schematic, `lane` at tt | not met |
| `prbs`, every corner | 0 errors | 0 of 256 bits compared at tt and ss, 128 at ff | schematic, `lane` | not met |
| `prbs_bits` | at least 254 | 0, 0 and 128 bits (tt, ss, ff) | schematic, `lane` | not met |
| `energy` at tt | at most 0.9 pJ/bit | 0.300 pJ/bit (4.81 mW) | schematic, `lane` at tt | met |
| `channel_loss` | 7.0 to 7.5 dB | 7.26 dB at every corner | channel model, `channel` deck and `tests/test_channel.py` | met in the test, refused by the tool (pending) |
| `delay_range` | at least 140 ps | 192 ps at ff, 239 ps at tt, 320 ps at ss | schematic, `strobe`, seed 1 | met |
| `delay_step` | at most 4 ps | 2.86 ps at ss | schematic, `strobe`, seed 1 | met |
| `delay_monotonic` | at least 0 ps | 0.17 ps at ss | schematic, `strobe`, seed 1 | met |
| eye at the ADC input, tt | none yet | 37.7 mV even, 37.4 mV odd, sampled at 0.57 and 0.55 UI | schematic, `lane` at tt | printed |

The lane's supply power at tt over the 128 checked symbols is 3.55 mW in the driver and its predrivers (including the termination's share), 0.04 mW in the serialisers, 0.41 mW in the ladder and comparators, and 0.80 mW in the strobe path and clock buffers. The other rows of the specification are not built yet and stand in `signoff/pending`.

### Cost

A 2.4 ns slice of the lane at tt (transmitter, channels and strobe path in transistors, the ADCs still as stand-ins) took 212 CPU seconds, about 5.5 s for each of its 38 bits. The whole transistor lane at tt then took 2,561 CPU seconds for 144 symbols, 8.9 s a simulated bit, and about 2,600 s at ss and ff. The three corners run side by side, so the whole sign-off (`make test`) took about 52 minutes on 8 cores, of which the lane is nearly all. In a 1.2 ns slice of the partial lane, the 38 kit flip-flops that feed the serialisers and capture the comparators took 65 of its 114 CPU seconds.

## How the lane works

The transmitter maps two bits to a Gray-coded PAM4 level and each level to a three-bit thermometer. `tx_gearbox` hands four symbols a cycle to six quarter-rate serialisers on the 2 GHz phases `ck_tx[3:0]`, three for the current symbol and three for the post-cursor slices. `ser4to1` relaunches its inputs d0 and d1 on `ck_tx[2]`, so every input changes while its own window is shut, and the gearbox orders each group of four symbols as d2, d3, d0, d1 to match. The source-series-terminated driver holds 15 slices of 750 Ω. Twelve form three main segments, and the three post slices carry the inverted thermometer of the previous symbol, a post-cursor weight of 3/15. Each slice is built from binary-weighted legs, each a resistor in series with its own code FinFET, so the 5-bit pull-up and pull-down codes scale resistor and FinFET together and take up the resistor's spread as well.

The channel is our own coupled RLGC ladder (package trace, 5 cm of 50 Ω microstrip beside a neighbouring DQ, a via with its stub, a second package trace) with 7.26 dB of loss at 4 GHz. Each end carries a 200 fF pad. The receiver terminates the pad to ground with 15 pull-down slices, so the ADC input stays between 0 and 350 mV and the comparators have PMOS inputs.

A resistor ladder makes seven taps. T1, T3 and T5 are the data thresholds, and T0, T2, T4 and T6 sit on the expected levels, so the 3-bit code carries the symbol in its upper two bits and the sign of its error in the lowest. Two flash ADCs of seven StrongARM comparators sample on the rising and falling edges of the forwarded 4 GHz strobe. Each comparator has a NOR SR latch, a 6-bit capacitive trim and a calibration switch, and its output is captured one period later on its own clock edge. The strobe crosses its own copy of the channel, is restored by `strobe_rx` against its own filtered mean, and is delayed by a 7-bit line of 16 coarse stages and 8 gate-load fine steps before `clock_buffers` make `ck_even` and `ck_odd`.

## The lane bench

`benches/lane.py` is the sign-off bench `lane`. The TX RTL (`rtl/tb/lane_tx_tb.sv`) writes the bits that PWL sources with 20 ps edges feed into 24 kit flip-flops on `ck_tx[0]`. The deck then holds the whole transistor lane, both channel instances, the neighbour driven with its own PAM4 pattern through 50 Ω on the victim's clock, and 14 kit flip-flops that capture the SR outputs. After the transient the bench lines the symbol windows up with the ADC input waveform by correlation, reads each comparator's decision from its capture flip-flop, and feeds them to the RX RTL (`rtl/tb/lane_rx_tb.sv`), whose PRBS7 checker counts the errors. It sends 16 symbols of preamble and eight words (128 symbols, 256 bits) that are checked, one symbol more than a PRBS7 period because the receiver works on whole words. It also prints the eye height at the ADC input at both sampling instants, the supply power of each group of blocks over the checked symbols, and its own CPU time.

The lane runs without mismatch for now. The per-device draw (`eldwell/mismatch.py`, a hash of the seed and the hierarchical instance name into `delvtrand`) is written and tested, and waits for the offset bench and the trims that the logic will train. The kit flip-flops of the bench are taken from the kit's extracted netlists with their wire resistors shorted and their capacitance kept, which costs a fifth of the CPU time. The codes in `benches/lane_codes.json` were set by hand at tt and are used at ss and ff too, until training on the model sets them per corner.

## Getting started

Two commands do all the set-up on a fresh machine. The first runs the transistor lane at the typical corner with the committed codes, and the second runs the unit tests and the whole sign-off.

```
make lane
make test
```

`make test` is what `.ci/run` calls. It needs these tools on the PATH: ngspice 45, Icarus Verilog, Yosys and `signoff`, the project's sign-off command. The ASAP7 kit must sit under `$PDK_ROOT/asap7`. Python packages come from PyPI into `.venv`.

`signoff run signoff/eldwell-pam.toml` runs every bench at every corner and judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which lists each row, cell and fault that is not met or not built yet, with its reason.

## Layout of the repository

| folder | content |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the parents `adc` and `lane` |
| `rtl/` | SystemVerilog of the logic, testbenches in `rtl/tb/` |
| `benches/` | block benches (plain ngspice decks) and the command benches `lane.py` and `strobe.py` |
| `eldwell/` | Python: ngspice runner, mismatch draw, channel and lane measurements, RTL wrappers |
| `model/` | the link model (not built yet, so the folder is absent) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests (`tests/cases/` for inputs we write, `tests/fixtures/` for inputs from elsewhere) |
| `doc/` | design review, failure notes and plots |
