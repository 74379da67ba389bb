* PMOS-input StrongARM comparator with NOR SR latch and 6-bit capacitive trim
.subckt strongarm in ref clk cal trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss

* local inverters
Nclkp clkb clk vdd vdd pmos_lvt l=20n nfin=3
Nclkn clkb clk vss vss nmos_lvt l=20n nfin=2
Ncalp calb cal vdd vdd pmos_rvt l=20n nfin=1
Ncaln calb cal vss vss nmos_rvt l=20n nfin=1
Nsignp signb trim5 vdd vdd pmos_rvt l=20n nfin=1
Nsignn signb trim5 vss vss nmos_rvt l=20n nfin=1

* input select
Npass gate calb in vss nmos_slvt l=20n nfin=2
Nshort gate cal ref vss nmos_slvt l=20n nfin=1

* tail and input pair
Ntail tail clkb vdd vdd pmos_slvt l=20n nfin=8
Nin1 int_in gate tail vdd pmos_slvt l=20n nfin=1
Nin2 int_in gate tail vdd pmos_slvt l=20n nfin=1
Nin3 int_in gate tail vdd pmos_slvt l=20n nfin=1
Nin4 int_in gate tail vdd pmos_slvt l=20n nfin=1
Nin5 int_in gate tail vdd pmos_slvt l=20n nfin=1
Nin6 int_in gate tail vdd pmos_slvt l=20n nfin=1
Nin7 int_in gate tail vdd pmos_slvt l=20n nfin=1
Nin8 int_in gate tail vdd pmos_slvt l=20n nfin=1
Nin9 int_in gate tail vdd pmos_slvt l=20n nfin=1
Nin10 int_in gate tail vdd pmos_slvt l=20n nfin=1
Nin11 int_in gate tail vdd pmos_slvt l=20n nfin=1
Nin12 int_in gate tail vdd pmos_slvt l=20n nfin=1
Nref1 int_ref ref tail vdd pmos_slvt l=20n nfin=1
Nref2 int_ref ref tail vdd pmos_slvt l=20n nfin=1
Nref3 int_ref ref tail vdd pmos_slvt l=20n nfin=1
Nref4 int_ref ref tail vdd pmos_slvt l=20n nfin=1
Nref5 int_ref ref tail vdd pmos_slvt l=20n nfin=1
Nref6 int_ref ref tail vdd pmos_slvt l=20n nfin=1
Nref7 int_ref ref tail vdd pmos_slvt l=20n nfin=1
Nref8 int_ref ref tail vdd pmos_slvt l=20n nfin=1
Nref9 int_ref ref tail vdd pmos_slvt l=20n nfin=1
Nref10 int_ref ref tail vdd pmos_slvt l=20n nfin=1
Nref11 int_ref ref tail vdd pmos_slvt l=20n nfin=1
Nref12 int_ref ref tail vdd pmos_slvt l=20n nfin=1

* regenerative latch
Nlatchpi clear set int_in vdd pmos_slvt l=20n nfin=2
Nlatchpr set clear int_ref vdd pmos_slvt l=20n nfin=2
Nlatchni clear set vss vss nmos_slvt l=20n nfin=2
Nlatchnr set clear vss vss nmos_slvt l=20n nfin=2

* reset
Nresetii int_in clkb vss vss nmos_lvt l=20n nfin=1
Nresetir int_ref clkb vss vss nmos_lvt l=20n nfin=1
Nresetoi clear clkb vss vss nmos_lvt l=20n nfin=1
Nresetor set clkb vss vss nmos_lvt l=20n nfin=1

* trim bank and its dummy
Nsignr int_ref trim5 bank vss nmos_slvt l=20n nfin=4
Nsigni int_in signb bank vss nmos_slvt l=20n nfin=4
Ndummyr int_ref signb spare vss nmos_slvt l=20n nfin=4
Ndummyi int_in trim5 spare vss nmos_slvt l=20n nfin=4
Ncap0 trim0 bank trim0 vdd pmos_slvt l=20n nfin=1
Ncap1 trim1 bank trim1 vdd pmos_slvt l=20n nfin=2
Ncap2 trim2 bank trim2 vdd pmos_slvt l=20n nfin=4
Ncap3 trim3 bank trim3 vdd pmos_slvt l=20n nfin=8
Ncap4 trim4 bank trim4 vdd pmos_slvt l=20n nfin=16
Ncapoff vss spare vss vdd pmos_slvt l=20n nfin=31

* NOR SR latch
Nsrpq1 qmid qb vdd vdd pmos_rvt l=20n nfin=2
Nsrpq2 q clear qmid vdd pmos_rvt l=20n nfin=2
Nsrnq1 q qb vss vss nmos_rvt l=20n nfin=1
Nsrnq2 q clear vss vss nmos_rvt l=20n nfin=1
Nsrpb1 qbmid q vdd vdd pmos_rvt l=20n nfin=2
Nsrpb2 qb set qbmid vdd pmos_rvt l=20n nfin=2
Nsrnb1 qb q vss vss nmos_rvt l=20n nfin=1
Nsrnb2 qb set vss vss nmos_rvt l=20n nfin=1
.ends strongarm
