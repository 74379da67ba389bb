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

* 7 comparator clock pins (2 fF assumed each) and 7 gearbox flip-flop clock
* pins (0.6 fF assumed each) on each clock
Cload_even ck_even 0 18.2f
Cload_odd ck_odd 0 18.2f

.ic v(xstrobe_rx.mean)=@mean@
.tran 1p @stop@ 0 2p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata strobe.txt v(dqs_rx) v(strobe) v(strobe_late) v(ck_even) v(ck_odd)
.endc
.end
