# Design failures

Each entry gives what failed, its cause and the fix. Figures come from the run named in the entry. Where an entry names no run, its figures come from the block's own bench (the one named in `signoff/blocks/` or the entry) on the schematic, with the prepared netlists, at the corner the entry names. None comes from an extracted layout, because nothing is drawn.

## Channel pulse test on an ideal through
The first known-answer test of the inverse-FFT pulse response checked the peak value and time of a flat-topped pulse. Cutting the spectrum at 50 GHz leaves 1 % ripple on the top, so the peak could land anywhere along it. We now compare the whole waveform with the exact trapezoid, within 6 % of amplitude, which the rounded corners set.

## Crosstalk in dB refused every value
`transfer_db` first refused every crosstalk figure because it checked the whole sweep for zeros, and coupling is exactly zero at DC. It now checks only the grid points used for the interpolation.

## Lane operating point
The first lane deck failed its operating point. Gmin and source stepping both failed, with nodes at NaN in the 24 kit flip-flops on `ck_tx[0]`, although one flip-flop alone converged. A gigaohm from every node (`rshunt`) cured the flip-flops, but the whole transistor lane then failed again, with singular-matrix warnings in the delay line's mux tree. The lane now starts its transient with `uic` and ramps every supply from zero over 200 ps, so the latches power up as on silicon and no operating point is needed.

## Kit flip-flops dominated the lane's CPU time
With the kit's extracted netlists, the 38 bench flip-flops cost 85 % of a 1.2 ns slice of the lane. One flip-flop took 7.8 s for 2 ns with its wire resistors, against 1.7 s with the resistors shorted and its extracted capacitance kept, and the clock-to-output delay moved by 0.3 ps. The bench now takes the kit cells as capacitance only (`eldwell.spice.kit_cells`).

## Delay line coarse units drifted with the edge
Coarse units of two equal inverters drifted by about 3 ps a unit at ss (about 45 ps over the range) between rising and falling strobe edges, because the slow stage of every unit switched the same edge. Groups of four inverters (12, 2, 12 and 80 fins) now put their two slow stages on opposite edges. Taps are one group apart, and code3 goes through a half-group section.

## Fine steps did not track the coarse steps
With NMOS-only switches the fine steps scaled by 1.29 from ff to ss, against 1.67 for the coarse groups, because the switch passes only vdd less a threshold, which shrinks at ss. Transmission gates into inverter gate loads scale by 1.70. The code3 half-group section, first copied from half a group, scaled by only 1.54 to 1.58 because its input edge differs from that inside a group, and it now has 3 and 12 fins and a 14-fin load chosen in simulation, which tracks within 1 %.

## Strobe receiver barely switched at ss
The first `strobe_rx` had a 2-fin NMOS mirror that needed about 0.4 V at ss and left the PMOS pair 20 mV of drain-source voltage, giving 58 % duty at code 8. An 8-fin pair and mirror, and a first inverter (4 NMOS, 1 PMOS fin) whose threshold sits near the mirror's 0.28 V, fixed it.

## Clock buffer input loaded the delay line
A pass gate at the `clock_buffers` input put the even phase's load on the delay-line output, and the fine steps grew by 12 % in the full chain (5.2 ps at ss, one boundary step of -4 ps). An input inverter and fine weights set again in the whole chain fixed it.

## Strobe sweep read a coarse change too early
A coarse change (code 63 to 64) was read before the new tap had settled and gave a false step of -4 ps. The sweep now holds every coarse change for two periods and fails on any edge that it reads too soon after its change.

## Driver slice with one resistor behind one coded FinFET
A numerical model on the kit's simulated I-V curves (not a circuit run) showed that the FinFET of such a slice must absorb the 20 % resistor spread as well. Its share of the slice then reaches 44 % at ff, the mid-swing states sit near 59 Ω, and ss to ff needs a factor of 4.8 in FinFET strength, more than 5 bits cover. Every binary leg of a slice now has its own resistor and code FinFET, so the code scales both together.

## Shared data switch in a driver slice
With one data switch for a whole slice, the slice's shared node emptied into the pad through the legs when it turned off, leaving up to 15 mV at the eye centre at tt. A data switch per leg, between the code FinFET at the rail and the resistor, brings it to 3.8 mV.

## Slow serialiser output
Serialiser branches of uniform size (3 NMOS, 4 PMOS fins) gave 60 ps edges at q at tt and up to 96 ps at ss, because q carries the drains of all four branches. Branches of 2 and 3 fins at q and 6 and 8 fins inside give 46 and 43 ps at tt and 65 and 63 ps at ss.

## Subcircuit multiplier does not scale the FinFETs
An `m=4` instance of a driver slice drew 60 µA where 205 µA was expected, because ngspice 45 does not pass the multiplier to the OSDI FinFETs. A main segment is now one slice with four times the fins and a quarter of the resistance.

## Termination return loss
The first `odt` used the driver's leg order, and coded-off legs hung an on switch behind their resistor. Return loss was 14.6 dB at tt and 13.7 dB at ff. The code FinFET now sits next to the resistor and the enable switch at the rail, which gives 16.6 and 16.2 dB with an ideal 200 fF pad (`benches/odt_tb.sp`).

## Lane thresholds about 65 mV low
The first whole sign-off run carried an open eye of 37 mV to the ADC input at tt, but a level-0 symbol at 81 mV set three of the seven comparators, and the PRBS checker never locked. A block run of the ladder with both ADCs kicking it at 4 GHz showed the cause. Started from 0 V by `uic`, the taps were still at 9 to 111 mV after 3 ns, because each tap's 200 fF of decoupling charges through tens of kilohms. Started at their settled values, the same taps stayed within 2.5 mV of them under kickback, and a 150 mV input set exactly three comparators. The lane bench now runs a DC operating point of the ladder alone at the corner and codes of the lane and starts the taps there with `.ic`, as silicon would have them long before training. The next whole lane run at tt (delay code 29) decoded all 256 bits without an error.

## Lane sampled 20 ps after the eye centre
With the hand-set delay code 40 the strobe's clock edge sat at the eye centre, but a StrongARM decides about 20 ps after its edge, so the decisions fell at 0.73 UI, where the tt eye was 7.5 and 18.4 mV instead of 37.7 mV. The lane measured its eye at the clock edge, which hid this. The lane now measures the comparator's aperture delay at its own corner (the `strongarm` bench's method) and reads every eye and every decision check at the clock edge plus that delay. Delay code 29 put the apertures at 0.55 and 0.53 UI and decoded every bit at tt.

## Kit flip-flops and a 1 ps step dominated the lane's cost
The 38 kit flip-flops around the lane held 912 of its 2,341 FinFETs, and with no maximum step ngspice stepped at 1 ps, so the lane took 6.9 CPU s a simulated bit at tt. The gearbox flip-flops are now PWL sources behind 100 ohm, each edge at the flip-flop's clock-to-output delay measured at the lane's corner, and the capture flip-flops are their D pin capacitance (0.56 fF at tt) with the SR outputs read at both ends of the capture window. With a 2 ps maximum step the lane took 3.5 CPU s a simulated bit at tt on a fully loaded machine, with more FinFETs in the serialisers, comparators and strobe receiver than before.

## Loss tangent tilted with evenly spaced branches
Six or seven dielectric branches of equal capacitance with evenly spaced corners left the loss tangent 10.2 to 10.7 % from flat over 0.1 to 16 GHz. With this much loss the capacitance falls about 9 % a decade, so the loss tangent rises unless the loss falls with it. Corners set closer together at low frequency (0.55 to 0.83 decade apart) give 3.4 %.

## Six dielectric branches a section doubled the ladder's CPU time
A 2 ns transient of the channel went from 4.4 to 9.6 CPU s with all six branches in every section, mostly in loading capacitors. Two branches a section over a period of three sections, with each section's ground capacitor set so that every section has 36.2 fF at 4 GHz, cost about 1.2 times the old ladder and agree with the full set within 0.015 dB to 16 GHz.

## The lossless channel read the DC capacitance
Shorting every dielectric resistor to make the dielectric lossless left each section with its DC capacitance (46.5 fF instead of 36.2 fF), 13 % more delay and a conductor share of 84 %. The channel bench now opens the branches whose corners lie below 4 GHz and shorts those above, which keeps the capacitance at 4 GHz.
## Training took 32,500 words
The first sequencer swept each data comparator's trim over all 63 codes, one comparator at a time, and a whole training took 32,559 words (104 s of Icarus time around the test stand-in of the lane, which runs `pam_core` at about 400 words a second). The three data comparators of one ADC now scan side by side, from their offset trims up and down to their first error, each judged against the other ADC's prediction, and the second delay sweep covers only the first odd window and 24 codes on each side. Training now takes 17,293 words (51 s).

## Ladder adaptation ran to a range end on an ideal test corner
On the ideal corner of `tests/test_model_lane.py` the ladder state failed with span at code 0. In that corner a higher span raised the upper taps, while in `ref_ladder` a set span bit adds top resistance and lowers them. The sequencer follows the circuit, so it stepped the wrong way on that corner. With the test corner's span direction reversed, training ended in done after 14,820 words.

## Word alignment could not separate even and odd errors
A self-synchronising checker counts one wrong bit three times, 6 and 7 bits later, and those copies land on symbols of the other ADC. `train_monitor` now predicts each word from the previous word's bits of one ADC only, using fixed GF(2) masks for PRBS7. An even error then stays an even error, and an all-zero or repeated word counts as all wrong, so latches that hold their bits without a strobe can never look clean.
## Serialiser branches shared charge with q
The first decoded serialiser kept clocked-inverter branches. The idle half of each branch floated, and when its window opened it shared its charge with q, so the same transition came 14.5 or 18.2 ps after the window opened at tt, depending on the node's history. Joining both halves into one node driven by the data inverter (an inverter and a transmission gate) brought the serialiser's own spread to 0.26 ps at ss.

## NOR-decoded windows opened every branch in idle
With the NMOS sides decoded as a NOR of the opposite phases, stopped phases opened all four NMOS sides, and the branches would fight over q in idle. The NMOS side now comes from an inverter after the window NAND and the PMOS side from an always-on pass gate of about the same delay, so every gate is off in idle.

## Idle stack slowed rising edges
A four-high stack on the window signals also conducted in the 1 to 3 ps gap between windows and loaded the four windows unequally, so rising q came 0.5 to 1.7 ps late depending on the window (decoder run at tt). A NOR of the four phases now drives one pull-down. Two phases are always high while they run, so it never turns on in operation.

## Post slices switched 10 ps ahead of the main segments
The post predriver (2-fin first stage, its own fanouts) crossed mid-supply 9 to 10 ps before the main one at tt, which moved every transition with main and post slices going opposite ways. The post predriver now shares the main first stage, is a quarter of the main after it and carries a 10-fin dummy inverter. The two agree within 0.5 ps at ss.

## Pad turned up later than down
With equal gate edges the slices turn the pad up 1.4 ps later than down at ss, and with the serialiser's own rise-fall difference this reached a 5.8 ps up-down skew and an 11.6 ps crossing spread at ss. The main last stage is now 68 P and 66 N fins (post 17 and 17), so its gate falls 1.3 ps early, and up and down agree within 0.8 ps at ss and ff.

## Flip-flop and transmit operating points at ff
The handoff deck failed at ff (timestep too small at ck0) even with QN set by `.ic`, and after the keepers were added the six serialisers and the driver together also failed at ff. Both decks now start with `uic` and ramp their supplies from zero over 200 ps, as the lane does.

## Driver code search cost a CPU second an operating point
Every cold operating point of the driver needed gmin stepping, so 64 codes and 16 states took about 90 CPU s. They are now stepped in two short transients, about 16 s.
## Strobe receiver mismatch beyond its trim
Single 8-fin pair and mirror devices gave 12.2 % duty sigma at ss, against a trim that spanned only 41 to 63 %. The pair and mirror are now 16 one-fin units a side, and the trim's lowest bit is 420 kohm. Untrimmed duty over seeds 1 to 8 now lies within 9.1 % of 50 %, and after trim and skew the worst error is 0.54 % at ss (`duty` bench).

## Unit pair centred low
With the unit pair, code 8 gave 46.0, 47.2 and 44.2 % duty (tt, ss, ff, no mismatch), which used up half of the upper trim range. A centring resistor of 15.8 kohm holds code 8 about 8 mV below the pad's mean, which brings it to 49.8 % at tt and 47.8 % at ff.

## Trim sweep too slow for a mismatch bench
Sixteen trim codes in one transient, with the delay line in, took 162 CPU s a seed, because the mean's 0.4 to 0.6 ns RC needs about 2 ns after each trim step. Each code is now its own short run started from the mean's settled value, with a search that stops at two neighbouring codes around 50 %. With a 2 ps maximum step and the delay line left out, eight seeds take 164 to 220 CPU s a corner.

## Pull-downs on the fine loads broke monotonicity at ss
The 1-fin pull-downs that tie deselected fine loads to vss grew the seven fine steps to 19.0 ps at ss. The shortest coarse step there is 18.49 ps, so code 31 to 32 stepped by -0.53 ps. Fine loads of 4 fins (code1b) and 9 + 9 fins (code2) instead of 5 and 12 + 12 give a span of 17.77 ps, a minimum step of 0.64 ps and a maximum step of 3.28 ps at ss.
## ZQ trip moved between trim and search
With the input select only on the comparator's input side, the trip voltage at the trained trim sat 5 mV below half supply at tt (about 3 % of impedance). The trim is found with both inputs on the reference, so the kickback saw a different path during trim than during the search. A copy of the input select on the reference side (one switch on, one off) brought the trip to within -1.2 to -2.0 mV of half supply, about one trim step, at every corner.

## ZQ reference remembered the last decision
A half-supply reference of 10 kohm and 10 kohm with 1 pF (5 ns) kept the comparator's decision-dependent kickback from one word clock to the next, leaving about 0.25 mV of hysteresis at the pin. With 4 kohm, 4 kohm and 0.5 pF it decays to a seventh within a word clock.

## ZQ comparator runs stalled at clock edges
Transients of the replica stopped with "timestep too small" at comparator edges. A kit flip-flop on `up` (replaced by its 0.56 fF D pin), the trapezoidal rule (replaced by Gear), the driver's leg order (reversed in the replica, so no node sits between an on switch and an off code FinFET) and an NMOS in the input-select transmission gates (now PMOS only) each caused at least one failing run. Gear still stalls now and then at a 10 ps maximum step, so the bench repeats such a run at 5 ps and then 2 ps and prints the finest step it used.

## ADC operating point with the clock high
With either ADC's clock held high, the return-loss deck found no operating point, with gmin and source stepping both failing and transient node values as `.nodeset` not converging either. The bench holds both ADCs in reset. Measured by transient charge at tt, one ADC in evaluation adds 3.3 fF, about 0.1 dB of return loss at ss.
## NOR SR latch slow at ss
At T6 at ss, q took about 80 ps from set to settled, because qb had to fall before q could rise through two stacked rvt PMOS. Set and clear now drive q and qb through one stage with a weak keeper, which takes about 30 ps.

## Integration slow at the top tap at ss
The integration nodes took 62 ps to reach vdd/2, because the pair had under 0.4 V of gate drive against 1.5 fF plus the trim switch load. Nine units a side, 0.5 fF, 4-fin sign switches, a smaller trim bank and a 4/4-fin clock inverter brought T6 at trim +31 and -31 to 10.9 ps of margin before the clock falls.

## Trim bits no longer binary after the node capacitor shrank
Bit 1 was a bare switch node and gave 5.5 mV against 1.3 mV for bit 0, so the step from code 1 to 2 was 4.2 mV. Bit 1 is now a series capacitor and bits 2 to 4 were resized, which gives steps of 1.2 to 3.3 mV.

## Codes +0 and -0 differed by corner
A 10-fin junction spare matched the trim bank at ss but left -0 4.2 mV above +0 at ff, because the bank's capacitors follow cfactor and junctions do not. The spare is now a copy of the bank with every bit off.

## Comparator bench thresholds moved between runs
Two comparators shared each ladder, and the partner changed as finished comparators were dropped, which moved thresholds by 0.5 mV. Each comparator now has its own ladder, and the search accepts a 0.3 mV band.

## Capture hold behind a buffer tree
With the capture flip-flops behind one kit buffer (10 to 25 ps of tree), the comparator's fastest output change at ff (21.4 ps after its clock edge) came before the end of the tree delay plus the flip-flop's hold (21.2 ps from the slow Liberty), a margin of -24.8 ps at ff and -6.4 ps at ss. The capture flip-flops now hang on the comparators' own clock net with no buffer between (0 to 5 ps of wire), and the hold is taken from the Liberty of each corner (13.6 ps at ff), which leaves 2.8 ps at ff.

## A planted replica slip crashed the impedance bench
A test patch that gave the pull-up replica the leg resistors of two slices instead of three moved the logic's pull-up code from 14 to 27 at tt. The driver deck at that code then needed gmin stepping, ngspice printed "singular matrix" warnings on its way to an operating point, and the bench failed as a crash rather than on the impedance rows. A crash is no catch, so that patch is not one of the planted faults. Since then a "singular matrix" warning counts only outside a gmin or source stepping that completed (`eldwell/spice.py`, `tests/test_spice_log.py`), because the same warning inside a stepping that completes is part of finding the operating point. That patch has not been tried again.

## A planted serialiser slip crashed at ff
A test patch that gave the d1 relaunch latch the clocks of the wrong window put 16 wrong symbols of 94 on the serialiser output at ss, but at ff the handoff deck failed its first time point (timestep too small), so the fault stage saw a crash rather than a missed row. A second patch, feeding the window 1 branch from d1 itself, passed the handoff row at every corner, because the bench toggles every input on every cycle and an inverted toggling bit looks like the next cycle's bit. Neither is planted. The handoff bench needs a pattern that does not toggle every input every cycle before it can tell a swapped or inverted input from a clean one.

## FFE taps at the bound together failed the PRBS check at ff
Training on the model of the fast corner ended in FAIL in state 11 (the PRBS check), with the sign-sign LMS at +2 on both outer taps. On 3-bit codes a single outer tap of 2 can add at most 14 to the FFE output, short of the 16 that moves a decision, but both together add up to 28, and the model's estimate at ff went from log10 -9.0 with either tap alone to -1.3 with both (32,768 PRBS31 symbols, `benches/link.py` on the characterised ff corner). The LMS now keeps the two magnitudes within 2 together (`JOINT` in `rtl/pam_lms.sv`, cocotb `lms_tests`), so the bounded FFE can no longer move a decision at all, as the 3-bit codes leave it no safe authority.

## Error-rate estimate at ss short of 1e-12 (three attempts)
The model's estimate at ss is log10 -9.36 with the codes of ideal centring and -6.03 with the codes that the logic trains (131,000 symbols of PRBS31, 2 mV and 1.5 ps rms, model characterised from the schematic, `benches/link.py --params` on the saved ss corner). The worst eye is 18 mV. An ideal eye of 54 mV loses 30 mV to the channel's residual ISI after the 3/15 FIR (the skin-effect tail, post-cursors two to six at 0.016 to 0.019 of a level step each), 5 mV to the neighbour's crosstalk and about 1.4 mV to sampling phase and aperture spread. About 3 mV more margin on every data decision would meet the row. Three attempts within the training arithmetic were run on the model:

1. Each ADC's sampling phase chosen by the estimate rather than by the widest eye (delay 46, skew 2): -9.83, the best figure. The logic would need a margined strobe sweep.
2. Each data threshold chosen by the estimate on 8,192 symbols: -8.85, because a short set holds too few of the worst symbols. Not worth longer counts in the centring state.
3. Outer FFE taps within ±4 instead of ±2: the best taps stay at (0, 16, 0), -9.36. On 3-bit codes one flipped code moves the FFE output by half a level, far more than the few millivolts of ISI.

Circuit changes were estimated by scaling the characterised ss corner and retraining by ideal centring: a driver swing 1.5 times larger gives -12.28 (not available from one 0.7 V supply with 50 Ω at both ends), a FIR weight of 1/4 gives -8.40, 100 fF pads -9.13, half the crosstalk -10.39, and no neighbour at all -11.58. The residual ISI alone keeps the row open, so meeting it needs more equalisation than one fixed post-cursor tap, together with less crosstalk. The logic's own centring loses a further 3 decades at ss, because its trims leave the data thresholds up to 7.1 mV above their eye centres (T3 of the even ADC), which is the next thing to mend on the logic side.

## Model clocks later than the lane's
On the lane's own pattern and codes the model's worst eye at tt was 17 % below the lane's, and the model's `ck_even` rose 9.2 ps later than the lane's at tt and 17.5 ps at ss, although the strobe reached the pad at the same time in both. The strobe stage loaded each clock with an assumed 18.2 fF, while the lane carried its seven comparators (about 0.45 fF of clock pin each) and no capture flip-flops, and the model lacked the wire estimate of `strobe` and `strobe_late`. The lane now loads each clock with the seven capture flip-flops' clock pins as well, and the model's strobe stage measures a flip-flop's and a comparator's clock pin at the corner (charge to half the supply over half the supply) and lumps seven of each on each clock, with the same wire loads. In a short transistor run of the strobe path the model's `ck_even` then lands within 0.3 ps at tt and 0.85 ps at ss (with real comparators on the clocks; the lumped pins gave the same edge within 0.05 ps). Real comparators in the model's deck made the strobe stage six times slower, so they are lumped.

## Strobe stage read the wrong window at ss and ff
At ss the code-0 delay (261 ps) is longer than a strobe period, so the shift of strobe trim 4 was read as -238.2 ps instead of +11.8 ps. At ff each skew setting was read from the `ck_odd` edge of the next window (skew 7 read 120.8 ps). Every trim shift is now brought within half a period, and each skew is read from the last even and odd pair inside its own window.

## Training at tt ended in FAIL in the skew search
Once the model's clocks carried the lane's loads, training around the tt model ended in FAIL in state 6 after 33,325 word clocks, at skew 0 and strobe trim 0 (sign-off run of commit 55e264a, model characterised from the schematic). The first sweep took the longest error-free window of each ADC on its own, and at tt they lay one unit interval apart (even 83 to 105, odd 15 to 39), which no skew or strobe trim can close, so the retries ran both to their ends. The sweep now keeps the odd window that overlaps the even one (cocotb `odd_window_follows_the_even_window`). Around the same tt model training then ends in done in 15,682 word clocks, and on a clean clone of commit 73e6131 the tt lane trained in 11,462 word clocks and carried 256 bits without an error (`signoff sim signoff/eldwell-pam.toml lane --corner tt`).

## Serialiser idle deck without an operating point at slow_cold
At ss, 0.665 V and 0 °C (a crossed corner) ngspice found no operating point for the serialiser's idle deck, with gmin and source stepping both failing, so the `ser4to1` bench printed no figure there. The idle deck now ramps its supply from zero under `uic`, as the handoff deck always did. It then reads 0.09 mV at slow_cold and 0.25 mV at tt (`signoff sim ... ser4to1`).

## ZQ search kept the weak side of the trip
The ZQ searches kept the largest code judged weak, so the driver always ended 0 to 1 code (about 6 %) weak of the replica's match. That match is a V/I ratio at half the supply, while the driver's impedance is the slope dV/dI at each state's own pad voltage, which the leg FinFETs make 2 to 9 % higher. At the crossed corner `slow_fast_rc` (ss, 0.665 V, 100 °C, passives 0.8) the codes were 13 and 10 and the level-2 states read 57.19 Ω. Both searches now keep the first code judged strong. The impedance bench then reads 47.4 to 52.2 Ω at tt, ss and ff and 48.1 to 54.8 Ω at `slow_fast_rc` (schematic, seed 1).

## Crossed-corner misses still open
`make crossed` (doc/corners.md) leaves two kinds of miss. The capture hold at `fast_hot_low` and `fast_slow_rc` is judged against the slowest Liberty hold (21.2 ps), because no Liberty exists at a crossing, and a kit-netlist estimate of the flip-flop's hold there gives +2 to +7 ps instead. The driver's levels bow by 5.8 mV at `slow_fast_rc`, where slow FinFETs carry a larger share of each leg. Causes and proposed mends are in doc/corners.md. None is built yet.

## Offset bench lost the wider trim
After the comparator's trim grew to about 60 mV, the offset bench stopped in the CI run of 33a1018: it looked for each trim code's threshold shift at 0.6 to 2.2 mV a code, and code -16 of an odd comparator shifted further. The window is now 0.3 to 4 mV a code (4 mV is the trim step's own row), with one more decision to keep a resolution near 0.26 mV. The narrower intervals then read back short, because ngspice printed six digits, so the deck prints twelve. At ss the bench then reads 4.4 mV worst of 112 comparators after trim.

## Centring moved with four sigma of offset
In the same CI run the logic bench's four-sigma case trained to done, but its centred data thresholds lay up to 6.06 mV from those of the nominal case (T5 of the even ADC), against the case's bound of 6.0 mV. Each centring step was judged over 32 word clocks, which meets the worst ISI patterns too seldom, so the found edges move by a code with small changes of the trims. Judging each step over 64 word clocks brings the case to 2.81 mV on the same tt model, and training takes 12,263 instead of 11,499 word clocks.

## Error-rate estimate and training lane used different driver levels
The estimate builds its transmitter from the driver codes that the characterisation found (`model/centre.py`, `build()`), while the lane that training runs on takes the levels at the codes the logic trained (`AnalogLane.levels`). At ss the two differ by up to 3.7 mV, so the logic centres its thresholds on levels the estimate does not use. With the estimate built at the trained codes, a centring that searches the edges with the ladder base raised and lowered reaches log10 -10.22 at ss on the model, the same as ideal centring there (model runs on the ss corner of commit 73e6131). Neither that centring nor the estimate's fix is on the main line yet, because neither has been run through the lanes.

## Error-rate estimate still open at the neighbour's worst skew
With the estimate built from the driver at the logic's codes and the neighbour modelled as another of our DQs (its own symbols through an identical driver, crossing when our driver would, plus a skew), `model_ber` still misses at ss. The worst skew within the byte's ±15 ps is +15 ps (the neighbour late) at ss, tt and ff, and there the logic's codes give log10 -8.37 at ss, while the reference centring gives -10.90 (`signoff sim signoff/eldwell-pam.toml link --corner ss` at 3caa7d6, model of the corner characterised from the schematic in the same run). The gap is the logic's centring. Its data thresholds lie up to 5.3 mV from their eye centres at ss (T3 of the odd ADC) and 4.1 mV at tt (link bench at 118b48b on the tt model characterised at 15d3344), against a half-eye of about 10 mV. Even the reference misses by a decade, so the row needs the split FIR, a finer trim step near the trained point and tighter centring in the logic. None of these is built here. Over half a UI the estimate is worst with the neighbour 45 ps early (-8.30, doc/skew_ss.md), and at 30 ps early it is already -9.35, so the byte's skew budget must not grow.

The logic's centring also moves the most when anything upstream moves a little. In the CI run of e49209b the estimate at ss was -9.12 with a worst centring error of 2.9 mV. After the comparators' unit devices were merged (the characterised offsets moved by at most 0.25 mV at ss, 0.5 mV at tt and 0.75 mV at ff, link benches of the two CI runs), the CI run of 706e463 gave -8.72 at ss with a worst centring error of 4.3 mV (odd T3), while the reference centring improved from -10.88 to -11.00 and the eye at the apertures stayed at 20.0 mV. The row was not met before and is not met now. We read this as the centring's own spread, one trim step and the 32-word vertical sweep at each step, and not as a change of the circuit, and the thresholds at their eye centres are the fix that the split FIR work takes up. The shared window decoder of the serialisers then moved the transmitter's crossing delays by 0.34 to 0.66 ps, and the CI run of d486225 gave -9.29 at ss with a worst centring error of 3.1 mV (odd T5), with the reference centring at -10.92 and the eye at 20.4 mV.

## Strobe sweep scheduled from its end codes only
To shorten the strobe bench's loaded run we tried sampling codes 0 and 127 alone, since the delay lies within 2.3 ps of the straight line between them at ss. The bench then stopped at ss with "code 24: clock edge 252 ps after its change, 407 ps needed" (`signoff sim ... strobe --corner ss`, schematic). The loaded run reads each sample's delay as a phase and unwraps it from the code before, and the 319 ps from code 0 to 127 is more than half a period, so code 127 was read a whole period short and the schedule with it. The four samples stay, 106 ps apart at ss.

## Strobe delay steps at a 2 ps maximum step
With a 2 ps maximum step instead of a 1 ps step the strobe bench takes about half the time, and its rows move by at most 0.9 ps (range) and 0.23 ps (largest and smallest step) at tt, ss and ff. Single delay steps move by up to 0.17 ps at ss and 0.30 ps at tt, but at ff three of them move by 0.31 to 0.38 ps (codes 55 to 56, 63 to 64 and 79 to 80), which `tests/test_strobe.py` keeps as an expected failure against a 0.3 ps bound. The recorded runs are in `tests/cases/strobe/`.

## Own trim searches looked in the wrong window
The first threshold run of the quicker characterisation at tt stopped with "phase 2, even comparator 1: the threshold lies outside -8.2 to 34.0 mV" (schematic, seed 1). A trim search of `eldwell/offset.py` is placed about the comparator's threshold in its latest phase, not its offset phase, and T1 had moved to code -6 in the phase before. Code 6 then lay 34 mV above the window's base. Each window is now taken for the code step from the comparator's latest code (`sampler.threshold_phases()`), and a unit test checks that every window holds its answer on comparators of 1.5 to 3.5 mV a code. The next run at tt finished, with every interval inside its window.

## Lane transient over its share of the sign-off time
A lane corner took 2,444 to 2,607 s of wall time in the last whole sign-off, most of it one transient of 22.45 ns. We profiled that transient at tt on the old deck (schematic, a run of the lane bench outside CI whose commit is not recorded): 982 CPU s, 13,179 time points (about 587 a nanosecond, as many in the idle preamble as with data), 76 % of the steps at the 2 ps maximum, 156 rejected points and 49,661 Newton iterations. Matrix factor and solve took about 11 % of a run, so the FinFETs set the cost, and the comparators hold 1,078 of the lane's 2,285 FinFETs. Nothing waits for the 3.65 ns before the first symbol except the strobe receiver's mean, which puts `ck_even` and `ck_odd` within 0.5 ps of their final edges 2.5 ns after the strobe starts, and the ladder taps. The supply ramp pulls the taps up to 9 mV off their operating point, and they recover over several nanoseconds (about 0.9 mV off at the first checked symbol).

The transient now runs as two time chunks side by side. Each starts whole clock cycles and 2.5 ns before its first own symbol with the real symbols of that time, and the two are cut where neither ADC clock moves. The bench fails if the chunks' comparator words differ where they overlap, and prints their largest clock-edge, input and tap differences there. We compared one chunk and two on the same characterised corner and codes at tt (schematic, two runs of the lane bench outside CI whose commits are not recorded, both with the neighbour as another DQ):

| Figure | One chunk | Two chunks |
|---|---|---|
| Bit errors of 256, early and late reads | 0, 0 | 0, 0 |
| Comparator decisions equal | | 895 of 896 |
| Eye even / odd (mV) | 38.77 / 40.51 | 38.85 / 40.82 |
| Energy (pJ/bit) | 0.30420 | 0.30424 |
| Simulated (ns) | 22.45 | 23.90 |
| CPU (s) | 1,301 | 1,386 |

The one decision that moved is T4 of the odd ADC at symbol 122, whose input lay within 0.1 mV of its tap, and both words give level 2. The later chunk starts with the channel's slow tail empty, so its input reads 1.5 mV low at its first own symbol and 0.25 mV low 2 ns later. Its taps are 1.7 mV off at the cut. The neighbour's knots, as a PWL voltage source, had added a quarter to the time points, so it is now a behavioural source. With it, `signoff sim signoff/eldwell-pam.toml lane --corner tt` on commit cf20c9f took 13,701 time points, 1,122 CPU s and 564 s of wall time for the two chunks, gave the same 896 words as the two-chunk run above, and read eyes of 38.78 and 40.94 mV and 0.30428 pJ/bit.

## Aperture of one comparator moved by the whole search interval
The first characterisation at tt with only the T1 and T5 comparators in the aperture deck read the even T1 aperture 1.07 ps earlier than the characterisation of 092e9d8 did, past the agreement test's 1 ps bound (schematic, seed 1). Its clock edges lay within 0.05 ps of those of the full deck, and one trial of the second run decided the other way. Two runs of seven trials leave a 1 ps interval, and this tie lay near an edge of it, so the smallest change of the deck moved the reading by the whole interval. A third run of seven trials now brings the interval to 0.125 ps.

## Ladder fault's link runs filled the fault stage
In the whole `.ci/run` of 49dae02 on a clean clone the fault stage ran the `link` bench of the ladder fault at tt and ss for more than 20 minutes each after their characterisations had ended. With a tap segment ten times too large the coarse reference centring leaves no eye (log10 -0.58 at tt and -0.61 at ss over 8,192 symbols, against -13.49 on the sound tt corner), every data trim of the refinement runs to the end of its range, and each timing code it judges then takes about 27 s instead of about 1 s (profile of `centre.refine()` on the faulted tt corner of that run). The refinement walks up to about a hundred codes. The bench now estimates the coarse centring on the short pattern first. Worse than log10 -2, it runs neither the refinement nor the skew search and trains with the neighbour aligned (`reference_open = 0`). On the faulted corners of that run training then ends in FAIL in state 5, the sweep, within two minutes at tt and ss (`python benches/link.py --params`), so the fault is still caught. On a sound corner the bench takes the same path as before (every figure of the tt corner of that run repeated exactly).

The ladder fault is now judged on a project row at ss alone (`link_training_done_ss`), so the fault stage runs one `link` bench instead of three. `link_training_done` still holds training to done at every corner in the main run.

## CI time over its aim on eight and on two cores
The whole `.ci/run` took 61 minutes and about 360 CPU minutes on eight cores at 092e9d8. Three rounds of cuts followed, each timed on a clean clone.

| run | commit | cores | wall | CPU (user and system) |
|---|---|---|---|---|
| quicker characterisation, lane in two chunks, block benches at a 2 ps step | 49dae02 | 8 | over 57 min (stopped by hand in the fault stage, after a spec check of 42.5 min) | |
| logic bench on committed tt block figures, ladder fault at ss, no refinement without an eye, block benches behind the lane | e9ead80 | 8 | 36.9 min | 236 min |
| link rows ahead of the block rows | e49209b | 8 | 41.0 min | 279 min |
| the same, held to two cores | e49209b | 2 | over 132 min (spec check 123 min, fault stage still running) | not read |
| merged unit devices in comparator and strobe receiver, training loop and alignment cheaper | 706e463 | 8 | 36.4 min (spec check 28.5, faults 7.0) | 237 min |
| the same, held to two cores | 706e463 | 2 | 133.4 min (spec check 122, faults 10.1) | 262 min |
| one window decoder for the six serialisers, on a branch | 743f9cb | 8 | 30.9 min (spec check 26.2, faults 3.6) | 212 min |
| the same on the main line, impedance decks from gmin stepping, stand-in lane of the training tests quicker | d486225 | 8 | 26.0 min (spec check 22.0, faults 3.3) | 178 min |
| the same, held to two cores | d486225 | 2 | 98.5 min (spec check 90.4, faults 7.3) | 196 min |

The run is bound by its CPU time. At 236 CPU minutes the spec check cannot end before 30 minutes on eight cores, and the CPU time of one bench grows by 20 to 50 % when every core is busy, so moving benches earlier or later only trades one bench's wait for another's. On two cores sign-off runs two benches at a time, and the lanes' transients took 1,281 and 1,318 CPU s at tt and ss against 1,355 to 1,584 s on eight busy cores. The three lanes and the seven characterisations (lane and link at each corner, and the ladder fault's `link` at ss) are about 60 % of the CPU time.

What would close it, in CPU minutes of the run of e9ead80: about 45 to reach 30 minutes on eight cores and 100 on two. The levers measured or counted so far are the comparator's unit devices (32 of its 77 FinFET instances are 1-fin units that only average their mismatch draws, about 19 % of the lane's instances and 30 % of those of the threshold, aperture and offset runs), the lane's 2.5 ns leads before each chunk's first own symbol (about a fifth of its 23.9 simulated nanoseconds, set by the strobe receiver's mean, which could start at its settled value), and the duplicated preambles and settling windows of the characterisation's chunks, which buy wall time on an idle machine but only cost CPU time when every core is busy.

We measured the first lever outside CI, on a branch off e49209b with runs pinned to six cores beside the two-core run above (schematic, seed 1). The comparator's 32 one-fin units become four devices (`Nin1to12` and `Nref1to12` of 12 fins, `Nlatchpi1to4` and `Nlatchpr1to4` of 4), 49 FinFET instances a comparator instead of 77. `eldwell/mismatch.py` then reads a device named `STEM<first>to<last>` as the units `STEM<first>` to `STEM<last>` and gives it the mean of the draws those units get today (same seed, same unit paths), so every offset stays the same to first order, and refuses a range that does not rise, a fin count that differs from the unit count and a unit path used twice. The strongarm bench's single-device sensitivity deck then adds shift²/units for a merged device.

| run | before | after |
|---|---|---|
| lane transient at tt, same characterised corner and codes (`python benches/lane.py --params`) | 1,354 CPU s | 1,156 CPU s (896 of 896 decisions equal, eye 38.7208 and 38.7204 mV) |
| `strongarm` at tt, both run at once | 256 CPU s | 202 CPU s (one figure moved by 0.001 ps) |
| `offset` at ss | 1,143 CPU s | 845 CPU s |
| threshold run of the tt characterisation, against decks without comparators in the same runs | | 27 % less |
| aperture runs of the same | | 32 % less |

Comparator offsets of the tt characterisation moved by at most 0.5 mV (two steps of the 0.25 mV search) and apertures by at most 0.15 ps. In the offset bench the untrimmed offsets of the 112 comparators moved by 0.31 mV rms and 1.5 mV at most, probably the second-order term that a mean of thresholds leaves out, and the worst comparator after trim went from 4.375 to 5.125 mV (seed 3, odd T5, whose trim code moved from -2 to -1), within the 8 mV of `offset_after_trim`. Counted over the run of e9ead80 (three lanes, seven characterisations, the offset bench and three strongarm benches), this is about 20 CPU minutes, so it does not close the gap alone.

The change then landed together with three more, each run at tt under `signoff sim` on a machine shared with the other runs listed here:

- `strobe_rx` takes the same rule for its pair, mirror and load (`Npin1to16`, `Npref1to16`, `Nnmirror1to16`, `Nnload1to16`), 18 FinFET instances instead of 78. `strobe` took 181 CPU s against 230 s at tt in the two-core run of e49209b, with the delay range unchanged at 238 ps and its largest step at 2.636 against 2.687 ps, and `duty` took 114 against 163 CPU s, with the trimmed duty error at 0.36 against 0.33 %. The characterisation's strobe figures moved by less than 1e-16 s, because it runs the receiver without mismatch.
- The link model's loop in `pam_core`'s training built the threshold of every comparator and looked up the crossing delay of every transition again for each word. `AnalogLane` now keeps the thresholds of each set of ladder codes and trims, and each `link.Driver` holds a table of the delays of all 512 transition codes. A word takes about 40 % less time, and 3,000 words with changing trims, delays and calibration words gave bit-identical answers before and after. Training at tt took 87 against 110 CPU s in the link bench.
- `align`, which lines the symbols up with a waveform, scores every tenth lag and then every lag within ten steps of the best of them, instead of all 700. The correlation's main lobe is about a UI wide, so the answer is that of the full search. Run again with `--reuse` on the transistor waveforms of the two-core CI run of e49209b at tt, ss and ff, the lane bench printed the same 74 figures to the last digit with either version, the model's pattern eye included. The unit tests that build pattern eyes took 170 s and now take a few seconds.

The lane at tt then took 996 CPU s for its transient (1,318 s in the two-core run of e49209b) and met all five of its rows, with the eye at the apertures at 38.7204 mV as with the comparator merge alone. The logic's committed tt figures (`tests/cases/logic/corner_tt.json`) were characterised again after these changes. Against those made after the comparator merge alone, only the strobe figures moved, by less than 1e-16 s.

The serialisers were the next lever, measured first on a branch off 706e463. Each `ser4to1` repeats the same four window decoders and idle NOR, 40 of its 81 FinFET instances. One shared `tx_phases` beside the six (devices six times the old ones, NAND pull-ups of 23 fins, a route of 1.7 fF on each shared net that doubles with the wire variant) takes the lane from 1,633 to 1,433 instances and the transmitter characterisation deck from 682 to 482. Run on one core each, that deck took 152 against 203 CPU s at tt and the driver bench's PRBS transient 198 against 285 s at ss. Every transmit row stayed met at tt, ss and ff (crossing spread 1.65, 2.33 and 3.82 ps, level error at most 3.69 mV, idle at most 2.90 mV, no handoff error), every window shut 1.62 to 2.93 ps before the next one opened, and the crossing delays of the characterisation moved by +0.34 to +0.66 ps. The lane at tt and ss ran without error, with eyes of 38.59 and 36.42 mV against 38.72 and 36.28 mV and eye agreement of 3.80 and 4.85 %. A whole `.ci/run` of that branch on a clean clone with eight cores (its commit 743f9cb, which also holds the window gap as a row, `ser4to1_window_gap`, 1.62 ps at ff at least) ended in SIGNOFF OPEN after 30.9 minutes and 212 CPU minutes, with 35 of 40 spec items met (the pending five as before), all three faults caught in a fault stage of 3.6 minutes, every lane error-free and `model_ber` at -9.29 at ss. It landed on the main line with d486225, whose CI runs are in the table above.

On eight cores the run of 706e463 took 42 CPU minutes less than that of e49209b and ended 4.6 minutes sooner. On two cores it did not get shorter: 133.4 minutes, with the spec check at 122 minutes as before. The benches that ran while four other cores carried simulations of the serialiser work above took more CPU time than on eight busy cores (lanes 1,220 to 1,384 s against 1,093 to 1,247 s, `offset` 1,024 against 699 s, `strobe` at tt 340 against 225 s), and those that ran after that work had ended took less (`link` characterisation 490 to 553 against 551 to 597 s). The run was therefore slowed by the shared cache, and a two-core run on an otherwise idle machine is still to be timed. Even so, at 262 CPU minutes CI needs about a sixth less CPU time to end within 110 minutes on two cores. We suspected the number of ngspice runs that share a core as well, because on two cores sign-off runs two benches at a time and each starts two or three ngspice runs (the characterisation's three workers, the lane's two chunks, the offset and duty benches' two). Copies of one transmitter characterisation chunk held to two cores took 56 to 69 CPU s each with two at a time, 58 to 60 s with three and 65 to 68 s with four (`/usr/bin/time`, schematic, the first chunk of the tt characterisation of e3d5549, other work on the remaining cores). The sharing costs no more than the spread between runs of the same deck, so the benches keep their worker counts.

Both aims are met at d486225, on eight cores by 4 minutes and on two by 1.5. Most of the fall from 212 to 178 CPU minutes on eight cores came from the machine: every bench shared by the branch run of 743f9cb and the run of d486225 took 10 to 20 % less CPU time in the later one, though only the impedance bench and the training unit tests changed between them, about 1.5 CPU minutes. On two cores most benches took more CPU time than on eight, up to 60 % more for `duty`, while the lanes took about as much. The two-core figure therefore has little margin. The levers we know of either move what the lane decides or cost wall time on eight cores: a lane in one chunk (one lead and one tail fewer, about 14 % of its transient), shorter leads once the ladder taps start recovered, and a quicker link model, whose skew search, reference centring and estimate take 230 to 290 CPU s a corner.

## Shared window decoder shut its windows early at ss
We first drew every device of `tx_phases` at six times the one-serialiser decoder it replaces, with 24-fin NAND pull-ups. With the 1.7 fF route on each shared net, the PMOS side of a window then shut 3.05 ps before the next one opened at ss, outside the serialiser's 1 to 3 ps (2.30 ps at tt and 2.01 ps at ff). The gap comes from the NAND's single fast pull-up against its stacked pull-down, and the heavier load on the shared nets stretches it. Pull-ups of 21 fins brought it down to 1.19 to 1.79 ps, and 23 fins give 1.73 to 2.62 ps over both sides at tt, ss and ff. These figures come from a deck of the decoder, six serialisers with their predriver loads and the bench phases, read at half the supply. In the same deck the per-serialiser decoders of the earlier design gave 1.26 to 3.29 ps, with the PMOS side of windows 1 and 3 over 3 ps at ss. The `ser4to1` bench now prints the gap with its toggling data (`window_gap_min_ps`, `window_gap_max_ps`), 1.62 to 2.93 ps over the three corners.

## ZQ transients at a 20 ps maximum step
To make the impedance bench cheaper we tried a 20 ps maximum step in its transients instead of 10 ps. The trim table then stalled at tt and ff ("timestep too small" on `zq` at 4.05 ns, the second comparator clock edge), so the bench ran it again at 10 ps and spent more than before (`benches/impedance.py` run alone, prepared netlists, seed 1). The step stays at 10 ps. We also tried to share one operating point between the driver's 18 states with a nested DC sweep, a stepped source picking each state through behavioural sources. With the state as the outer loop every state still began with gmin stepping (14.7 against 19.6 CPU s for the deck), and with the state as the inner loop every step failed first (50.7 s). What worked is `.options noopiter` in every deck of the bench. The first Newton solve from zero failed in nearly all of them anyway, and starting with gmin stepping took the driver deck from about 20 to about 10 CPU s and the return loss deck from 5.2 to 2.6 s, with the same answers to 0.1 µV. The whole bench then took 90 to 100 CPU s at tt against 110 s (`signoff sim signoff/eldwell-pam.toml impedance`, prepared netlists, three corners run side by side on three cores).

## Driver PRBS transient at a coarser step
A 3 ps maximum step in the driver bench's PRBS transient cut the bench from 161.8 to 131.5 CPU s at tt, and 4 ps to 122.9 s, but the crossing spread moved from 1.652 to 1.563 and 1.616 ps and the clock-to-pad delay by +0.29 and +0.45 ps (`benches/driver_prbs.py --corner tt`, prepared netlists). That is more than the 0.05 ps we hold on a crossing, so the step stays at 2 ps. The transient already steps at its maximum almost everywhere (9,286 points in 16.25 ns), as the strobe sweep does (19,329 points in 37 ns), so a cheaper linear solver does not help either. KLU took the strobe bench's loaded run from 35 to 43 CPU s. A whole characterisation of the tt corner (schematic, `model/characterise.py` of e3d5549) with `.option klu` added to every deck took 434 against 450 CPU s for the same decks without it, run side by side on three cores each, and moved the figures by round-off (driver impedance by 0.35 mΩ at most), so the decks keep the default solver.

## Shorter chunk leads moved a comparator word
We tried to start each lane chunk nearer its first own symbol. The strobe receiver's mean started at its settled value by `.ic` (161.6 mV at tt, worked out by the bench from the characterised termination at the pad and the trim resistors), and `LEAD` went from 2.5 to 2.0 ns, so each chunk started one clock cycle later. At tt (schematic, characterised corner of the eight-core CI run reused, two runs of the lane bench outside CI whose commits are not recorded):

| Figure | LEAD 2.5 ns | LEAD 2.0 ns with the mean set |
|---|---|---|
| Simulated (ns) | 23.9 | 22.9 |
| Time points | 13,704 | 13,130 |
| Newton iterations | 51,755 | 49,517 |
| Comparator words equal | | 895 of 896 |
| Bit errors, early and late | 0, 0 | 0, 0 |
| Eye even / odd (mV) | 38.589 / 40.058 | 38.664 / 40.146 |
| Handover edge, input and tap differences | 1.11 ps, 4.22 mV, 1.69 mV | 2.66 ps, 7.74 mV, 2.22 mV |
| Transient CPU, two runs (s) | 938, 946 | 769, 913 |

The word that moved is T0 of the odd ADC at symbol 52 (`0000000` to `1000000`, level 0 in both), 7.6 ns into the first chunk. Its input moved by less than 1 µV, but T0 lay 32 µV lower, because the taps recover from the supply ramp over several nanoseconds and the chunk had started 0.5 ns later. The eyes moved by 0.075 and 0.087 mV. The even eye is set by symbol 17, the second checked symbol, where `ck_even` moved by 0.22 ps and the input by 0.13 mV, and the odd eye by symbol 92, 1.5 ns into the second chunk's own symbols, where its input still moved by 0.09 mV with the channel's slow tail. Two runs of each deck took 938 and 946 CPU s (the second a repeat outside CI, not recorded by commit either) against 769 and 913 s, so the spread between runs of one deck is larger than the 4 % fewer time points.

At ss (a run outside CI, not recorded by commit, against the CI run's lane at ss) one word moved as well, T4 of the even ADC at symbol 50 (`1111000` to `1111100`, level 2 in both). The odd eye fell by 1.04 mV to 35.38 mV, because symbol 77, which sets it, is read from the second chunk and its input moved by 1.05 mV. The handover differences grew from 5.93 ps, 4.68 mV and 2.11 mV to 9.87 ps, 8.75 mV and 2.75 mV, with 4 % fewer time points and Newton iterations.

The mean's `.ic` bought about 0.3 ns. The strobe source sits at 0 V until `T0` and the pad stays low until the first edge has crossed the channel copy, so the mean loses half its value before then (80 mV at 0.5 ns in a deck of the strobe path alone at tt). The pad's own average then sets the edges, 3 mV short of its final value 2.5 ns into a chunk and 1 mV short at 3.5 ns. Setting every node of the strobe's line to that average as well gave nothing more, because the source at 0 V discharges the line and the inductor currents start from zero. The input and the taps settle no sooner than the clocks, so `LEAD` stays at 2.5 ns with no `.ic` on the mean. A shorter lead would need the taps to start recovered and a reference run of one chunk to judge the decisions against.

## Window gap at half the supply hid a fight at the thresholds
The `ser4to1_window_gap` row compared like gates of `tx_phases` at half the supply and read 1.79, 2.24 and 1.62 ps at tt, ss and ff at 3e1f577. The fight on `q` is between any gate of one window and any gate of the next, and a gate conducts down to its threshold. We took the thresholds from a gate sweep of the transmission-gate devices (3-fin `nmos_slvt`, 4-fin `pmos_slvt`) at 50 mV of drain, as the tangent at peak transconductance extended to zero current, less half the drain voltage. That gives 158, 140 and 161 mV for the NMOS and 153, 106 and 169 mV for the PMOS at tt, ss and ff. Read at those levels on the waves of `python benches/tx_handoff.py --corner X` at 3e1f577 (schematic), the NMOS of one window and the PMOS of the next conducted together for up to 6.85, 12.54 and 5.43 ps, and over all four gate pairings for up to 9.93, 18.45 and 7.34 ps. The PMOS pairs are worst, because the `shut` nets take 19 to 30 ps from 10 to 90 % behind their pass gates and routes. Window i shuts on the falling edge of the phase before it and window i + 1 opens on the opposite phase's rising edge at the same instant, so only the NAND's skew kept them apart.

Each NAND's opening input now comes from its phase through two inverters (1 and 8/6 fins), about 17 ps at tt. The row reads the shortest gap over all four pairings at the thresholds, at the nearest and the farthest serialiser on the routes, and prints the NMOS-to-PMOS pairs and the old half-supply figure beside it. With `signoff sim signoff/eldwell-pam.toml ser4to1 driver --corner tt,ss,ff` on 220408c (schematic) every transmit row is met:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| Gap, all pairs at the thresholds (ps) | -9.93 | 7.08 | -18.45 | 2.88 | -7.34 | 7.12 |
| Gap, NMOS against PMOS at the thresholds (ps) | -6.85 | 10.48 | -12.54 | 8.99 | -5.43 | 9.24 |
| Gap, like gates at half the supply (ps) | 1.79 | 19.15 | 2.24 | 24.74 | 1.62 | 16.04 |
| Crossing spread (ps) | 1.65 | 1.25 | 2.33 | 1.45 | 3.82 | 3.07 |
| Level error (mV) | 2.93 | 2.93 | 2.82 | 2.78 | 3.69 | 3.66 |
| Clock to pad (ps) | 63.6 | 81.1 | 82.1 | 104.7 | 52.4 | 66.9 |
| Idle q (mV) | 0.25 | 0.25 | 2.90 | 2.97 | 0.10 | 0.10 |

The before columns come from the handoff and driver benches run directly at 3e1f577 (`python benches/driver_prbs.py --corner X`). No handoff error was seen before or after. The same commit turned each decoder route into six RC sections (below), which alone moved the gaps by less than 0.5 ps. Variants tried first on the handoff bench, uncommitted: two inverters of 2/2 and 8/6 fins left the PMOS pair at -2.85 ps at ss, 2/2 and 6/5 fins at -2.32 ps, and a 12-fin `shut` pass gate at -1.34 ps, while four inverters gave 8 to 9 ps at tt and ff for 19 ps more delay. The windows now open later, so the clock-to-pad delay grows by 14 to 23 ps and each window is that much shorter. The lane bench at tt and ss (`signoff sim signoff/eldwell-pam.toml lane --corner X` on 0e759d6, schematic) met its five rows, with even eyes of 38.09 and 35.92 mV and eye agreement of 4.55 and 4.89 %. The link bench and the lane at ff have not been run on this change.

## Decoder routes as capacitance only
Each shared net of `tx_phases` ran to the six serialisers as one 1.7 fF capacitor. At the flow's 32.3 Ω/µm for signal wires (`set_wire_rc -signal` in `platforms/asap7/setRC.tcl`) the 10 µm route holds about 323 Ω, close to the on-resistance of the inverter that drives it. The routes are now six RC sections with a serialiser at the end of each (`tx_route`), and `tx_phases` brings out every tap. With the routes alone (no opening delay), `python benches/tx_handoff.py` on an uncommitted tree at tt and ff moved the half-supply gap from 1.79 to 1.77 ps and from 1.62 to 1.62 ps, the gap at the thresholds from -9.93 to -10.36 ps and from -7.34 to -7.58 ps, and the serialiser delay by +0.4 ps. The handoff bench now places its two serialisers at the nearest and farthest taps.

## Aperture search window ended before the ties at ss
With comparator mismatch seed 5 the characterisation at ss stopped in the aperture search ("aperture, odd comparator 5: the value lies outside -8e-12 to 5.6e-11"). The search's window counts from the source edge of the clock, and the kit buffer in front of the comparators puts the clock pin 36.5 ps after that edge at ss and 22.8 ps at ff. For seeds 1 and 5 the ties of T1 and T5 lay 45.6 to 57.2 ps after the source edge at ss, 34.9 to 43.4 ps at tt and 27.6 to 34.1 ps at ff, so at ss they all sat in the top 8 ps part of the window of -8 to 56 ps, and the odd T5 of seed 5 lay 1.2 ps past its end. The window is now 8 to 72 ps. It keeps its width and its 8 ps grid, so the second and third runs put their trials where they did before. Seed 1 at ss gives the same apertures within 0.001 ps, and training the same codes after the same 15,814 words (`make seeds CORNER=ss` at d7e687f against the lane bench's characterisation at ss at 3e1f577, schematic). Training now ends in done at seeds 1 to 8 at ss (`doc/seeds_ss.md`).

The odd T5 of seed 5 is late because of how it is driven. The search leaves it untrimmed with its -12.6 mV offset and centres the steps on the tap, 26 mV either side, so the input ends 38.6 mV above its threshold after the step but only 13.4 mV below it before, and the part after the step wins even late in the integration. Centred on its own threshold the same comparator ties at 51.1 ps, and trimmed to code 5 or 6 at 50.9 and 49.6 ps. The model therefore places the aperture of a comparator with a large offset late, by about half a picosecond a millivolt here. In the characterisation it reads 22.5 ps against 15.5 to 20.7 ps for every other measured comparator of seeds 1 to 8 (`doc/seeds_ss.md`). That bias is not mended. Centring the steps on each threshold needs the threshold run ahead of the aperture runs and moves the apertures of every seed.

All figures are from the schematic, from `model.sampler.search` run on its own at 3e1f577 on the ladder's start codes, three runs over 0 to 128 ps (0.25 ps resolution, figures at the middle of the last interval), with the window, the centre of the steps or the trims changed by hand.

## Characterisation with one run slot never ended
The first `make seeds` ran two seeds at a time with one ngspice slot each, and both characterisations stopped after the first transmitter chunk without an error. The driver, transmitter, channel and strobe chain holds its slot while its second transmitter chunk and second strobe run wait for another, so with a single slot nothing frees. The characterisation now refuses fewer than two slots, and `make seeds` runs one seed at a time with two.

## Reference centring on the characterisation's driver codes
`ber_log10_ideal` was centred and estimated with the pull-up and pull-down codes that the characterisation found (pu 24, pd 22 at ss) and the FIR on, while `ber_log10` uses the codes that the logic trained (pu 25, pd 23), so the gap between the two was not the logic's centring alone. The link bench now trains first and then centres the reference again, coarse and refined, at the trained driver and FIR codes with the neighbour at its worst skew, and prints both pairs of codes. At ss the reference moved from -10.92 to -10.75 while `ber_log10` stayed at -9.29 (neighbour at +15 ps, 12,047 words), so 1.46 decades are left to the logic's centring. These are model figures of `python benches/link.py --corner ss --params P` at 3e1f577 and at ebb6441, with P the ss corner characterised from the schematic by the lane bench at 3e1f577. The reference centring now takes 27 CPU s instead of 22.

## Lane trained and ran with the neighbour aligned
The lane bench trained `pam_core` and ran its transient with the neighbour aligned, while the link bench trains with the neighbour at its worst skew, so the lane's codes were not the ones whose estimate is judged. The lane now looks for the worst skew on its corner's model after characterising (`centre.short_skew_search`). It takes the coarse reference centring on 8,192 symbols of PRBS31 and judges the estimate at -15, -7.5, 0, +7.5 and +15 ps and then halfway either side of the worst. At ss this picks +15 ps, as the link bench's refined search does, in 6.3 CPU s. The short search's estimates (log10 -12.20 to -11.79) are not the refined ones, so the link bench keeps its own search for `model_ber`. Training then takes 12,047 words, as in the link bench. The transient with the neighbour moved by the target reads a skew of 15.07 ps between the two pads, no error in 256 bits, an eye of 36.04 mV at the apertures and the model's pattern eye 3.75 % from it. These are model and schematic figures of `python benches/lane.py --corner ss --params P --jobs 1` at ebb6441, with P the ss corner characterised from the schematic by the lane bench at 3e1f577.

## Lane's later chunk started unsettled at ss
The lane's transient ran as two chunks side by side, the later one starting 2.5 ns before its first own symbol, and the bench only held the two to the same comparator words around the cut. The bench now also measures how far the chunks' ADC clock edges (`ck_even`, `ck_odd`), ADC input (`dq_rx`) and ladder taps differ from the cut to the end of the earlier chunk, and fails beyond 0.5 ps or 0.5 mV. Measured again that way (`--reuse --chunks 2` at 2ba0eb7 with a lead of 2.5 ns), the two-chunk ss run below reads 1.76 ps, 1.64 mV and 1.49 mV, so it fails. The earlier figures of 5.93 ps, 4.68 mV and 2.11 mV came from a window that began three strobe cycles before the cut.

Set against the one-chunk run below (schematic, ss), the later chunk's clocks stayed within 0.5 ps of it from about 4 ns after the chunk started and its input within 0.5 mV from 4.5 ns, but its taps only from 9.0 ns. The taps start at the ladder's operating point, which is within 0.1 mV of where the running lane settles. The supply ramp then pulls the upper taps down by up to 12 mV, and 2 ns later all seven lie 0.6 to 2.9 mV low together and come back with a time constant of about 5 ns. Setting more nodes by `.ic` does not help, because the taps already start where they should. The one-chunk lane sees the same ramp, and its taps are still about 1 mV low at its first checked symbol at ss.

The three runs below share the ss corner characterised by the first, with the same trained codes (schematic, seed 1). The first ran at 3e1f577 as `python benches/lane.py --corner ss --chunks 1`, the second at 3e1f577 as `python benches/lane.py --corner ss --params link_params.json` (the first run's characterised corner), and the third at 2ba0eb7 with `LEAD = 9e-9` and the same command, which is `--chunks 2` at 4089f61. All three ran on one host, two ngspice runs at a time.

| Figure | One chunk | Two chunks, 2.5 ns lead | Two chunks, 9 ns lead |
|---|---|---|---|
| Bit errors of 256, early and late reads | 0, 0 | 0, 0 | 0, 0 |
| Comparator words equal to one chunk's | | 252 of 256 | 256 of 256 |
| Eye even / odd (mV) | 37.993 / 36.762 | 38.325 / 36.423 | 38.013 / 36.772 |
| Clock, input and tap differences from the cut | | 1.76 ps, 1.64 mV, 1.49 mV | 0.011 ps, 0.075 mV, 0.261 mV |
| Energy (pJ/bit) | 0.27020 | 0.27023 | 0.27020 |
| Simulated (ns) | 22.45 | 23.9 | 32.9 |
| Time points | 13,037 | 13,962 | 19,143 |
| Newton iterations | 45,184 | 48,144 | 66,207 |
| Transient CPU (s) | 431 | 461 | 646 |
| Transient wall (s) | 431 | 231 | 362 |

With the 2.5 ns lead, two words of the even ADC moved, each in both reads and with the same level. T2 at symbol 62 (`1100000` against `1110000`, in the first chunk, which starts 2.5 ns later than one chunk) had its input 0.88 mV (one chunk) and 0.74 mV (two chunks) below its tap, and T4 at symbol 118 (`1111000` against `1111100`, in the second chunk) 3.54 and 3.12 mV below. The taps here are read from the waveforms at the sampling instant, and the comparator's threshold adds its offset left after trim. Both eyes moved by more than 0.3 mV. With the 9 ns lead every word and bit is that of one chunk, and both eyes lie within 0.02 mV of it, because the first chunk then starts at the first idle cycle as one chunk does.

Two chunks with the 9 ns lead held at tt and ff as well. Each corner was characterised by the two-chunk run (4089f61, `python benches/lane.py --corner tt --chunks 2`, the tt characterisation held to two ngspice runs at a time), and one chunk then ran on the same corner and codes (`python benches/lane.py --corner tt --params link_params.json`). Other designers' runs shared the host, so CPU times compare only within a corner.

| Corner | Differences from the cut (two chunks) | Words equal | Eye even / odd, one chunk (mV) | Eye even / odd, two chunks (mV) | Transient CPU, one / two (s) | Transient wall, one / two (s) |
|---|---|---|---|---|---|---|
| ss | 0.011 ps, 0.075 mV, 0.261 mV | 256 of 256 | 37.993 / 36.762 | 38.013 / 36.772 | 431 / 646 | 431 / 362 |
| tt | 0.011 ps, 0.034 mV, 0.173 mV | 256 of 256 | 38.739 / 39.727 | 38.749 / 39.750 | 500 / 755 | 500 / 427 |
| ff | 0.070 ps, 0.054 mV, 0.086 mV | 256 of 256 | 40.827 / 41.457 | 40.838 / 41.484 | 510 / 759 | 510 / 426 |

The lane now runs as one chunk (`CHUNKS = 1`), and `--chunks 2` runs with a 9 ns lead. Settled chunks cost 50 % more CPU time than one chunk at every corner, and CI's two-core run is bound by CPU time. Scaled to the 1,000 to 1,300 CPU s that each lane's transient takes on the CI host, one chunk saves about 6 % against the old two chunks (about 4 CPU minutes over three lanes), and two settled chunks would add about 23 CPU minutes to the old ones. On eight cores the price is wall time. One chunk took 1.9 times the wall time of the old two chunks at ss, which would make each lane about 8 minutes longer on the CI host (its two chunks took 564 s of wall time at tt). Two settled chunks took 1.6 times as long, and 0.84 times the wall time of one chunk at every corner. If the taps started recovered from the ramp (not tried, the ladder shares `vdd_rx` with both ADCs and the termination), a 4.5 ns lead would do, and two chunks would still simulate about 27 % longer than one.

## Lane's neighbour short of its skew at ss
With the neighbour placed 15 ps late, the `lane` bench measured the skew between the two pads' crossings at 14.4 ps at tt, 13.1 ps at ss and 15.3 ps at ff (schematic, the eight-core `.ci/run` of 6a7c2bb, 14 pairs of edges a corner where both lines step by two levels or more). Read edge by edge from the same waveforms, our own transistor driver crosses 1.4 ps earlier than the characterised crossing delays at tt, 1.0 ps later at ss and 3.1 ps earlier at ff, and the neighbour, a source placed by those delays through its pad, 1.9, 0.9 and 2.8 ps earlier than its target. At tt and ff the two errors cancel, and at ss they add. The model's crossing delays therefore sit within about 3 ps of the transistor driver's in the lane, and the neighbour of the transistor lane at ss stands about 2 ps short of the worst skew that the model found. On the transmitter of 3e1f577 the same measurement at ss read 15.07 ps, so the later window opening of `tx_phases` moved the driver's crossings against its characterisation more in the lane than in the characterisation deck. This is not mended yet. The eye agreement stays at 4.0 %, and the reference estimate at ss grows by about 0.035 decade a picosecond of skew near +15 ps (`doc/skew_ss.md`), so 2 ps are worth under a tenth of a decade.

## The 3/15 FIR leaves the worst skew short of 1e-12
With the 3/15 FIR the reference centring at ss reached only log10 -10.65 at the neighbour's worst skew within ±15 ps (+15 ps), so even ideal thresholds miss `model_ber` by 1.35 decades. The first post-cursor is nulled, but cursors 2 to 10 stay at 1 to 2 mV each. We compared three splits of the post slices on the same characterised corner (the link bench's ss corner of the CI run of 1be2a1a), each centred by the link bench's reference procedure at its own worst skew (model, 131,072 symbols of PRBS31, 2 mV and 1.5 ps rms). The command was `python -m eldwell.fir_study link_params.json` at 70fdca2. The split states come from the corner's 16 measured states, each moved by the level term that a model of 15 slices gives for its fractional slices up.

| Post-cursor weights (of 15) | Leg groups of a post slice | Worst skew | log10 BER, reference | Eye (mV) |
|---|---|---:|---:|---:|
| 3 | 750 Ω | +15.0 ps | -10.65 | 20.2 |
| 2.5, 0.5 | 900 Ω, 4.5 kΩ | -15.0 ps | -14.33 | 26.5 |
| 2.25, 0.5, 0.25 | 1 kΩ, 4.5 kΩ, 9 kΩ | -15.0 ps | -15.22 | 27.9 |

Two post-cursors clear -12 by 2.3 decades with ideal centring, which leaves room for the logic's centring, and a third adds only 0.9 decade for three more serialisers and 9 kΩ single-fin legs. We built the two-post-cursor split (fir 2). With either split the worst skew within the budget moves from the neighbour 15 ps late to 15 ps early.

## FFE moved decisions at written taps
The joint bound on the outer taps lived only in `rtl/pam_lms.sv`, while `pam_ffe` took ±2 on each tap. With force set, a write of (2, 16, 2) to `ffe` moved code 3 between two codes 7 up to level 2, and the old cocotb test passed anyway, because it only checked that a decision stays within one level of its code. `pam_ffe` now applies the joint bound itself (a pair whose magnitudes add to more than 2 is clipped to ±1 each), as do `eldwell.rtl.ffe_decide` and `model.ber.check_taps`. With the bound taken out of `pam_ffe` again (a local edit on 3c9c704, `rtl.cocotb_run("pam_ffe", "ffe_tests", ...)`), all three cocotb tests of `ffe_tests` fail, `ffe_never_moves_a_decision` first at taps (2, 16, 2).

## Predrivers of the split post slices
Sized to their own loads, the predrivers of the 900 Ω and 4.5 kΩ post groups did not switch with the main gate. With a 3-fin second stage and a 14-fin last stage (the main's fanout) the 900 Ω gate crossed 1.8 to 1.9 ps after the main gate at ss and 0.7 to 1.0 ps after it at ff. A 4-fin second stage, an 11-fin dummy and a 16-fin last stage bring it within 0.5 ps. The 4.5 kΩ predriver, with stages of 1 to 3 fins, moved by 2 to 6 ps for a single fin and differed between ss and ff by up to 2.3 ps (1 and 3 fins: +2.2 and +2.0 ps at ss, -0.1 and -0.3 ps at ff). It is now half the 900 Ω predriver with a 14-fin dummy inverter on its gate, within 0.8 ps at ss and ff. A gate load of FinFETs with drain, source and bulk on one rail gave ngspice a singular matrix, so the dummy is an inverter. These skews were read on uncommitted variants of 72bb58d's circuit with the deck that the driver bench now runs as `gate_skews` (schematic, every input switched on one edge behind 300 Ω, codes 16 and 16). The bench prints the committed circuit's skews at its own codes (`gate_post_*_ps`, `gate_second_*_ps`).

## Driver states as operating points
With 64 states, `char_driver` as operating points (two cold solves a state) took 152 CPU s at tt, and it runs in every characterisation. The states are now stepped in one transient (74 CPU s for the whole deck). Read 145 ps after each step, the impedance of a state that switches a main segment was 0.51 Ω off its operating point. Read 295 ps after each step, levels agree within 0.01 mV and impedance within 0.11 Ω. These are schematic figures of `python -c` runs of `model.tx.driver` on the tt corner from `model.corner.from_environment`, on 72bb58d (operating points), on uncommitted variants of the transient deck, and on 23337ed (the committed transient deck), all at codes 15 and 15.

## Driver bench's static levels read too early
The driver bench steps its states in a transient, 150 ps apiece, as it did for 16 states. In the order of the 64-state index a step from state 15 to 16 (and 31 to 32, 47 to 48) drops every main segment at once, and 140 ps later the pad was still 0.47 mV off the characterisation's operating point at ss, against at most 0.05 mV for every other state (`make tx-model CORNER=ss` on 64255a4, schematic). Those levels feed the level error's full swing and the post weights. Each state is now held 300 ps, and the levels agree within 0.013 mV.

## First delay inverter of the nine-serialiser decoder at 2 fins
Scaling `tx_phases` from six serialisers to nine by 1.5 would give the first inverter of each opening delay 1.5 fins. With 2/2 fins before the 12/9 inverter the opening delay was too short for the longer routes, and at ss a gate of one window still conducted when the next window's gate started, for 1.76 ps (`window_gap_min_ps` -1.76, tt and ff not run). With 1/1 fins the gap is 6.07 ps at ss. The inverter therefore stays at 1 fin, so its fan-out is 10.5 instead of 7, and ck0 reaches the NAND's opening input 3.5 ps later at tt than in the six-serialiser decoder (18.2 against 21.7 ps, 22.4 against 26.4 ps at ss, 15.6 against 18.8 ps at ff). Both variants were run with `python benches/tx_handoff.py` of 5489816 and the devices of aa9064a, against the driver of 7ab1872 wrapped to the split driver's ports with a post predriver on each q input (schematic). The delays come from a deck of the decoder alone with the bench phases and the serialisers' gate loads, which is not part of the project. The committed decoder gives 9.81, 6.07 and 9.78 ps at tt, ss and ff against 7.08, 2.88 and 7.12 ps for six serialisers (`signoff sim signoff/eldwell-pam.toml ser4to1 --corner X` on e660e37, schematic). With the split driver the `driver` bench reads a clock-to-pad delay of 84.9, 109.1 and 70.3 ps at tt, ss and ff (`signoff sim signoff/eldwell-pam.toml driver --corner X` on 212c5d2, schematic), against 81.1, 104.7 and 66.9 ps with six serialisers and the unsplit driver at 220408c. The rise covers both the later window opening and the driver's own change, which were not run separately.

## Fine trim bits first sized too strong
The first fine bits, series capacitors of 0.13 and 0.2 fF beside the old least bit of 0.32 fF, moved the threshold 1.11 mV at code 1 against 0.83 mV a code on average over codes 0 to 4 at ss, and left the step from code 3 to code 4 at 0.41 mV (0.72 and 0.39 mV at ff, the same bench on that sizing, not committed). A series capacitor this small loses more of its weight to the junction and wire load of its own node than the old bits do. At 0.11 and 0.18 fF, code 1 moves 0.67, 0.87 and 0.48 mV at tt, ss and ff, and no step near the codes that training uses exceeds 1.04 mV (schematic, `python benches/strongarm.py --corner X` at fd0a33a). The largest steps are now at the carries of the old upper bits, away from the trained codes: 1.43 mV at tt (code 63 to 64), 1.15 mV at ss and 1.94 mV at ff (code 31 to 32). The model's own trim curves interpolate between codes 0, ±24 and ±48, so the model does not see these carries.

## Stand-in training ended with T6 15 mV off its level
With the finer trims the offset state took 1,457 instead of 1,093 words, the stand-in lane's noise fell on other words, and `training_ends_in_done` of `tests/logic/training_tests.py` failed with T6 at 285 mV against the 300 mV level. The ladder state moves base and span by one code each step, and on the stand-in it ends in a cycle between neighbouring codes, where T6 is 285 or 303 mV depending on the step at which the state stops. Letting base and span take turns left the cycle in place (T6 at 311 mV). The state now keeps, over the second half of its 32 steps, the base and the span whose balances came nearest zero, and the test passes with every data threshold within two codes of its centre in 20,523 words (`python -m pytest tests/test_logic.py` at 6c732d6).

## Logic's centring still 2 to 3.7 mV off with the fine step
With the fine trim the logic's data thresholds still lie up to 2.03 mV from their eye centres at ss, so the goal of 0.5 decade to the reference centring is missed at every corner. The table holds model figures of `python benches/link.py --corner X`, each with its corner characterised from the schematic in the same run, before at 1be2a1a (ss from the CI run of that commit, tt and ff with `--params` on the corners that the lane bench characterised in that run) and after at 166fa43 (ss at eff774a, and again at c10d92d with `--params` on that corner, with the same figures).

| corner | `ber_log10` before, after | `ber_log10_ideal` before, after | worst centring error (mV) before, after | training words before, after |
|---|---|---|---|---|
| ss | -9.63, -10.49 | -10.54, -11.16 | 2.90, 2.03 (even T3) | 14,501, 13,142 |
| tt | -9.86, -9.20 | -11.39, -11.98 | 4.11, 3.34 (odd T3) | 12,340, 16,751 |
| ff | -10.73, -10.60 | -12.67, -12.91 | 3.54, 3.67 (even T3) | 17,067, 18,321 |

The reference centring gains 0.2 to 0.6 decade from the finer codes, and the logic's centring gains at ss only. Most of the growth in words at tt is a second strobe sweep (3,296 words in state 6), while the offset and centring states together take about 1,100 words more at every corner. The step is no longer the limit. Each edge of the vertical sweep is the last code without an error in 64 words, which sits where errors come at about one in a thousand decisions. We read the offset as the midpoint of those edges differing from the midpoint of the eye's extremes by the shapes of the two tails. Judging each step over 128 words did not help: the same corner gave -9.72 with even T1 now 2.07 mV off, in 15,446 words (`python benches/link.py --corner ss --params P` on 166fa43 with `CENTRE_WORDS` changed to 128 and not committed, P the corner of the run above). The count stays at 64. Meeting the worst patterns would need a longer training pattern than PRBS7 in the centring state, or edges extrapolated from error counts at two codes each side, and neither is built.

## Logic's timing and centring with the split FIR at ss
With the split FIR the reference centring at ss reaches log10 -14.93 at the worst skew (-15 ps), but the logic's codes first gave only -10.43, with its data thresholds up to 3.49 mV from their eye centres (model, `python benches/link.py --corner ss` at the tree of 4c9cd0c). Before the fine trim bits the same bench gave -11.95 with thresholds up to 4.42 mV off (a017362). A model analysis of that corner at the logic's codes (scripts outside the project) split the gap in two. The sampling instant was two delay codes early: with the data trims chosen by the estimate, delay 60 gave -11.80 and delay 62 -14.40. And the centring took the midpoint of its two edge codes, while the capacitive trim is about 1.17 times stronger below zero than above and about 0.87 times weaker past 24 codes (the data comparators' own trim curves at ss and tt). Even T3's edges at -4 and 52 put the threshold 1.55 mV above the midpoint of the training eye.

The first sweep judges each delay code on thresholds that are not yet centred. On the model, the zero-error window of the same sweep on the logic's final thresholds was 54 to 70, centred on 62. So the sweep, alignment, ladder and centring now run a second time on the centred thresholds (4e9ec55). That gave -11.56 in 27,200 training words, with the delay at 12 in the window one unit interval earlier. The BER optimum there was delay 14 (-15.01 with trims chosen by the estimate, -13.23 at delay 12), so the window's centre still sits one to two codes early. On the model a window judged with the thresholds 8 mV above and below their centres moved the centre about one code later, and this is not built. The centring now settles where the trim's shift, from the nominal curve of the capacitive trim, lies midway between its two edges (314dbf6). That gave -12.63 at delay 13 in 27,346 words, with the thresholds 0.33 to 2.01 mV from their eye centres. Both later runs took the corner of the first with `--params`.

The estimate at ss now meets `model_ber` by 0.6 decade, but it stays 2.3 decades short of the reference centring, against the aim of 0.5 decade. At the logic's final timing, data trims chosen by the estimate give -14.40, so the thresholds cost 1.8 decades and the sampling instant 0.5. The centring's edges are those of the PRBS7 training pattern, whose extremes lie 0.4 to 1.7 mV from those of PRBS31 at the same instant. What would close it is a sweep judged on an eye contour rather than on its zero-error edges, and centring on a longer pattern with counts that meet its worst cases.

## Odd clock's delay step at the carries
The strobe bench read only `ck_even` by code. `ck_odd` follows the strobe's falling edge, and read by code at ss (seed 1) it stepped 4.49 ps from code 63 to 64, against 4 ps, and 0.003 ps from code 111 to 112 (`signoff sim signoff/eldwell-pam.toml strobe --corner ss` at c489b63, schematic, the delay line of 57dcf37). Code0 loaded the first fine node alone and code1 mostly, and a load there counts more on the rising edge, so the seven fine steps added 18.0 ps to the rising edge and 16.5 ps to the falling one at ss (nominal circuit). The carries took up the difference: the group carries read 2.5 to 4.5 ps on `ck_odd` against 1.5 to 2.9 ps on `ck_even`.

Balancing the fine loads alone could not meet the row. At seed 1 the group carries of `ck_odd` spread over 4.5 ps, more than the 4 ps between the two limits, because the falling edge of the sixth group came 2.5 ps early (a 2.4 sigma draw on its 2-fin stage) and the tap tree added ±0.8 ps by tap. Seeds 2 and 3 of the same line gave `ck_even` steps of -0.37 and 0.21 ps. Each carry spans a whole group with two fanout-6 stages, so the chain's threshold mismatch alone gave the carries about 1 ps sigma at ss.

The variants below ran on a deck of the delay line alone (a square strobe through two inverters, the clock buffers' input inverter as load, each code held three periods, rise and fall delay read at the output), which is not part of the project. All figures are schematic, at ss unless named.

| variant | carries, nominal | carries with mismatch | outcome |
|---|---|---|---|
| 16 taps of four 8-fin lvt inverters, binary pass-gate tree on the taps | 6.6 to 11.5 ps | not run | each selected branch loaded its own tap, so the chain moved with the code |
| the same with a 4-fin buffer on each tap | 6.3 to 9.1 ps | not run | the taps' edges moved the 2-fin select lines through the off pass gates |
| and 8-fin select lines, fine loads 2 + 3, 5 + 6.5, 10 + 13.5 fins | 0.9 to 2.2 ps | -3.3 to 4.7 ps (seeds 1 and 2) | each tap buffer drove the four-level tree alone (seed 2 on the tap buffers alone: -0.3 to 5.2 ps) |
| slvt, 12-fin tap buffers, four-level tree | 1.8 to 2.9 ps | -0.7 to 4.2 ps (seeds 1 to 3) | the tree's pass gates still differ by up to four between neighbouring taps |
| slvt, 12-fin tap buffers, two one-hot levels | 1.9 to 2.8 ps | 0.6 to 3.4 ps (seeds 1 to 3) | built |
| the same with fine loads mostly on the second node | 1.3 to 2.4 ps | 0.3 to 3.2 ps (seeds 1 and 3), -0.9 to 0.8 ps on the falling edge at seed 2 | the fine range rested on one driver, and seed 2 raised every falling fine step by 9 % |

The line now has 16 taps, one group of four equal slvt inverters apart, each tap behind its own buffer, a mux of two one-hot pass-gate levels and fine loads on both nodes of the fine stage (about 1.35 times more on the second). The seven fine steps add 20.1 ps to the rising edge and 19.0 ps to the falling one at ss, and the carries sit near 2.0 ps on the rising edge and 2.7 ps on the falling one. The strobe bench (seed 1, both clocks, schematic, at ac265f8 with `signoff sim signoff/eldwell-pam.toml strobe --corner X`) gives a largest step of 2.43, 3.24 and 2.10 ps and a smallest of 0.83, 0.88 and 0.69 ps at tt, ss and ff, and a range of 262, 344 and 215 ps. The line grew from 151 to 300 FinFETs, and the bench, which now holds every fine code two periods, takes about 400 CPU s a corner against 150 to 200.

## Comparator settling and capture hold at the crossed corners
At `slow_cold` (ss, 0.665 V, 0 °C, passives 1.2 times) the comparator at the top tap (T6) with trim +127 settled 118.97 ps after its clock rose, against a 118.9 ps high phase (`comparator_settle` -0.07 ps, `make crossed` at e3201fa, schematic). The kit's slow FinFETs carry less current cold than hot at this supply, and the pair has under 0.3 V of gate drive at T6, where the 21-fin tail sagged about 40 mV. At `fast_hot_low` the capture hold read -0.34 ps against the largest Liberty hold (21.2 ps), and at `fast_slow_rc` the bench stopped before any row because the tap drifted under kickback from cycle to cycle (2.33, 1.90 and 1.77 mV of overdrive on one side) while the settle run corrected only the mean of each side. A one-run probe with the old hold measure gave -4.4 ps there, so that corner hid a hold miss too.

The variants below are uncommitted copies of e3201fa's comparator, run with the strongarm bench (schematic).

| variant | outcome |
|---|---|
| one 1-fin rvt inverter on each of q and qb, tail 21 fins | settle 10.2 ps at `slow_cold`, hold 0.9 ps at `fast_slow_rc`, where the unloaded qb set the fastest change |
| sram-threshold output inverters | 0.7 ps more hold than rvt |
| stacked 2 + 2 output inverter | 2 ps more hold for four more FinFETs and twice the gate load on the latch |
| latch pull-downs of 3 fins | about 2 ps faster, not worth their load |
| integration reset of 3 fins | trim range 53.10 against 53.09 mV at `fast_hot_low` |
| latch PMOS of 5 units | offset sigma 5.53 mV at tt, trim range 51.9 mV at `fast_hot_low`, below 52.6 mV |
| tail 36 fins | settle 20.3 ps at `slow_cold`, offset sigma 3.8 % higher |

The built comparator has a 28-fin tail, set and clear inverters that trip low (2-fin slvt NMOS, 1-fin rvt PMOS), lvt latch pull-downs, and q driven from the latch through two 1-fin rvt inverters, which add 14 to 16 ps to the capture path at the fast corners and keep the flip-flop's pin and wire off the latch. The settle row reads the latch, and the capture rows read q. The settle run corrects each cycle by its own miss. The comparator grew from 53 to 57 FinFETs, its power by about 8 % (33.3 to 35.8 µW at tt in the strongarm bench), and its offset sigma from single-device sensitivities from 5.62 to 5.75 mV at tt (10 mV per device on an ideal reference, a deck outside the project in the manner of `benches/strongarm_tb.sp`, schematic). The ss run of the strongarm bench repeats the settle case at 0 °C for the row `comparator_settle_cold` (at least 10 ps).

## Driver levels sagged with slow FinFETs and low resistors
At `slow_fast_rc` (ss FinFETs, 0.665 V, 100 °C, resistors 0.8 times) the driver bench read a level error of 5.89 mV against 5 mV (`make crossed` at e3201fa, schematic). Split into the state's settled level against the straight line and the pad against that settled level, the worst symbol (a = 1 after p = 0 after pp = 1) was 5.02 mV of static sag and 0.87 mV of settling. A FinFET's resistance rises with its drain voltage, and with low resistors the FinFETs carry a larger share of every leg, so the middle levels sag. The variants below were run on uncommitted copies of e3201fa's driver, replica and termination with the driver and impedance benches (schematic), and the static sag is at `slow_fast_rc`.

| variant | static sag | level error | outcome |
|---|---|---|---|
| code FinFETs three times wider in every leg | 1.97 mV | 5.96 mV | a leg the code turns off has a floating inner node, and its larger capacitance slowed the fall to level 0 (5.67 mV of settling) |
| switch at the rail, three-fold code FinFET beside the resistor | 1.90 mV | 29.2 mV, crossing spread 16.6 ps | the inner node of a slice that turns off discharged into the pad |
| code FinFETs twice as wide | | 4.15 mV | settling grew to 3.66 mV |
| code 1.5 times, base code FinFET 5 times | | 3.49 mV, 4.12 mV at `fast_slow_rc` | |
| base code FinFET 3 times alone | | 4.40 mV | |
| base code FinFET 8 times its switch | 3.00 mV | 3.78 mV | every driver and impedance row met at tt, ss, ff and the four crossings, withdrawn for `model_ber` |

In the last variant only the always-on base leg changed. It carries over half the current at every code and its inner node is held at the rail, so a wider FinFET there adds no floating node. Its resistor takes the rest of the leg, so the leg keeps its impedance at tt, and the replica and the termination followed the driver's slice.

Together with the comparator of the note above, the `link` bench at ss then estimated log10 -11.24 with the logic's codes against the row's -12, while the reference centring reached -14.89. Training settled at delay code 25 with the data thresholds up to 2.84 mV from their eye centres (the two-core CI runs of 6a412ad and c139e03). Each change alone met the row: the new comparator with the old driver gave -13.55 (delay 72, worst centring error 1.92 mV), and the old comparator with the new driver -13.08 (delay 26, 2.02 mV), both `python benches/link.py --corner ss` on c139e03 with the other block's files of e3201fa (model, the corner characterised from the schematic in the same run). Neither block moved the estimate of the reference centring, so the loss lies in the logic's centring, whose edges come from the PRBS7 training pattern ("Logic's centring still 2 to 3.7 mV off with the fine step"). The driver was put back to e3201fa's. With the driver bench's code table now read after the pad settles (next note), the bench chooses pull-up code 16 rather than 15 at `slow_fast_rc`, and the level error there reads 4.66 mV, within the row by 0.34 mV (`make crossed` on 68e7c34, schematic). The base leg stays the mend to take once the centring holds its margin on either driver.

## Driver bench's code table read before the pad settled
The driver bench stepped its pull-up and pull-down codes every 150 ps and read the pad 10 ps before each step. The step from code 15 to 16 turns off every low bit, and 140 ps after it the pad still sat 10.5 mV above its settled level at tt, so code 16 read stronger than code 17 at every corner (364.4 against 359.9 mV at tt, and 380.8 against 372.7 mV at `fast_hot_low`). The bench picks the code nearest 50 Ω from this table, and at tt those codes are 15 and 16. Held 300 ps, as the states already were, the pull-up table rises by at least 2.86 mV at every code at those corners, and the chosen codes at tt, `fast_hot_low` and `fast_slow_rc` stayed 15 and 15, 9 and 9, and 19 and 20 (schematic, the driver bench of 6a412ad with the hold changed, `signoff sim` at each corner).
