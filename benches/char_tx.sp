char_tx: window decode, serialisers and driver into 50 ohm, every transition between driver states
.include @header@
.include @netlist@
Vserialiser vddserialiser 0 {vdd}
Vdriver vdddriver 0 {vdd}
Vcodes vddcodes 0 {vdd}

* impedance codes, set by the control block
Vpu0 pu0 0 0
Vpu1 pu1 0 0
Vpu2 pu2 0 0
Vpu3 pu3 0 0
Vpu4 pu4 0 0
Vpd0 pd0 0 0
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0
Vpd4 pd4 0 0

* 2 GHz phases behind 25 ohm with 20 ps edges, starting in window 2 so the
* relaunch latches are open at the operating point; ck0 rises at 200 ps
Vphase0 phase0 0 pulse(0 {vdd} 190p 20p 20p 230p 500p)
Vphase90 phase90 0 pulse({vdd} 0 65p 20p 20p 230p 500p)
Vphase180 phase180 0 pulse({vdd} 0 190p 20p 20p 230p 500p)
Vphase270 phase270 0 pulse(0 {vdd} 65p 20p 20p 230p 500p)
Rphase0 phase0 ck0 25
Rphase90 phase90 ck90 25
Rphase180 phase180 ck180 25
Rphase270 phase270 ck270 25

* serialiser inputs behind 100 ohm, 20 ps edges, launched after each ck0 edge
* as the gearbox flip-flops would
@data@

Xphases ck0 ck90 ck180 ck270
+ open0_1 open1_1 open2_1 open3_1 shut0_1 shut1_1 shut2_1 shut3_1 idle_1
+ open0_2 open1_2 open2_2 open3_2 shut0_2 shut1_2 shut2_2 shut3_2 idle_2
+ open0_3 open1_3 open2_3 open3_3 shut0_3 shut1_3 shut2_3 shut3_3 idle_3
+ open0_4 open1_4 open2_4 open3_4 shut0_4 shut1_4 shut2_4 shut3_4 idle_4
+ open0_5 open1_5 open2_5 open3_5 shut0_5 shut1_5 shut2_5 shut3_5 idle_5
+ open0_6 open1_6 open2_6 open3_6 shut0_6 shut1_6 shut2_6 shut3_6 idle_6
+ open0_7 open1_7 open2_7 open3_7 shut0_7 shut1_7 shut2_7 shut3_7 idle_7
+ open0_8 open1_8 open2_8 open3_8 shut0_8 shut1_8 shut2_8 shut3_8 idle_8
+ open0_9 open1_9 open2_9 open3_9 shut0_9 shut1_9 shut2_9 shut3_9 idle_9
+ vddserialiser 0 tx_phases
Xserm1 m1_d0 m1_d1 m1_d2 m1_d3 ck0 ck90 ck180 ck270
+ open0_1 open1_1 open2_1 open3_1 shut0_1 shut1_1 shut2_1 shut3_1 idle_1 m1 vddserialiser 0 ser4to1
Xserm2 m2_d0 m2_d1 m2_d2 m2_d3 ck0 ck90 ck180 ck270
+ open0_2 open1_2 open2_2 open3_2 shut0_2 shut1_2 shut2_2 shut3_2 idle_2 m2 vddserialiser 0 ser4to1
Xserm3 m3_d0 m3_d1 m3_d2 m3_d3 ck0 ck90 ck180 ck270
+ open0_3 open1_3 open2_3 open3_3 shut0_3 shut1_3 shut2_3 shut3_3 idle_3 m3 vddserialiser 0 ser4to1
Xserp1 p1_d0 p1_d1 p1_d2 p1_d3 ck0 ck90 ck180 ck270
+ open0_4 open1_4 open2_4 open3_4 shut0_4 shut1_4 shut2_4 shut3_4 idle_4 p1 vddserialiser 0 ser4to1
Xserp2 p2_d0 p2_d1 p2_d2 p2_d3 ck0 ck90 ck180 ck270
+ open0_5 open1_5 open2_5 open3_5 shut0_5 shut1_5 shut2_5 shut3_5 idle_5 p2 vddserialiser 0 ser4to1
Xserp3 p3_d0 p3_d1 p3_d2 p3_d3 ck0 ck90 ck180 ck270
+ open0_6 open1_6 open2_6 open3_6 shut0_6 shut1_6 shut2_6 shut3_6 idle_6 p3 vddserialiser 0 ser4to1
Xserq1 q1_d0 q1_d1 q1_d2 q1_d3 ck0 ck90 ck180 ck270
+ open0_7 open1_7 open2_7 open3_7 shut0_7 shut1_7 shut2_7 shut3_7 idle_7 q1 vddserialiser 0 ser4to1
Xserq2 q2_d0 q2_d1 q2_d2 q2_d3 ck0 ck90 ck180 ck270
+ open0_8 open1_8 open2_8 open3_8 shut0_8 shut1_8 shut2_8 shut3_8 idle_8 q2 vddserialiser 0 ser4to1
Xserq3 q3_d0 q3_d1 q3_d2 q3_d3 ck0 ck90 ck180 ck270
+ open0_9 open1_9 open2_9 open3_9 shut0_9 shut1_9 shut2_9 shut3_9 idle_9 q3 vddserialiser 0 ser4to1

* driver into 50 ohm, which stands for the channel; the pads belong to the
* channel response
* A 1 Gohm shunt on every node lets the operating point converge at ff, where
* it failed at ck0; it takes under 1 nA, 0.3 mV from a latch held 375 ps.
.option rshunt=1e9
Xdriver m1 m2 m3 p1 p2 p3 q1 q2 q3 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad vdddriver 0
+ sst_driver
Rload pad sense 50
Vsense sense 0 0

.control
let supply = @vcodes[dc]
let level = 0
foreach bit 0 1 2 3 4
  let level = (floor(@pu@/2^$bit) - 2*floor(@pu@/2^($bit + 1)))*supply
  alter vpu$bit dc = $&level
  let level = (floor(@pd@/2^$bit) - 2*floor(@pd@/2^($bit + 1)))*supply
  alter vpd$bit dc = $&level
end
tran 1p @stop@ 0 2p
set wr_singlescale
set wr_vecnames
wrdata tx.txt v(pad) v(ck0) v(m1) v(p1) v(q1)
.endc
.end
