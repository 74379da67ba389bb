# Design failures

Each entry gives what failed, its cause and the fix. Figures come from the run named in the entry.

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
The first whole sign-off run carried an open eye of 37 mV to the ADC input at tt, but a level-0 symbol at 81 mV set three of the seven comparators, and the PRBS checker never locked. A block run of the ladder with both ADCs kicking it at 4 GHz showed the cause. Started from 0 V by `uic`, the taps were still at 9 to 111 mV after 3 ns, because each tap's 200 fF of decoupling charges through tens of kilohms. Started at their settled values, the same taps stayed within 2.5 mV of them under kickback, and a 150 mV input set exactly three comparators. The lane bench now runs a DC operating point of the ladder alone at the corner and codes of the lane and starts the taps there with `.ic`, as silicon would have them long before training. No whole lane run has confirmed the fix yet.
