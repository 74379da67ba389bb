* sst_driver: segmented SST PAM4 driver, 15 slices of 750 ohm
*
* A slice is a data switch behind six resistor legs, each leg a resistor (at
* the pad) in series with its own code FinFET. The legs are weighted 16
* (always on), 1, 2, 4, 8 and 16, so the code scales resistor and FinFET
* together and takes up the 20 % resistor spread as well as the FinFET's.
* With a single fixed resistor behind a coded FinFET, the FinFET would have
* to take up the resistor spread too. Its share of the slice then reaches 44 %
* at ff, which on the kit's I-V curves puts the mid-swing states near 59 ohm,
* and ss to ff needs a factor of 4.8 in FinFET strength.
*
* The four slices of a main segment are one slice with four times the fins
* and a quarter of the resistance. An m=4 subcircuit instance does not scale
* the OSDI FinFETs in ngspice 45, so it is not used. A merged internal net
* carries one wire load instead of four, small beside its junctions.

* predriver for a main segment, inverting
.subckt sst_predriver4 in gate vdd vss
* first stage small, it is the serialiser's load
Np1 stage1 in vdd vdd pmos_lvt l=20n nfin=3
Nn1 stage1 in vss vss nmos_lvt l=20n nfin=2
* fanout of about 4 per stage
Np2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=10
Nn2 stage2 stage1 vss vss nmos_lvt l=20n nfin=8
* 672 switch fins (about 34 fF), edges near 15 ps
Np3 gate stage2 vdd vdd pmos_lvt l=20n nfin=48
Nn3 gate stage2 vss vss nmos_lvt l=20n nfin=36
.ends

* predriver for a post slice, a quarter of the main one for equal delay
.subckt sst_predriver1 in gate vdd vss
Np1 stage1 in vdd vdd pmos_lvt l=20n nfin=1
Nn1 stage1 in vss vss nmos_lvt l=20n nfin=1
Np2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=3
Nn2 stage2 stage1 vss vss nmos_lvt l=20n nfin=2
Np3 gate stage2 vdd vdd pmos_lvt l=20n nfin=12
Nn3 gate stage2 vss vss nmos_lvt l=20n nfin=9
.ends

* four slices merged (main segment)
.subckt sst_slice4 gate pad pub0 pub1 pub2 pub3 pub4 pd0 pd1 pd2 pd3 pd4 vdd vss
* pull-up switch, about 70 ohm a slice (9 %), small so the legs keep the range
Npswitch up gate vdd vdd pmos_slvt l=20n nfin=384
* legs: FinFET 15 % of each leg so it stays linear, binary weights from 8 fins
Npbase up vss upbase vdd pmos_slvt l=20n nfin=128
Np0 up pub0 up0 vdd pmos_slvt l=20n nfin=8
Np1 up pub1 up1 vdd pmos_slvt l=20n nfin=16
Np2 up pub2 up2 vdd pmos_slvt l=20n nfin=32
Np3 up pub3 up3 vdd pmos_slvt l=20n nfin=64
Np4 up pub4 up4 vdd pmos_slvt l=20n nfin=128
* sized for the 50 ohm code at tt near mid-range (15 or 16)
Rupbase upbase pad {275*rfactor}
Rup0 up0 pad {4400*rfactor}
Rup1 up1 pad {2200*rfactor}
Rup2 up2 pad {1100*rfactor}
Rup3 up3 pad {550*rfactor}
Rup4 up4 pad {275*rfactor}

* pull-down switch, about 70 ohm a slice
Nnswitch down gate vss vss nmos_slvt l=20n nfin=288
* legs: same fins as the pull-up, the NMOS is stronger so the FinFET is 11 %
Nnbase down vdd downbase vss nmos_slvt l=20n nfin=128
Nn0 down pd0 down0 vss nmos_slvt l=20n nfin=8
Nn1 down pd1 down1 vss nmos_slvt l=20n nfin=16
Nn2 down pd2 down2 vss nmos_slvt l=20n nfin=32
Nn3 down pd3 down3 vss nmos_slvt l=20n nfin=64
Nn4 down pd4 down4 vss nmos_slvt l=20n nfin=128
Rdownbase downbase pad {300*rfactor}
Rdown0 down0 pad {4800*rfactor}
Rdown1 down1 pad {2400*rfactor}
Rdown2 down2 pad {1200*rfactor}
Rdown3 down3 pad {600*rfactor}
Rdown4 down4 pad {300*rfactor}
.ends

* single slice (post cursor), a quarter of the above
.subckt sst_slice1 gate pad pub0 pub1 pub2 pub3 pub4 pd0 pd1 pd2 pd3 pd4 vdd vss
Npswitch up gate vdd vdd pmos_slvt l=20n nfin=96
Npbase up vss upbase vdd pmos_slvt l=20n nfin=32
Np0 up pub0 up0 vdd pmos_slvt l=20n nfin=2
Np1 up pub1 up1 vdd pmos_slvt l=20n nfin=4
Np2 up pub2 up2 vdd pmos_slvt l=20n nfin=8
Np3 up pub3 up3 vdd pmos_slvt l=20n nfin=16
Np4 up pub4 up4 vdd pmos_slvt l=20n nfin=32
Rupbase upbase pad {1100*rfactor}
Rup0 up0 pad {17600*rfactor}
Rup1 up1 pad {8800*rfactor}
Rup2 up2 pad {4400*rfactor}
Rup3 up3 pad {2200*rfactor}
Rup4 up4 pad {1100*rfactor}

Nnswitch down gate vss vss nmos_slvt l=20n nfin=72
Nnbase down vdd downbase vss nmos_slvt l=20n nfin=32
Nn0 down pd0 down0 vss nmos_slvt l=20n nfin=2
Nn1 down pd1 down1 vss nmos_slvt l=20n nfin=4
Nn2 down pd2 down2 vss nmos_slvt l=20n nfin=8
Nn3 down pd3 down3 vss nmos_slvt l=20n nfin=16
Nn4 down pd4 down4 vss nmos_slvt l=20n nfin=32
Rdownbase downbase pad {1200*rfactor}
Rdown0 down0 pad {19200*rfactor}
Rdown1 down1 pad {9600*rfactor}
Rdown2 down2 pad {4800*rfactor}
Rdown3 down3 pad {2400*rfactor}
Rdown4 down4 pad {1200*rfactor}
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
