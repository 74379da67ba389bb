* clock_buffers: ADC clocks from the delayed strobe, with a glitch-free enable
*
* ck_even follows in and ck_odd is its complement. The enable passes three
* latches clocked by the strobe, so it lands on ck_odd while in is high and on
* ck_even while in is low, and only whole pulses reach the comparators. After
* en rises, ck_odd gives the first pulse. skew0 to skew2 add load to the ck_odd
* path, about 1.7 ps a step at tt, and the even path is loaded to match between
* codes 3 and 4.

.subckt clock_buffers in en skew0 skew1 skew2 ck_even ck_odd vdd vss
* input, one small gate for the delay line
Nninput in_b in vss vss nmos_lvt l=20n nfin=6
Npinput in_b in vdd vdd pmos_lvt l=20n nfin=6

* phase split, the pass gate stands in for the inverter's delay
Nnsplit even in_b vss vss nmos_lvt l=20n nfin=6
Npsplit even in_b vdd vdd pmos_lvt l=20n nfin=6
Nnpass odd vdd in_b vss nmos_lvt l=20n nfin=4
Nppass odd vss in_b vdd pmos_lvt l=20n nfin=4

* enable latch 1, open while in is low. Minimum fins throughout the latches,
* because the enable moves rarely and only needs to settle within half a period.
Nnlatch1 en odd held1 vss nmos_lvt l=20n nfin=1
Nplatch1 en even held1 vdd pmos_lvt l=20n nfin=1
Nnlatch1q q1 held1 vss vss nmos_lvt l=20n nfin=1
Nplatch1q q1 held1 vdd vdd pmos_lvt l=20n nfin=1
Nnlatch1k keep1 q1 vss vss nmos_lvt l=20n nfin=1
Nplatch1k keep1 q1 vdd vdd pmos_lvt l=20n nfin=1
Nnlatch1f keep1 even held1 vss nmos_lvt l=20n nfin=1
Nplatch1f keep1 odd held1 vdd pmos_lvt l=20n nfin=1

* enable latch 2, open while in is high, gates ck_odd
Nnlatch2 q1 even held2 vss nmos_lvt l=20n nfin=1
Nplatch2 q1 odd held2 vdd pmos_lvt l=20n nfin=1
Nnlatch2q q2 held2 vss vss nmos_lvt l=20n nfin=1
Nplatch2q q2 held2 vdd vdd pmos_lvt l=20n nfin=1
Nnlatch2k keep2 q2 vss vss nmos_lvt l=20n nfin=1
Nplatch2k keep2 q2 vdd vdd pmos_lvt l=20n nfin=1
Nnlatch2f keep2 odd held2 vss nmos_lvt l=20n nfin=1
Nplatch2f keep2 even held2 vdd pmos_lvt l=20n nfin=1

* enable latch 3, open while in is low, gates ck_even
Nnlatch3 held2 odd held3 vss nmos_lvt l=20n nfin=1
Nplatch3 held2 even held3 vdd pmos_lvt l=20n nfin=1
Nnlatch3q q3 held3 vss vss nmos_lvt l=20n nfin=1
Nplatch3q q3 held3 vdd vdd pmos_lvt l=20n nfin=1
Nnlatch3k keep3 q3 vss vss nmos_lvt l=20n nfin=1
Nplatch3k keep3 q3 vdd vdd pmos_lvt l=20n nfin=1
Nnlatch3f keep3 even held3 vss nmos_lvt l=20n nfin=1
Nplatch3f keep3 odd held3 vdd pmos_lvt l=20n nfin=1

* ck_odd skew, switched gate loads on the odd phase. The NMOS switches load
* the rising edge of odd, which makes the rising edge of ck_odd, the sampling edge.
Nnskew0 odd skew0 skewload0 vss nmos_lvt l=20n nfin=2
Nnskew1 odd skew1 skewload1 vss nmos_lvt l=20n nfin=4
Nnskew2 odd skew2 skewload2 vss nmos_lvt l=20n nfin=8
Nnskewload0 skewout0 skewload0 vss vss nmos_lvt l=20n nfin=2
Npskewload0 skewout0 skewload0 vdd vdd pmos_lvt l=20n nfin=2
Nnskewload1 skewout1 skewload1 vss vss nmos_lvt l=20n nfin=4
Npskewload1 skewout1 skewload1 vdd vdd pmos_lvt l=20n nfin=4
Nnskewload2 skewout2 skewload2 vss vss nmos_lvt l=20n nfin=10
Npskewload2 skewout2 skewload2 vdd vdd pmos_lvt l=20n nfin=10
* deselected skew loads held at vdd by their own select bit, so no gate floats
Npskewpull0 skewload0 skew0 vdd vdd pmos_lvt l=20n nfin=1
Npskewpull1 skewload1 skew1 vdd vdd pmos_lvt l=20n nfin=1
Npskewpull2 skewload2 skew2 vdd vdd pmos_lvt l=20n nfin=1

* fixed load on the even phase, so both phases match between skew codes 3 and 4
Nnevenload evenout even vss vss nmos_lvt l=20n nfin=22
Npevenload evenout even vdd vdd pmos_lvt l=20n nfin=22

* gates and drivers, 16 fins for 7 comparator clocks (14 fF assumed) and 7
* flip-flop clocks
Nnevengate1 evengate even evenstack vss nmos_lvt l=20n nfin=6
Nnevengate2 evenstack q3 vss vss nmos_lvt l=20n nfin=6
Npevengate1 evengate even vdd vdd pmos_lvt l=20n nfin=4
Npevengate2 evengate q3 vdd vdd pmos_lvt l=20n nfin=4
Nnevendrive ck_even evengate vss vss nmos_lvt l=20n nfin=16
Npevendrive ck_even evengate vdd vdd pmos_lvt l=20n nfin=16
Nnoddgate1 oddgate odd oddstack vss nmos_lvt l=20n nfin=6
Nnoddgate2 oddstack q2 vss vss nmos_lvt l=20n nfin=6
Npoddgate1 oddgate odd vdd vdd pmos_lvt l=20n nfin=4
Npoddgate2 oddgate q2 vdd vdd pmos_lvt l=20n nfin=4
Nnodddrive ck_odd oddgate vss vss nmos_lvt l=20n nfin=16
Npodddrive ck_odd oddgate vdd vdd pmos_lvt l=20n nfin=16
.ends clock_buffers
