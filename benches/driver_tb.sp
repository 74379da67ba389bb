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

* six serialisers into the driver, each block on its own supply
Vdriver vdddriver 0 {vdd}
Vserialiser vddserialiser 0 {vdd}
Vclock vddclock 0 {vdd}
Vphase0 phase0 0 pulse({vdd} 0 100p 20p 20p 230p 500p)
Vphase90 phase90 0 pulse({vdd} 0 225p 20p 20p 230p 500p)
Vphase180 phase180 0 pulse(0 {vdd} 100p 20p 20p 230p 500p)
Vphase270 phase270 0 pulse(0 {vdd} 225p 20p 20p 230p 500p)
Xck0 0 vddclock phase0 ck0 INVx5_ASAP7_75t_R
Xck90 0 vddclock phase90 ck90 INVx5_ASAP7_75t_R
Xck180 0 vddclock phase180 ck180 INVx5_ASAP7_75t_R
Xck270 0 vddclock phase270 ck270 INVx5_ASAP7_75t_R

* Static tests run at the operating point, where the phases sit in window 3,
* so each driver input follows the dc value of its serialiser's d3 source.
*
* PRBS7 PAM4 symbols 001301101231011312110223301201031321132213021032, thermometer on
* m1..m3 and the inverted previous thermometer on p1..p3 (FIR on). Words
* change 40 ps after each ck0 edge, as from the gearbox flip-flops, behind
* 1 kohm.
Vword_m1_0 word_m1_0 0 pwl(0p {vdd} 3650p {vdd} 3670p 0 4150p 0 4170p {vdd}
+ 5150p {vdd} 5170p 0 5650p 0 5670p {vdd})
Rword_m1_0 word_m1_0 m1_d0 1k
Vword_m1_1 word_m1_1 0 pwl(0p {vdd} 650p {vdd} 670p 0 1150p 0 1170p {vdd})
Rword_m1_1 word_m1_1 m1_d1 1k
Vword_m1_2 word_m1_2 0 pwl(0p 0 1150p 0 1170p {vdd} 1650p {vdd} 1670p 0
+ 2150p 0 2170p {vdd} 2650p {vdd} 2670p 0 3150p 0 3170p {vdd} 3650p {vdd}
+ 3670p 0 4150p 0 4170p {vdd})
Rword_m1_2 word_m1_2 m1_d2 1k
Vword_m1_3 word_m1_3 0 dc 0 pwl(0p 0 650p 0 670p {vdd} 3150p {vdd} 3170p 0 3650p 0
+ 3670p {vdd} 5650p {vdd} 5670p 0)
Rword_m1_3 word_m1_3 m1_d3 1k
Vword_m2_0 word_m2_0 0 pwl(0p 0 1150p 0 1170p {vdd} 1650p {vdd} 1670p 0
+ 2650p 0 2670p {vdd} 3150p {vdd} 3170p 0 4150p 0 4170p {vdd} 5150p {vdd}
+ 5170p 0 5650p 0 5670p {vdd})
Rword_m2_0 word_m2_0 m2_d0 1k
Vword_m2_1 word_m2_1 0 pwl(0p {vdd} 650p {vdd} 670p 0 1650p 0 1670p {vdd}
+ 2150p {vdd} 2170p 0 2650p 0 2670p {vdd} 4150p {vdd} 4170p 0 4650p 0
+ 4670p {vdd})
Rword_m2_1 word_m2_1 m2_d1 1k
Vword_m2_2 word_m2_2 0 pwl(0p 0 3150p 0 3170p {vdd} 3650p {vdd} 3670p 0)
Rword_m2_2 word_m2_2 m2_d2 1k
Vword_m2_3 word_m2_3 0 dc 0 pwl(0p 0 1150p 0 1170p {vdd} 1650p {vdd} 1670p 0
+ 2150p 0 2170p {vdd} 3150p {vdd} 3170p 0 4150p 0 4170p {vdd} 5650p {vdd}
+ 5670p 0)
Rword_m2_3 word_m2_3 m2_d3 1k
Vword_m3_0 word_m3_0 0 pwl(0p 0 1150p 0 1170p {vdd} 1650p {vdd} 1670p 0
+ 5650p 0 5670p {vdd})
Rword_m3_0 word_m3_0 m3_d0 1k
Vword_m3_1 word_m3_1 0 pwl(0p {vdd} 650p {vdd} 670p 0 1650p 0 1670p {vdd}
+ 2150p {vdd} 2170p 0 2650p 0 2670p {vdd} 3150p {vdd} 3170p 0 3650p 0
+ 3670p {vdd} 4150p {vdd} 4170p 0)
Rword_m3_1 word_m3_1 m3_d1 1k
Vword_m3_2 word_m3_2 0 pwl(0p 0 3150p 0 3170p {vdd} 3650p {vdd} 3670p 0)
Rword_m3_2 word_m3_2 m3_d2 1k
Vword_m3_3 word_m3_3 0 dc 0 pwl(0p 0 4150p 0 4170p {vdd} 5650p {vdd} 5670p 0)
Rword_m3_3 word_m3_3 m3_d3 1k
Vword_p1_0 word_p1_0 0 pwl(0p {vdd} 650p {vdd} 670p 0 3150p 0 3170p {vdd}
+ 3650p {vdd} 3670p 0 5650p 0 5670p {vdd})
Rword_p1_0 word_p1_0 p1_d0 1k
Vword_p1_1 word_p1_1 0 pwl(0p 0 3650p 0 3670p {vdd} 4150p {vdd} 4170p 0
+ 5150p 0 5170p {vdd} 5650p {vdd} 5670p 0)
Rword_p1_1 word_p1_1 p1_d1 1k
Vword_p1_2 word_p1_2 0 pwl(0p {vdd} 650p {vdd} 670p 0 1150p 0 1170p {vdd}
+ 1650p {vdd} 1670p 0)
Rword_p1_2 word_p1_2 p1_d2 1k
Vword_p1_3 word_p1_3 0 dc 0 pwl(0p {vdd} 1150p {vdd} 1170p 0 1650p 0 1670p {vdd}
+ 2150p {vdd} 2170p 0 2650p 0 2670p {vdd} 3150p {vdd} 3170p 0 3650p 0
+ 3670p {vdd} 4150p {vdd} 4170p 0)
Rword_p1_3 word_p1_3 p1_d3 1k
Vword_p2_0 word_p2_0 0 pwl(0p {vdd} 1150p {vdd} 1170p 0 1650p 0 1670p {vdd}
+ 2150p {vdd} 2170p 0 3150p 0 3170p {vdd} 4150p {vdd} 4170p 0 5650p 0
+ 5670p {vdd})
Rword_p2_0 word_p2_0 p2_d0 1k
Vword_p2_1 word_p2_1 0 pwl(0p {vdd} 1150p {vdd} 1170p 0 1650p 0 1670p {vdd}
+ 2650p {vdd} 2670p 0 3150p 0 3170p {vdd} 4150p {vdd} 4170p 0 5150p 0
+ 5170p {vdd} 5650p {vdd} 5670p 0)
Rword_p2_1 word_p2_1 p2_d1 1k
Vword_p2_2 word_p2_2 0 pwl(0p {vdd} 650p {vdd} 670p 0 1150p 0 1170p {vdd}
+ 2150p {vdd} 2170p 0 2650p 0 2670p {vdd} 3150p {vdd} 3170p 0 4650p 0
+ 4670p {vdd} 5150p {vdd} 5170p 0)
Rword_p2_2 word_p2_2 p2_d2 1k
Vword_p2_3 word_p2_3 0 dc 0 pwl(0p {vdd} 3150p {vdd} 3170p 0 3650p 0 3670p {vdd})
Rword_p2_3 word_p2_3 p2_d3 1k
Vword_p3_0 word_p3_0 0 pwl(0p {vdd} 4150p {vdd} 4170p 0 5650p 0 5670p {vdd})
Rword_p3_0 word_p3_0 p3_d0 1k
Vword_p3_1 word_p3_1 0 pwl(0p {vdd} 1150p {vdd} 1170p 0 1650p 0 1670p {vdd}
+ 5650p {vdd} 5670p 0)
Rword_p3_1 word_p3_1 p3_d1 1k
Vword_p3_2 word_p3_2 0 pwl(0p {vdd} 650p {vdd} 670p 0 1150p 0 1170p {vdd}
+ 2150p {vdd} 2170p 0 2650p 0 2670p {vdd} 3150p {vdd} 3170p 0 3650p 0
+ 3670p {vdd} 4150p {vdd} 4170p 0 4650p 0 4670p {vdd})
Rword_p3_2 word_p3_2 p3_d2 1k
Vword_p3_3 word_p3_3 0 dc 0 pwl(0p {vdd} 3150p {vdd} 3170p 0 3650p 0 3670p {vdd})
Rword_p3_3 word_p3_3 p3_d3 1k
Xserm1 m1_d0 m1_d1 m1_d2 m1_d3 ck0 ck90 ck180 ck270 txm1 vddserialiser 0 ser4to1
Xserm2 m2_d0 m2_d1 m2_d2 m2_d3 ck0 ck90 ck180 ck270 txm2 vddserialiser 0 ser4to1
Xserm3 m3_d0 m3_d1 m3_d2 m3_d3 ck0 ck90 ck180 ck270 txm3 vddserialiser 0 ser4to1
Xserp1 p1_d0 p1_d1 p1_d2 p1_d3 ck0 ck90 ck180 ck270 txp1 vddserialiser 0 ser4to1
Xserp2 p2_d0 p2_d1 p2_d2 p2_d3 ck0 ck90 ck180 ck270 txp2 vddserialiser 0 ser4to1
Xserp3 p3_d0 p3_d1 p3_d2 p3_d3 ck0 ck90 ck180 ck270 txp3 vddserialiser 0 ser4to1
Xdriver txm1 txm2 txm3 txp1 txp2 txp3 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4
+ pad vdddriver 0 sst_driver
Cpad pad 0 200f
* 50 ohm termination to a reference that the control block moves
Rload pad sense 50
Vsense sense 0 0

.control
op
let supply = v(vdd)
set supply = "$&supply"

* pull-up code: every slice up into 50 ohm to ground, pad nearest VDD/2
foreach source vword_m1_3 vword_m2_3 vword_m3_3 vword_p1_3 vword_p2_3 vword_p3_3
  alter $source dc = $supply
end
alter vsense dc = 0
set best = -1
set besterror = 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit0 = ($code - 2*floor($code/2))*$supply
  let bit1 = (floor($code/2) - 2*floor($code/4))*$supply
  let bit2 = (floor($code/4) - 2*floor($code/8))*$supply
  let bit3 = (floor($code/8) - 2*floor($code/16))*$supply
  let bit4 = floor($code/16)*$supply
  alter vpu0 dc = $&bit0
  alter vpu1 dc = $&bit1
  alter vpu2 dc = $&bit2
  alter vpu3 dc = $&bit3
  alter vpu4 dc = $&bit4
  op
  let error = abs(v(pad) - $supply/2)
  if error < $besterror
    set besterror = "$&error"
    set best = $code
  end
end
set pucode = $best

* pull-down code: every slice down, 50 ohm to VDD
foreach source vword_m1_3 vword_m2_3 vword_m3_3 vword_p1_3 vword_p2_3 vword_p3_3
  alter $source dc = 0
end
alter vsense dc = $supply
set best = -1
set besterror = 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit0 = ($code - 2*floor($code/2))*$supply
  let bit1 = (floor($code/2) - 2*floor($code/4))*$supply
  let bit2 = (floor($code/4) - 2*floor($code/8))*$supply
  let bit3 = (floor($code/8) - 2*floor($code/16))*$supply
  let bit4 = floor($code/16)*$supply
  alter vpd0 dc = $&bit0
  alter vpd1 dc = $&bit1
  alter vpd2 dc = $&bit2
  alter vpd3 dc = $&bit3
  alter vpd4 dc = $&bit4
  op
  let error = abs(v(pad) - $supply/2)
  if error < $besterror
    set besterror = "$&error"
    set best = $code
  end
end
set pdcode = $best

* both codes in place
foreach pair 0 1 2 3 4
  let bit = (floor($pucode/2^$pair) - 2*floor($pucode/2^($pair + 1)))*$supply
  alter vpu$pair dc = $&bit
  let bit = (floor($pdcode/2^$pair) - 2*floor($pdcode/2^($pair + 1)))*$supply
  alter vpd$pair dc = $&bit
end

* every driver state: 4 x (main segments up) + (post slices up) slices up,
* pad moved 10 mV either side of its level through the 50 ohm load
set lowest = 1e9
set highest = 0
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let mains = floor($state/4)
  let posts = $state - 4*mains
  let on = floor((mains + 3)/4)*$supply
  alter vword_m1_3 dc = $&on
  let on = floor((mains + 2)/4)*$supply
  alter vword_m2_3 dc = $&on
  let on = floor((mains + 1)/4)*$supply
  alter vword_m3_3 dc = $&on
  let on = floor((posts + 3)/4)*$supply
  alter vword_p1_3 dc = $&on
  let on = floor((posts + 2)/4)*$supply
  alter vword_p2_3 dc = $&on
  let on = floor((posts + 1)/4)*$supply
  alter vword_p3_3 dc = $&on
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
  alter vsense dc = 0
  op
  let driver_level_mv_$state = 1000*v(pad)
  let driver_ohm_$state = $ohm
  print driver_level_mv_$state driver_ohm_$state
  let level = 1000*v(pad)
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

* transmit power over ten ck0 cycles of PRBS symbols, into 50 ohm
alter vsense dc = 0
tran 1p 6.3n
meas tran driveravg avg i(vdriver) from=1.12n to=6.12n
meas tran serialiseravg avg i(vserialiser) from=1.12n to=6.12n
meas tran clockavg avg i(vclock) from=1.12n to=6.12n
let tx_driver_mw = -1000*driveravg*$supply
let tx_serialiser_mw = -1000*serialiseravg*$supply
let tx_phase_drivers_mw = -1000*clockavg*$supply
let tx_total_mw = tx_driver_mw + tx_serialiser_mw
let tx_energy_pj_per_bit = tx_total_mw/16
print tx_driver_mw tx_serialiser_mw tx_phase_drivers_mw tx_total_mw tx_energy_pj_per_bit
.endc
.end
