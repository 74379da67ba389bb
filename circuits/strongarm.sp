* PMOS-input StrongARM comparator with NOR SR latch and 6-bit capacitive trim
.subckt strongarm in ref clk cal trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

* clock inverter, 3 and 2 fins: turns the tail on in about 10 ps and keeps the clk pin near 0.3 fF
Nclkp clkb clk vdd vdd pmos_lvt l=20n nfin=3
Nclkn clkb clk vss vss nmos_lvt l=20n nfin=2

* cal and sign inverters, one fin: static controls
Ncalp calb cal vdd vdd pmos_rvt l=20n nfin=1
Ncaln calb cal vss vss nmos_rvt l=20n nfin=1
Nsignp signb trim5 vdd vdd pmos_rvt l=20n nfin=1
Nsignn signb trim5 vss vss nmos_rvt l=20n nfin=1

* input select, 2 fins: a few kohm against about 0.5 fF of gate, a pole near 1 ps
* Both gates see one series switch and one off switch, so kickback is the same on both sides.
Npass gatein calb in vss nmos_slvt l=20n nfin=2
Nshort gatein cal ref vss nmos_slvt l=20n nfin=2
Nrefpass gateref vdd ref vss nmos_slvt l=20n nfin=2
Nrefoff gateref vss ref vss nmos_slvt l=20n nfin=2

* tail, 16 fins: holds the tail near vdd, so the pair gets the full gate drive
Ntail tail clkb vdd vdd pmos_slvt l=20n nfin=16

* input pair, six 1-fin units a side
* The units average their threshold draws. One fin each keeps the pair in strong
* inversion, which widens the trim range in millivolts.
Nin1 int_in gatein tail vdd pmos_slvt l=20n nfin=1
Nin2 int_in gatein tail vdd pmos_slvt l=20n nfin=1
Nin3 int_in gatein tail vdd pmos_slvt l=20n nfin=1
Nin4 int_in gatein tail vdd pmos_slvt l=20n nfin=1
Nin5 int_in gatein tail vdd pmos_slvt l=20n nfin=1
Nin6 int_in gatein tail vdd pmos_slvt l=20n nfin=1
Nref1 int_ref gateref tail vdd pmos_slvt l=20n nfin=1
Nref2 int_ref gateref tail vdd pmos_slvt l=20n nfin=1
Nref3 int_ref gateref tail vdd pmos_slvt l=20n nfin=1
Nref4 int_ref gateref tail vdd pmos_slvt l=20n nfin=1
Nref5 int_ref gateref tail vdd pmos_slvt l=20n nfin=1
Nref6 int_ref gateref tail vdd pmos_slvt l=20n nfin=1

* integration node load, 1.5 fF: sets the trim step near 2 mV against the switch
* and wire capacitance of the trim bits
Cintin int_in vss {1.5f*cfactor}
Cintref int_ref vss {1.5f*cfactor}

* latch PMOS, three 1-fin units a side: its offset reaches the input almost undivided, so it is averaged too
Nlatchpi1 clear set int_in vdd pmos_slvt l=20n nfin=1
Nlatchpi2 clear set int_in vdd pmos_slvt l=20n nfin=1
Nlatchpi3 clear set int_in vdd pmos_slvt l=20n nfin=1
Nlatchpr1 set clear int_ref vdd pmos_slvt l=20n nfin=1
Nlatchpr2 set clear int_ref vdd pmos_slvt l=20n nfin=1
Nlatchpr3 set clear int_ref vdd pmos_slvt l=20n nfin=1

* latch NMOS, 2 fins: regenerates against the SR latch inputs and the output reset
Nlatchni clear set vss vss nmos_slvt l=20n nfin=2
Nlatchnr set clear vss vss nmos_slvt l=20n nfin=2

* reset, 4 fins on the integration nodes to empty the trim bank within half a period
* at ss, 2 fins on the outputs
Nresetii int_in clkb vss vss nmos_lvt l=20n nfin=4
Nresetir int_ref clkb vss vss nmos_lvt l=20n nfin=4
Nresetoi clear clkb vss vss nmos_lvt l=20n nfin=2
Nresetor set clkb vss vss nmos_lvt l=20n nfin=2

* trim sign, 6 fins: keeps the bank's RC near 2 ps, so the largest codes stay monotonic
* trim5 high hangs the bank on int_ref, which raises the threshold. The spare node
* carries the same switches to the other side, so codes +0 and -0 match.
Nsignr int_ref trim5 bank vss nmos_slvt l=20n nfin=6
Nsigni int_in signb bank vss nmos_slvt l=20n nfin=6
Nspareref int_ref signb spare vss nmos_slvt l=20n nfin=6
Nsparein int_in trim5 spare vss nmos_slvt l=20n nfin=6

* spare load, 9 fins: the drain capacitance of the bit switches that hang on the bank
Nspareoff spare vss vss vss nmos_slvt l=20n nfin=9

* trim magnitude, switch fins growing with the bit so every branch charges in a few ps
* Bit 0 is a series capacitor, so its step is smaller than the wire load of its own node.
* Bit 1 is its switch and node alone. Bits 2 to 4 are sized from simulation for binary steps.
Cbit0 bank bit0 {0.24f*cfactor}
Nbit0 bit0 trim0 vss vss nmos_slvt l=20n nfin=1
Nbit1 bank trim1 bit1 vss nmos_slvt l=20n nfin=1
Nbit2 bank trim2 bit2 vss nmos_slvt l=20n nfin=1
Cbit2 bit2 vss {0.28f*cfactor}
Nbit3 bank trim3 bit3 vss nmos_slvt l=20n nfin=2
Cbit3 bit3 vss {0.75f*cfactor}
Nbit4 bank trim4 bit4 vss nmos_slvt l=20n nfin=3
Cbit4 bit4 vss {2.1f*cfactor}

* NOR SR latch, 2-fin PMOS and 1-fin NMOS: drives one flip-flop input well inside the period
* The comparator outputs drive the PMOS next to vdd. Its source and drain then sit at
* vdd in either latch state, so the load on set and clear does not depend on q.
Nsrpq1 qmid clear vdd vdd pmos_rvt l=20n nfin=2
Nsrpq2 q qb qmid vdd pmos_rvt l=20n nfin=2
Nsrnq1 q qb vss vss nmos_rvt l=20n nfin=1
Nsrnq2 q clear vss vss nmos_rvt l=20n nfin=1
Nsrpb1 qbmid set vdd vdd pmos_rvt l=20n nfin=2
Nsrpb2 qb q qbmid vdd pmos_rvt l=20n nfin=2
Nsrnb1 qb q vss vss nmos_rvt l=20n nfin=1
Nsrnb2 qb set vss vss nmos_rvt l=20n nfin=1
.ends strongarm
