* sst_driver: segmented SST PAM4 driver, 15 slices of 750 ohm
*
* A slice is six legs in parallel, weighted 20 (always on), 1, 2, 4, 8 and
* 16. Each leg is a code FinFET at the rail, a data switch and a resistor at
* the pad, so the code scales resistor and FinFETs together and takes up the
* 20 % resistor spread as well as the FinFETs'. A single fixed resistor behind
* one coded FinFET cannot do both: the FinFET must then take up the resistor
* spread too, its share of the slice reaches 44 % at ff, which on the kit's
* I-V curves puts the mid-swing states near 59 ohm, and ss to ff needs a
* factor of 4.8 in FinFET strength. A switch shared by all legs of a slice was
* tried first. The shared node of a slice that turns off then discharges into
* the pad through the legs, which left up to 15 mV of tail at the eye centre
* at tt.
*
* The four slices of a main segment are one slice with four times the fins
* and a quarter of the resistance. An m=4 subcircuit instance does not scale
* the OSDI FinFETs in ngspice 45, so it is not used. A merged internal net
* carries one wire load instead of four, small beside its junctions.
*
* Each of the three post slices is split into a 900 ohm leg group on the
* previous symbol and a 4.5 kohm group on the symbol before it, both on the
* same codes, so a post slice is still 750 ohm and the post-cursor weights
* are 2.5/15 and 0.5/15.

* predriver for a main segment, inverting
* fanout about 4 a stage into the 816 switch fins (about 41 fF)
* With equal gate edges a slice turns up at the pad 1.4 ps later than it
* turns down at ss, so the last stage pulls down harder and the gate falls
* about 1.3 ps ahead of its rise. Up and down then agree within 0.8 ps at
* the pad at ss and ff.
.subckt sst_predriver4 in gate vdd vss
Np1 stage1 in vdd vdd pmos_lvt l=20n nfin=4
Nn1 stage1 in vss vss nmos_lvt l=20n nfin=4
Np2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=16
Nn2 stage2 stage1 vss vss nmos_lvt l=20n nfin=16
Np3 gate stage2 vdd vdd pmos_lvt l=20n nfin=68
Nn3 gate stage2 vss vss nmos_lvt l=20n nfin=66
.ends

* predrivers for the post leg groups
* A skew between main and post gates moves every transition that turns
* slices up and down at once, so the post predrivers must switch with the
* main one. Each keeps the main first stage, so every serialiser sees the
* same load, and a dummy inverter brings that stage's load to 15 fins
* (not the main's 16, because the wire loads do not scale).
* 900 ohm group, 85 switch fins a side. A last stage of 16 puts its gate
* within 0.5 ps of the main gate at ss and ff; 14, the main's fanout, was
* about a picosecond late.
.subckt sst_predriver_post in gate vdd vss
Np1 stage1 in vdd vdd pmos_lvt l=20n nfin=4
Nn1 stage1 in vss vss nmos_lvt l=20n nfin=4
Npdummy dummy stage1 vdd vdd pmos_lvt l=20n nfin=11
Nndummy dummy stage1 vss vss nmos_lvt l=20n nfin=11
Np2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=4
Nn2 stage2 stage1 vss vss nmos_lvt l=20n nfin=4
Np3 gate stage2 vdd vdd pmos_lvt l=20n nfin=16
Nn3 gate stage2 vss vss nmos_lvt l=20n nfin=16
.ends

* 4.5 kohm group, 18 switch fins a side
* Sized down to its own load, a predriver of 1 and 2 fin stages moved 2 to
* 4 ps against the main gate between ss and ff, one fin at a time. This one
* is half the 900 ohm predriver with a 14-fin dummy inverter on its gate,
* which brings the gate load near half that group's. It then tracks the
* main gate within 0.8 ps at ss and ff for about a tenth more charge.
.subckt sst_predriver_second in gate vdd vss
Np1 stage1 in vdd vdd pmos_lvt l=20n nfin=4
Nn1 stage1 in vss vss nmos_lvt l=20n nfin=4
Npdummy dummy stage1 vdd vdd pmos_lvt l=20n nfin=13
Nndummy dummy stage1 vss vss nmos_lvt l=20n nfin=13
Np2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=2
Nn2 stage2 stage1 vss vss nmos_lvt l=20n nfin=2
Np3 gate stage2 vdd vdd pmos_lvt l=20n nfin=8
Nn3 gate stage2 vss vss nmos_lvt l=20n nfin=8
Npload load gate vdd vdd pmos_slvt l=20n nfin=14
Nnload load gate vss vss nmos_slvt l=20n nfin=14
.ends

* four slices merged (main segment)
.subckt sst_slice4 gate pad pub0 pub1 pub2 pub3 pub4 pd0 pd1 pd2 pd3 pd4 vdd vss
* pull-up code FETs at the rail, base leg always on
* two fins a unit for code and switch: together 28 % of the leg, which
* keeps the leg linear and puts the tt code at 15 of 0 to 31
Npcodebase upcodebase vss vdd vdd pmos_slvt l=20n nfin=160
Npcode0 upcode0 pub0 vdd vdd pmos_slvt l=20n nfin=8
Npcode1 upcode1 pub1 vdd vdd pmos_slvt l=20n nfin=16
Npcode2 upcode2 pub2 vdd vdd pmos_slvt l=20n nfin=32
Npcode3 upcode3 pub3 vdd vdd pmos_slvt l=20n nfin=64
Npcode4 upcode4 pub4 vdd vdd pmos_slvt l=20n nfin=128
* data switches, one a leg, so a slice that turns off strands its charge
* at the rail instead of dumping it into the pad
Npswitchbase upbase gate upcodebase vdd pmos_slvt l=20n nfin=160
Npswitch0 up0 gate upcode0 vdd pmos_slvt l=20n nfin=8
Npswitch1 up1 gate upcode1 vdd pmos_slvt l=20n nfin=16
Npswitch2 up2 gate upcode2 vdd pmos_slvt l=20n nfin=32
Npswitch3 up3 gate upcode3 vdd pmos_slvt l=20n nfin=64
Npswitch4 up4 gate upcode4 vdd pmos_slvt l=20n nfin=128
* resistors, 72 % of each leg
Rupbase upbase pad {240*rfactor}
Rup0 up0 pad {4800*rfactor}
Rup1 up1 pad {2400*rfactor}
Rup2 up2 pad {1200*rfactor}
Rup3 up3 pad {600*rfactor}
Rup4 up4 pad {300*rfactor}

* pull-down, same fins as the pull-up on a larger resistor because the NMOS
* is stronger
Nncodebase downcodebase vdd vss vss nmos_slvt l=20n nfin=160
Nncode0 downcode0 pd0 vss vss nmos_slvt l=20n nfin=8
Nncode1 downcode1 pd1 vss vss nmos_slvt l=20n nfin=16
Nncode2 downcode2 pd2 vss vss nmos_slvt l=20n nfin=32
Nncode3 downcode3 pd3 vss vss nmos_slvt l=20n nfin=64
Nncode4 downcode4 pd4 vss vss nmos_slvt l=20n nfin=128
Nnswitchbase downbase gate downcodebase vss nmos_slvt l=20n nfin=160
Nnswitch0 down0 gate downcode0 vss nmos_slvt l=20n nfin=8
Nnswitch1 down1 gate downcode1 vss nmos_slvt l=20n nfin=16
Nnswitch2 down2 gate downcode2 vss nmos_slvt l=20n nfin=32
Nnswitch3 down3 gate downcode3 vss nmos_slvt l=20n nfin=64
Nnswitch4 down4 gate downcode4 vss nmos_slvt l=20n nfin=128
Rdownbase downbase pad {260*rfactor}
Rdown0 down0 pad {5200*rfactor}
Rdown1 down1 pad {2600*rfactor}
Rdown2 down2 pad {1300*rfactor}
Rdown3 down3 pad {650*rfactor}
Rdown4 down4 pad {325*rfactor}
.ends
* 900 ohm leg group of a post slice, on the previous symbol
* Fins are 5/6 of a whole post slice's (40 2 4 8 16 32) rounded to whole
* fins. Each resistor takes the rest of its leg, so that every leg is 6/5 of
* the post slice's at tt with the FinFETs at 28 % of a pull-up leg and 22 %
* of a pull-down leg, as in the main slice.
.subckt sst_slice_post gate pad pub0 pub1 pub2 pub3 pub4 pd0 pd1 pd2 pd3 pd4 vdd vss
* pull-up
Npcodebase upcodebase vss vdd vdd pmos_slvt l=20n nfin=33
Npcode0 upcode0 pub0 vdd vdd pmos_slvt l=20n nfin=2
Npcode1 upcode1 pub1 vdd vdd pmos_slvt l=20n nfin=3
Npcode2 upcode2 pub2 vdd vdd pmos_slvt l=20n nfin=7
Npcode3 upcode3 pub3 vdd vdd pmos_slvt l=20n nfin=13
Npcode4 upcode4 pub4 vdd vdd pmos_slvt l=20n nfin=27
Npswitchbase upbase gate upcodebase vdd pmos_slvt l=20n nfin=33
Npswitch0 up0 gate upcode0 vdd pmos_slvt l=20n nfin=2
Npswitch1 up1 gate upcode1 vdd pmos_slvt l=20n nfin=3
Npswitch2 up2 gate upcode2 vdd pmos_slvt l=20n nfin=7
Npswitch3 up3 gate upcode3 vdd pmos_slvt l=20n nfin=13
Npswitch4 up4 gate upcode4 vdd pmos_slvt l=20n nfin=27
* 33 fins for 33.3
Rupbase upbase pad {1147*rfactor}
* 2 fins for 1.67
Rup0 up0 pad {24530*rfactor}
* 3 fins for 3.33
Rup1 up1 pad {11020*rfactor}
* 7 fins for 6.67
Rup2 up2 pad {5867*rfactor}
* 13 fins for 13.3
Rup3 up3 pad {2851*rfactor}
* 27 fins for 26.7
Rup4 up4 pad {1447*rfactor}

* pull-down
Nncodebase downcodebase vdd vss vss nmos_slvt l=20n nfin=33
Nncode0 downcode0 pd0 vss vss nmos_slvt l=20n nfin=2
Nncode1 downcode1 pd1 vss vss nmos_slvt l=20n nfin=3
Nncode2 downcode2 pd2 vss vss nmos_slvt l=20n nfin=7
Nncode3 downcode3 pd3 vss vss nmos_slvt l=20n nfin=13
Nncode4 downcode4 pd4 vss vss nmos_slvt l=20n nfin=27
Nnswitchbase downbase gate downcodebase vss nmos_slvt l=20n nfin=33
Nnswitch0 down0 gate downcode0 vss nmos_slvt l=20n nfin=2
Nnswitch1 down1 gate downcode1 vss nmos_slvt l=20n nfin=3
Nnswitch2 down2 gate downcode2 vss nmos_slvt l=20n nfin=7
Nnswitch3 down3 gate downcode3 vss nmos_slvt l=20n nfin=13
Nnswitch4 down4 gate downcode4 vss nmos_slvt l=20n nfin=27
Rdownbase downbase pad {1244*rfactor}
Rdown0 down0 pad {26130*rfactor}
Rdown1 down1 pad {12090*rfactor}
Rdown2 down2 pad {6324*rfactor}
Rdown3 down3 pad {3097*rfactor}
Rdown4 down4 pad {1566*rfactor}
.ends

* 4.5 kohm leg group of a post slice, on the symbol before the previous one
* A sixth of the post slice's fins would be 6.67 0.33 0.67 1.33 2.67 5.33,
* so the fins are rounded to whole ones and the three smallest legs are
* single fins. The resistors again take the rest of each leg at tt (six
* times the post slice's). The FinFET share then runs from 9 to 37 % of a
* leg instead of 28 %, so this group's weight moves against the main
* slice's over corners after ZQ calibration. At 1/30 of the driver that is
* under 0.5 % of its impedance.
.subckt sst_slice_second gate pad pub0 pub1 pub2 pub3 pub4 pd0 pd1 pd2 pd3 pd4 vdd vss
* pull-up
Npcodebase upcodebase vss vdd vdd pmos_slvt l=20n nfin=7
Npcode0 upcode0 pub0 vdd vdd pmos_slvt l=20n nfin=1
Npcode1 upcode1 pub1 vdd vdd pmos_slvt l=20n nfin=1
Npcode2 upcode2 pub2 vdd vdd pmos_slvt l=20n nfin=1
Npcode3 upcode3 pub3 vdd vdd pmos_slvt l=20n nfin=3
Npcode4 upcode4 pub4 vdd vdd pmos_slvt l=20n nfin=5
Npswitchbase upbase gate upcodebase vdd pmos_slvt l=20n nfin=7
Npswitch0 up0 gate upcode0 vdd pmos_slvt l=20n nfin=1
Npswitch1 up1 gate upcode1 vdd pmos_slvt l=20n nfin=1
Npswitch2 up2 gate upcode2 vdd pmos_slvt l=20n nfin=1
Npswitch3 up3 gate upcode3 vdd pmos_slvt l=20n nfin=3
Npswitch4 up4 gate upcode4 vdd pmos_slvt l=20n nfin=5
Rupbase upbase pad {5867*rfactor}
Rup0 up0 pad {145100*rfactor}
Rup1 up1 pad {65070*rfactor}
Rup2 up2 pad {25070*rfactor}
Rup3 up3 pad {15020*rfactor}
Rup4 up4 pad {7013*rfactor}

* pull-down
Nncodebase downcodebase vdd vss vss nmos_slvt l=20n nfin=7
Nncode0 downcode0 pd0 vss vss nmos_slvt l=20n nfin=1
Nncode1 downcode1 pd1 vss vss nmos_slvt l=20n nfin=1
Nncode2 downcode2 pd2 vss vss nmos_slvt l=20n nfin=1
Nncode3 downcode3 pd3 vss vss nmos_slvt l=20n nfin=3
Nncode4 downcode4 pd4 vss vss nmos_slvt l=20n nfin=5
Nnswitchbase downbase gate downcodebase vss nmos_slvt l=20n nfin=7
Nnswitch0 down0 gate downcode0 vss nmos_slvt l=20n nfin=1
Nnswitch1 down1 gate downcode1 vss nmos_slvt l=20n nfin=1
Nnswitch2 down2 gate downcode2 vss nmos_slvt l=20n nfin=1
Nnswitch3 down3 gate downcode3 vss nmos_slvt l=20n nfin=3
Nnswitch4 down4 gate downcode4 vss nmos_slvt l=20n nfin=5
Rdownbase downbase pad {6324*rfactor}
Rdown0 down0 pad {148300*rfactor}
Rdown1 down1 pad {68270*rfactor}
Rdown2 down2 pad {28270*rfactor}
Rdown3 down3 pad {16090*rfactor}
Rdown4 down4 pad {7653*rfactor}
.ends

.subckt sst_driver m1 m2 m3 p1 p2 p3 q1 q2 q3 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad vdd vss
* pull-up code inverted for the PMOS legs, static, minimum size
Npcode0 pub0 pu0 vdd vdd pmos_rvt l=20n nfin=2
Nncode0 pub0 pu0 vss vss nmos_rvt l=20n nfin=2
Npcode1 pub1 pu1 vdd vdd pmos_rvt l=20n nfin=2
Nncode1 pub1 pu1 vss vss nmos_rvt l=20n nfin=2
Npcode2 pub2 pu2 vdd vdd pmos_rvt l=20n nfin=2
Nncode2 pub2 pu2 vss vss nmos_rvt l=20n nfin=2
Npcode3 pub3 pu3 vdd vdd pmos_rvt l=20n nfin=2
Nncode3 pub3 pu3 vss vss nmos_rvt l=20n nfin=2
Npcode4 pub4 pu4 vdd vdd pmos_rvt l=20n nfin=2
Nncode4 pub4 pu4 vss vss nmos_rvt l=20n nfin=2

* main segments
Xpre1 m1 gate1 vdd vss sst_predriver4
Xpre2 m2 gate2 vdd vss sst_predriver4
Xpre3 m3 gate3 vdd vss sst_predriver4
Xmain1 gate1 pad pub0 pub1 pub2 pub3 pub4 pd0 pd1 pd2 pd3 pd4 vdd vss sst_slice4
Xmain2 gate2 pad pub0 pub1 pub2 pub3 pub4 pd0 pd1 pd2 pd3 pd4 vdd vss sst_slice4
Xmain3 gate3 pad pub0 pub1 pub2 pub3 pub4 pd0 pd1 pd2 pd3 pd4 vdd vss sst_slice4

* post slices, 900 ohm on the previous symbol and 4.5 kohm on the one before
Xprepost1 p1 gatepost1 vdd vss sst_predriver_post
Xprepost2 p2 gatepost2 vdd vss sst_predriver_post
Xprepost3 p3 gatepost3 vdd vss sst_predriver_post
Xpost1 gatepost1 pad pub0 pub1 pub2 pub3 pub4 pd0 pd1 pd2 pd3 pd4 vdd vss sst_slice_post
Xpost2 gatepost2 pad pub0 pub1 pub2 pub3 pub4 pd0 pd1 pd2 pd3 pd4 vdd vss sst_slice_post
Xpost3 gatepost3 pad pub0 pub1 pub2 pub3 pub4 pd0 pd1 pd2 pd3 pd4 vdd vss sst_slice_post
Xpresecond1 q1 gatesecond1 vdd vss sst_predriver_second
Xpresecond2 q2 gatesecond2 vdd vss sst_predriver_second
Xpresecond3 q3 gatesecond3 vdd vss sst_predriver_second
Xsecond1 gatesecond1 pad pub0 pub1 pub2 pub3 pub4 pd0 pd1 pd2 pd3 pd4 vdd vss sst_slice_second
Xsecond2 gatesecond2 pad pub0 pub1 pub2 pub3 pub4 pd0 pd1 pd2 pd3 pd4 vdd vss sst_slice_second
Xsecond3 gatesecond3 pad pub0 pub1 pub2 pub3 pub4 pd0 pd1 pd2 pd3 pd4 vdd vss sst_slice_second
.ends
