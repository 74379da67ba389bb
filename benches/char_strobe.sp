char_strobe: strobe receiver, delay line and clock buffers over delay codes, skew and trim
.include @header@
.include @netlist@
Vsupply vdd 0 {vdd}

* the strobe as the channel copy delivers it to the pad, as its first five
* harmonics, taken back through the channel's 25 ohm Thevenin resistance and
* the pad
@strobe@
Rstrobe strobe_source dqs_rx 25
Xpad dqs_rx 0 pad
Iref iref 0 20u

* codes, each stepped with 20 ps edges while the strobe runs
@codes@
Venable enable 0 {vdd}

Xstrobe_rx dqs_rx iref trim0 trim1 trim2 trim3 strobe vdd 0 strobe_rx
Xdelay strobe strobe_late code0 code1 code2 code3 code4 code5 code6 vdd 0 delay_line
Xclocks strobe_late enable skew0 skew1 skew2 ck_even ck_odd vdd 0 clock_buffers

* the lane's wire estimate on the chain's own nets, worth 0.9 ps of ck_even at tt
Cwire_strobe strobe 0 {@wire@*cfactor}
Cwire_late strobe_late 0 {@wire@*cfactor}

* each clock's load: seven comparator and seven capture flip-flop clock pins,
* each measured at the corner as the charge that brings it to half the supply
Cpins_even ck_even 0 @clock_pins@
Cpins_odd ck_odd 0 @clock_pins@

.ic v(xstrobe_rx.mean)=@mean@
.tran 1p @stop@ 0 2p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata strobe.txt v(dqs_rx) v(strobe) v(strobe_late) v(ck_even) v(ck_odd)
.endc
.end
