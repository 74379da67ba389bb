* Half-rate 3-bit flash ADC, seven comparators against the ladder taps
.subckt adc in t0 t1 t2 t3 t4 t5 t6 clk cal
+ tr0_0 tr0_1 tr0_2 tr0_3 tr0_4 tr0_5 tr0_6 tr0_7
+ tr1_0 tr1_1 tr1_2 tr1_3 tr1_4 tr1_5 tr1_6 tr1_7
+ tr2_0 tr2_1 tr2_2 tr2_3 tr2_4 tr2_5 tr2_6 tr2_7
+ tr3_0 tr3_1 tr3_2 tr3_3 tr3_4 tr3_5 tr3_6 tr3_7
+ tr4_0 tr4_1 tr4_2 tr4_3 tr4_4 tr4_5 tr4_6 tr4_7
+ tr5_0 tr5_1 tr5_2 tr5_3 tr5_4 tr5_5 tr5_6 tr5_7
+ tr6_0 tr6_1 tr6_2 tr6_3 tr6_4 tr6_5 tr6_6 tr6_7
+ q0 q1 q2 q3 q4 q5 q6 vdd vss

* comparator k against tap k, qb left inside
x0 in t0 clk cal tr0_0 tr0_1 tr0_2 tr0_3 tr0_4 tr0_5 tr0_6 tr0_7 q0 qb0 vdd vss strongarm
x1 in t1 clk cal tr1_0 tr1_1 tr1_2 tr1_3 tr1_4 tr1_5 tr1_6 tr1_7 q1 qb1 vdd vss strongarm
x2 in t2 clk cal tr2_0 tr2_1 tr2_2 tr2_3 tr2_4 tr2_5 tr2_6 tr2_7 q2 qb2 vdd vss strongarm
x3 in t3 clk cal tr3_0 tr3_1 tr3_2 tr3_3 tr3_4 tr3_5 tr3_6 tr3_7 q3 qb3 vdd vss strongarm
x4 in t4 clk cal tr4_0 tr4_1 tr4_2 tr4_3 tr4_4 tr4_5 tr4_6 tr4_7 q4 qb4 vdd vss strongarm
x5 in t5 clk cal tr5_0 tr5_1 tr5_2 tr5_3 tr5_4 tr5_5 tr5_6 tr5_7 q5 qb5 vdd vss strongarm
x6 in t6 clk cal tr6_0 tr6_1 tr6_2 tr6_3 tr6_4 tr6_5 tr6_6 tr6_7 q6 qb6 vdd vss strongarm
.ends adc
