* zq_replica: ZQ calibration replica, three driver slices against the 250 ohm reference
*
* A replica branch is three of the driver's slices merged, as the driver
* merges four into a main segment: each leg of sst_slice1 with three times
* the fins and a third of the resistance, so a code that gives 250 ohm here
* gives 50 ohm in the driver's fifteen slices. Only the half that a branch
* uses is built. The leg's data switch serves as the branch enable. The
* comparator is the ADC's strongarm by instance, so strongarm must be
* included with this cell.
*
* The enable switch sits at the rail and the code FET next to the resistor,
* the reverse of the driver. Both are the same size and on with the gate at
* the rail, so the leg conducts the same either way. In the driver's order a
* leg that the code turns off leaves a node between an on switch and an off
* FET, and a trip run at ff stalled at a comparator edge (timestep too small)
* until every leg was turned on.
*
* The sequencer's zq_sel drives sel = zq_sel[1] and cal = (zq_sel == 0), and
* the comparator's clock is the word clock.
*
*   sel cal   zq branch      internal branch    comparator input
*   x   1     off            off                half (tied inside strongarm)
*   0   0     pull-up on zq  off                zq
*   1   0     off            pull-up and down   internal node

* pull-up legs of three slices: enable at the rail, code FET, resistor at the pad
.subckt zq_pullup3 enb pad pub0 pub1 pub2 pub3 pub4 vdd vss
Npswitchbase upcodebase enb vdd vdd pmos_slvt l=20n nfin=120
Npswitch0 upcode0 enb vdd vdd pmos_slvt l=20n nfin=6
Npswitch1 upcode1 enb vdd vdd pmos_slvt l=20n nfin=12
Npswitch2 upcode2 enb vdd vdd pmos_slvt l=20n nfin=24
Npswitch3 upcode3 enb vdd vdd pmos_slvt l=20n nfin=48
Npswitch4 upcode4 enb vdd vdd pmos_slvt l=20n nfin=96
Npcodebase upbase vss upcodebase vdd pmos_slvt l=20n nfin=120
Npcode0 up0 pub0 upcode0 vdd pmos_slvt l=20n nfin=6
Npcode1 up1 pub1 upcode1 vdd pmos_slvt l=20n nfin=12
Npcode2 up2 pub2 upcode2 vdd pmos_slvt l=20n nfin=24
Npcode3 up3 pub3 upcode3 vdd pmos_slvt l=20n nfin=48
Npcode4 up4 pub4 upcode4 vdd pmos_slvt l=20n nfin=96
Rupbase upbase pad {960/3*rfactor}
Rup0 up0 pad {19200/3*rfactor}
Rup1 up1 pad {9600/3*rfactor}
Rup2 up2 pad {4800/3*rfactor}
Rup3 up3 pad {2400/3*rfactor}
Rup4 up4 pad {1200/3*rfactor}
.ends zq_pullup3

* pull-down legs of three slices
.subckt zq_pulldown3 en pad pd0 pd1 pd2 pd3 pd4 vdd vss
Nnswitchbase downcodebase en vss vss nmos_slvt l=20n nfin=120
Nnswitch0 downcode0 en vss vss nmos_slvt l=20n nfin=6
Nnswitch1 downcode1 en vss vss nmos_slvt l=20n nfin=12
Nnswitch2 downcode2 en vss vss nmos_slvt l=20n nfin=24
Nnswitch3 downcode3 en vss vss nmos_slvt l=20n nfin=48
Nnswitch4 downcode4 en vss vss nmos_slvt l=20n nfin=96
Nncodebase downbase vdd downcodebase vss nmos_slvt l=20n nfin=120
Nncode0 down0 pd0 downcode0 vss nmos_slvt l=20n nfin=6
Nncode1 down1 pd1 downcode1 vss nmos_slvt l=20n nfin=12
Nncode2 down2 pd2 downcode2 vss nmos_slvt l=20n nfin=24
Nncode3 down3 pd3 downcode3 vss nmos_slvt l=20n nfin=48
Nncode4 down4 pd4 downcode4 vss nmos_slvt l=20n nfin=96
Rdownbase downbase pad {1040/3*rfactor}
Rdown0 down0 pad {20800/3*rfactor}
Rdown1 down1 pad {10400/3*rfactor}
Rdown2 down2 pad {5200/3*rfactor}
Rdown3 down3 pad {2600/3*rfactor}
Rdown4 down4 pad {1300/3*rfactor}
.ends zq_pulldown3

.subckt zq_replica zq pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 sel clk cal
+ trim0 trim1 trim2 trim3 trim4 trim5 up vdd vss

* pull-up code inverted for the PMOS legs, as in the driver
Npcode0 pub0 pu0 vdd vdd pmos_rvt l=20n nfin=2
Nncode0 pub0 pu0 vss vss nmos_rvt l=20n nfin=2
Npcode1 pub1 pu1 vdd vdd pmos_rvt l=20n nfin=2
Nncode1 pub1 pu1 vss vss nmos_rvt l=20n nfin=2
Npcode2 pub2 pu2 vdd vdd pmos_rvt l=20n nfin=2
Nncode2 pub2 pu2 vss vss nmos_rvt l=20n nfin=2
Npcode3 pub3 pu3 vdd vdd pmos_rvt l=20n nfin=2
Nncode3 pub3 pu3 vss vss nmos_rvt l=20n nfin=2
Npcode4 pub4 pu4 vdd vdd pmos_rvt l=20n nfin=2
Nncode4 pub4 pu4 vss vss nmos_rvt l=20n nfin=2

* branch controls, static
* selb, then up_off = cal | sel and copy_off = cal | selb, each a NOR and an
* inverter of 2 fins: they charge about 15 fF of switch gates within a word clock
Nselp selb sel vdd vdd pmos_rvt l=20n nfin=2
Nseln selb sel vss vss nmos_rvt l=20n nfin=2
Nupnorp1 upnorstack cal vdd vdd pmos_rvt l=20n nfin=2
Nupnorp2 upnor sel upnorstack vdd pmos_rvt l=20n nfin=2
Nupnorn1 upnor cal vss vss nmos_rvt l=20n nfin=2
Nupnorn2 upnor sel vss vss nmos_rvt l=20n nfin=2
Nupoffp up_off upnor vdd vdd pmos_rvt l=20n nfin=2
Nupoffn up_off upnor vss vss nmos_rvt l=20n nfin=2
Ncopynorp1 copynorstack cal vdd vdd pmos_rvt l=20n nfin=2
Ncopynorp2 copynor selb copynorstack vdd pmos_rvt l=20n nfin=2
Ncopynorn1 copynor cal vss vss nmos_rvt l=20n nfin=2
Ncopynorn2 copynor selb vss vss nmos_rvt l=20n nfin=2
Ncopyoffp copy_off copynor vdd vdd pmos_rvt l=20n nfin=2
Ncopyoffn copy_off copynor vss vss nmos_rvt l=20n nfin=2

* pull-up replica on the zq pin
Xup up_off zq pub0 pub1 pub2 pub3 pub4 vdd vss zq_pullup3

* pull-up copy and pull-down replica on the internal node
* The pull-down stays on, so the internal node rests at 0 V with the copy off.
Xcopy copy_off inner pub0 pub1 pub2 pub3 pub4 vdd vss zq_pullup3
Xdown vdd inner pd0 pd1 pd2 pd3 pd4 vdd vss zq_pulldown3

* half-supply reference, 4 kohm each side (88 uA)
* The comparator's kickback on this node depends on its last decision. With
* 2 kohm and 0.5 pF it decays to a seventh within a word clock, so the next
* decision does not remember the last one. 10 kohm and 1 pF (5 ns) left a
* hysteresis of about 0.25 mV at the pin.
Rhalfup vdd half {4k*rfactor}
Rhalfdown half vss {4k*rfactor}
Chalf half vss {0.5p*cfactor}

* input select, PMOS of 2 fins: the selected node sits near half the supply,
* where a PMOS with its gate at 0 V has 0.33 V of drive at ss
* Transmission gates stalled a trip run at ff at a comparator edge (timestep
* too small), which the PMOS alone did not, and the NMOS is not needed here.
Nzqpass sample sel zq vdd pmos_slvt l=20n nfin=2
Ninnerpass sample selb inner vdd pmos_slvt l=20n nfin=2

* reference path, a copy of the input select with one switch held on and one off
* The comparator's kickback then meets the same switches and node on both
* inputs. Without them the trip at the trained trim sat 5 mV below the half
* supply at tt, because the trim is found with both inputs on the reference.
Nrefpass reference vss half vdd pmos_slvt l=20n nfin=2
Nrefoff reference vdd half vdd pmos_slvt l=20n nfin=2

* comparator, the ADC's own, on its upper six trim bits
* The fine bits are tied off. A coarse code moves the trip by about 0.5 % of the
* half supply, fine enough for impedance, and the 6-bit field keeps the ZQ search
* and register as they were.
Xcomparator sample reference clk cal vss vss trim0 trim1 trim2 trim3 trim4 trim5 up upb vdd vss strongarm
.ends zq_replica
