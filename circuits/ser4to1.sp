* ser4to1: quarter-rate 4:1 serialiser, 8 GBd from four 2 GHz phases
*
* Window i is open while ck_i and the phase before it are both high, and a
* clocked inverter per window drives q. Each branch is fed the inverse of its
* data, so q carries d_i itself.
*
* The gearbox launches d0..d3 together on ck0. d0 and d1 are latched again
* while ck180 and ck90 are both high (250 to 375 ps after ck0 rises), so they
* change only while their own windows are shut. Timing from the ck0 edge that
* launches a word k:
*
*   window 2, 250 to 375 ps    d2 of word k
*   window 3, 375 to 500 ps    d3 of word k
*   window 0, 500 to 625 ps    d0 of word k
*   window 1, 625 to 750 ps    d1 of word k
*
* Window 1 shuts on the same edge that opens the latches (ck0 falling, ck180
* rising), so d1 changes one latch delay after its window has shut. That
* delay is the tightest timing margin of the block.
*
* The relaunch latches are dynamic. Their clock devices sit next to the output
* and the device nearest the output is off for all of windows 0 and 1, so the
* held node never shares charge while it is read. They hold for 375 ps at
* 2 GHz and drift if the phases stop. With the latches shut the held nodes
* float at DC, so a bench must start the phases in window 2 (ck90 and ck180
* high) or its operating point will not converge.

.subckt ser4to1 d0 d1 d2 d3 ck0 ck90 ck180 ck270 q vdd vss
* relaunch latch for d0, open while ck180 and ck90 are high
* two fins: 250 ps to settle, and a slower latch only widens the d1 margin
Npheld0a held0a d0 vdd vdd pmos_lvt l=20n nfin=2
Npheld0b held0b ck270 held0a vdd pmos_lvt l=20n nfin=2
Npheld0c held0 ck0 held0b vdd pmos_lvt l=20n nfin=2
Nnheld0c held0 ck180 held0d vss nmos_lvt l=20n nfin=2
Nnheld0b held0d ck90 held0e vss nmos_lvt l=20n nfin=2
Nnheld0a held0e d0 vss vss nmos_lvt l=20n nfin=2

* relaunch latch for d1
Npheld1a held1a d1 vdd vdd pmos_lvt l=20n nfin=2
Npheld1b held1b ck270 held1a vdd pmos_lvt l=20n nfin=2
Npheld1c held1 ck0 held1b vdd pmos_lvt l=20n nfin=2
Nnheld1c held1 ck180 held1d vss nmos_lvt l=20n nfin=2
Nnheld1b held1d ck90 held1e vss nmos_lvt l=20n nfin=2
Nnheld1a held1e d1 vss vss nmos_lvt l=20n nfin=2

* d2 and d3 inverted, two fins each for the same branch load
Npinv2 inverse2 d2 vdd vdd pmos_lvt l=20n nfin=2
Nninv2 inverse2 d2 vss vss nmos_lvt l=20n nfin=2
Npinv3 inverse3 d3 vdd vdd pmos_lvt l=20n nfin=2
Nninv3 inverse3 d3 vss vss nmos_lvt l=20n nfin=2

* window branches, the closing phase next to q
* q carries the drains of all four branches, so the devices at q are the
* smallest (2n/3p) and the rest of each stack is wide (6n/8p) to keep the
* stack resistance down
Npwin0a win0a held0 vdd vdd pmos_slvt l=20n nfin=8
Npwin0b win0b ck180 win0a vdd pmos_slvt l=20n nfin=8
Npwin0c q ck90 win0b vdd pmos_slvt l=20n nfin=3
Nnwin0c q ck270 win0d vss nmos_slvt l=20n nfin=2
Nnwin0b win0d ck0 win0e vss nmos_slvt l=20n nfin=6
Nnwin0a win0e held0 vss vss nmos_slvt l=20n nfin=6

Npwin1a win1a held1 vdd vdd pmos_slvt l=20n nfin=8
Npwin1b win1b ck270 win1a vdd pmos_slvt l=20n nfin=8
Npwin1c q ck180 win1b vdd pmos_slvt l=20n nfin=3
Nnwin1c q ck0 win1d vss nmos_slvt l=20n nfin=2
Nnwin1b win1d ck90 win1e vss nmos_slvt l=20n nfin=6
Nnwin1a win1e held1 vss vss nmos_slvt l=20n nfin=6

Npwin2a win2a inverse2 vdd vdd pmos_slvt l=20n nfin=8
Npwin2b win2b ck0 win2a vdd pmos_slvt l=20n nfin=8
Npwin2c q ck270 win2b vdd pmos_slvt l=20n nfin=3
Nnwin2c q ck90 win2d vss nmos_slvt l=20n nfin=2
Nnwin2b win2d ck180 win2e vss nmos_slvt l=20n nfin=6
Nnwin2a win2e inverse2 vss vss nmos_slvt l=20n nfin=6

Npwin3a win3a inverse3 vdd vdd pmos_slvt l=20n nfin=8
Npwin3b win3b ck90 win3a vdd pmos_slvt l=20n nfin=8
Npwin3c q ck0 win3b vdd pmos_slvt l=20n nfin=3
Nnwin3c q ck180 win3d vss nmos_slvt l=20n nfin=2
Nnwin3b win3d ck270 win3e vss nmos_slvt l=20n nfin=6
Nnwin3a win3e inverse3 vss vss nmos_slvt l=20n nfin=6
.ends
