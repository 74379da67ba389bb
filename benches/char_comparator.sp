char_comparator: aperture of the ADC comparators with their own mismatch, on the ladder taps
.include @header@
@cells@

* the comparators of one ADC that a run measures, each on its own input so that each
* can be searched
.subckt char_adc in0 in1 in2 in3 in4 in5 in6 t0 t1 t2 t3 t4 t5 t6 clk cal
+ tr0_0 tr0_1 tr0_2 tr0_3 tr0_4 tr0_5 tr0_6 tr0_7 tr1_0 tr1_1 tr1_2 tr1_3 tr1_4 tr1_5 tr1_6 tr1_7
+ tr2_0 tr2_1 tr2_2 tr2_3 tr2_4 tr2_5 tr2_6 tr2_7 tr3_0 tr3_1 tr3_2 tr3_3 tr3_4 tr3_5 tr3_6 tr3_7
+ tr4_0 tr4_1 tr4_2 tr4_3 tr4_4 tr4_5 tr4_6 tr4_7 tr5_0 tr5_1 tr5_2 tr5_3 tr5_4 tr5_5 tr5_6 tr5_7
+ tr6_0 tr6_1 tr6_2 tr6_3 tr6_4 tr6_5 tr6_6 tr6_7
+ q0 q1 q2 q3 q4 q5 q6 vdd vss
@comparators@
.ends char_adc

Vrx vddrx 0 {vdd}
Vbench vddbench 0 {vdd}

* ladder at the codes of the run, taps started at their DC values
@ladder@
Xladder t0 t1 t2 t3 t4 t5 t6 base0 base1 base2 base3 span0 span1 span2 span3 vddrx 0 ref_ladder

* clocks at 4 GHz, 20 ps edges through a kit buffer each, ck_odd half a period
* after ck_even
Vclock_even clock_even 0 pulse(0 {vdd} @first@ 20p 20p 105p 250p)
Vclock_odd clock_odd 0 pulse(0 {vdd} @first_odd@ 20p 20p 105p 250p)
Xbuffer_even 0 vddbench clock_even ck_even BUFx4_ASAP7_75t_R
Xbuffer_odd 0 vddbench clock_odd ck_odd BUFx4_ASAP7_75t_R
* clock pins of the comparators that the run leaves out
@clock_load@

* each input through the receive pad's Thevenin resistance and capacitance
@inputs@

Xadc_even ine0 ine1 ine2 ine3 ine4 ine5 ine6 t0 t1 t2 t3 t4 t5 t6 ck_even 0
@trim_even@
+ qe0 qe1 qe2 qe3 qe4 qe5 qe6 vddrx 0 char_adc
Xadc_odd ino0 ino1 ino2 ino3 ino4 ino5 ino6 t0 t1 t2 t3 t4 t5 t6 ck_odd 0
@trim_odd@
+ qo0 qo1 qo2 qo3 qo4 qo5 qo6 vddrx 0 char_adc

* the capture flip-flops' D pins and the wire to them
@loads@

.ic @initial@
.tran 1p @stop@ 0 2p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata comparator.txt v(ck_even) v(ck_odd) @saved@
.endc
.end
