# ZQ testbench tables

Hand-made replica tables for `rtl/tb/zq_tb.sv`, one decimal integer a line, with known answers.

| file | content | answer |
|---|---|---|
| trim_offset_3p3.txt | decision per trim code 0 to 63 for a comparator whose threshold is 3.3 steps low | trim +3 (code 35) |
| pull_up_4mv_a_code.txt | zq pin at 300 mV plus 4 mV a pull-up code, in microvolts | pull-up 13 against a 350 mV trip (12 is the last code below it) |
| pull_down_4mv_a_code.txt | internal node at 420 mV less 4 mV a pull-down code | pull-down 18 against a 350 mV trip (17 is the last code above it) |
| pull_up_shorted.txt | zq pin at 100 to 131 mV, never reaching the trip | FAIL in the pull-up state (status 0x82) |
| trim_garbled.txt | four lines, one of them 2 | the testbench refuses it |
