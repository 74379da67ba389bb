* Behavioural stand-ins for closing the lane bench before the transistor blocks exist.
* Never part of a signed-off deck. Every XSPICE delay is given in ps.

.param bdelay=40p

.model bridge_in adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=15p t_fall=15p)
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p ic=0)

.subckt ser4to1 d0 d1 d2 d3 ck0 ck90 ck180 ck270 q vdd vss
abr [d0 d1 ck180] [dd0 dd1 dck] bridge_in
aff0 dd0 dck null null r0 r0b flop
aff1 dd1 dck null null r1 r1b flop
abo [r0 r1] [a0 a1] bridge_out
bq qi vss v = v(vdd)*(
+ (v(a0)/0.7)*0.25*(1+tanh(40*(v(ck0)-v(vdd)/2)))*(1-tanh(40*(v(ck90)-v(vdd)/2))) +
+ (v(a1)/0.7)*0.25*(1+tanh(40*(v(ck90)-v(vdd)/2)))*(1-tanh(40*(v(ck180)-v(vdd)/2))) +
+ (v(d2)/v(vdd))*0.25*(1+tanh(40*(v(ck180)-v(vdd)/2)))*(1-tanh(40*(v(ck270)-v(vdd)/2))) +
+ (v(d3)/v(vdd))*0.25*(1+tanh(40*(v(ck270)-v(vdd)/2)))*(1-tanh(40*(v(ck0)-v(vdd)/2))))
rq qi q 500
cq q vss 10f
.ends ser4to1

.subckt sst_driver m1 m2 m3 p1 p2 p3 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad vdd vss
bth th vss v = v(vdd)/15*(
+ 4*0.5*(1+tanh(30*(v(m1)-v(vdd)/2))) + 4*0.5*(1+tanh(30*(v(m2)-v(vdd)/2))) +
+ 4*0.5*(1+tanh(30*(v(m3)-v(vdd)/2))) + 0.5*(1+tanh(30*(v(p1)-v(vdd)/2))) +
+ 0.5*(1+tanh(30*(v(p2)-v(vdd)/2))) + 0.5*(1+tanh(30*(v(p3)-v(vdd)/2))))
rout th pad 50
.ends sst_driver

.subckt odt pad en pd0 pd1 pd2 pd3 pd4 vdd vss
rterm pad vss 50
.ends odt

.subckt ref_ladder t0 t1 t2 t3 t4 t5 t6 base0 base1 base2 base3 span0 span1 span2 span3 vdd vss
v0 t0 vss 0.064
v1 t1 vss 0.0985
v2 t2 vss 0.133
v3 t3 vss 0.1675
v4 t4 vss 0.202
v5 t5 vss 0.2365
v6 t6 vss 0.271
.ends ref_ladder

.subckt adc in t0 t1 t2 t3 t4 t5 t6 clk cal
+ tr0_0 tr0_1 tr0_2 tr0_3 tr0_4 tr0_5 tr1_0 tr1_1 tr1_2 tr1_3 tr1_4 tr1_5
+ tr2_0 tr2_1 tr2_2 tr2_3 tr2_4 tr2_5 tr3_0 tr3_1 tr3_2 tr3_3 tr3_4 tr3_5
+ tr4_0 tr4_1 tr4_2 tr4_3 tr4_4 tr4_5 tr5_0 tr5_1 tr5_2 tr5_3 tr5_4 tr5_5
+ tr6_0 tr6_1 tr6_2 tr6_3 tr6_4 tr6_5 q0 q1 q2 q3 q4 q5 q6 vdd vss
b0 x0 vss v = 0.35 + 20*(v(in)-v(t0))
b1 x1 vss v = 0.35 + 20*(v(in)-v(t1))
b2 x2 vss v = 0.35 + 20*(v(in)-v(t2))
b3 x3 vss v = 0.35 + 20*(v(in)-v(t3))
b4 x4 vss v = 0.35 + 20*(v(in)-v(t4))
b5 x5 vss v = 0.35 + 20*(v(in)-v(t5))
b6 x6 vss v = 0.35 + 20*(v(in)-v(t6))
abr [x0 x1 x2 x3 x4 x5 x6 clk] [y0 y1 y2 y3 y4 y5 y6 dclk] bridge_in
af0 y0 dclk null null z0 z0b flop
af1 y1 dclk null null z1 z1b flop
af2 y2 dclk null null z2 z2b flop
af3 y3 dclk null null z3 z3b flop
af4 y4 dclk null null z4 z4b flop
af5 y5 dclk null null z5 z5b flop
af6 y6 dclk null null z6 z6b flop
abo [z0 z1 z2 z3 z4 z5 z6] [q0 q1 q2 q3 q4 q5 q6] bridge_out
.ends adc

.subckt strobe_rx in iref trim0 trim1 trim2 trim3 out vdd vss
rmean in mean 2k
cmean mean vss 0.5p
bout out vss v = v(vdd)*0.5*(1+tanh(60*(v(in)-v(mean))))
.ends strobe_rx

.subckt delay_line in out code0 code1 code2 code3 code4 code5 code6 vdd vss
tline in vss mid vss z0=50 td={bdelay}
rend mid vss 50
bout out vss v = v(vdd)*0.5*(1+tanh(40*(v(mid)-v(vdd)/2)))
.ends delay_line

.subckt clock_buffers in en skew0 skew1 skew2 ck_even ck_odd vdd vss
be ie vss v = v(vdd)*0.5*(1+tanh(40*(v(in)-v(vdd)/2)))
bo io vss v = v(vdd)*0.5*(1-tanh(40*(v(in)-v(vdd)/2)))
re ie ck_even 100
ro io ck_odd 100
ce ck_even vss 5f
co ck_odd vss 5f
.ends clock_buffers

.subckt pad pad vss
cpad pad vss 200f
.ends pad

.subckt channel a_in a_out b_in b_out vss
ta a_in vss am vss z0=50 td=300p
ra am a_out 25
ca a_out vss 0.5p
tb b_in vss b_out vss z0=50 td=300p
.ends channel
