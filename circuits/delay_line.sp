* delay_line: 16 coarse steps on a tapped chain and 8 switched-load fine steps
*
* The code is coarse * 8 + fine. code4 to code6 pick one of eight taps, two
* coarse steps apart, code3 adds one more coarse step through a half-chain
* section, and code0 to code2 switch gate loads onto the fine stage. Moving the
* coarse field while the strobe runs can cut a runt into out, so the logic
* gates the strobe clocks while it changes the code.

.subckt delay_line in out code0 code1 code2 code3 code4 code5 code6 vdd vss
* input, 80 fins at tap0 like every other tap
Nninput1 input_b in vss vss nmos_lvt l=20n nfin=12
Npinput1 input_b in vdd vdd pmos_lvt l=20n nfin=12
Nninput2 tap0 input_b vss vss nmos_lvt l=20n nfin=80
Npinput2 tap0 input_b vdd vdd pmos_lvt l=20n nfin=80

* chain of 7 groups, 12 -> 2 -> 12 -> 80 fins. The two fanout-6 stages sit at
* opposite edge polarity, so n/p skew cancels within a group over corners. The
* first stage has 10 PMOS fins to take out the rest. All lvt, because its delay
* ratio between ss and ff is closest to that of the fine loads.
Nngroup0a group0x tap0 vss vss nmos_lvt l=20n nfin=12
Npgroup0a group0x tap0 vdd vdd pmos_lvt l=20n nfin=10
Nngroup0b group0y group0x vss vss nmos_lvt l=20n nfin=2
Npgroup0b group0y group0x vdd vdd pmos_lvt l=20n nfin=2
Nngroup0c group0z group0y vss vss nmos_lvt l=20n nfin=12
Npgroup0c group0z group0y vdd vdd pmos_lvt l=20n nfin=12
Nngroup0d tap1 group0z vss vss nmos_lvt l=20n nfin=80
Npgroup0d tap1 group0z vdd vdd pmos_lvt l=20n nfin=80
Nngroup1a group1x tap1 vss vss nmos_lvt l=20n nfin=12
Npgroup1a group1x tap1 vdd vdd pmos_lvt l=20n nfin=10
Nngroup1b group1y group1x vss vss nmos_lvt l=20n nfin=2
Npgroup1b group1y group1x vdd vdd pmos_lvt l=20n nfin=2
Nngroup1c group1z group1y vss vss nmos_lvt l=20n nfin=12
Npgroup1c group1z group1y vdd vdd pmos_lvt l=20n nfin=12
Nngroup1d tap2 group1z vss vss nmos_lvt l=20n nfin=80
Npgroup1d tap2 group1z vdd vdd pmos_lvt l=20n nfin=80
Nngroup2a group2x tap2 vss vss nmos_lvt l=20n nfin=12
Npgroup2a group2x tap2 vdd vdd pmos_lvt l=20n nfin=10
Nngroup2b group2y group2x vss vss nmos_lvt l=20n nfin=2
Npgroup2b group2y group2x vdd vdd pmos_lvt l=20n nfin=2
Nngroup2c group2z group2y vss vss nmos_lvt l=20n nfin=12
Npgroup2c group2z group2y vdd vdd pmos_lvt l=20n nfin=12
Nngroup2d tap3 group2z vss vss nmos_lvt l=20n nfin=80
Npgroup2d tap3 group2z vdd vdd pmos_lvt l=20n nfin=80
Nngroup3a group3x tap3 vss vss nmos_lvt l=20n nfin=12
Npgroup3a group3x tap3 vdd vdd pmos_lvt l=20n nfin=10
Nngroup3b group3y group3x vss vss nmos_lvt l=20n nfin=2
Npgroup3b group3y group3x vdd vdd pmos_lvt l=20n nfin=2
Nngroup3c group3z group3y vss vss nmos_lvt l=20n nfin=12
Npgroup3c group3z group3y vdd vdd pmos_lvt l=20n nfin=12
Nngroup3d tap4 group3z vss vss nmos_lvt l=20n nfin=80
Npgroup3d tap4 group3z vdd vdd pmos_lvt l=20n nfin=80
Nngroup4a group4x tap4 vss vss nmos_lvt l=20n nfin=12
Npgroup4a group4x tap4 vdd vdd pmos_lvt l=20n nfin=10
Nngroup4b group4y group4x vss vss nmos_lvt l=20n nfin=2
Npgroup4b group4y group4x vdd vdd pmos_lvt l=20n nfin=2
Nngroup4c group4z group4y vss vss nmos_lvt l=20n nfin=12
Npgroup4c group4z group4y vdd vdd pmos_lvt l=20n nfin=12
Nngroup4d tap5 group4z vss vss nmos_lvt l=20n nfin=80
Npgroup4d tap5 group4z vdd vdd pmos_lvt l=20n nfin=80
Nngroup5a group5x tap5 vss vss nmos_lvt l=20n nfin=12
Npgroup5a group5x tap5 vdd vdd pmos_lvt l=20n nfin=10
Nngroup5b group5y group5x vss vss nmos_lvt l=20n nfin=2
Npgroup5b group5y group5x vdd vdd pmos_lvt l=20n nfin=2
Nngroup5c group5z group5y vss vss nmos_lvt l=20n nfin=12
Npgroup5c group5z group5y vdd vdd pmos_lvt l=20n nfin=12
Nngroup5d tap6 group5z vss vss nmos_lvt l=20n nfin=80
Npgroup5d tap6 group5z vdd vdd pmos_lvt l=20n nfin=80
Nngroup6a group6x tap6 vss vss nmos_lvt l=20n nfin=12
Npgroup6a group6x tap6 vdd vdd pmos_lvt l=20n nfin=10
Nngroup6b group6y group6x vss vss nmos_lvt l=20n nfin=2
Npgroup6b group6y group6x vdd vdd pmos_lvt l=20n nfin=2
Nngroup6c group6z group6y vss vss nmos_lvt l=20n nfin=12
Npgroup6c group6z group6y vdd vdd pmos_lvt l=20n nfin=12
Nngroup6d tap7 group6z vss vss nmos_lvt l=20n nfin=80
Npgroup6d tap7 group6z vdd vdd pmos_lvt l=20n nfin=80
* tap7 gets the gate load of a next group
Nntapload tapload_out tap7 vss vss nmos_lvt l=20n nfin=12
Nptapload tapload_out tap7 vdd vdd pmos_lvt l=20n nfin=12

* select complements, 2 fins is plenty for static codes
Nnselect0 code_b0 code0 vss vss nmos_lvt l=20n nfin=2
Npselect0 code_b0 code0 vdd vdd pmos_lvt l=20n nfin=2
Nnselect1 code_b1 code1 vss vss nmos_lvt l=20n nfin=2
Npselect1 code_b1 code1 vdd vdd pmos_lvt l=20n nfin=2
Nnselect2 code_b2 code2 vss vss nmos_lvt l=20n nfin=2
Npselect2 code_b2 code2 vdd vdd pmos_lvt l=20n nfin=2
Nnselect3 code_b3 code3 vss vss nmos_lvt l=20n nfin=2
Npselect3 code_b3 code3 vdd vdd pmos_lvt l=20n nfin=2
Nnselect4 code_b4 code4 vss vss nmos_lvt l=20n nfin=2
Npselect4 code_b4 code4 vdd vdd pmos_lvt l=20n nfin=2
Nnselect5 code_b5 code5 vss vss nmos_lvt l=20n nfin=2
Npselect5 code_b5 code5 vdd vdd pmos_lvt l=20n nfin=2
Nnselect6 code_b6 code6 vss vss nmos_lvt l=20n nfin=2
Npselect6 code_b6 code6 vdd vdd pmos_lvt l=20n nfin=2

* tap tree on code4, code5 and code6, 3-fin pass gates, small against the
* 80-fin tap drivers
Nntree1_0 tap0 code_b4 tree1_0 vss nmos_lvt l=20n nfin=3
Nptree1_0 tap0 code4 tree1_0 vdd pmos_lvt l=20n nfin=3
Nntree1_1 tap1 code4 tree1_0 vss nmos_lvt l=20n nfin=3
Nptree1_1 tap1 code_b4 tree1_0 vdd pmos_lvt l=20n nfin=3
Nntree1_2 tap2 code_b4 tree1_1 vss nmos_lvt l=20n nfin=3
Nptree1_2 tap2 code4 tree1_1 vdd pmos_lvt l=20n nfin=3
Nntree1_3 tap3 code4 tree1_1 vss nmos_lvt l=20n nfin=3
Nptree1_3 tap3 code_b4 tree1_1 vdd pmos_lvt l=20n nfin=3
Nntree1_4 tap4 code_b4 tree1_2 vss nmos_lvt l=20n nfin=3
Nptree1_4 tap4 code4 tree1_2 vdd pmos_lvt l=20n nfin=3
Nntree1_5 tap5 code4 tree1_2 vss nmos_lvt l=20n nfin=3
Nptree1_5 tap5 code_b4 tree1_2 vdd pmos_lvt l=20n nfin=3
Nntree1_6 tap6 code_b4 tree1_3 vss nmos_lvt l=20n nfin=3
Nptree1_6 tap6 code4 tree1_3 vdd pmos_lvt l=20n nfin=3
Nntree1_7 tap7 code4 tree1_3 vss nmos_lvt l=20n nfin=3
Nptree1_7 tap7 code_b4 tree1_3 vdd pmos_lvt l=20n nfin=3
Nntree2_0 tree1_0 code_b5 tree2_0 vss nmos_lvt l=20n nfin=3
Nptree2_0 tree1_0 code5 tree2_0 vdd pmos_lvt l=20n nfin=3
Nntree2_1 tree1_1 code5 tree2_0 vss nmos_lvt l=20n nfin=3
Nptree2_1 tree1_1 code_b5 tree2_0 vdd pmos_lvt l=20n nfin=3
Nntree2_2 tree1_2 code_b5 tree2_1 vss nmos_lvt l=20n nfin=3
Nptree2_2 tree1_2 code5 tree2_1 vdd pmos_lvt l=20n nfin=3
Nntree2_3 tree1_3 code5 tree2_1 vss nmos_lvt l=20n nfin=3
Nptree2_3 tree1_3 code_b5 tree2_1 vdd pmos_lvt l=20n nfin=3
Nntree3_0 tree2_0 code_b6 tree vss nmos_lvt l=20n nfin=3
Nptree3_0 tree2_0 code6 tree vdd pmos_lvt l=20n nfin=3
Nntree3_1 tree2_1 code6 tree vss nmos_lvt l=20n nfin=3
Nptree3_1 tree2_1 code_b6 tree vdd pmos_lvt l=20n nfin=3

* restore after the tree, small first gate to keep the tree's RC short
Nnrestore1 restore_b tree vss vss nmos_lvt l=20n nfin=6
Nprestore1 restore_b tree vdd vdd pmos_lvt l=20n nfin=6
Nnrestore2 coarse restore_b vss vss nmos_lvt l=20n nfin=24
Nprestore2 coarse restore_b vdd vdd pmos_lvt l=20n nfin=24

* code3: half a group. 3 -> 12 fins with a 14-fin gate load tracks the group
* ratio between ss and ff within 1 %, which a copy of either half does not
Nnhalf1 half_b coarse vss vss nmos_lvt l=20n nfin=3
Nphalf1 half_b coarse vdd vdd pmos_lvt l=20n nfin=3
Nnhalf2 half half_b vss vss nmos_lvt l=20n nfin=12
Nphalf2 half half_b vdd vdd pmos_lvt l=20n nfin=12
Nnhalfload halfload_out half vss vss nmos_lvt l=20n nfin=14
Nphalfload halfload_out half vdd vdd pmos_lvt l=20n nfin=14
Nnlsb0 coarse code_b3 picked vss nmos_lvt l=20n nfin=3
Nplsb0 coarse code3 picked vdd pmos_lvt l=20n nfin=3
Nnlsb1 half code3 picked vss nmos_lvt l=20n nfin=3
Nplsb1 half code_b3 picked vdd pmos_lvt l=20n nfin=3

* buffer, so both code3 paths give the fine stage the same input edge
Nnbuffer buffered picked vss vss nmos_lvt l=20n nfin=6
Npbuffer buffered picked vdd vdd pmos_lvt l=20n nfin=6

* fine stage: two 9-fin inverters with switched gate loads on both outputs,
* which rise and fall on opposite edges and so keep the duty cycle. code0
* loads the first node only. The pass gates are wide enough that their
* resistance does not hide the load at ss. The weights (4, 5 + 4 and 9 + 9
* fins) were set in simulation so that the seven fine steps stay below the
* shortest coarse step at ss. They are not binary because every switched net
* also carries its own wire load and pull-down, and the two nodes have
* different drive.
Nnfine1 fine_a buffered vss vss nmos_lvt l=20n nfin=9
Npfine1 fine_a buffered vdd vdd pmos_lvt l=20n nfin=9
Nnfine2 fine_b fine_a vss vss nmos_lvt l=20n nfin=9
Npfine2 fine_b fine_a vdd vdd pmos_lvt l=20n nfin=9
Nnweight0 fine_a code0 load0 vss nmos_lvt l=20n nfin=4
Npweight0 fine_a code_b0 load0 vdd pmos_lvt l=20n nfin=4
Nnload0 load0_out load0 vss vss nmos_lvt l=20n nfin=4
Npload0 load0_out load0 vdd vdd pmos_lvt l=20n nfin=4
Nnweight1a fine_a code1 load1a vss nmos_lvt l=20n nfin=4
Npweight1a fine_a code_b1 load1a vdd pmos_lvt l=20n nfin=4
Nnload1a load1a_out load1a vss vss nmos_lvt l=20n nfin=5
Npload1a load1a_out load1a vdd vdd pmos_lvt l=20n nfin=5
Nnweight1b fine_b code1 load1b vss nmos_lvt l=20n nfin=4
Npweight1b fine_b code_b1 load1b vdd pmos_lvt l=20n nfin=4
Nnload1b load1b_out load1b vss vss nmos_lvt l=20n nfin=4
Npload1b load1b_out load1b vdd vdd pmos_lvt l=20n nfin=4
Nnweight2a fine_a code2 load2a vss nmos_lvt l=20n nfin=8
Npweight2a fine_a code_b2 load2a vdd pmos_lvt l=20n nfin=8
Nnload2a load2a_out load2a vss vss nmos_lvt l=20n nfin=9
Npload2a load2a_out load2a vdd vdd pmos_lvt l=20n nfin=9
Nnweight2b fine_b code2 load2b vss nmos_lvt l=20n nfin=8
Npweight2b fine_b code_b2 load2b vdd pmos_lvt l=20n nfin=8
Nnload2b load2b_out load2b vss vss nmos_lvt l=20n nfin=9
Npload2b load2b_out load2b vdd vdd pmos_lvt l=20n nfin=9

* deselected loads held at vss, so no load gate floats. One fin keeps the
* junction that the pull-down adds to a selected load small.
Nnpull0 load0 code_b0 vss vss nmos_lvt l=20n nfin=1
Nnpull1a load1a code_b1 vss vss nmos_lvt l=20n nfin=1
Nnpull1b load1b code_b1 vss vss nmos_lvt l=20n nfin=1
Nnpull2a load2a code_b2 vss vss nmos_lvt l=20n nfin=1
Nnpull2b load2b code_b2 vss vss nmos_lvt l=20n nfin=1

* output, drives the 6-fin input inverter of the clock buffers
Nnoutput out fine_b vss vss nmos_lvt l=20n nfin=6
Npoutput out fine_b vdd vdd pmos_lvt l=20n nfin=6
.ends delay_line
