* PMOS-input StrongARM comparator with SR latch and 6-bit capacitive trim
.subckt strongarm in ref clk cal trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

* clock inverter, 4 and 4 fins: clkb falls about 10 ps after clk at ss into the
* tail and reset gates (28 fins)
Nclkp clkb clk vdd vdd pmos_lvt l=20n nfin=4
Nclkn clkb clk vss vss nmos_lvt l=20n nfin=4

* cal and sign inverters, one fin: static controls
Ncalp calb cal vdd vdd pmos_rvt l=20n nfin=1
Ncaln calb cal vss vss nmos_rvt l=20n nfin=1
Nsignp signb trim5 vdd vdd pmos_rvt l=20n nfin=1
Nsignn signb trim5 vss vss nmos_rvt l=20n nfin=1

* input select, 2 fins: a few kohm against about 0.7 fF of gate, a pole near 2 ps
* Both gates see one series switch and one off switch, so kickback is the same on both sides.
Npass gatein calb in vss nmos_slvt l=20n nfin=2
Nshort gatein cal ref vss nmos_slvt l=20n nfin=2
Nrefpass gateref vdd ref vss nmos_slvt l=20n nfin=2
Nrefoff gateref vss ref vss nmos_slvt l=20n nfin=2

* tail, 16 fins: holds the tail near vdd, so the pair gets the full gate drive
Ntail tail clkb vdd vdd pmos_slvt l=20n nfin=16

* input pair, nine 1-fin units a side
* The units average their threshold draws (4.7 mV sigma for the pair). Nine rather
* than six give the current that the top taps need at ss, where the pair has
* under 0.4 V of gate drive.
Nin1 int_in gatein tail vdd pmos_slvt l=20n nfin=1
Nin2 int_in gatein tail vdd pmos_slvt l=20n nfin=1
Nin3 int_in gatein tail vdd pmos_slvt l=20n nfin=1
Nin4 int_in gatein tail vdd pmos_slvt l=20n nfin=1
Nin5 int_in gatein tail vdd pmos_slvt l=20n nfin=1
Nin6 int_in gatein tail vdd pmos_slvt l=20n nfin=1
Nin7 int_in gatein tail vdd pmos_slvt l=20n nfin=1
Nin8 int_in gatein tail vdd pmos_slvt l=20n nfin=1
Nin9 int_in gatein tail vdd pmos_slvt l=20n nfin=1
Nref1 int_ref gateref tail vdd pmos_slvt l=20n nfin=1
Nref2 int_ref gateref tail vdd pmos_slvt l=20n nfin=1
Nref3 int_ref gateref tail vdd pmos_slvt l=20n nfin=1
Nref4 int_ref gateref tail vdd pmos_slvt l=20n nfin=1
Nref5 int_ref gateref tail vdd pmos_slvt l=20n nfin=1
Nref6 int_ref gateref tail vdd pmos_slvt l=20n nfin=1
Nref7 int_ref gateref tail vdd pmos_slvt l=20n nfin=1
Nref8 int_ref gateref tail vdd pmos_slvt l=20n nfin=1
Nref9 int_ref gateref tail vdd pmos_slvt l=20n nfin=1

* integration node load, 0.5 fF: with the switches of the trim it sets the trim
* step near 1.6 mV, and every femtofarad more costs about 11 ps at the top tap at ss
Cintin int_in vss {0.5f*cfactor}
Cintref int_ref vss {0.5f*cfactor}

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

* trim sign, 4 fins: keeps the bank's RC near 2 ps at full trim
* trim5 high hangs the bank on int_ref, which raises the threshold. The other side gets
* a dummy bank, so codes +0 and -0 match at every corner.
Nsignr int_ref trim5 bank vss nmos_slvt l=20n nfin=4
Nsigni int_in signb bank vss nmos_slvt l=20n nfin=4
Nspareref int_ref signb spare vss nmos_slvt l=20n nfin=4
Nsparein int_in trim5 spare vss nmos_slvt l=20n nfin=4

* dummy bank, a copy of the trim bank with every bit off
* A plain junction load matched the bank at one corner only, because the bank's
* capacitors follow cfactor and junctions do not.
Cspare0 spare spare0 {0.17f*cfactor}
Nspare0 spare0 vss vss vss nmos_slvt l=20n nfin=1
Cspare1 spare spare1 {0.27f*cfactor}
Nspare1 spare1 vss vss vss nmos_slvt l=20n nfin=1
Nspare2 spare vss spare2 vss nmos_slvt l=20n nfin=1
Cspare2 spare2 vss {0.11f*cfactor}
Nspare3 spare vss spare3 vss nmos_slvt l=20n nfin=2
Cspare3 spare3 vss {0.37f*cfactor}
Nspare4 spare vss spare4 vss nmos_slvt l=20n nfin=3
Cspare4 spare4 vss {1.14f*cfactor}

* trim magnitude, switch fins growing with the bit so every branch charges in a few ps
* Bits 0 and 1 are series capacitors, so their steps are smaller than the wire load of
* their own nodes. Bits 2 to 4 are sized for binary steps of about 1.5 mV on top of
* their switch and wire capacitance.
Cbit0 bank bit0 {0.17f*cfactor}
Nbit0 bit0 trim0 vss vss nmos_slvt l=20n nfin=1
Cbit1 bank bit1 {0.27f*cfactor}
Nbit1 bit1 trim1 vss vss nmos_slvt l=20n nfin=1
Nbit2 bank trim2 bit2 vss nmos_slvt l=20n nfin=1
Cbit2 bit2 vss {0.11f*cfactor}
Nbit3 bank trim3 bit3 vss nmos_slvt l=20n nfin=2
Cbit3 bit3 vss {0.37f*cfactor}
Nbit4 bank trim4 bit4 vss nmos_slvt l=20n nfin=3
Cbit4 bit4 vss {1.14f*cfactor}

* SR latch, set and clear drive q and qb directly through one stage
* A NOR latch needs qb to fall before q can rise through two stacked PMOS, which
* took 80 ps at ss. Here set turns on the pull-down of qb and, through its
* inverter, the pull-up of q at once. The 1-fin keeper holds the bit through reset
* and yields to the 3-fin pull-ups and 2-fin pull-downs.
Nsetinvp setb set vdd vdd pmos_lvt l=20n nfin=1
Nsetinvn setb set vss vss nmos_lvt l=20n nfin=1
Nclearinvp clearb clear vdd vdd pmos_lvt l=20n nfin=1
Nclearinvn clearb clear vss vss nmos_lvt l=20n nfin=1
Nqup q setb vdd vdd pmos_lvt l=20n nfin=3
Nqdown q clear vss vss nmos_rvt l=20n nfin=2
Nqbup qb clearb vdd vdd pmos_lvt l=20n nfin=3
Nqbdown qb set vss vss nmos_rvt l=20n nfin=2
Nkeepqp q qb vdd vdd pmos_rvt l=20n nfin=1
Nkeepqn q qb vss vss nmos_rvt l=20n nfin=1
Nkeepqbp qb q vdd vdd pmos_rvt l=20n nfin=1
Nkeepqbn qb q vss vss nmos_rvt l=20n nfin=1
.ends strongarm
