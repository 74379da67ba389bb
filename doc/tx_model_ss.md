# Transmitter model against transistors at ss

Written by `make tx-model CORNER=ss` on 7af7945 from the schematic's prepared netlists. The transistor run is the driver bench's PRBS7 pattern with fir 2 into 50 ohm and the pad, and the model's pad is built from the same corner characterised at the bench's codes (64 DC levels, crossing delays and edges of the basic transitions). Both are compared at the UI centres, clock to pad plus half a UI after each symbol's window opens, from the third symbol on.

| Figure | Value |
|---|---|
| `model_level_difference_mv` | 1.781 |
| `model_level_difference_rms_mv` | 0.8469 |
| `model_dc_difference_mv` | 0.01275 |
| `level_error_mv` | 2.862 |
| `crossing_spread_ps` | 0.9198 |
| `pu_code` | 24 |
| `pd_code` | 22 |
| `model_transitions` | 60 |
| `symbols` | 120 |
