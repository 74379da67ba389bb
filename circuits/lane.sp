* eldwell-pam lane: transmit slice, pads, receiver and strobe path
.subckt lane
+ ck0 ck90 ck180 ck270
+ s0d0 s0d1 s0d2 s0d3 s1d0 s1d1 s1d2 s1d3 s2d0 s2d1 s2d2 s2d3 s3d0 s3d1 s3d2 s3d3 s4d0 s4d1
+ s4d2 s4d3 s5d0 s5d1 s5d2 s5d3 s6d0 s6d1 s6d2 s6d3 s7d0 s7d1 s7d2 s7d3 s8d0 s8d1 s8d2 s8d3
+ dq_tx dq_rx dqs_rx iref
+ pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 odt_en
+ base0 base1 base2 base3 span0 span1 span2 span3 cal
+ e0_0 e0_1 e0_2 e0_3 e0_4 e0_5 e0_6 e0_7 e1_0 e1_1 e1_2 e1_3 e1_4 e1_5 e1_6 e1_7 e2_0 e2_1 e2_2 e2_3 e2_4 e2_5 e2_6 e2_7
+ e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7 e4_0 e4_1 e4_2 e4_3 e4_4 e4_5 e4_6 e4_7 e5_0 e5_1 e5_2 e5_3 e5_4 e5_5 e5_6 e5_7
+ e6_0 e6_1 e6_2 e6_3 e6_4 e6_5 e6_6 e6_7
+ o0_0 o0_1 o0_2 o0_3 o0_4 o0_5 o0_6 o0_7 o1_0 o1_1 o1_2 o1_3 o1_4 o1_5 o1_6 o1_7 o2_0 o2_1 o2_2 o2_3 o2_4 o2_5 o2_6 o2_7
+ o3_0 o3_1 o3_2 o3_3 o3_4 o3_5 o3_6 o3_7 o4_0 o4_1 o4_2 o4_3 o4_4 o4_5 o4_6 o4_7 o5_0 o5_1 o5_2 o5_3 o5_4 o5_5 o5_6 o5_7
+ o6_0 o6_1 o6_2 o6_3 o6_4 o6_5 o6_6 o6_7
+ code0 code1 code2 code3 code4 code5 code6 skew0 skew1 skew2 strim0 strim1 strim2 strim3
+ ck_en
+ qe0 qe1 qe2 qe3 qe4 qe5 qe6 qo0 qo1 qo2 qo3 qo4 qo5 qo6 ck_even ck_odd
+ vdd_ser vdd_drv vdd_rx vdd_stb vss

* window decode shared by the serialisers
xphases ck0 ck90 ck180 ck270
+ open0_1 open1_1 open2_1 open3_1 shut0_1 shut1_1 shut2_1 shut3_1 idle_1
+ open0_2 open1_2 open2_2 open3_2 shut0_2 shut1_2 shut2_2 shut3_2 idle_2
+ open0_3 open1_3 open2_3 open3_3 shut0_3 shut1_3 shut2_3 shut3_3 idle_3
+ open0_4 open1_4 open2_4 open3_4 shut0_4 shut1_4 shut2_4 shut3_4 idle_4
+ open0_5 open1_5 open2_5 open3_5 shut0_5 shut1_5 shut2_5 shut3_5 idle_5
+ open0_6 open1_6 open2_6 open3_6 shut0_6 shut1_6 shut2_6 shut3_6 idle_6
+ open0_7 open1_7 open2_7 open3_7 shut0_7 shut1_7 shut2_7 shut3_7 idle_7
+ open0_8 open1_8 open2_8 open3_8 shut0_8 shut1_8 shut2_8 shut3_8 idle_8
+ open0_9 open1_9 open2_9 open3_9 shut0_9 shut1_9 shut2_9 shut3_9 idle_9
+ vdd_ser vss tx_phases

* serialisers m1 m2 m3 p1 p2 p3 q1 q2 q3
xser_m1 s0d0 s0d1 s0d2 s0d3 ck0 ck90 ck180 ck270 open0_1 open1_1 open2_1 open3_1 shut0_1 shut1_1 shut2_1 shut3_1 idle_1
+ m1 vdd_ser vss ser4to1
xser_m2 s1d0 s1d1 s1d2 s1d3 ck0 ck90 ck180 ck270 open0_2 open1_2 open2_2 open3_2 shut0_2 shut1_2 shut2_2 shut3_2 idle_2
+ m2 vdd_ser vss ser4to1
xser_m3 s2d0 s2d1 s2d2 s2d3 ck0 ck90 ck180 ck270 open0_3 open1_3 open2_3 open3_3 shut0_3 shut1_3 shut2_3 shut3_3 idle_3
+ m3 vdd_ser vss ser4to1
xser_p1 s3d0 s3d1 s3d2 s3d3 ck0 ck90 ck180 ck270 open0_4 open1_4 open2_4 open3_4 shut0_4 shut1_4 shut2_4 shut3_4 idle_4
+ p1 vdd_ser vss ser4to1
xser_p2 s4d0 s4d1 s4d2 s4d3 ck0 ck90 ck180 ck270 open0_5 open1_5 open2_5 open3_5 shut0_5 shut1_5 shut2_5 shut3_5 idle_5
+ p2 vdd_ser vss ser4to1
xser_p3 s5d0 s5d1 s5d2 s5d3 ck0 ck90 ck180 ck270 open0_6 open1_6 open2_6 open3_6 shut0_6 shut1_6 shut2_6 shut3_6 idle_6
+ p3 vdd_ser vss ser4to1
xser_q1 s6d0 s6d1 s6d2 s6d3 ck0 ck90 ck180 ck270 open0_7 open1_7 open2_7 open3_7 shut0_7 shut1_7 shut2_7 shut3_7 idle_7
+ q1 vdd_ser vss ser4to1
xser_q2 s7d0 s7d1 s7d2 s7d3 ck0 ck90 ck180 ck270 open0_8 open1_8 open2_8 open3_8 shut0_8 shut1_8 shut2_8 shut3_8 idle_8
+ q2 vdd_ser vss ser4to1
xser_q3 s8d0 s8d1 s8d2 s8d3 ck0 ck90 ck180 ck270 open0_9 open1_9 open2_9 open3_9 shut0_9 shut1_9 shut2_9 shut3_9 idle_9
+ q3 vdd_ser vss ser4to1

* driver and transmit pad
xdriver m1 m2 m3 p1 p2 p3 q1 q2 q3 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 dq_tx vdd_drv vss sst_driver
xpad_tx dq_tx vss pad

* receive pad, termination and ladder
xpad_rx dq_rx vss pad
xodt_rx dq_rx odt_en pd0 pd1 pd2 pd3 pd4 vdd_rx vss odt
xladder t0 t1 t2 t3 t4 t5 t6 base0 base1 base2 base3 span0 span1 span2 span3 vdd_rx vss ref_ladder

* half-rate flash ADCs
xadc_even dq_rx t0 t1 t2 t3 t4 t5 t6 ck_even cal
+ e0_0 e0_1 e0_2 e0_3 e0_4 e0_5 e0_6 e0_7 e1_0 e1_1 e1_2 e1_3 e1_4 e1_5 e1_6 e1_7 e2_0 e2_1 e2_2 e2_3 e2_4 e2_5 e2_6 e2_7
+ e3_0 e3_1 e3_2 e3_3 e3_4 e3_5 e3_6 e3_7 e4_0 e4_1 e4_2 e4_3 e4_4 e4_5 e4_6 e4_7 e5_0 e5_1 e5_2 e5_3 e5_4 e5_5 e5_6 e5_7
+ e6_0 e6_1 e6_2 e6_3 e6_4 e6_5 e6_6 e6_7 qe0 qe1 qe2 qe3 qe4 qe5 qe6 vdd_rx vss adc
xadc_odd dq_rx t0 t1 t2 t3 t4 t5 t6 ck_odd cal
+ o0_0 o0_1 o0_2 o0_3 o0_4 o0_5 o0_6 o0_7 o1_0 o1_1 o1_2 o1_3 o1_4 o1_5 o1_6 o1_7 o2_0 o2_1 o2_2 o2_3 o2_4 o2_5 o2_6 o2_7
+ o3_0 o3_1 o3_2 o3_3 o3_4 o3_5 o3_6 o3_7 o4_0 o4_1 o4_2 o4_3 o4_4 o4_5 o4_6 o4_7 o5_0 o5_1 o5_2 o5_3 o5_4 o5_5 o5_6 o5_7
+ o6_0 o6_1 o6_2 o6_3 o6_4 o6_5 o6_6 o6_7 qo0 qo1 qo2 qo3 qo4 qo5 qo6 vdd_rx vss adc

* strobe path
xpad_dqs dqs_rx vss pad
xodt_dqs dqs_rx odt_en pd0 pd1 pd2 pd3 pd4 vdd_stb vss odt
xstrobe_rx dqs_rx iref strim0 strim1 strim2 strim3 strobe vdd_stb vss strobe_rx
xdelay strobe strobe_late code0 code1 code2 code3 code4 code5 code6 vdd_stb vss delay_line
xclocks strobe_late ck_en skew0 skew1 skew2 ck_even ck_odd vdd_stb vss clock_buffers
.ends lane
