* odt: ground-referenced termination, 15 pull-down slices of 750 ohm
*
* The slice is the driver's pull-down slice (legs weighted 20, 1, 2, 4, 8 and
* 16 on the pd code, each a code FinFET, a switch and a resistor at the pad),
* and the fifteen slices are merged into one with 15 times the fins and a
* fifteenth of the resistance. Here the code FinFET sits next to the resistor
* and the enable switch at the rail, the reverse of the driver. A leg that
* the code turns off then hangs only an off drain on its resistor, where the
* driver's order would hang a whole on switch, and the return loss at 4 GHz
* is about 2 dB better. At DC the two orders differ by a fraction of a code.

.subckt odt pad en pd0 pd1 pd2 pd3 pd4 vdd vss
* code FETs, 15 x the driver's single slice
Nncodebase downbase vdd middlebase vss nmos_slvt l=20n nfin=600
Nncode0 down0 pd0 middle0 vss nmos_slvt l=20n nfin=30
Nncode1 down1 pd1 middle1 vss nmos_slvt l=20n nfin=60
Nncode2 down2 pd2 middle2 vss nmos_slvt l=20n nfin=120
Nncode3 down3 pd3 middle3 vss nmos_slvt l=20n nfin=240
Nncode4 down4 pd4 middle4 vss nmos_slvt l=20n nfin=480

* enable switches at the rail, driven straight from en (a static 77 fF)
Nnswitchbase middlebase en vss vss nmos_slvt l=20n nfin=600
Nnswitch0 middle0 en vss vss nmos_slvt l=20n nfin=30
Nnswitch1 middle1 en vss vss nmos_slvt l=20n nfin=60
Nnswitch2 middle2 en vss vss nmos_slvt l=20n nfin=120
Nnswitch3 middle3 en vss vss nmos_slvt l=20n nfin=240
Nnswitch4 middle4 en vss vss nmos_slvt l=20n nfin=480

* the driver's 20.8 kohm unit over 15 and the leg weight
Rdownbase downbase pad {20800/300*rfactor}
Rdown0 down0 pad {20800/15*rfactor}
Rdown1 down1 pad {20800/30*rfactor}
Rdown2 down2 pad {20800/60*rfactor}
Rdown3 down3 pad {20800/120*rfactor}
Rdown4 down4 pad {20800/240*rfactor}
.ends
