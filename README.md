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

RESULTS_TABLE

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
| `model/` | the link model (not built yet) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests (`tests/cases/` for inputs we write, `tests/fixtures/` for inputs from elsewhere) |
| `doc/` | design review, failure notes and plots |
