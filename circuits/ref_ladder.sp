* Reference ladder for the receive ADCs, seven taps between a programmable base and top
.subckt ref_ladder t0 t1 t2 t3 t4 t5 t6 base0 base1 base2 base3 span0 span1 span2 span3 vdd vss

* base resistor, 700 ohm plus binary segments of 380 ohm upwards
* The range puts T0 from about 40 to 100 mV at any T6 from 230 to 320 mV. A set base
* bit opens its switch and puts its segment in.
Rbase0 vss nb1 {380*rfactor}
Rbase1 nb1 nb2 {760*rfactor}
Rbase2 nb2 nb3 {1520*rfactor}
Rbase3 nb3 nb4 {3040*rfactor}
Rbase nb4 t0 {700*rfactor}

* base switches, 88 to 11 fins: on-resistance about 0.15 of each segment, so the steps stay binary
Nbase0 nb1 baseb0 vss vss nmos_slvt l=20n nfin=88
Nbase1 nb2 baseb1 nb1 vss nmos_slvt l=20n nfin=44
Nbase2 nb3 baseb2 nb2 vss nmos_slvt l=20n nfin=22
Nbase3 nb4 baseb3 nb3 vss nmos_slvt l=20n nfin=11

* base code inverters, one fin: static controls
Nbinvp0 baseb0 base0 vdd vdd pmos_rvt l=20n nfin=1
Nbinvn0 baseb0 base0 vss vss nmos_rvt l=20n nfin=1
Nbinvp1 baseb1 base1 vdd vdd pmos_rvt l=20n nfin=1
Nbinvn1 baseb1 base1 vss vss nmos_rvt l=20n nfin=1
Nbinvp2 baseb2 base2 vdd vdd pmos_rvt l=20n nfin=1
Nbinvn2 baseb2 base2 vss vss nmos_rvt l=20n nfin=1
Nbinvp3 baseb3 base3 vdd vdd pmos_rvt l=20n nfin=1
Nbinvn3 baseb3 base3 vss vss nmos_rvt l=20n nfin=1

* tap string, 1.5 kohm a segment: keeps the whole ladder near 22 uW at most and the
* tap resistance under about 6 kohm
Rtap1 t0 t1 {1500*rfactor}
Rtap2 t1 t2 {1500*rfactor}
Rtap3 t2 t3 {1500*rfactor}
Rtap4 t3 t4 {1500*rfactor}
Rtap5 t4 t5 {1500*rfactor}
Rtap6 t5 t6 {1500*rfactor}

* top resistor, 10.25 kohm plus binary segments of 1.3 kohm upwards
* A set span bit turns its PMOS off and puts its segment in. The small segments sit
* next to vdd, where their wide switches see the most gate drive.
Rtop t6 nt4 {10250*rfactor}
Rspan3 nt4 nt3 {10400*rfactor}
Rspan2 nt3 nt2 {5200*rfactor}
Rspan1 nt2 nt1 {2600*rfactor}
Rspan0 nt1 vdd {1300*rfactor}

* span switches, 6 to 48 fins: on-resistance about 0.15 of each segment
Nspan3 nt4 span3 nt3 vdd pmos_slvt l=20n nfin=6
Nspan2 nt3 span2 nt2 vdd pmos_slvt l=20n nfin=12
Nspan1 nt2 span1 nt1 vdd pmos_slvt l=20n nfin=24
Nspan0 nt1 span0 vdd vdd pmos_slvt l=20n nfin=48

* tap decoupling, 100 fF: holds comparator kickback near a millivolt, and the taps settle to 1 mV
* within about 20 ns of a code change
Cdec0 t0 vss {100f*cfactor}
Cdec1 t1 vss {100f*cfactor}
Cdec2 t2 vss {100f*cfactor}
Cdec3 t3 vss {100f*cfactor}
Cdec4 t4 vss {100f*cfactor}
Cdec5 t5 vss {100f*cfactor}
Cdec6 t6 vss {100f*cfactor}
.ends ref_ladder
