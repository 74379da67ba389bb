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

* PMOS pair, the pad sits at 0.1 to 0.26 V. Pair and mirror are built from
* 1-fin units, 16 a side, so that their threshold draws average.
Npin1 first in tail vdd pmos_lvt l=20n nfin=1
Npin2 first in tail vdd pmos_lvt l=20n nfin=1
Npin3 first in tail vdd pmos_lvt l=20n nfin=1
Npin4 first in tail vdd pmos_lvt l=20n nfin=1
Npin5 first in tail vdd pmos_lvt l=20n nfin=1
Npin6 first in tail vdd pmos_lvt l=20n nfin=1
Npin7 first in tail vdd pmos_lvt l=20n nfin=1
Npin8 first in tail vdd pmos_lvt l=20n nfin=1
Npin9 first in tail vdd pmos_lvt l=20n nfin=1
Npin10 first in tail vdd pmos_lvt l=20n nfin=1
Npin11 first in tail vdd pmos_lvt l=20n nfin=1
Npin12 first in tail vdd pmos_lvt l=20n nfin=1
Npin13 first in tail vdd pmos_lvt l=20n nfin=1
Npin14 first in tail vdd pmos_lvt l=20n nfin=1
Npin15 first in tail vdd pmos_lvt l=20n nfin=1
Npin16 first in tail vdd pmos_lvt l=20n nfin=1
Npref1 second mean tail vdd pmos_lvt l=20n nfin=1
Npref2 second mean tail vdd pmos_lvt l=20n nfin=1
Npref3 second mean tail vdd pmos_lvt l=20n nfin=1
Npref4 second mean tail vdd pmos_lvt l=20n nfin=1
Npref5 second mean tail vdd pmos_lvt l=20n nfin=1
Npref6 second mean tail vdd pmos_lvt l=20n nfin=1
Npref7 second mean tail vdd pmos_lvt l=20n nfin=1
Npref8 second mean tail vdd pmos_lvt l=20n nfin=1
Npref9 second mean tail vdd pmos_lvt l=20n nfin=1
Npref10 second mean tail vdd pmos_lvt l=20n nfin=1
Npref11 second mean tail vdd pmos_lvt l=20n nfin=1
Npref12 second mean tail vdd pmos_lvt l=20n nfin=1
Npref13 second mean tail vdd pmos_lvt l=20n nfin=1
Npref14 second mean tail vdd pmos_lvt l=20n nfin=1
Npref15 second mean tail vdd pmos_lvt l=20n nfin=1
Npref16 second mean tail vdd pmos_lvt l=20n nfin=1
Nnmirror1 first first vss vss nmos_lvt l=20n nfin=1
Nnmirror2 first first vss vss nmos_lvt l=20n nfin=1
Nnmirror3 first first vss vss nmos_lvt l=20n nfin=1
Nnmirror4 first first vss vss nmos_lvt l=20n nfin=1
Nnmirror5 first first vss vss nmos_lvt l=20n nfin=1
Nnmirror6 first first vss vss nmos_lvt l=20n nfin=1
Nnmirror7 first first vss vss nmos_lvt l=20n nfin=1
Nnmirror8 first first vss vss nmos_lvt l=20n nfin=1
Nnmirror9 first first vss vss nmos_lvt l=20n nfin=1
Nnmirror10 first first vss vss nmos_lvt l=20n nfin=1
Nnmirror11 first first vss vss nmos_lvt l=20n nfin=1
Nnmirror12 first first vss vss nmos_lvt l=20n nfin=1
Nnmirror13 first first vss vss nmos_lvt l=20n nfin=1
Nnmirror14 first first vss vss nmos_lvt l=20n nfin=1
Nnmirror15 first first vss vss nmos_lvt l=20n nfin=1
Nnmirror16 first first vss vss nmos_lvt l=20n nfin=1
Nnload1 second first vss vss nmos_lvt l=20n nfin=1
Nnload2 second first vss vss nmos_lvt l=20n nfin=1
Nnload3 second first vss vss nmos_lvt l=20n nfin=1
Nnload4 second first vss vss nmos_lvt l=20n nfin=1
Nnload5 second first vss vss nmos_lvt l=20n nfin=1
Nnload6 second first vss vss nmos_lvt l=20n nfin=1
Nnload7 second first vss vss nmos_lvt l=20n nfin=1
Nnload8 second first vss vss nmos_lvt l=20n nfin=1
Nnload9 second first vss vss nmos_lvt l=20n nfin=1
Nnload10 second first vss vss nmos_lvt l=20n nfin=1
Nnload11 second first vss vss nmos_lvt l=20n nfin=1
Nnload12 second first vss vss nmos_lvt l=20n nfin=1
Nnload13 second first vss vss nmos_lvt l=20n nfin=1
Nnload14 second first vss vss nmos_lvt l=20n nfin=1
Nnload15 second first vss vss nmos_lvt l=20n nfin=1
Nnload16 second first vss vss nmos_lvt l=20n nfin=1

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
