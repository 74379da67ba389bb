* strobe_rx: forwarded strobe against its own mean, restored to CMOS
*
* iref is a 20 uA sink in the bench (current leaves the block at iref). A PMOS
* pair compares the pad with its mean from a 0.5 ns RC low-pass. The trim
* pulls the mean up through binary resistors: each trim bit at 0 raises the
* reference by one step, so a higher code gives a longer high time and code 8
* is nominally centred.

.subckt strobe_rx in iref trim0 trim1 trim2 trim3 out vdd vss
* bias, mirrored 2x into the tail
Npbias iref iref vdd vdd pmos_rvt l=20n nfin=2
Nptail tail iref vdd vdd pmos_rvt l=20n nfin=4

* mean of the pad, ripple about 6 mV at 4 GHz and equal on both edges
Rmean in mean {5e3*rfactor}
Cmean mean vss {100e-15*cfactor}

* trim: pull-ups of 1, 2, 4 and 8 units of 420 kohm, 1.9 to 2.9 % duty a step
* and 34 to 66 % over the codes at tt. The pull-down of 26.6 units holds code 8
* (7 units on) 8 mV below the pad's mean, which takes out the receiver's own
* duty error (44 to 47 % over corners with the mean at the pad's).
Nptrim0 trimup0 trim0 vdd vdd pmos_rvt l=20n nfin=1
Nptrim1 trimup1 trim1 vdd vdd pmos_rvt l=20n nfin=1
Nptrim2 trimup2 trim2 vdd vdd pmos_rvt l=20n nfin=2
Nptrim3 trimup3 trim3 vdd vdd pmos_rvt l=20n nfin=4
Rtrim0 trimup0 mean {420e3*rfactor}
Rtrim1 trimup1 mean {210e3*rfactor}
Rtrim2 trimup2 mean {105e3*rfactor}
Rtrim3 trimup3 mean {52.5e3*rfactor}
Rcentre mean vss {15.8e3*rfactor}

* PMOS pair, the pad sits at 0.1 to 0.26 V. Pair and mirror have 16 fins a
* side, each device drawn as sixteen 1-fin units whose threshold draws it takes
* the mean of (eldwell/mismatch.py).
Npin1to16 first in tail vdd pmos_lvt l=20n nfin=16
Npref1to16 second mean tail vdd pmos_lvt l=20n nfin=16
Nnmirror1to16 first first vss vss nmos_lvt l=20n nfin=16
Nnload1to16 second first vss vss nmos_lvt l=20n nfin=16

* restore to full swing
Nnrestore1 stage1 second vss vss nmos_lvt l=20n nfin=4
Nprestore1 stage1 second vdd vdd pmos_lvt l=20n nfin=1
Nnrestore2 stage2 stage1 vss vss nmos_lvt l=20n nfin=2
Nprestore2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=2
Nnrestore3 stage3 stage2 vss vss nmos_lvt l=20n nfin=3
Nprestore3 stage3 stage2 vdd vdd pmos_lvt l=20n nfin=3
Nnrestore4 out stage3 vss vss nmos_lvt l=20n nfin=8
Nprestore4 out stage3 vdd vdd pmos_lvt l=20n nfin=8
.ends strobe_rx
