* ser4to1: quarter-rate 4:1 serialiser, 8 GBd from four 2 GHz phases
*
* Window i is open while ck_i and the phase before it are both high. The
* windows are decoded once for all nine serialisers in tx_phases, and open_i
* with shut_i opens a transmission gate from branch i onto q. Each branch
* inverts the inverse of its data, so q carries d_i itself.
*
* The gearbox launches d0..d3 together on ck0. d0 and d1 are latched again
* while ck180 and ck270 are both high (375 to 500 ps after ck0 rises), after
* window 1 has shut and before window 0 opens. The latches shut on the ck0
* edge itself, so the gearbox's own clock-to-output delay is their hold
* margin. tx_phases delays each window's opening input, so a window opens
* about 36 ps after its own phase rises and shuts about 13 ps after the phase
* before it falls. Mid-supply times of open_i at the serialisers at tt, from
* the ck0 edge that launches a word k:
*
*   window 2, 286 to 388 ps    d2 of word k
*   window 3, 411 to 513 ps    d3 of word k
*   window 0, 536 to 638 ps    d0 of word k
*   window 1, 661 to 763 ps    d1 of word k
*
* With every phase stopped low every window is shut and idle holds q low,
* so the driver rests at 0 V and draws no current. Weak keepers hold the
* relaunched d0 and d1 while their latches are shut.

.subckt ser4to1 d0 d1 d2 d3 ck0 ck90 ck180 ck270 open0 open1 open2 open3 shut0 shut1 shut2 shut3 idle
+ q vdd vss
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

* idle hold, on tx_phases' NOR of all four phases
* A stack on the window signals would conduct in the few ps between two
* windows and slowed rising edges by up to 1.7 ps.
Nnhold q idle vss vss nmos_lvt l=20n nfin=1
.ends
