* odt: ground-referenced termination, 15 pull-down slices of 750 ohm
*
* The slice is the driver's pull-down slice (an enable switch behind six
* resistor legs on the pd code, weights 16, 1, 2, 4, 8 and 16), and the
* fifteen slices are merged into one with 15 times the fins and a fifteenth
* of the resistance. The resistors face the pad, so the FinFET junctions sit
* behind them.

.subckt odt pad en pd0 pd1 pd2 pd3 pd4 vdd vss
* enable buffer, so the logic sees one small gate
Npbuffer1 enable_b en vdd vdd pmos_rvt l=20n nfin=2
Nnbuffer1 enable_b en vss vss nmos_rvt l=20n nfin=2
* drives 54 fF of switch gates, slow edges are fine for a static enable
Npbuffer2 enable enable_b vdd vdd pmos_rvt l=20n nfin=8
Nnbuffer2 enable enable_b vss vss nmos_rvt l=20n nfin=6

* switch, about 9 % of the slice as in the driver (15 x 72 fins)
Nnswitch down enable vss vss nmos_slvt l=20n nfin=1080

* code legs, 15 x the driver's single slice
Nnbase down vdd downbase vss nmos_slvt l=20n nfin=480
Nn0 down pd0 down0 vss nmos_slvt l=20n nfin=30
Nn1 down pd1 down1 vss nmos_slvt l=20n nfin=60
Nn2 down pd2 down2 vss nmos_slvt l=20n nfin=120
Nn3 down pd3 down3 vss nmos_slvt l=20n nfin=240
Nn4 down pd4 down4 vss nmos_slvt l=20n nfin=480
Rdownbase downbase pad {80*rfactor}
Rdown0 down0 pad {1280*rfactor}
Rdown1 down1 pad {640*rfactor}
Rdown2 down2 pad {320*rfactor}
Rdown3 down3 pad {160*rfactor}
Rdown4 down4 pad {80*rfactor}
.ends
