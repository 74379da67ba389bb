* tx_phases: window decode and idle detect shared by the nine serialisers
*
* Window i is open while ck_i and the phase before it are both high. open_i
* drives the NMOS side of every serialiser's transmission gate i and shut_i
* its PMOS side. idle rises once all four phases have stopped low. Each net
* reaches the serialisers along one route, tapped at _1 (nearest) to _9.

.subckt tx_phases ck0 ck90 ck180 ck270
+ open0_1 open1_1 open2_1 open3_1 shut0_1 shut1_1 shut2_1 shut3_1 idle_1
+ open0_2 open1_2 open2_2 open3_2 shut0_2 shut1_2 shut2_2 shut3_2 idle_2
+ open0_3 open1_3 open2_3 open3_3 shut0_3 shut1_3 shut2_3 shut3_3 idle_3
+ open0_4 open1_4 open2_4 open3_4 shut0_4 shut1_4 shut2_4 shut3_4 idle_4
+ open0_5 open1_5 open2_5 open3_5 shut0_5 shut1_5 shut2_5 shut3_5 idle_5
+ open0_6 open1_6 open2_6 open3_6 shut0_6 shut1_6 shut2_6 shut3_6 idle_6
+ open0_7 open1_7 open2_7 open3_7 shut0_7 shut1_7 shut2_7 shut3_7 idle_7
+ open0_8 open1_8 open2_8 open3_8 shut0_8 shut1_8 shut2_8 shut3_8 idle_8
+ open0_9 open1_9 open2_9 open3_9 shut0_9 shut1_9 shut2_9 shut3_9 idle_9
+ vdd vss
* window decode
* Devices are nine times those of the one-serialiser decoder they replace, so
* the phases keep their load and each stage its fan-out, apart from the NAND
* pull-ups (35 fins, as 23 were for six) and the first delay inverter
* (below). The NAND pulls up through single wide devices and down through a
* stack, and its opening input comes late, so a window's gates stop
* conducting before the next window's start. With every phase low every
* window is shut.

* opening phases, two inverters late
* Window i opens on ck_i and the window before it shuts on the opposite
* phase, at the same instant. The gates conduct down to their thresholds,
* 2 to 13 ps from the mid-supply crossings on the routed nets (the shut
* edges are the slow ones), so we delay each NAND's opening input by about
* 22 ps at tt. The first inverter keeps 1 fin, because 1.5 cannot be drawn,
* and its fan-out of 10.5 rather than 7 adds 3.5 ps against the six-serialiser
* decoder. The gap between one window's last gate and the next window's
* first is then at least 6 ps at ss at the thresholds.
Npdelay0_0 delay0_0 ck0 vdd vdd pmos_slvt l=20n nfin=1
Nndelay0_0 delay0_0 ck0 vss vss nmos_slvt l=20n nfin=1
Npdelay0_1 late0 delay0_0 vdd vdd pmos_slvt l=20n nfin=12
Nndelay0_1 late0 delay0_0 vss vss nmos_slvt l=20n nfin=9

Npdelay1_0 delay1_0 ck90 vdd vdd pmos_slvt l=20n nfin=1
Nndelay1_0 delay1_0 ck90 vss vss nmos_slvt l=20n nfin=1
Npdelay1_1 late1 delay1_0 vdd vdd pmos_slvt l=20n nfin=12
Nndelay1_1 late1 delay1_0 vss vss nmos_slvt l=20n nfin=9

Npdelay2_0 delay2_0 ck180 vdd vdd pmos_slvt l=20n nfin=1
Nndelay2_0 delay2_0 ck180 vss vss nmos_slvt l=20n nfin=1
Npdelay2_1 late2 delay2_0 vdd vdd pmos_slvt l=20n nfin=12
Nndelay2_1 late2 delay2_0 vss vss nmos_slvt l=20n nfin=9

Npdelay3_0 delay3_0 ck270 vdd vdd pmos_slvt l=20n nfin=1
Nndelay3_0 delay3_0 ck270 vss vss nmos_slvt l=20n nfin=1
Npdelay3_1 late3 delay3_0 vdd vdd pmos_slvt l=20n nfin=12
Nndelay3_1 late3 delay3_0 vss vss nmos_slvt l=20n nfin=9

* NAND, one 35-fin pull-up shuts the window
Npnand0a nand0 late0 vdd vdd pmos_slvt l=20n nfin=35
Npnand0b nand0 ck270 vdd vdd pmos_slvt l=20n nfin=35
* stack of 27 fins, opens later than the pull-up shuts
Nnnand0a nand0 late0 nand0n vss nmos_slvt l=20n nfin=27
Nnnand0b nand0n ck270 vss vss nmos_slvt l=20n nfin=27
* open, nine 3-fin gates and the route
Npopen0 open0 nand0 vdd vdd pmos_slvt l=20n nfin=36
Nnopen0 open0 nand0 vss vss nmos_slvt l=20n nfin=27
* shut, always-on pass gate of about the inverter's delay into nine 4-fin gates
Nnshut0 shut0 vdd nand0 vss nmos_slvt l=20n nfin=9
Npshut0 shut0 vss nand0 vdd pmos_slvt l=20n nfin=9

* NAND, one 35-fin pull-up shuts the window
Npnand1a nand1 late1 vdd vdd pmos_slvt l=20n nfin=35
Npnand1b nand1 ck0 vdd vdd pmos_slvt l=20n nfin=35
* stack of 27 fins, opens later than the pull-up shuts
Nnnand1a nand1 late1 nand1n vss nmos_slvt l=20n nfin=27
Nnnand1b nand1n ck0 vss vss nmos_slvt l=20n nfin=27
* open, nine 3-fin gates and the route
Npopen1 open1 nand1 vdd vdd pmos_slvt l=20n nfin=36
Nnopen1 open1 nand1 vss vss nmos_slvt l=20n nfin=27
* shut, always-on pass gate of about the inverter's delay into nine 4-fin gates
Nnshut1 shut1 vdd nand1 vss nmos_slvt l=20n nfin=9
Npshut1 shut1 vss nand1 vdd pmos_slvt l=20n nfin=9

* NAND, one 35-fin pull-up shuts the window
Npnand2a nand2 late2 vdd vdd pmos_slvt l=20n nfin=35
Npnand2b nand2 ck90 vdd vdd pmos_slvt l=20n nfin=35
* stack of 27 fins, opens later than the pull-up shuts
Nnnand2a nand2 late2 nand2n vss nmos_slvt l=20n nfin=27
Nnnand2b nand2n ck90 vss vss nmos_slvt l=20n nfin=27
* open, nine 3-fin gates and the route
Npopen2 open2 nand2 vdd vdd pmos_slvt l=20n nfin=36
Nnopen2 open2 nand2 vss vss nmos_slvt l=20n nfin=27
* shut, always-on pass gate of about the inverter's delay into nine 4-fin gates
Nnshut2 shut2 vdd nand2 vss nmos_slvt l=20n nfin=9
Npshut2 shut2 vss nand2 vdd pmos_slvt l=20n nfin=9

* NAND, one 35-fin pull-up shuts the window
Npnand3a nand3 late3 vdd vdd pmos_slvt l=20n nfin=35
Npnand3b nand3 ck180 vdd vdd pmos_slvt l=20n nfin=35
* stack of 27 fins, opens later than the pull-up shuts
Nnnand3a nand3 late3 nand3n vss nmos_slvt l=20n nfin=27
Nnnand3b nand3n ck180 vss vss nmos_slvt l=20n nfin=27
* open, nine 3-fin gates and the route
Npopen3 open3 nand3 vdd vdd pmos_slvt l=20n nfin=36
Nnopen3 open3 nand3 vss vss nmos_slvt l=20n nfin=27
* shut, always-on pass gate of about the inverter's delay into nine 4-fin gates
Nnshut3 shut3 vdd nand3 vss nmos_slvt l=20n nfin=9
Npshut3 shut3 vss nand3 vdd pmos_slvt l=20n nfin=9

* idle detect, a NOR of all four phases
* Two phases are always high while they run, so idle never glitches. Its
* speed matters only once the phases stop, and 9 fins keep the phases' load.
Npidle0 idle0 ck0 vdd vdd pmos_lvt l=20n nfin=9
Npidle1 idle1 ck90 idle0 vdd pmos_lvt l=20n nfin=9
Npidle2 idle2 ck180 idle1 vdd pmos_lvt l=20n nfin=9
Npidle3 idle ck270 idle2 vdd pmos_lvt l=20n nfin=9
Nnidle0 idle ck0 vss vss nmos_lvt l=20n nfin=9
Nnidle1 idle ck90 vss vss nmos_lvt l=20n nfin=9
Nnidle2 idle ck180 vss vss nmos_lvt l=20n nfin=9
Nnidle3 idle ck270 vss vss nmos_lvt l=20n nfin=9

* routes to the nine serialisers
* Each shared net runs about 15 um along the row of nine serialisers, the
* pitch of the earlier row of six, on the flow's signal wires,
* 32.3 ohm/um and 0.173 fF/um (set_wire_rc -signal in
* platforms/asap7/setRC.tcl). That is 485 ohm and 2.55 fF in nine sections
* with a serialiser at the end of each. The capacitance is a multiple of the
* local net estimate cwire, so it doubles with the wire variant.
xrouteopen0 open0 open0_1 open0_2 open0_3 open0_4 open0_5 open0_6 open0_7 open0_8 open0_9 vss tx_route
xrouteopen1 open1 open1_1 open1_2 open1_3 open1_4 open1_5 open1_6 open1_7 open1_8 open1_9 vss tx_route
xrouteopen2 open2 open2_1 open2_2 open2_3 open2_4 open2_5 open2_6 open2_7 open2_8 open2_9 vss tx_route
xrouteopen3 open3 open3_1 open3_2 open3_3 open3_4 open3_5 open3_6 open3_7 open3_8 open3_9 vss tx_route
xrouteshut0 shut0 shut0_1 shut0_2 shut0_3 shut0_4 shut0_5 shut0_6 shut0_7 shut0_8 shut0_9 vss tx_route
xrouteshut1 shut1 shut1_1 shut1_2 shut1_3 shut1_4 shut1_5 shut1_6 shut1_7 shut1_8 shut1_9 vss tx_route
xrouteshut2 shut2 shut2_1 shut2_2 shut2_3 shut2_4 shut2_5 shut2_6 shut2_7 shut2_8 shut2_9 vss tx_route
xrouteshut3 shut3 shut3_1 shut3_2 shut3_3 shut3_4 shut3_5 shut3_6 shut3_7 shut3_8 shut3_9 vss tx_route
xrouteidle idle idle_1 idle_2 idle_3 idle_4 idle_5 idle_6 idle_7 idle_8 idle_9 vss tx_route
.ends

.subckt tx_route near tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 vss
Rsection1 near tap1 {32.3*15/9*rfactor}
Rsection2 tap1 tap2 {32.3*15/9*rfactor}
Rsection3 tap2 tap3 {32.3*15/9*rfactor}
Rsection4 tap3 tap4 {32.3*15/9*rfactor}
Rsection5 tap4 tap5 {32.3*15/9*rfactor}
Rsection6 tap5 tap6 {32.3*15/9*rfactor}
Rsection7 tap6 tap7 {32.3*15/9*rfactor}
Rsection8 tap7 tap8 {32.3*15/9*rfactor}
Rsection9 tap8 tap9 {32.3*15/9*rfactor}
Ctap1 tap1 vss {cwire*2.55/0.15/9*cfactor}
Ctap2 tap2 vss {cwire*2.55/0.15/9*cfactor}
Ctap3 tap3 vss {cwire*2.55/0.15/9*cfactor}
Ctap4 tap4 vss {cwire*2.55/0.15/9*cfactor}
Ctap5 tap5 vss {cwire*2.55/0.15/9*cfactor}
Ctap6 tap6 vss {cwire*2.55/0.15/9*cfactor}
Ctap7 tap7 vss {cwire*2.55/0.15/9*cfactor}
Ctap8 tap8 vss {cwire*2.55/0.15/9*cfactor}
Ctap9 tap9 vss {cwire*2.55/0.15/9*cfactor}
.ends
