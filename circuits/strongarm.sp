* PMOS-input StrongARM comparator with SR latch and 8-bit capacitive trim
.subckt strongarm in ref clk cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 q qb vdd vss

* clock inverter, 5 and 5 fins: clkb falls about 10 ps after clk at ss and 0 C into
* the tail and reset gates (44 fins)
Nclkp clkb clk vdd vdd pmos_lvt l=20n nfin=5
Nclkn clkb clk vss vss nmos_lvt l=20n nfin=5

* cal and sign inverters, one fin: static controls
Ncalp calb cal vdd vdd pmos_rvt l=20n nfin=1
Ncaln calb cal vss vss nmos_rvt l=20n nfin=1
Nsignp signb trim7 vdd vdd pmos_rvt l=20n nfin=1
Nsignn signb trim7 vss vss nmos_rvt l=20n nfin=1

* input select, 2 fins: a few kohm against about 1 fF of gate, a pole near 2 ps
* Both gates see one series switch and one off switch, so kickback is the same on both sides.
Npass gatein calb in vss nmos_slvt l=20n nfin=2
Nshort gatein cal ref vss nmos_slvt l=20n nfin=2
Nrefpass gateref vdd ref vss nmos_slvt l=20n nfin=2
Nrefoff gateref vss ref vss nmos_slvt l=20n nfin=2

* tail, 28 fins: holds the tail within 35 mV of vdd for twelve pair units a side
* At the top tap at ss and 0 C the pair has under 0.3 V of gate drive, and 21 fins
* dropped 40 mV there and took 6 ps longer to decide. 36 fins gained 4 ps more but
* raised the offset sigma by 4 % against 2 %, because the pair's gain ahead of the
* latch falls as its current rises.
Ntail tail clkb vdd vdd pmos_slvt l=20n nfin=28

* input pair, 12 fins a side, each device drawn as twelve 1-fin units
* The names mark the units, whose threshold draws the device takes the mean of
* (4.0 mV sigma for the pair, eldwell/mismatch.py). Twelve fins rather than nine
* carry the full trim bank at the top tap at ss, where the pair has under 0.4 V
* of gate drive.
Nin1to12 int_in gatein tail vdd pmos_slvt l=20n nfin=12
Nref1to12 int_ref gateref tail vdd pmos_slvt l=20n nfin=12
* No capacitor of its own on the integration nodes. The drains, switches and wire
* load them enough, and every femtofarad more both slows the top tap at ss and
* narrows the trim range.

* latch PMOS, 4 fins a side drawn as four 1-fin units: its offset reaches the
* input almost undivided, so it is averaged too
Nlatchpi1to4 clear set int_in vdd pmos_slvt l=20n nfin=4
Nlatchpr1to4 set clear int_ref vdd pmos_slvt l=20n nfin=4

* latch NMOS, 3 fins: regenerates against the SR latch inputs and the output reset,
* fast enough at ss with the full trim bank on one side
Nlatchni clear set vss vss nmos_slvt l=20n nfin=3
Nlatchnr set clear vss vss nmos_slvt l=20n nfin=3

* reset, 4 fins on the integration nodes, 2 fins on the outputs
Nresetii int_in clkb vss vss nmos_lvt l=20n nfin=4
Nresetir int_ref clkb vss vss nmos_lvt l=20n nfin=4
Nresetoi clear clkb vss vss nmos_lvt l=20n nfin=2
Nresetor set clkb vss vss nmos_lvt l=20n nfin=2

* trim sign, 6 fins: the bank must follow the integration node up to about 0.4 V at ss
* trim7 high hangs the bank on int_ref, which raises the threshold. The other side gets
* a dummy bank, so codes +0 and -0 match at every corner.
Nsignr int_ref trim7 bank vss nmos_slvt l=20n nfin=6
Nsigni int_in signb bank vss nmos_slvt l=20n nfin=6
Nspareref int_ref signb spare vss nmos_slvt l=20n nfin=6
Nsparein int_in trim7 spare vss nmos_slvt l=20n nfin=6

* bank reset, 2 fins: the sign switch alone left 40 mV on the bank at ss, which
* the next decision remembered
Nresetbank bank clkb vss vss nmos_lvt l=20n nfin=2
Nresetspare spare clkb vss vss nmos_lvt l=20n nfin=2

* dummy bank, a copy of the trim bank with every bit off
* A plain junction load matched the bank at one corner only, because the bank's
* capacitors follow cfactor and junctions do not.
Cfinespare0 spare finespare0 {0.11f*cfactor}
Nfinespare0 finespare0 vss vss vss nmos_slvt l=20n nfin=1
Cfinespare1 spare finespare1 {0.18f*cfactor}
Nfinespare1 finespare1 vss vss vss nmos_slvt l=20n nfin=1
Cspare0 spare spare0 {0.32f*cfactor}
Nspare0 spare0 vss vss vss nmos_slvt l=20n nfin=1
Cspare1 spare spare1 {0.61f*cfactor}
Nspare1 spare1 vss vss vss nmos_slvt l=20n nfin=1
Nspare2 spare vss spare2 vss nmos_slvt l=20n nfin=1
Cspare2 spare2 vss {0.8f*cfactor}
Nspare3 spare vss spare3 vss nmos_slvt l=20n nfin=3
Cspare3 spare3 vss {1.19f*cfactor}
Nspare4 spare vss spare4 vss nmos_slvt l=20n nfin=5
Cspare4 spare4 vss {3.05f*cfactor}

* trim magnitude, about 0.48 mV a code at tt and 0.8 mV at ss, switch fins growing with
* the bit so every branch charges in a few ps
* Bits 0 to 3 are series capacitors, which come out a little stronger at ss than at
* ff. Bits 4 to 6 sit behind their switches and track across corners. The values
* were set in simulation for binary steps at tt, ss and ff.
* Bits 0 and 1 are the fine bits that bring the step near the trained point to
* about 1 mV at ss. The ZQ comparator ties them off (circuits/zq_replica.sp).
* Cbit0 to Cbit4 keep their names, and so their mismatch draws, on pins trim2 to trim6.
Cfine0 bank fine0 {0.11f*cfactor}
Nfine0 fine0 trim0 vss vss nmos_slvt l=20n nfin=1
Cfine1 bank fine1 {0.18f*cfactor}
Nfine1 fine1 trim1 vss vss nmos_slvt l=20n nfin=1
Cbit0 bank bit0 {0.32f*cfactor}
Nbit0 bit0 trim2 vss vss nmos_slvt l=20n nfin=1
Cbit1 bank bit1 {0.61f*cfactor}
Nbit1 bit1 trim3 vss vss nmos_slvt l=20n nfin=1
Nbit2 bank trim4 bit2 vss nmos_slvt l=20n nfin=1
Cbit2 bit2 vss {0.8f*cfactor}
Nbit3 bank trim5 bit3 vss nmos_slvt l=20n nfin=3
Cbit3 bit3 vss {1.19f*cfactor}
Nbit4 bank trim6 bit4 vss nmos_slvt l=20n nfin=5
Cbit4 bit4 vss {3.05f*cfactor}

* SR latch, set and clear drive latch and qb directly through one stage
* A NOR latch needs qb to fall before q can rise through two stacked PMOS, which
* took 80 ps at ss. Here set turns on the pull-down of qb and, through its
* inverter, the pull-up of latch at once. The 1-fin keeper holds the bit through
* reset and yields to the 3-fin pull-ups and 2-fin pull-downs.
* The set and clear inverters pair a 2-fin slvt NMOS with a 1-fin rvt PMOS, so they
* trip well below half the supply on the slow rise of set or clear at the top tap.
* The pull-downs are lvt for the same reason.
Nsetinvp setb set vdd vdd pmos_rvt l=20n nfin=1
Nsetinvn setb set vss vss nmos_slvt l=20n nfin=2
Nclearinvp clearb clear vdd vdd pmos_rvt l=20n nfin=1
Nclearinvn clearb clear vss vss nmos_slvt l=20n nfin=2
Nqup latch setb vdd vdd pmos_lvt l=20n nfin=3
Nqdown latch clear vss vss nmos_lvt l=20n nfin=2
Nqbup qb clearb vdd vdd pmos_lvt l=20n nfin=3
Nqbdown qb set vss vss nmos_lvt l=20n nfin=2
Nkeepqp latch qb vdd vdd pmos_rvt l=20n nfin=1
Nkeepqn latch qb vss vss nmos_rvt l=20n nfin=1
Nkeepqbp qb latch vdd vdd pmos_rvt l=20n nfin=1
Nkeepqbn qb latch vss vss nmos_rvt l=20n nfin=1

* q through two 1-fin rvt inverters
* The capture flip-flop hangs on the same clock and takes q one period later, so
* these two stages buy its hold and keep its pin and wire off the latch. Nothing
* samples qb, which stays on the latch.
Nqdelayp qdelay latch vdd vdd pmos_rvt l=20n nfin=1
Nqdelayn qdelay latch vss vss nmos_rvt l=20n nfin=1
Nqoutp q qdelay vdd vdd pmos_rvt l=20n nfin=1
Nqoutn q qdelay vss vss nmos_rvt l=20n nfin=1
.ends strongarm
