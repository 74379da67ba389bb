driver_tb: sst_driver impedance and levels in every state, and transmit power
Vsupply vdd 0 {vdd}
Vpu0 pu0 0 0
Vpu1 pu1 0 0
Vpu2 pu2 0 0
Vpu3 pu3 0 0
Vpu4 pu4 0 0
Vpd0 pd0 0 0
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0
Vpd4 pd4 0 0

* 2 GHz phases with 20 ps edges behind 200 ohm, starting in window 2 so the
* serialisers' relaunch latches are open at the operating point
Vphase0 phase0 0 pulse(0 {vdd} 190p 20p 20p 230p 500p)
Vphase90 phase90 0 pulse({vdd} 0 65p 20p 20p 230p 500p)
Vphase180 phase180 0 pulse({vdd} 0 190p 20p 20p 230p 500p)
Vphase270 phase270 0 pulse(0 {vdd} 65p 20p 20p 230p 500p)
Rphase0 phase0 ck0 200
Rphase90 phase90 ck90 200
Rphase180 phase180 ck180 200
Rphase270 phase270 ck270 200

* serialiser inputs
* The static tests run at the operating point, where the phases sit in
* window 2, so each driver input follows the dc value of its serialiser's d2
* source. In the transient, PRBS7 PAM4 symbols 001301101231011312110223301201031321132213021032
* go out as a thermometer on m1..m3 and the inverted previous thermometer on
* p1..p3 (FIR on). Words change 50 ps after each ck0 edge, as from the gearbox
* flip-flops, behind 1 kohm.
Vword_m1_0 word_m1_0 0 pwl(0p {vdd} 3740p {vdd} 3760p 0 4240p 0 4260p {vdd}
+ 5240p {vdd} 5260p 0 5740p 0 5760p {vdd})
Rword_m1_0 word_m1_0 m1_d0 1k
Vword_m1_1 word_m1_1 0 pwl(0p {vdd} 740p {vdd} 760p 0 1240p 0 1260p {vdd})
Rword_m1_1 word_m1_1 m1_d1 1k
Vword_m1_2 word_m1_2 0 dc 0 pwl(0p 0 1240p 0 1260p {vdd} 1740p {vdd} 1760p 0
+ 2240p 0 2260p {vdd} 2740p {vdd} 2760p 0 3240p 0 3260p {vdd} 3740p {vdd}
+ 3760p 0 4240p 0 4260p {vdd})
Rword_m1_2 word_m1_2 m1_d2 1k
Vword_m1_3 word_m1_3 0 pwl(0p 0 740p 0 760p {vdd} 3240p {vdd} 3260p 0 3740p 0
+ 3760p {vdd} 5740p {vdd} 5760p 0)
Rword_m1_3 word_m1_3 m1_d3 1k
Vword_m2_0 word_m2_0 0 pwl(0p 0 1240p 0 1260p {vdd} 1740p {vdd} 1760p 0
+ 2740p 0 2760p {vdd} 3240p {vdd} 3260p 0 4240p 0 4260p {vdd} 5240p {vdd}
+ 5260p 0 5740p 0 5760p {vdd})
Rword_m2_0 word_m2_0 m2_d0 1k
Vword_m2_1 word_m2_1 0 pwl(0p {vdd} 740p {vdd} 760p 0 1740p 0 1760p {vdd}
+ 2240p {vdd} 2260p 0 2740p 0 2760p {vdd} 4240p {vdd} 4260p 0 4740p 0
+ 4760p {vdd})
Rword_m2_1 word_m2_1 m2_d1 1k
Vword_m2_2 word_m2_2 0 dc 0 pwl(0p 0 3240p 0 3260p {vdd} 3740p {vdd} 3760p 0)
Rword_m2_2 word_m2_2 m2_d2 1k
Vword_m2_3 word_m2_3 0 pwl(0p 0 1240p 0 1260p {vdd} 1740p {vdd} 1760p 0
+ 2240p 0 2260p {vdd} 3240p {vdd} 3260p 0 4240p 0 4260p {vdd} 5740p {vdd}
+ 5760p 0)
Rword_m2_3 word_m2_3 m2_d3 1k
Vword_m3_0 word_m3_0 0 pwl(0p 0 1240p 0 1260p {vdd} 1740p {vdd} 1760p 0
+ 5740p 0 5760p {vdd})
Rword_m3_0 word_m3_0 m3_d0 1k
Vword_m3_1 word_m3_1 0 pwl(0p {vdd} 740p {vdd} 760p 0 1740p 0 1760p {vdd}
+ 2240p {vdd} 2260p 0 2740p 0 2760p {vdd} 3240p {vdd} 3260p 0 3740p 0
+ 3760p {vdd} 4240p {vdd} 4260p 0)
Rword_m3_1 word_m3_1 m3_d1 1k
Vword_m3_2 word_m3_2 0 dc 0 pwl(0p 0 3240p 0 3260p {vdd} 3740p {vdd} 3760p 0)
Rword_m3_2 word_m3_2 m3_d2 1k
Vword_m3_3 word_m3_3 0 pwl(0p 0 4240p 0 4260p {vdd} 5740p {vdd} 5760p 0)
Rword_m3_3 word_m3_3 m3_d3 1k
Vword_p1_0 word_p1_0 0 pwl(0p {vdd} 740p {vdd} 760p 0 3240p 0 3260p {vdd}
+ 3740p {vdd} 3760p 0 5740p 0 5760p {vdd})
Rword_p1_0 word_p1_0 p1_d0 1k
Vword_p1_1 word_p1_1 0 pwl(0p 0 3740p 0 3760p {vdd} 4240p {vdd} 4260p 0
+ 5240p 0 5260p {vdd} 5740p {vdd} 5760p 0)
Rword_p1_1 word_p1_1 p1_d1 1k
Vword_p1_2 word_p1_2 0 dc 0 pwl(0p {vdd} 740p {vdd} 760p 0 1240p 0 1260p {vdd}
+ 1740p {vdd} 1760p 0)
Rword_p1_2 word_p1_2 p1_d2 1k
Vword_p1_3 word_p1_3 0 pwl(0p {vdd} 1240p {vdd} 1260p 0 1740p 0 1760p {vdd}
+ 2240p {vdd} 2260p 0 2740p 0 2760p {vdd} 3240p {vdd} 3260p 0 3740p 0
+ 3760p {vdd} 4240p {vdd} 4260p 0)
Rword_p1_3 word_p1_3 p1_d3 1k
Vword_p2_0 word_p2_0 0 pwl(0p {vdd} 1240p {vdd} 1260p 0 1740p 0 1760p {vdd}
+ 2240p {vdd} 2260p 0 3240p 0 3260p {vdd} 4240p {vdd} 4260p 0 5740p 0
+ 5760p {vdd})
Rword_p2_0 word_p2_0 p2_d0 1k
Vword_p2_1 word_p2_1 0 pwl(0p {vdd} 1240p {vdd} 1260p 0 1740p 0 1760p {vdd}
+ 2740p {vdd} 2760p 0 3240p 0 3260p {vdd} 4240p {vdd} 4260p 0 5240p 0
+ 5260p {vdd} 5740p {vdd} 5760p 0)
Rword_p2_1 word_p2_1 p2_d1 1k
Vword_p2_2 word_p2_2 0 dc 0 pwl(0p {vdd} 740p {vdd} 760p 0 1240p 0 1260p {vdd}
+ 2240p {vdd} 2260p 0 2740p 0 2760p {vdd} 3240p {vdd} 3260p 0 4740p 0
+ 4760p {vdd} 5240p {vdd} 5260p 0)
Rword_p2_2 word_p2_2 p2_d2 1k
Vword_p2_3 word_p2_3 0 pwl(0p {vdd} 3240p {vdd} 3260p 0 3740p 0 3760p {vdd})
Rword_p2_3 word_p2_3 p2_d3 1k
Vword_p3_0 word_p3_0 0 pwl(0p {vdd} 4240p {vdd} 4260p 0 5740p 0 5760p {vdd})
Rword_p3_0 word_p3_0 p3_d0 1k
Vword_p3_1 word_p3_1 0 pwl(0p {vdd} 1240p {vdd} 1260p 0 1740p 0 1760p {vdd}
+ 5740p {vdd} 5760p 0)
Rword_p3_1 word_p3_1 p3_d1 1k
Vword_p3_2 word_p3_2 0 dc 0 pwl(0p {vdd} 740p {vdd} 760p 0 1240p 0 1260p {vdd}
+ 2240p {vdd} 2260p 0 2740p 0 2760p {vdd} 3240p {vdd} 3260p 0 3740p 0
+ 3760p {vdd} 4240p {vdd} 4260p 0 4740p 0 4760p {vdd})
Rword_p3_2 word_p3_2 p3_d2 1k
Vword_p3_3 word_p3_3 0 pwl(0p {vdd} 3240p {vdd} 3260p 0 3740p 0 3760p {vdd})
Rword_p3_3 word_p3_3 p3_d3 1k
Xserm1 m1_d0 m1_d1 m1_d2 m1_d3 ck0 ck90 ck180 ck270 m1 vddserialiser 0 ser4to1
Xserm2 m2_d0 m2_d1 m2_d2 m2_d3 ck0 ck90 ck180 ck270 m2 vddserialiser 0 ser4to1
Xserm3 m3_d0 m3_d1 m3_d2 m3_d3 ck0 ck90 ck180 ck270 m3 vddserialiser 0 ser4to1
Xserp1 p1_d0 p1_d1 p1_d2 p1_d3 ck0 ck90 ck180 ck270 p1 vddserialiser 0 ser4to1
Xserp2 p2_d0 p2_d1 p2_d2 p2_d3 ck0 ck90 ck180 ck270 p2 vddserialiser 0 ser4to1
Xserp3 p3_d0 p3_d1 p3_d2 p3_d3 ck0 ck90 ck180 ck270 p3 vddserialiser 0 ser4to1
Vserialiser vddserialiser 0 {vdd}

* driver on its own supply, into the pad and 50 ohm to a reference that the
* control block moves
Xdriver m1 m2 m3 p1 p2 p3 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad vdddriver 0
+ sst_driver
Vdriver vdddriver 0 {vdd}
Cpad pad 0 200f
Rload pad sense 50
Vsense sense 0 0

.control
op
let supply = v(vdd)
set supply = "$&supply"
let halfsupply = supply/2
set half = "$&halfsupply"

* pull-up code, binary search as the calibration does: every slice up into
* 50 ohm to ground, the last code that leaves the pad below VDD/2, then
* whichever of it and the next code lands nearer
foreach source vword_m1_2 vword_m2_2 vword_m3_2 vword_p1_2 vword_p2_2 vword_p3_2
  alter $source dc = $supply
end
alter vsense dc = 0
set code = 0
foreach weight 16 8 4 2 1
  let trial = $code + $weight
  foreach bit 0 1 2 3 4
    let level = (floor(trial/2^$bit) - 2*floor(trial/2^($bit + 1)))*$supply
    alter vpu$bit dc = $&level
  end
  op
  if v(pad) < $half
    let trial = $code + $weight
    set code = "$&trial"
  end
end
set pucode = $code
if $code < 31
  foreach bit 0 1 2 3 4
    let level = (floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))*$supply
    alter vpu$bit dc = $&level
  end
  op
  let below = abs(v(pad) - $half)
  set below = "$&below"
  let next = $code + 1
  foreach bit 0 1 2 3 4
    let level = (floor(next/2^$bit) - 2*floor(next/2^($bit + 1)))*$supply
    alter vpu$bit dc = $&level
  end
  op
  if abs(v(pad) - $half) < $below
    let next = $code + 1
    set pucode = "$&next"
  end
end

* pull-down code the same way: every slice down, 50 ohm to VDD
foreach source vword_m1_2 vword_m2_2 vword_m3_2 vword_p1_2 vword_p2_2 vword_p3_2
  alter $source dc = 0
end
alter vsense dc = $supply
set code = 0
foreach weight 16 8 4 2 1
  let trial = $code + $weight
  foreach bit 0 1 2 3 4
    let level = (floor(trial/2^$bit) - 2*floor(trial/2^($bit + 1)))*$supply
    alter vpd$bit dc = $&level
  end
  op
  if v(pad) > $half
    let trial = $code + $weight
    set code = "$&trial"
  end
end
set pdcode = $code
if $code < 31
  foreach bit 0 1 2 3 4
    let level = (floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))*$supply
    alter vpd$bit dc = $&level
  end
  op
  let below = abs(v(pad) - $half)
  set below = "$&below"
  let next = $code + 1
  foreach bit 0 1 2 3 4
    let level = (floor(next/2^$bit) - 2*floor(next/2^($bit + 1)))*$supply
    alter vpd$bit dc = $&level
  end
  op
  if abs(v(pad) - $half) < $below
    let next = $code + 1
    set pdcode = "$&next"
  end
end

* both codes in place
foreach bit 0 1 2 3 4
  let level = (floor($pucode/2^$bit) - 2*floor($pucode/2^($bit + 1)))*$supply
  alter vpu$bit dc = $&level
  let level = (floor($pdcode/2^$bit) - 2*floor($pdcode/2^($bit + 1)))*$supply
  alter vpd$bit dc = $&level
end

* every driver state, 4 x (main segments up) + (post slices up) slices up,
* with the pad moved 10 mV either side of its level through the 50 ohm load
set lowest = 1e9
set highest = 0
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let mains = floor($state/4)
  let posts = $state - 4*mains
  let on = floor((mains + 3)/4)*$supply
  alter vword_m1_2 dc = $&on
  let on = floor((mains + 2)/4)*$supply
  alter vword_m2_2 dc = $&on
  let on = floor((mains + 1)/4)*$supply
  alter vword_m3_2 dc = $&on
  let on = floor((posts + 3)/4)*$supply
  alter vword_p1_2 dc = $&on
  let on = floor((posts + 2)/4)*$supply
  alter vword_p2_2 dc = $&on
  let on = floor((posts + 1)/4)*$supply
  alter vword_p3_2 dc = $&on
  alter vsense dc = -20m
  op
  let padlow = v(pad)
  set padlow = "$&padlow"
  let currentlow = (v(pad) - v(sense))/50
  set currentlow = "$&currentlow"
  alter vsense dc = 20m
  op
  let currenthigh = (v(pad) - v(sense))/50
  let ohm = -(v(pad) - $padlow)/(currenthigh - $currentlow)
  set ohm = "$&ohm"
  let driver_level_mv_$state = 500*(v(pad) + $padlow)
  let driver_ohm_$state = ohm
  print driver_level_mv_$state driver_ohm_$state
  let level = 500*(v(pad) + $padlow)
  set level$state = "$&level"
  if $ohm < $lowest
    set lowest = $ohm
  end
  if $ohm > $highest
    set highest = $ohm
  end
end
let pu_code = $pucode
let pd_code = $pdcode
let driver_min_ohm = $lowest
let driver_max_ohm = $highest
print pu_code pd_code driver_min_ohm driver_max_ohm

* PAM4 levels: FIR off is 5 slices a symbol (states 0, 5, 10, 15), FIR on
* at DC is 3 more a symbol from 3 (states 3, 6, 9, 12)
let levels = vector(4)
let levels[0] = $level0
let levels[1] = $level5
let levels[2] = $level10
let levels[3] = $level15
let driver_fir_off_mv_0 = levels[0]
let driver_fir_off_mv_1 = levels[1]
let driver_fir_off_mv_2 = levels[2]
let driver_fir_off_mv_3 = levels[3]
let driver_fir_on_mv_0 = $level3
let driver_fir_on_mv_1 = $level6
let driver_fir_on_mv_2 = $level9
let driver_fir_on_mv_3 = $level12
let steps = vector(3)
let steps[0] = levels[1] - levels[0]
let steps[1] = levels[2] - levels[1]
let steps[2] = levels[3] - levels[2]
let driver_rlm = 3*vecmin(steps)/(levels[3] - levels[0])
print driver_fir_off_mv_0 driver_fir_off_mv_1 driver_fir_off_mv_2 driver_fir_off_mv_3
print driver_fir_on_mv_0 driver_fir_on_mv_1 driver_fir_on_mv_2 driver_fir_on_mv_3
print driver_rlm

* transmit power over ten ck0 cycles (40 symbols) into 50 ohm, the clock
* pins counted from the current into each phase net
alter vsense dc = 0
tran 1p 6.3n
meas tran driveravg avg i(vdriver) from=1.2n to=6.2n
meas tran serialiseravg avg i(vserialiser) from=1.2n to=6.2n
let clockpins = v(ck0)*(v(phase0) - v(ck0)) + v(ck90)*(v(phase90) - v(ck90))
let clockpins = (clockpins + v(ck180)*(v(phase180) - v(ck180)) + v(ck270)*(v(phase270) - v(ck270)))/200
meas tran clockavg avg clockpins from=1.2n to=6.2n
let termination = v(pad)*v(pad)/50
meas tran terminationavg avg termination from=1.2n to=6.2n
let tx_driver_mw = -1000*driveravg*$supply
let tx_serialiser_mw = -1000*serialiseravg*$supply
let tx_clock_pins_mw = 1000*clockavg
let tx_termination_mw = 1000*terminationavg
let tx_total_mw = tx_driver_mw + tx_serialiser_mw + tx_clock_pins_mw
let tx_energy_pj_per_bit = tx_total_mw/16
print tx_driver_mw tx_termination_mw tx_serialiser_mw tx_clock_pins_mw
print tx_total_mw tx_energy_pj_per_bit

* every symbol of words 1 to 10 at the pad, 100 ps into its window, against
* the static level of its state (4 x symbol + 3 - previous symbol)
compose symbols values 0 0 1 3 0 1 1 0 1 2 3 1 0 1 1 3 1 2 1 1 0 2 2 3 3 0 1 2 0 1 0 3 1 3 2 1 1 3 2 2 1 3 0 2 1 0 3 2
let statelevel = vector(16)
let statelevel[0] = $level0
let statelevel[1] = $level1
let statelevel[2] = $level2
let statelevel[3] = $level3
let statelevel[4] = $level4
let statelevel[5] = $level5
let statelevel[6] = $level6
let statelevel[7] = $level7
let statelevel[8] = $level8
let statelevel[9] = $level9
let statelevel[10] = $level10
let statelevel[11] = $level11
let statelevel[12] = $level12
let statelevel[13] = $level13
let statelevel[14] = $level14
let statelevel[15] = $level15
let tx_level_error_mv = 0
let symbol = 4
while symbol < 44
  let word = floor(symbol/4)
  let slot = symbol - 4*word
  let window = slot + 2 - 4*floor((slot + 2)/4)
  let cycle = word + floor((slot + 2)/4)
  let tsample = 200p + cycle*500p + window*125p + 100p
  meas tran padnow find v(pad) at=$&tsample
  let state = 4*symbols[symbol] + 3 - symbols[symbol - 1]
  let error = abs(1000*padnow - statelevel[state])
  if error > tx_level_error_mv
    let tx_level_error_mv = error
  end
  let symbol = symbol + 1
end
print tx_level_error_mv
.endc
.end
