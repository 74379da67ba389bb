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

* predriver for a post slice
* A skew between main and post slices moves every transition that turns
* slices up and down at once, so the post predriver must switch with the
* main one. It keeps the main first stage, so every serialiser sees the same
* load, and is a quarter of the main after it. A dummy inverter gives its
* first stage the main one's load (10 rather than 12 fins, because the wire
* loads do not scale); main and post gates then agree within 0.5 ps at ss.
.subckt sst_predriver1 in gate vdd vss
Np1 stage1 in vdd vdd pmos_lvt l=20n nfin=4
Nn1 stage1 in vss vss nmos_lvt l=20n nfin=4
Npdummy dummy stage1 vdd vdd pmos_lvt l=20n nfin=10
Nndummy dummy stage1 vss vss nmos_lvt l=20n nfin=10
Np2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=4
Nn2 stage2 stage1 vss vss nmos_lvt l=20n nfin=4
Np3 gate stage2 vdd vdd pmos_lvt l=20n nfin=17
Nn3 gate stage2 vss vss nmos_lvt l=20n nfin=17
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
* single slice (post cursor), a quarter of the above
.subckt sst_slice1 gate pad pub0 pub1 pub2 pub3 pub4 pd0 pd1 pd2 pd3 pd4 vdd vss
* pull-up
Npcodebase upcodebase vss vdd vdd pmos_slvt l=20n nfin=40
Npcode0 upcode0 pub0 vdd vdd pmos_slvt l=20n nfin=2
Npcode1 upcode1 pub1 vdd vdd pmos_slvt l=20n nfin=4
Npcode2 upcode2 pub2 vdd vdd pmos_slvt l=20n nfin=8
Npcode3 upcode3 pub3 vdd vdd pmos_slvt l=20n nfin=16
Npcode4 upcode4 pub4 vdd vdd pmos_slvt l=20n nfin=32
Npswitchbase upbase gate upcodebase vdd pmos_slvt l=20n nfin=40
Npswitch0 up0 gate upcode0 vdd pmos_slvt l=20n nfin=2
Npswitch1 up1 gate upcode1 vdd pmos_slvt l=20n nfin=4
Npswitch2 up2 gate upcode2 vdd pmos_slvt l=20n nfin=8
Npswitch3 up3 gate upcode3 vdd pmos_slvt l=20n nfin=16
Npswitch4 up4 gate upcode4 vdd pmos_slvt l=20n nfin=32
Rupbase upbase pad {960*rfactor}
Rup0 up0 pad {19200*rfactor}
Rup1 up1 pad {9600*rfactor}
Rup2 up2 pad {4800*rfactor}
Rup3 up3 pad {2400*rfactor}
Rup4 up4 pad {1200*rfactor}

* pull-down
Nncodebase downcodebase vdd vss vss nmos_slvt l=20n nfin=40
Nncode0 downcode0 pd0 vss vss nmos_slvt l=20n nfin=2
Nncode1 downcode1 pd1 vss vss nmos_slvt l=20n nfin=4
Nncode2 downcode2 pd2 vss vss nmos_slvt l=20n nfin=8
Nncode3 downcode3 pd3 vss vss nmos_slvt l=20n nfin=16
Nncode4 downcode4 pd4 vss vss nmos_slvt l=20n nfin=32
Nnswitchbase downbase gate downcodebase vss nmos_slvt l=20n nfin=40
Nnswitch0 down0 gate downcode0 vss nmos_slvt l=20n nfin=2
Nnswitch1 down1 gate downcode1 vss nmos_slvt l=20n nfin=4
Nnswitch2 down2 gate downcode2 vss nmos_slvt l=20n nfin=8
Nnswitch3 down3 gate downcode3 vss nmos_slvt l=20n nfin=16
Nnswitch4 down4 gate downcode4 vss nmos_slvt l=20n nfin=32
Rdownbase downbase pad {1040*rfactor}
Rdown0 down0 pad {20800*rfactor}
Rdown1 down1 pad {10400*rfactor}
Rdown2 down2 pad {5200*rfactor}
Rdown3 down3 pad {2600*rfactor}
Rdown4 down4 pad {1300*rfactor}
.ends
.subckt sst_driver m1 m2 m3 p1 p2 p3 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad vdd vss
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

* post-cursor slices
Xprepost1 p1 gatepost1 vdd vss sst_predriver1
Xprepost2 p2 gatepost2 vdd vss sst_predriver1
Xprepost3 p3 gatepost3 vdd vss sst_predriver1
Xpost1 gatepost1 pad pub0 pub1 pub2 pub3 pub4 pd0 pd1 pd2 pd3 pd4 vdd vss sst_slice1
Xpost2 gatepost2 pad pub0 pub1 pub2 pub3 pub4 pd0 pd1 pd2 pd3 pd4 vdd vss sst_slice1
Xpost3 gatepost3 pad pub0 pub1 pub2 pub3 pub4 pd0 pd1 pd2 pd3 pd4 vdd vss sst_slice1
.ends
