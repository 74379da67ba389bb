* strongarm: trim step and range, decision time, power, clock load and kickback on a ladder tap
* supplies (the comparator under test has its own for power)
Vsup vdd 0 {vdd}
Vdut vdut 0 {vdd}

* clock at 4 GHz, 20 ps edges through a kit buffer, with an ammeter into the clock pin
Vclkin clkin 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
Xclkbuf 0 vdd clkin clk BUFx4_ASAP7_75t_R
Vclkmeter clk clkdut dc 0

* odd-phase clock, half a period later, for the second comparator on the tap
Vclkoddin clkoddin 0 pulse(0 {vdd} 225p 20p 20p 105p 250p)
Xclkodd 0 vdd clkoddin clkodd BUFx4_ASAP7_75t_R

* ladder codes (base 4, span 5 gives T0 near 65 mV and T6 near 270 mV at tt)
Vbase0 base0 0 dc 0
Vbase1 base1 0 dc 0
Vbase2 base2 0 dc {vdd}
Vbase3 base3 0 dc 0
Vspan0 span0 0 dc {vdd}
Vspan1 span1 0 dc 0
Vspan2 span2 0 dc {vdd}
Vspan3 span3 0 dc 0

* loaded ladder, and an unloaded copy that gives the tap's own DC value
Xladder t0 t1 t2 t3 t4 t5 t6 base0 base1 base2 base3 span0 span1 span2 span3 vdd 0 ref_ladder
Xquiet u0 u1 u2 u3 u4 u5 u6 base0 base1 base2 base3 span0 span1 span2 span3 vdd 0 ref_ladder

* input: DC level plus a pattern, through the pad's Thevenin resistance and capacitance
Vin inlevel 0 dc 0.17
Vdata inpattern inlevel pwl(0 -0.1 230p -0.1 250p 0)
Rin inpattern in 25
Cpad in 0 200f

* trim and calibration inputs
Vcal cal 0 dc 0
Vtrim0 trim0 0 dc 0
Vtrim1 trim1 0 dc 0
Vtrim2 trim2 0 dc 0
Vtrim3 trim3 0 dc 0
Vtrim4 trim4 0 dc 0
Vtrim5 trim5 0 dc 0

* comparator under test on T3, its flip-flop, and the odd-phase comparator that shares the tap
* The two fine trim bits are tied off, so trim0 to trim5 here are the upper six bits.
Xdut in t3 clkdut cal 0 0 trim0 trim1 trim2 trim3 trim4 trim5 q qb vdut 0 strongarm
Xcapture 0 vdd clk q qn DFFHQNx1_ASAP7_75t_R
Xodd in t3 clkodd 0 0 0 0 0 0 0 0 0 qodd qbodd vdd 0 strongarm

* wire load on the nets between blocks
Cnetclk clk 0 {cwire*cfactor}
Cnetclkodd clkodd 0 {cwire*cfactor}
Cnetq q 0 {cwire*cfactor}
Cnetqodd qodd 0 {cwire*cfactor}
Cnettap t3 0 {cwire*cfactor}

* Every transient starts from uic, because operating points of this deck now and then
* stop on a singular matrix. The ladder taps start from capacitor initial conditions
* that a 15 ns settling run has found.

.control
let supply = @vsup[dc]
let half = supply / 2

* Vectors made before the first analysis live in the constants plot and keep their
* values across analyses. A vector first made after an analysis is lost with its plot.
let resolution = 0
let magnitude = 0
let polarity = 0
let value = 0
let basecode = 0
let spancode = 0
let setbit = 0
let segment = 0
let rbase = 0
let rtop = 0
let tapdc = 0
let lower = 0
let upper = 0
let trial = 0
let round = 0
let qlate = 0
let baseline = 0
let sigma_square = 0
let shift = 0
let units = 0
let worst = 0
let fastest = 0
let clockedge = 0
let qedge = 0
let strongarm_decision_ps = 0
let strongarm_decision_full_trim_ps = 0
foreach item 1 2 3 4 5 6 7 8 9 10 11 12 13
  let threshold_{$item} = 0
  let tap_{$item} = 0
end
let units_nin1to12 = 12
let units_nref1to12 = 12
let units_nlatchpi1to4 = 4
let units_nlatchpr1to4 = 4
let units_nlatchni = 1
let units_nlatchnr = 1
let units_nresetii = 1
let units_nresetir = 1
let units_npass = 1
let units_nrefpass = 1

* threshold search
* Items 1 to 9 hold the ladder at base 4, span 5 (place 0). Items 10 and 11 move T3 to
* the low end of its range (place 1, base 0, span 15), items 12 and 13 to the high end
* (place 2, base 15, span 0). Place 0 runs last, so the ladder stays there afterwards.
foreach place 1 2 0
  let basecode = 4
  let spancode = 5
  if $place = 1
    let basecode = 0
    let spancode = 15
  end
  if $place = 2
    let basecode = 15
    let spancode = 0
  end

  * ladder codes, and tap estimates from the resistor values as a start
  * A shorted segment keeps about 0.13 of its value in its switch.
  let rbase = 700
  let rtop = 10250
  foreach bit 0 1 2 3
    let setbit = floor(basecode / 2^$bit) - 2 * floor(basecode / 2^($bit + 1))
    let value = setbit * supply
    alter vbase$bit dc = $&value
    let segment = 380 * 2^$bit
    let rbase = rbase + segment * (setbit + 0.13 * (1 - setbit))
    let setbit = floor(spancode / 2^$bit) - 2 * floor(spancode / 2^($bit + 1))
    let value = setbit * supply
    alter vspan$bit dc = $&value
    let segment = 1300 * 2^$bit
    let rtop = rtop + segment * (setbit + 0.13 * (1 - setbit))
  end
  foreach tap 0 1 2 3 4 5 6
    let value = supply * (rbase + 1500 * $tap) / (rbase + 9000 + rtop)
    alter c.xladder.cdec$tap ic = $&value
    alter c.xquiet.cdec$tap ic = $&value
  end

  * settling run, comparators clocked, trims at 0
  foreach bit 0 1 2 3 4 5
    alter vtrim$bit dc = 0
  end
  tran 1p 15n uic
  foreach tap 0 1 2 3 4 5 6
    meas tran settled find v(t$tap) at=15n
    alter c.xladder.cdec$tap ic = $&settled
    meas tran settled find v(u$tap) at=15n
    alter c.xquiet.cdec$tap ic = $&settled
  end
  meas tran settled find v(u3) at=15n
  let tapdc = settled

  foreach item 1 2 3 4 5 6 7 8 9 10 11 12 13
    let magnitude = -1
    let polarity = 1
    if $place = 0
      if $item = 1
        let magnitude = 0
      end
      if $item = 2
        let magnitude = 1
      end
      if $item = 3
        let magnitude = 1
        let polarity = 0
      end
      if $item = 4
        let magnitude = 2
      end
      if $item = 5
        let magnitude = 4
      end
      if $item = 6
        let magnitude = 8
      end
      if $item = 7
        let magnitude = 16
      end
      if $item = 8
        let magnitude = 31
      end
      if $item = 9
        let magnitude = 31
        let polarity = 0
      end
    end
    if $place = 1
      if $item = 10
        let magnitude = 31
      end
      if $item = 11
        let magnitude = 31
        let polarity = 0
      end
    end
    if $place = 2
      if $item = 12
        let magnitude = 31
      end
      if $item = 13
        let magnitude = 31
        let polarity = 0
      end
    end

    if magnitude gt -1
      foreach bit 0 1 2 3 4
        let value = (floor(magnitude / 2^$bit) - 2 * floor(magnitude / 2^($bit + 1))) * supply
        alter vtrim$bit dc = $&value
      end
      let value = polarity * supply
      alter vtrim5 dc = $&value

      let lower = tapdc - 0.1
      let upper = tapdc + 0.1
      let round = 0
      while round lt 10
        let trial = (lower + upper) / 2
        alter vin dc = $&trial
        tran 1p 620p uic
        meas tran qlate find v(q) at=600p
        if qlate gt half
          let upper = trial
        else
          let lower = trial
        end
        let round = round + 1
      end
      let resolution = (upper - lower) * 1000
      let threshold_{$item} = ((lower + upper) / 2 - tapdc) * 1000
      let tap_{$item} = tapdc * 1000
    end
  end
end

* trim results, thresholds relative to the unloaded tap
let strongarm_offset_mv = threshold_1
let strongarm_trim_step_mv = (threshold_2 - threshold_3) / 2
let strongarm_trim_bit1_mv = threshold_4 - threshold_1
let strongarm_trim_bit2_mv = threshold_5 - threshold_1
let strongarm_trim_bit3_mv = threshold_6 - threshold_1
let strongarm_trim_bit4_mv = threshold_7 - threshold_1
let strongarm_trim_plus31_mv = threshold_8 - threshold_1
let strongarm_trim_minus31_mv = threshold_9 - threshold_1
let strongarm_trim_average_step_mv = (threshold_8 - threshold_9) / 62
let strongarm_tap_mv = tap_1
let strongarm_tap_low_mv = tap_10
let strongarm_trim_low_plus31_mv = threshold_10
let strongarm_trim_low_minus31_mv = threshold_11
let strongarm_tap_high_mv = tap_12
let strongarm_trim_high_plus31_mv = threshold_12
let strongarm_trim_high_minus31_mv = threshold_13
let strongarm_threshold_resolution_mv = resolution
print strongarm_offset_mv strongarm_trim_step_mv
print strongarm_trim_bit1_mv strongarm_trim_bit2_mv strongarm_trim_bit3_mv strongarm_trim_bit4_mv
print strongarm_trim_plus31_mv strongarm_trim_minus31_mv strongarm_trim_average_step_mv
print strongarm_tap_mv strongarm_tap_low_mv strongarm_trim_low_plus31_mv strongarm_trim_low_minus31_mv
print strongarm_tap_high_mv strongarm_trim_high_plus31_mv strongarm_trim_high_minus31_mv
print strongarm_threshold_resolution_mv

* offset estimate from single-device sensitivities
* Each device in turn gets a 10 mV threshold shift (delvtrand) and the threshold is
* found again at code 0. The estimate is the root sum of squares over the devices below.
* A merged device shifts all of its units at once, so each of its independent units
* contributes its shift over the unit count, squared.
foreach bit 0 1 2 3 4 5
  alter vtrim$bit dc = 0
end
let lower = tapdc + threshold_1 / 1000 - 0.02
let upper = tapdc + threshold_1 / 1000 + 0.02
let round = 0
while round lt 10
  let trial = (lower + upper) / 2
  alter vin dc = $&trial
  tran 1p 620p uic
  meas tran qlate find v(q) at=600p
  if qlate gt half
    let upper = trial
  else
    let lower = trial
  end
  let round = round + 1
end
let baseline = ((lower + upper) / 2 - tapdc) * 1000
foreach device nin1to12 nref1to12 nlatchpi1to4 nlatchpr1to4 nlatchni nlatchnr nresetii nresetir npass nrefpass
  alter n.xdut.$device delvtrand = 0.01
  let lower = tapdc + baseline / 1000 - 0.02
  let upper = tapdc + baseline / 1000 + 0.02
  let round = 0
  while round lt 9
    let trial = (lower + upper) / 2
    alter vin dc = $&trial
    tran 1p 620p uic
    meas tran qlate find v(q) at=600p
    if qlate gt half
      let upper = trial
    else
      let lower = trial
    end
    let round = round + 1
  end
  alter n.xdut.$device delvtrand = 0
  let shift = ((lower + upper) / 2 - tapdc) * 1000 - baseline
  let units = units_{$device}
  echo "sensitivity $device $&shift mV"
  let sigma_square = sigma_square + shift^2 / units
end
let strongarm_offset_sigma_mv = sqrt(sigma_square)
print strongarm_offset_sigma_mv

* decision time with 1 mV either side of the trimmed threshold
* Items 1, 8 and 9 are codes 0, +31 and -31. The pattern settles q low, then
* alternates +1 mV and -1 mV. Data moves 100 ps after each edge, after integration.
* Clock edge k is near 250k - 120 ps. The clock buffer also rises as it powers up at
* t = 0, so edges are found after a start time rather than by count.
alter @vdata[pwl] = [ 0 -0.05 230p -0.05 250p 0.001 480p 0.001 500p -0.001 730p -0.001 750p 0.001 980p 0.001 1000p -0.001 ]
foreach item 1 8 9
  let magnitude = 0
  let polarity = 1
  if $item = 8
    let magnitude = 31
  end
  if $item = 9
    let magnitude = 31
    let polarity = 0
  end
  foreach bit 0 1 2 3 4
    let value = (floor(magnitude / 2^$bit) - 2 * floor(magnitude / 2^($bit + 1))) * supply
    alter vtrim$bit dc = $&value
  end
  let value = polarity * supply
  alter vtrim5 dc = $&value
  let value = tapdc + threshold_{$item} / 1000
  alter vin dc = $&value

  tran 1p 1.36n uic
  let worst = 0
  foreach edge 2 3 4 5
    let clockedge = -1
    let qedge = -1
    let value = (250 * $edge - 170) * 1e-12
    meas tran clockedge when v(clk)=$&half rise=1 td=$&value
    if $edge = 2
      meas tran qedge when v(q)=$&half rise=1 td=300p
    end
    if $edge = 3
      meas tran qedge when v(q)=$&half fall=1 td=550p
    end
    if $edge = 4
      meas tran qedge when v(q)=$&half rise=1 td=800p
    end
    if $edge = 5
      meas tran qedge when v(q)=$&half fall=1 td=1050p
    end
    if qedge lt 0
      echo "Error: no decision for trim item $item at clock edge $edge"
    end
    if (qedge - clockedge) * 1e12 gt worst
      let worst = (qedge - clockedge) * 1e12
    end
  end
  if worst gt strongarm_decision_ps
    let strongarm_decision_ps = worst
  end
  if $item gt 1
    if worst gt strongarm_decision_full_trim_ps
      let strongarm_decision_full_trim_ps = worst
    end
  end
end
print strongarm_decision_ps strongarm_decision_full_trim_ps

* power, clock load, fastest decision and kickback with +-50 mV data toggling every cycle
foreach bit 0 1 2 3 4 5
  alter vtrim$bit dc = 0
end
alter vin dc = $&tapdc
alter @vdata[pwl] = [ 0 -0.05 230p -0.05 250p 0.05 480p 0.05 500p -0.05 730p -0.05 750p 0.05 980p 0.05 1000p -0.05 1230p -0.05 1250p 0.05 ]
tran 1p 1.36n uic
meas tran dutcurrent avg i(vdut) from=355p to=1355p
let strongarm_power_uw = -dutcurrent * supply * 1e6
meas tran clockcharge integ i(vclkmeter) from=355p to=455p
let strongarm_clk_capacitance_ff = clockcharge / supply * 1e15
let fastest = 1
foreach edge 2 3 4 5
  let clockedge = -1
  let qedge = -1
  let value = (250 * $edge - 170) * 1e-12
  meas tran clockedge when v(clk)=$&half rise=1 td=$&value
  meas tran qedge when v(q)=$&half cross=1 td=$&clockedge
  if qedge lt 0
    echo "Error: no decision at clock edge $edge with 50 mV data"
  end
  if qedge - clockedge lt fastest
    let fastest = qedge - clockedge
  end
end
let strongarm_fastest_decision_ps = fastest * 1e12
meas tran tapmax max v(t3) from=605p to=1355p
meas tran tapmin min v(t3) from=605p to=1355p
meas tran tapmean avg v(t3) from=605p to=1355p
meas tran quiettap avg v(u3) from=605p to=1355p
let strongarm_kickback_pp_mv = (tapmax - tapmin) * 1000
let strongarm_kickback_shift_mv = (tapmean - quiettap) * 1000
print strongarm_power_uw strongarm_clk_capacitance_ff strongarm_fastest_decision_ps
print strongarm_kickback_pp_mv strongarm_kickback_shift_mv
.endc
.end
