* ser4to1: quarter-rate 4:1 serialiser, 8 GBd from four 2 GHz phases
*
* Window i is open while ck_i and the phase before it are both high. Each
* window is decoded once and opens a transmission gate from its branch onto
* q. Each branch inverts the inverse of its data, so q carries d_i itself.
*
* The gearbox launches d0..d3 together on ck0. d0 and d1 are latched again
* while ck180 and ck270 are both high (375 to 500 ps after ck0 rises), in
* window 3, which is 125 ps after window 1 shuts and just before window 0
* opens. The latches shut on the ck0 edge itself, so the gearbox's own
* clock-to-output delay is their hold margin. Timing from the ck0 edge that
* launches a word k:
*
*   window 2, 250 to 375 ps    d2 of word k
*   window 3, 375 to 500 ps    d3 of word k
*   window 0, 500 to 625 ps    d0 of word k
*   window 1, 625 to 750 ps    d1 of word k
*
* With every phase stopped low every window is shut and a NOR of the phases
* holds q low, so the driver rests at 0 V and draws no current. Weak keepers
* hold the relaunched d0 and d1 while their latches are shut.

.subckt ser4to1 d0 d1 d2 d3 ck0 ck90 ck180 ck270 q vdd vss
* relaunch latches, open while ck0 and ck90 are low and ck180 and ck270 high
* not speed critical (125 ps to settle), so the clocks stay in the stack
Npheld0a held0a d0 vdd vdd pmos_lvt l=20n nfin=2
Npheld0b held0b ck90 held0a vdd pmos_lvt l=20n nfin=2
Npheld0c held0 ck0 held0b vdd pmos_lvt l=20n nfin=2
Nnheld0c held0 ck180 held0d vss nmos_lvt l=20n nfin=2
Nnheld0b held0d ck270 held0e vss nmos_lvt l=20n nfin=2
Nnheld0a held0e d0 vss vss nmos_lvt l=20n nfin=2

Npheld1a held1a d1 vdd vdd pmos_lvt l=20n nfin=2
Npheld1b held1b ck90 held1a vdd pmos_lvt l=20n nfin=2
Npheld1c held1 ck0 held1b vdd pmos_lvt l=20n nfin=2
Nnheld1c held1 ck180 held1d vss nmos_lvt l=20n nfin=2
Nnheld1b held1d ck270 held1e vss nmos_lvt l=20n nfin=2
Nnheld1a held1e d1 vss vss nmos_lvt l=20n nfin=2

* d2 and d3 inverted
Npinv2 inverse2 d2 vdd vdd pmos_lvt l=20n nfin=2
Nninv2 inverse2 d2 vss vss nmos_lvt l=20n nfin=2
Npinv3 inverse3 d3 vdd vdd pmos_lvt l=20n nfin=2
Nninv3 inverse3 d3 vss vss nmos_lvt l=20n nfin=2

* window decode: a NAND low while window i is open, then an inverter for
* the NMOS side of the transmission gate and an always-on pass gate of about
* the same delay for the PMOS side. With every phase low both sides are off.
* The NAND pulls up through single wide devices and down through a stack, so
* a window shuts 1 to 3 ps before the next one opens and no two branches
* ever fight on q.
Npnand0a nand0 ck0 vdd vdd pmos_slvt l=20n nfin=4
Npnand0b nand0 ck270 vdd vdd pmos_slvt l=20n nfin=4
Nnnand0a nand0 ck0 nand0n vss nmos_slvt l=20n nfin=3
Nnnand0b nand0n ck270 vss vss nmos_slvt l=20n nfin=3
Npopen0 open0 nand0 vdd vdd pmos_slvt l=20n nfin=4
Nnopen0 open0 nand0 vss vss nmos_slvt l=20n nfin=3
Nnshut0 shut0 vdd nand0 vss nmos_slvt l=20n nfin=1
Npshut0 shut0 vss nand0 vdd pmos_slvt l=20n nfin=1

Npnand1a nand1 ck90 vdd vdd pmos_slvt l=20n nfin=4
Npnand1b nand1 ck0 vdd vdd pmos_slvt l=20n nfin=4
Nnnand1a nand1 ck90 nand1n vss nmos_slvt l=20n nfin=3
Nnnand1b nand1n ck0 vss vss nmos_slvt l=20n nfin=3
Npopen1 open1 nand1 vdd vdd pmos_slvt l=20n nfin=4
Nnopen1 open1 nand1 vss vss nmos_slvt l=20n nfin=3
Nnshut1 shut1 vdd nand1 vss nmos_slvt l=20n nfin=1
Npshut1 shut1 vss nand1 vdd pmos_slvt l=20n nfin=1

Npnand2a nand2 ck180 vdd vdd pmos_slvt l=20n nfin=4
Npnand2b nand2 ck90 vdd vdd pmos_slvt l=20n nfin=4
Nnnand2a nand2 ck180 nand2n vss nmos_slvt l=20n nfin=3
Nnnand2b nand2n ck90 vss vss nmos_slvt l=20n nfin=3
Npopen2 open2 nand2 vdd vdd pmos_slvt l=20n nfin=4
Nnopen2 open2 nand2 vss vss nmos_slvt l=20n nfin=3
Nnshut2 shut2 vdd nand2 vss nmos_slvt l=20n nfin=1
Npshut2 shut2 vss nand2 vdd pmos_slvt l=20n nfin=1

Npnand3a nand3 ck270 vdd vdd pmos_slvt l=20n nfin=4
Npnand3b nand3 ck180 vdd vdd pmos_slvt l=20n nfin=4
Nnnand3a nand3 ck270 nand3n vss nmos_slvt l=20n nfin=3
Nnnand3b nand3n ck180 vss vss nmos_slvt l=20n nfin=3
Npopen3 open3 nand3 vdd vdd pmos_slvt l=20n nfin=4
Nnopen3 open3 nand3 vss vss nmos_slvt l=20n nfin=3
Nnshut3 shut3 vdd nand3 vss nmos_slvt l=20n nfin=1
Npshut3 shut3 vss nand3 vdd pmos_slvt l=20n nfin=1

* window branches, an inverter and a transmission gate onto q
* The gate's two sides share the inverter's output, which is always driven.
* As a clocked inverter the idle side of the stack floated and shared its
* charge with q when the window opened, 4 ps of data-dependent delay at tt.
Npdata0 branch0 held0 vdd vdd pmos_slvt l=20n nfin=4
Npgate0 q shut0 branch0 vdd pmos_slvt l=20n nfin=4
Nngate0 q open0 branch0 vss nmos_slvt l=20n nfin=3
Nndata0 branch0 held0 vss vss nmos_slvt l=20n nfin=3

Npdata1 branch1 held1 vdd vdd pmos_slvt l=20n nfin=4
Npgate1 q shut1 branch1 vdd pmos_slvt l=20n nfin=4
Nngate1 q open1 branch1 vss nmos_slvt l=20n nfin=3
Nndata1 branch1 held1 vss vss nmos_slvt l=20n nfin=3

Npdata2 branch2 inverse2 vdd vdd pmos_slvt l=20n nfin=4
Npgate2 q shut2 branch2 vdd pmos_slvt l=20n nfin=4
Nngate2 q open2 branch2 vss nmos_slvt l=20n nfin=3
Nndata2 branch2 inverse2 vss vss nmos_slvt l=20n nfin=3

Npdata3 branch3 inverse3 vdd vdd pmos_slvt l=20n nfin=4
Npgate3 q shut3 branch3 vdd pmos_slvt l=20n nfin=4
Nngate3 q open3 branch3 vss nmos_slvt l=20n nfin=3
Nndata3 branch3 inverse3 vss vss nmos_slvt l=20n nfin=3

* keepers on the relaunched data, from the branch inverters back
* Without them held0 and held1 float once the phases stop, and so do the
* gates of their branch inverters. Two-high rvt stacks, about a third of the
* latch's drive.
Npkeep0a keep0p branch0 vdd vdd pmos_rvt l=20n nfin=1
Npkeep0b held0 branch0 keep0p vdd pmos_rvt l=20n nfin=1
Nnkeep0b held0 branch0 keep0n vss nmos_rvt l=20n nfin=1
Nnkeep0a keep0n branch0 vss vss nmos_rvt l=20n nfin=1
Npkeep1a keep1p branch1 vdd vdd pmos_rvt l=20n nfin=1
Npkeep1b held1 branch1 keep1p vdd pmos_rvt l=20n nfin=1
Nnkeep1b held1 branch1 keep1n vss nmos_rvt l=20n nfin=1
Nnkeep1a keep1n branch1 vss vss nmos_rvt l=20n nfin=1

* idle hold: a NOR of all four phases pulls q low once they have stopped
* A stack on the window signals would conduct in the few ps between two
* windows and slowed rising edges by up to 1.7 ps. Two phases are always
* high while they run, so the NOR never glitches.
Npidle0 idle0 ck0 vdd vdd pmos_lvt l=20n nfin=1
Npidle1 idle1 ck90 idle0 vdd pmos_lvt l=20n nfin=1
Npidle2 idle2 ck180 idle1 vdd pmos_lvt l=20n nfin=1
Npidle3 idle ck270 idle2 vdd pmos_lvt l=20n nfin=1
Nnidle0 idle ck0 vss vss nmos_lvt l=20n nfin=1
Nnidle1 idle ck90 vss vss nmos_lvt l=20n nfin=1
Nnidle2 idle ck180 vss vss nmos_lvt l=20n nfin=1
Nnidle3 idle ck270 vss vss nmos_lvt l=20n nfin=1
Nnhold q idle vss vss nmos_lvt l=20n nfin=1
.ends
