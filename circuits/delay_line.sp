* delay_line: 16 coarse taps on a buffer chain and 8 switched-load fine steps
*
* The code is coarse * 8 + fine. code3 to code6 pick one of sixteen taps, one
* group of four inverters apart, and code0 to code2 switch gate loads onto the
* two fine-stage nodes. Moving the coarse field while the strobe runs can cut a
* runt into out, so the logic gates the strobe clocks while it changes the code.
*
* Every device is slvt. Against lvt it has a smaller delay ratio between ss and
* ff (1.66 against 1.74 for an 8-fin chain), so 15 groups of four inverters give
* both the range at ff and the step at ss, and its larger overdrive makes a group
* less sensitive to threshold mismatch, which sets the spread of the carries
* from fine code 7 into the next tap.

.subckt delay_line in out code0 code1 code2 code3 code4 code5 code6 vdd vss
* input, 8 fins at tap0 like every other tap
Nninput1 input_b in vss vss nmos_slvt l=20n nfin=12
Npinput1 input_b in vdd vdd pmos_slvt l=20n nfin=12
Nninput2 tap0 input_b vss vss nmos_slvt l=20n nfin=8
Npinput2 tap0 input_b vdd vdd pmos_slvt l=20n nfin=8

* chain of 15 groups of four equal 8-fin inverters, about 22 ps a group at ss.
* A rising and a falling edge each pass two NMOS and two PMOS pulls in a group,
* so the chain delays both edges nearly alike at every corner.
Nngroup0a group0x tap0 vss vss nmos_slvt l=20n nfin=8
Npgroup0a group0x tap0 vdd vdd pmos_slvt l=20n nfin=8
Nngroup0b group0y group0x vss vss nmos_slvt l=20n nfin=8
Npgroup0b group0y group0x vdd vdd pmos_slvt l=20n nfin=8
Nngroup0c group0z group0y vss vss nmos_slvt l=20n nfin=8
Npgroup0c group0z group0y vdd vdd pmos_slvt l=20n nfin=8
Nngroup0d tap1 group0z vss vss nmos_slvt l=20n nfin=8
Npgroup0d tap1 group0z vdd vdd pmos_slvt l=20n nfin=8
Nngroup1a group1x tap1 vss vss nmos_slvt l=20n nfin=8
Npgroup1a group1x tap1 vdd vdd pmos_slvt l=20n nfin=8
Nngroup1b group1y group1x vss vss nmos_slvt l=20n nfin=8
Npgroup1b group1y group1x vdd vdd pmos_slvt l=20n nfin=8
Nngroup1c group1z group1y vss vss nmos_slvt l=20n nfin=8
Npgroup1c group1z group1y vdd vdd pmos_slvt l=20n nfin=8
Nngroup1d tap2 group1z vss vss nmos_slvt l=20n nfin=8
Npgroup1d tap2 group1z vdd vdd pmos_slvt l=20n nfin=8
Nngroup2a group2x tap2 vss vss nmos_slvt l=20n nfin=8
Npgroup2a group2x tap2 vdd vdd pmos_slvt l=20n nfin=8
Nngroup2b group2y group2x vss vss nmos_slvt l=20n nfin=8
Npgroup2b group2y group2x vdd vdd pmos_slvt l=20n nfin=8
Nngroup2c group2z group2y vss vss nmos_slvt l=20n nfin=8
Npgroup2c group2z group2y vdd vdd pmos_slvt l=20n nfin=8
Nngroup2d tap3 group2z vss vss nmos_slvt l=20n nfin=8
Npgroup2d tap3 group2z vdd vdd pmos_slvt l=20n nfin=8
Nngroup3a group3x tap3 vss vss nmos_slvt l=20n nfin=8
Npgroup3a group3x tap3 vdd vdd pmos_slvt l=20n nfin=8
Nngroup3b group3y group3x vss vss nmos_slvt l=20n nfin=8
Npgroup3b group3y group3x vdd vdd pmos_slvt l=20n nfin=8
Nngroup3c group3z group3y vss vss nmos_slvt l=20n nfin=8
Npgroup3c group3z group3y vdd vdd pmos_slvt l=20n nfin=8
Nngroup3d tap4 group3z vss vss nmos_slvt l=20n nfin=8
Npgroup3d tap4 group3z vdd vdd pmos_slvt l=20n nfin=8
Nngroup4a group4x tap4 vss vss nmos_slvt l=20n nfin=8
Npgroup4a group4x tap4 vdd vdd pmos_slvt l=20n nfin=8
Nngroup4b group4y group4x vss vss nmos_slvt l=20n nfin=8
Npgroup4b group4y group4x vdd vdd pmos_slvt l=20n nfin=8
Nngroup4c group4z group4y vss vss nmos_slvt l=20n nfin=8
Npgroup4c group4z group4y vdd vdd pmos_slvt l=20n nfin=8
Nngroup4d tap5 group4z vss vss nmos_slvt l=20n nfin=8
Npgroup4d tap5 group4z vdd vdd pmos_slvt l=20n nfin=8
Nngroup5a group5x tap5 vss vss nmos_slvt l=20n nfin=8
Npgroup5a group5x tap5 vdd vdd pmos_slvt l=20n nfin=8
Nngroup5b group5y group5x vss vss nmos_slvt l=20n nfin=8
Npgroup5b group5y group5x vdd vdd pmos_slvt l=20n nfin=8
Nngroup5c group5z group5y vss vss nmos_slvt l=20n nfin=8
Npgroup5c group5z group5y vdd vdd pmos_slvt l=20n nfin=8
Nngroup5d tap6 group5z vss vss nmos_slvt l=20n nfin=8
Npgroup5d tap6 group5z vdd vdd pmos_slvt l=20n nfin=8
Nngroup6a group6x tap6 vss vss nmos_slvt l=20n nfin=8
Npgroup6a group6x tap6 vdd vdd pmos_slvt l=20n nfin=8
Nngroup6b group6y group6x vss vss nmos_slvt l=20n nfin=8
Npgroup6b group6y group6x vdd vdd pmos_slvt l=20n nfin=8
Nngroup6c group6z group6y vss vss nmos_slvt l=20n nfin=8
Npgroup6c group6z group6y vdd vdd pmos_slvt l=20n nfin=8
Nngroup6d tap7 group6z vss vss nmos_slvt l=20n nfin=8
Npgroup6d tap7 group6z vdd vdd pmos_slvt l=20n nfin=8
Nngroup7a group7x tap7 vss vss nmos_slvt l=20n nfin=8
Npgroup7a group7x tap7 vdd vdd pmos_slvt l=20n nfin=8
Nngroup7b group7y group7x vss vss nmos_slvt l=20n nfin=8
Npgroup7b group7y group7x vdd vdd pmos_slvt l=20n nfin=8
Nngroup7c group7z group7y vss vss nmos_slvt l=20n nfin=8
Npgroup7c group7z group7y vdd vdd pmos_slvt l=20n nfin=8
Nngroup7d tap8 group7z vss vss nmos_slvt l=20n nfin=8
Npgroup7d tap8 group7z vdd vdd pmos_slvt l=20n nfin=8
Nngroup8a group8x tap8 vss vss nmos_slvt l=20n nfin=8
Npgroup8a group8x tap8 vdd vdd pmos_slvt l=20n nfin=8
Nngroup8b group8y group8x vss vss nmos_slvt l=20n nfin=8
Npgroup8b group8y group8x vdd vdd pmos_slvt l=20n nfin=8
Nngroup8c group8z group8y vss vss nmos_slvt l=20n nfin=8
Npgroup8c group8z group8y vdd vdd pmos_slvt l=20n nfin=8
Nngroup8d tap9 group8z vss vss nmos_slvt l=20n nfin=8
Npgroup8d tap9 group8z vdd vdd pmos_slvt l=20n nfin=8
Nngroup9a group9x tap9 vss vss nmos_slvt l=20n nfin=8
Npgroup9a group9x tap9 vdd vdd pmos_slvt l=20n nfin=8
Nngroup9b group9y group9x vss vss nmos_slvt l=20n nfin=8
Npgroup9b group9y group9x vdd vdd pmos_slvt l=20n nfin=8
Nngroup9c group9z group9y vss vss nmos_slvt l=20n nfin=8
Npgroup9c group9z group9y vdd vdd pmos_slvt l=20n nfin=8
Nngroup9d tap10 group9z vss vss nmos_slvt l=20n nfin=8
Npgroup9d tap10 group9z vdd vdd pmos_slvt l=20n nfin=8
Nngroup10a group10x tap10 vss vss nmos_slvt l=20n nfin=8
Npgroup10a group10x tap10 vdd vdd pmos_slvt l=20n nfin=8
Nngroup10b group10y group10x vss vss nmos_slvt l=20n nfin=8
Npgroup10b group10y group10x vdd vdd pmos_slvt l=20n nfin=8
Nngroup10c group10z group10y vss vss nmos_slvt l=20n nfin=8
Npgroup10c group10z group10y vdd vdd pmos_slvt l=20n nfin=8
Nngroup10d tap11 group10z vss vss nmos_slvt l=20n nfin=8
Npgroup10d tap11 group10z vdd vdd pmos_slvt l=20n nfin=8
Nngroup11a group11x tap11 vss vss nmos_slvt l=20n nfin=8
Npgroup11a group11x tap11 vdd vdd pmos_slvt l=20n nfin=8
Nngroup11b group11y group11x vss vss nmos_slvt l=20n nfin=8
Npgroup11b group11y group11x vdd vdd pmos_slvt l=20n nfin=8
Nngroup11c group11z group11y vss vss nmos_slvt l=20n nfin=8
Npgroup11c group11z group11y vdd vdd pmos_slvt l=20n nfin=8
Nngroup11d tap12 group11z vss vss nmos_slvt l=20n nfin=8
Npgroup11d tap12 group11z vdd vdd pmos_slvt l=20n nfin=8
Nngroup12a group12x tap12 vss vss nmos_slvt l=20n nfin=8
Npgroup12a group12x tap12 vdd vdd pmos_slvt l=20n nfin=8
Nngroup12b group12y group12x vss vss nmos_slvt l=20n nfin=8
Npgroup12b group12y group12x vdd vdd pmos_slvt l=20n nfin=8
Nngroup12c group12z group12y vss vss nmos_slvt l=20n nfin=8
Npgroup12c group12z group12y vdd vdd pmos_slvt l=20n nfin=8
Nngroup12d tap13 group12z vss vss nmos_slvt l=20n nfin=8
Npgroup12d tap13 group12z vdd vdd pmos_slvt l=20n nfin=8
Nngroup13a group13x tap13 vss vss nmos_slvt l=20n nfin=8
Npgroup13a group13x tap13 vdd vdd pmos_slvt l=20n nfin=8
Nngroup13b group13y group13x vss vss nmos_slvt l=20n nfin=8
Npgroup13b group13y group13x vdd vdd pmos_slvt l=20n nfin=8
Nngroup13c group13z group13y vss vss nmos_slvt l=20n nfin=8
Npgroup13c group13z group13y vdd vdd pmos_slvt l=20n nfin=8
Nngroup13d tap14 group13z vss vss nmos_slvt l=20n nfin=8
Npgroup13d tap14 group13z vdd vdd pmos_slvt l=20n nfin=8
Nngroup14a group14x tap14 vss vss nmos_slvt l=20n nfin=8
Npgroup14a group14x tap14 vdd vdd pmos_slvt l=20n nfin=8
Nngroup14b group14y group14x vss vss nmos_slvt l=20n nfin=8
Npgroup14b group14y group14x vdd vdd pmos_slvt l=20n nfin=8
Nngroup14c group14z group14y vss vss nmos_slvt l=20n nfin=8
Npgroup14c group14z group14y vdd vdd pmos_slvt l=20n nfin=8
Nngroup14d tap15 group14z vss vss nmos_slvt l=20n nfin=8
Npgroup14d tap15 group14z vdd vdd pmos_slvt l=20n nfin=8

* tap15 gets the gate load of a next group
Nntapload tapload_out tap15 vss vss nmos_slvt l=20n nfin=8
Nptapload tapload_out tap15 vdd vdd pmos_slvt l=20n nfin=8

* tap buffers, so each tap carries the same load whatever the code. With the
* mux on the taps directly, every selected branch hung on its own tap and moved
* the chain by up to 2.4 ps from code to code. 12 fins keep the mux's own delay,
* and with it the buffer's share of mismatch, short.
Nntapbuf0 tapb0 tap0 vss vss nmos_slvt l=20n nfin=12
Nptapbuf0 tapb0 tap0 vdd vdd pmos_slvt l=20n nfin=12
Nntapbuf1 tapb1 tap1 vss vss nmos_slvt l=20n nfin=12
Nptapbuf1 tapb1 tap1 vdd vdd pmos_slvt l=20n nfin=12
Nntapbuf2 tapb2 tap2 vss vss nmos_slvt l=20n nfin=12
Nptapbuf2 tapb2 tap2 vdd vdd pmos_slvt l=20n nfin=12
Nntapbuf3 tapb3 tap3 vss vss nmos_slvt l=20n nfin=12
Nptapbuf3 tapb3 tap3 vdd vdd pmos_slvt l=20n nfin=12
Nntapbuf4 tapb4 tap4 vss vss nmos_slvt l=20n nfin=12
Nptapbuf4 tapb4 tap4 vdd vdd pmos_slvt l=20n nfin=12
Nntapbuf5 tapb5 tap5 vss vss nmos_slvt l=20n nfin=12
Nptapbuf5 tapb5 tap5 vdd vdd pmos_slvt l=20n nfin=12
Nntapbuf6 tapb6 tap6 vss vss nmos_slvt l=20n nfin=12
Nptapbuf6 tapb6 tap6 vdd vdd pmos_slvt l=20n nfin=12
Nntapbuf7 tapb7 tap7 vss vss nmos_slvt l=20n nfin=12
Nptapbuf7 tapb7 tap7 vdd vdd pmos_slvt l=20n nfin=12
Nntapbuf8 tapb8 tap8 vss vss nmos_slvt l=20n nfin=12
Nptapbuf8 tapb8 tap8 vdd vdd pmos_slvt l=20n nfin=12
Nntapbuf9 tapb9 tap9 vss vss nmos_slvt l=20n nfin=12
Nptapbuf9 tapb9 tap9 vdd vdd pmos_slvt l=20n nfin=12
Nntapbuf10 tapb10 tap10 vss vss nmos_slvt l=20n nfin=12
Nptapbuf10 tapb10 tap10 vdd vdd pmos_slvt l=20n nfin=12
Nntapbuf11 tapb11 tap11 vss vss nmos_slvt l=20n nfin=12
Nptapbuf11 tapb11 tap11 vdd vdd pmos_slvt l=20n nfin=12
Nntapbuf12 tapb12 tap12 vss vss nmos_slvt l=20n nfin=12
Nptapbuf12 tapb12 tap12 vdd vdd pmos_slvt l=20n nfin=12
Nntapbuf13 tapb13 tap13 vss vss nmos_slvt l=20n nfin=12
Nptapbuf13 tapb13 tap13 vdd vdd pmos_slvt l=20n nfin=12
Nntapbuf14 tapb14 tap14 vss vss nmos_slvt l=20n nfin=12
Nptapbuf14 tapb14 tap14 vdd vdd pmos_slvt l=20n nfin=12
Nntapbuf15 tapb15 tap15 vss vss nmos_slvt l=20n nfin=12
Nptapbuf15 tapb15 tap15 vdd vdd pmos_slvt l=20n nfin=12

* select complements. 8 fins, because the tap buffers' edges couple through the
* off pass gates into these lines, and with 2 fins they moved the carries by 1 ps.
Nnselect0 code_b0 code0 vss vss nmos_slvt l=20n nfin=8
Npselect0 code_b0 code0 vdd vdd pmos_slvt l=20n nfin=8
Nnselect1 code_b1 code1 vss vss nmos_slvt l=20n nfin=8
Npselect1 code_b1 code1 vdd vdd pmos_slvt l=20n nfin=8
Nnselect2 code_b2 code2 vss vss nmos_slvt l=20n nfin=8
Npselect2 code_b2 code2 vdd vdd pmos_slvt l=20n nfin=8
Nnselect3 code_b3 code3 vss vss nmos_slvt l=20n nfin=8
Npselect3 code_b3 code3 vdd vdd pmos_slvt l=20n nfin=8
Nnselect4 code_b4 code4 vss vss nmos_slvt l=20n nfin=8
Npselect4 code_b4 code4 vdd vdd pmos_slvt l=20n nfin=8
Nnselect5 code_b5 code5 vss vss nmos_slvt l=20n nfin=8
Npselect5 code_b5 code5 vdd vdd pmos_slvt l=20n nfin=8
Nnselect6 code_b6 code6 vss vss nmos_slvt l=20n nfin=8
Npselect6 code_b6 code6 vdd vdd pmos_slvt l=20n nfin=8

* one-hot decode of code3, code4 (lo) and code5, code6 (hi), static NOR2s
* with 8-fin complements for the PMOS pass gates
Nndeclo0a lo0 code3 vss vss nmos_slvt l=20n nfin=2
Nndeclo0b lo0 code4 vss vss nmos_slvt l=20n nfin=2
Npdeclo0a declo0_s code3 vdd vdd pmos_slvt l=20n nfin=4
Npdeclo0b lo0 code4 declo0_s vdd pmos_slvt l=20n nfin=4
Nndeclo0inv lo_b0 lo0 vss vss nmos_slvt l=20n nfin=8
Npdeclo0inv lo_b0 lo0 vdd vdd pmos_slvt l=20n nfin=8
Nndeclo1a lo1 code_b3 vss vss nmos_slvt l=20n nfin=2
Nndeclo1b lo1 code4 vss vss nmos_slvt l=20n nfin=2
Npdeclo1a declo1_s code_b3 vdd vdd pmos_slvt l=20n nfin=4
Npdeclo1b lo1 code4 declo1_s vdd pmos_slvt l=20n nfin=4
Nndeclo1inv lo_b1 lo1 vss vss nmos_slvt l=20n nfin=8
Npdeclo1inv lo_b1 lo1 vdd vdd pmos_slvt l=20n nfin=8
Nndeclo2a lo2 code3 vss vss nmos_slvt l=20n nfin=2
Nndeclo2b lo2 code_b4 vss vss nmos_slvt l=20n nfin=2
Npdeclo2a declo2_s code3 vdd vdd pmos_slvt l=20n nfin=4
Npdeclo2b lo2 code_b4 declo2_s vdd pmos_slvt l=20n nfin=4
Nndeclo2inv lo_b2 lo2 vss vss nmos_slvt l=20n nfin=8
Npdeclo2inv lo_b2 lo2 vdd vdd pmos_slvt l=20n nfin=8
Nndeclo3a lo3 code_b3 vss vss nmos_slvt l=20n nfin=2
Nndeclo3b lo3 code_b4 vss vss nmos_slvt l=20n nfin=2
Npdeclo3a declo3_s code_b3 vdd vdd pmos_slvt l=20n nfin=4
Npdeclo3b lo3 code_b4 declo3_s vdd pmos_slvt l=20n nfin=4
Nndeclo3inv lo_b3 lo3 vss vss nmos_slvt l=20n nfin=8
Npdeclo3inv lo_b3 lo3 vdd vdd pmos_slvt l=20n nfin=8
Nndechi0a hi0 code5 vss vss nmos_slvt l=20n nfin=2
Nndechi0b hi0 code6 vss vss nmos_slvt l=20n nfin=2
Npdechi0a dechi0_s code5 vdd vdd pmos_slvt l=20n nfin=4
Npdechi0b hi0 code6 dechi0_s vdd pmos_slvt l=20n nfin=4
Nndechi0inv hi_b0 hi0 vss vss nmos_slvt l=20n nfin=8
Npdechi0inv hi_b0 hi0 vdd vdd pmos_slvt l=20n nfin=8
Nndechi1a hi1 code_b5 vss vss nmos_slvt l=20n nfin=2
Nndechi1b hi1 code6 vss vss nmos_slvt l=20n nfin=2
Npdechi1a dechi1_s code_b5 vdd vdd pmos_slvt l=20n nfin=4
Npdechi1b hi1 code6 dechi1_s vdd pmos_slvt l=20n nfin=4
Nndechi1inv hi_b1 hi1 vss vss nmos_slvt l=20n nfin=8
Npdechi1inv hi_b1 hi1 vdd vdd pmos_slvt l=20n nfin=8
Nndechi2a hi2 code5 vss vss nmos_slvt l=20n nfin=2
Nndechi2b hi2 code_b6 vss vss nmos_slvt l=20n nfin=2
Npdechi2a dechi2_s code5 vdd vdd pmos_slvt l=20n nfin=4
Npdechi2b hi2 code_b6 dechi2_s vdd pmos_slvt l=20n nfin=4
Nndechi2inv hi_b2 hi2 vss vss nmos_slvt l=20n nfin=8
Npdechi2inv hi_b2 hi2 vdd vdd pmos_slvt l=20n nfin=8
Nndechi3a hi3 code_b5 vss vss nmos_slvt l=20n nfin=2
Nndechi3b hi3 code_b6 vss vss nmos_slvt l=20n nfin=2
Npdechi3a dechi3_s code_b5 vdd vdd pmos_slvt l=20n nfin=4
Npdechi3b hi3 code_b6 dechi3_s vdd pmos_slvt l=20n nfin=4
Nndechi3inv hi_b3 hi3 vss vss nmos_slvt l=20n nfin=8
Npdechi3inv hi_b3 hi3 vdd vdd pmos_slvt l=20n nfin=8

* 16:1 mux in two one-hot levels of 3-fin pass gates. Two levels instead of
* a binary tree of four keep the pass gates that differ between neighbouring
* taps, and their mismatch, down to two on each side.
Nnfirst0 tapb0 lo0 branch0 vss nmos_slvt l=20n nfin=3
Npfirst0 tapb0 lo_b0 branch0 vdd pmos_slvt l=20n nfin=3
Nnfirst1 tapb1 lo1 branch0 vss nmos_slvt l=20n nfin=3
Npfirst1 tapb1 lo_b1 branch0 vdd pmos_slvt l=20n nfin=3
Nnfirst2 tapb2 lo2 branch0 vss nmos_slvt l=20n nfin=3
Npfirst2 tapb2 lo_b2 branch0 vdd pmos_slvt l=20n nfin=3
Nnfirst3 tapb3 lo3 branch0 vss nmos_slvt l=20n nfin=3
Npfirst3 tapb3 lo_b3 branch0 vdd pmos_slvt l=20n nfin=3
Nnfirst4 tapb4 lo0 branch1 vss nmos_slvt l=20n nfin=3
Npfirst4 tapb4 lo_b0 branch1 vdd pmos_slvt l=20n nfin=3
Nnfirst5 tapb5 lo1 branch1 vss nmos_slvt l=20n nfin=3
Npfirst5 tapb5 lo_b1 branch1 vdd pmos_slvt l=20n nfin=3
Nnfirst6 tapb6 lo2 branch1 vss nmos_slvt l=20n nfin=3
Npfirst6 tapb6 lo_b2 branch1 vdd pmos_slvt l=20n nfin=3
Nnfirst7 tapb7 lo3 branch1 vss nmos_slvt l=20n nfin=3
Npfirst7 tapb7 lo_b3 branch1 vdd pmos_slvt l=20n nfin=3
Nnfirst8 tapb8 lo0 branch2 vss nmos_slvt l=20n nfin=3
Npfirst8 tapb8 lo_b0 branch2 vdd pmos_slvt l=20n nfin=3
Nnfirst9 tapb9 lo1 branch2 vss nmos_slvt l=20n nfin=3
Npfirst9 tapb9 lo_b1 branch2 vdd pmos_slvt l=20n nfin=3
Nnfirst10 tapb10 lo2 branch2 vss nmos_slvt l=20n nfin=3
Npfirst10 tapb10 lo_b2 branch2 vdd pmos_slvt l=20n nfin=3
Nnfirst11 tapb11 lo3 branch2 vss nmos_slvt l=20n nfin=3
Npfirst11 tapb11 lo_b3 branch2 vdd pmos_slvt l=20n nfin=3
Nnfirst12 tapb12 lo0 branch3 vss nmos_slvt l=20n nfin=3
Npfirst12 tapb12 lo_b0 branch3 vdd pmos_slvt l=20n nfin=3
Nnfirst13 tapb13 lo1 branch3 vss nmos_slvt l=20n nfin=3
Npfirst13 tapb13 lo_b1 branch3 vdd pmos_slvt l=20n nfin=3
Nnfirst14 tapb14 lo2 branch3 vss nmos_slvt l=20n nfin=3
Npfirst14 tapb14 lo_b2 branch3 vdd pmos_slvt l=20n nfin=3
Nnfirst15 tapb15 lo3 branch3 vss nmos_slvt l=20n nfin=3
Npfirst15 tapb15 lo_b3 branch3 vdd pmos_slvt l=20n nfin=3
Nnsecond0 branch0 hi0 tree_b vss nmos_slvt l=20n nfin=3
Npsecond0 branch0 hi_b0 tree_b vdd pmos_slvt l=20n nfin=3
Nnsecond1 branch1 hi1 tree_b vss nmos_slvt l=20n nfin=3
Npsecond1 branch1 hi_b1 tree_b vdd pmos_slvt l=20n nfin=3
Nnsecond2 branch2 hi2 tree_b vss nmos_slvt l=20n nfin=3
Npsecond2 branch2 hi_b2 tree_b vdd pmos_slvt l=20n nfin=3
Nnsecond3 branch3 hi3 tree_b vss nmos_slvt l=20n nfin=3
Npsecond3 branch3 hi_b3 tree_b vdd pmos_slvt l=20n nfin=3

* restore the mux's slow edge, tree has the polarity of in
Nnrestore1 tree tree_b vss vss nmos_slvt l=20n nfin=6
Nprestore1 tree tree_b vdd vdd pmos_slvt l=20n nfin=6
Nnrestore2 buffered tree vss vss nmos_slvt l=20n nfin=6
Nprestore2 buffered tree vdd vdd pmos_slvt l=20n nfin=6

* fine stage: two 9-fin inverters with switched gate loads on both outputs.
* fine_a and fine_b switch on opposite edges, so every code loads both nodes to
* add nearly the same delay to both strobe edges (the rising edge 5 % more at
* ss and tt).
* fine_b's loads are about 1.35 times fine_a's, because a load on fine_a counts
* more on the rising edge and one on fine_b on the falling edge. The weights
* (2 + 3, 5 + 6.5 and 10 + 13.5 fins) give about 2.7 ps a step at ss, so the
* carry into the next tap stays at 2 to 2.7 ps on both edges. They are not binary
* because every switched net also carries its own wire load and pull-down.
Nnfine1 fine_a buffered vss vss nmos_slvt l=20n nfin=9
Npfine1 fine_a buffered vdd vdd pmos_slvt l=20n nfin=9
Nnfine2 fine_b fine_a vss vss nmos_slvt l=20n nfin=9
Npfine2 fine_b fine_a vdd vdd pmos_slvt l=20n nfin=9
Nnweight0a fine_a code0 load0a vss nmos_slvt l=20n nfin=2
Npweight0a fine_a code_b0 load0a vdd pmos_slvt l=20n nfin=2
Nnload0a load0a_out load0a vss vss nmos_slvt l=20n nfin=2
Npload0a load0a_out load0a vdd vdd pmos_slvt l=20n nfin=2
Nnweight0b fine_b code0 load0b vss nmos_slvt l=20n nfin=3
Npweight0b fine_b code_b0 load0b vdd pmos_slvt l=20n nfin=3
Nnload0b load0b_out load0b vss vss nmos_slvt l=20n nfin=3
Npload0b load0b_out load0b vdd vdd pmos_slvt l=20n nfin=3
Nnweight1a fine_a code1 load1a vss nmos_slvt l=20n nfin=5
Npweight1a fine_a code_b1 load1a vdd pmos_slvt l=20n nfin=5
Nnload1a load1a_out load1a vss vss nmos_slvt l=20n nfin=5
Npload1a load1a_out load1a vdd vdd pmos_slvt l=20n nfin=5
Nnweight1b fine_b code1 load1b vss nmos_slvt l=20n nfin=6
Npweight1b fine_b code_b1 load1b vdd pmos_slvt l=20n nfin=6
Nnload1b load1b_out load1b vss vss nmos_slvt l=20n nfin=7
Npload1b load1b_out load1b vdd vdd pmos_slvt l=20n nfin=7
Nnweight2a fine_a code2 load2a vss nmos_slvt l=20n nfin=10
Npweight2a fine_a code_b2 load2a vdd pmos_slvt l=20n nfin=10
Nnload2a load2a_out load2a vss vss nmos_slvt l=20n nfin=10
Npload2a load2a_out load2a vdd vdd pmos_slvt l=20n nfin=10
Nnweight2b fine_b code2 load2b vss nmos_slvt l=20n nfin=13
Npweight2b fine_b code_b2 load2b vdd pmos_slvt l=20n nfin=13
Nnload2b load2b_out load2b vss vss nmos_slvt l=20n nfin=14
Npload2b load2b_out load2b vdd vdd pmos_slvt l=20n nfin=14

* deselected loads held at vss, so no load gate floats. One fin keeps the
* junction that the pull-down adds to a selected load small.
Nnpull0a load0a code_b0 vss vss nmos_slvt l=20n nfin=1
Nnpull0b load0b code_b0 vss vss nmos_slvt l=20n nfin=1
Nnpull1a load1a code_b1 vss vss nmos_slvt l=20n nfin=1
Nnpull1b load1b code_b1 vss vss nmos_slvt l=20n nfin=1
Nnpull2a load2a code_b2 vss vss nmos_slvt l=20n nfin=1
Nnpull2b load2b code_b2 vss vss nmos_slvt l=20n nfin=1

* output, drives the 6-fin input inverter of the clock buffers
Nnoutput out fine_b vss vss nmos_slvt l=20n nfin=6
Npoutput out fine_b vdd vdd pmos_slvt l=20n nfin=6
.ends delay_line
