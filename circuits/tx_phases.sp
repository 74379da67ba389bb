* tx_phases: window decode and idle detect shared by the six serialisers
*
* Window i is open while ck_i and the phase before it are both high. open_i
* drives the NMOS side of every serialiser's transmission gate i and shut_i
* its PMOS side. idle rises once all four phases have stopped low.

.subckt tx_phases ck0 ck90 ck180 ck270 open0 open1 open2 open3 shut0 shut1 shut2 shut3 idle vdd vss
* window decode
* Devices are six times those of the one-serialiser decoder they replace, so
* the phases keep their load and each stage its fan-out. The NAND pulls up
* through single wide devices and down through a stack, so a window shuts
* 1 to 3 ps before the next one opens and no two branches ever fight on q.
* The pull-ups are one fin short of six times 4, which centres that gap at
* about 2 ps with the route load (24 fins gave 3.05 ps at ss). With every
* phase low every window is shut.
* NAND, one 23-fin pull-up shuts the window
Npnand0a nand0 ck0 vdd vdd pmos_slvt l=20n nfin=23
Npnand0b nand0 ck270 vdd vdd pmos_slvt l=20n nfin=23
* stack of 18 fins, opens later than the pull-up shuts
Nnnand0a nand0 ck0 nand0n vss nmos_slvt l=20n nfin=18
Nnnand0b nand0n ck270 vss vss nmos_slvt l=20n nfin=18
* open, six 3-fin gates and the route
Npopen0 open0 nand0 vdd vdd pmos_slvt l=20n nfin=24
Nnopen0 open0 nand0 vss vss nmos_slvt l=20n nfin=18
* shut, always-on pass gate of about the inverter's delay into six 4-fin gates
Nnshut0 shut0 vdd nand0 vss nmos_slvt l=20n nfin=6
Npshut0 shut0 vss nand0 vdd pmos_slvt l=20n nfin=6

* NAND, one 23-fin pull-up shuts the window
Npnand1a nand1 ck90 vdd vdd pmos_slvt l=20n nfin=23
Npnand1b nand1 ck0 vdd vdd pmos_slvt l=20n nfin=23
* stack of 18 fins, opens later than the pull-up shuts
Nnnand1a nand1 ck90 nand1n vss nmos_slvt l=20n nfin=18
Nnnand1b nand1n ck0 vss vss nmos_slvt l=20n nfin=18
* open, six 3-fin gates and the route
Npopen1 open1 nand1 vdd vdd pmos_slvt l=20n nfin=24
Nnopen1 open1 nand1 vss vss nmos_slvt l=20n nfin=18
* shut, always-on pass gate of about the inverter's delay into six 4-fin gates
Nnshut1 shut1 vdd nand1 vss nmos_slvt l=20n nfin=6
Npshut1 shut1 vss nand1 vdd pmos_slvt l=20n nfin=6

* NAND, one 23-fin pull-up shuts the window
Npnand2a nand2 ck180 vdd vdd pmos_slvt l=20n nfin=23
Npnand2b nand2 ck90 vdd vdd pmos_slvt l=20n nfin=23
* stack of 18 fins, opens later than the pull-up shuts
Nnnand2a nand2 ck180 nand2n vss nmos_slvt l=20n nfin=18
Nnnand2b nand2n ck90 vss vss nmos_slvt l=20n nfin=18
* open, six 3-fin gates and the route
Npopen2 open2 nand2 vdd vdd pmos_slvt l=20n nfin=24
Nnopen2 open2 nand2 vss vss nmos_slvt l=20n nfin=18
* shut, always-on pass gate of about the inverter's delay into six 4-fin gates
Nnshut2 shut2 vdd nand2 vss nmos_slvt l=20n nfin=6
Npshut2 shut2 vss nand2 vdd pmos_slvt l=20n nfin=6

* NAND, one 23-fin pull-up shuts the window
Npnand3a nand3 ck270 vdd vdd pmos_slvt l=20n nfin=23
Npnand3b nand3 ck180 vdd vdd pmos_slvt l=20n nfin=23
* stack of 18 fins, opens later than the pull-up shuts
Nnnand3a nand3 ck270 nand3n vss nmos_slvt l=20n nfin=18
Nnnand3b nand3n ck180 vss vss nmos_slvt l=20n nfin=18
* open, six 3-fin gates and the route
Npopen3 open3 nand3 vdd vdd pmos_slvt l=20n nfin=24
Nnopen3 open3 nand3 vss vss nmos_slvt l=20n nfin=18
* shut, always-on pass gate of about the inverter's delay into six 4-fin gates
Nnshut3 shut3 vdd nand3 vss nmos_slvt l=20n nfin=6
Npshut3 shut3 vss nand3 vdd pmos_slvt l=20n nfin=6

* idle detect, a NOR of all four phases
* Two phases are always high while they run, so idle never glitches. Its
* speed matters only once the phases stop, and 6 fins keep the phases' load.
Npidle0 idle0 ck0 vdd vdd pmos_lvt l=20n nfin=6
Npidle1 idle1 ck90 idle0 vdd pmos_lvt l=20n nfin=6
Npidle2 idle2 ck180 idle1 vdd pmos_lvt l=20n nfin=6
Npidle3 idle ck270 idle2 vdd pmos_lvt l=20n nfin=6
Nnidle0 idle ck0 vss vss nmos_lvt l=20n nfin=6
Nnidle1 idle ck90 vss vss nmos_lvt l=20n nfin=6
Nnidle2 idle ck180 vss vss nmos_lvt l=20n nfin=6
Nnidle3 idle ck270 vss vss nmos_lvt l=20n nfin=6

* routes to the six serialisers
* Each shared net runs about 10 um along the row of serialisers, at the
* 0.17 fF/um of the flow's signal wires (platforms/asap7/setRC.tcl), 1.7 fF
* against the 0.15 fF of a local net. The prepared netlists load only local
* nets, and these are ports, so the route is given here as a multiple of
* the local estimate cwire and doubles with it.
Crouteopen0 open0 vss {cwire*1.7/0.15*cfactor}
Crouteopen1 open1 vss {cwire*1.7/0.15*cfactor}
Crouteopen2 open2 vss {cwire*1.7/0.15*cfactor}
Crouteopen3 open3 vss {cwire*1.7/0.15*cfactor}
Crouteshut0 shut0 vss {cwire*1.7/0.15*cfactor}
Crouteshut1 shut1 vss {cwire*1.7/0.15*cfactor}
Crouteshut2 shut2 vss {cwire*1.7/0.15*cfactor}
Crouteshut3 shut3 vss {cwire*1.7/0.15*cfactor}
Crouteidle idle vss {cwire*1.7/0.15*cfactor}
.ends
