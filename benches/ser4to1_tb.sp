ser4to1_tb: 4:1 serialiser fed by kit flip-flops on ck0, into the driver predriver
Vsupply vdd 0 {vdd}

* 2 GHz phases, 20 ps edges, each through a kit inverter. They start in
* window 2 (ck90 and ck180 high) so the relaunch latches are open at the
* operating point. With the latches shut their outputs float and the
* operating point does not converge.
Vphase0 phase0 0 pulse({vdd} 0 190p 20p 20p 230p 500p)
Vphase90 phase90 0 pulse(0 {vdd} 65p 20p 20p 230p 500p)
Vphase180 phase180 0 pulse(0 {vdd} 190p 20p 20p 230p 500p)
Vphase270 phase270 0 pulse({vdd} 0 65p 20p 20p 230p 500p)
Xck0 0 vdd phase0 ck0 INVx3_ASAP7_75t_R
Xck90 0 vdd phase90 ck90 INVx3_ASAP7_75t_R
Xck180 0 vdd phase180 ck180 INVx3_ASAP7_75t_R
Xck270 0 vdd phase270 ck270 INVx3_ASAP7_75t_R

* gearbox flip-flops
* Each D carries the inverse of word k from half a cycle before the ck0 edge
* that launches it. Words 0 to 3 toggle every input, words 4 to 12 are PRBS7
* and word 13 toggles every input again, so every node moves in the last cycle.
* D starts high and QN is held low for the operating point, because the kit
* flip-flop's operating point ends in NaN at ff without them.
Vdata0 data0 0 pwl(0p {vdd} 20p {vdd} 40p 0 440p 0 460p {vdd} 940p {vdd}
+ 960p 0 1440p 0 1460p {vdd} 2440p {vdd} 2460p 0 2940p 0 2960p {vdd}
+ 3940p {vdd} 3960p 0 4440p 0 4460p {vdd} 5440p {vdd} 5460p 0 6440p 0
+ 6460p {vdd})
Vdata1 data1 0 pwl(0p {vdd} 440p {vdd} 460p 0 940p 0 960p {vdd} 1440p {vdd}
+ 1460p 0 1940p 0 1960p {vdd} 2940p {vdd} 2960p 0 3440p 0 3460p {vdd}
+ 3940p {vdd} 3960p 0 5440p 0 5460p {vdd} 5940p {vdd} 5960p 0 6440p 0
+ 6460p {vdd})
Vdata2 data2 0 pwl(0p {vdd} 20p {vdd} 40p 0 440p 0 460p {vdd} 940p {vdd}
+ 960p 0 1440p 0 1460p {vdd} 4440p {vdd} 4460p 0 4940p 0 4960p {vdd}
+ 6440p {vdd} 6460p 0)
Vdata3 data3 0 pwl(0p {vdd} 440p {vdd} 460p 0 940p 0 960p {vdd} 1440p {vdd}
+ 1460p 0 1940p 0 1960p {vdd} 2440p {vdd} 2460p 0 2940p 0 2960p {vdd}
+ 3440p {vdd} 3460p 0 4440p 0 4460p {vdd} 5440p {vdd} 5460p 0 6440p 0
+ 6460p {vdd})
Xgear0 0 vdd ck0 data0 d0 DFFHQNx1_ASAP7_75t_R
Xgear1 0 vdd ck0 data1 d1 DFFHQNx1_ASAP7_75t_R
Xgear2 0 vdd ck0 data2 d2 DFFHQNx1_ASAP7_75t_R
Xgear3 0 vdd ck0 data3 d3 DFFHQNx1_ASAP7_75t_R

Xser d0 d1 d2 d3 ck0 ck90 ck180 ck270 q vdd 0 ser4to1

* load: one main input of the driver, the rest static, pad into 50 ohm
Vcode code 0 {vdd}
Xdriver q 0 0 0 0 0 code code code code 0 code code code code 0 pad vdd 0 sst_driver
Cpad pad 0 200f
Rterm pad 0 50

.ic v(d0)=0 v(d1)=0 v(d2)=0 v(d3)=0
.tran 1p 7.6n
.control
run
let half = 0.5*v(vdd)[0]

* clock edges in cycle 1
meas tran tfirst when v(ck0)=$&half rise=1
let tlook = tfirst + 450p
meas tran tcycle when v(ck0)=$&half rise=1 td=$&tlook
meas tran ck270fall when v(ck270)=$&half fall=1 td=$&tcycle
meas tran ck90rise when v(ck90)=$&half rise=1 td=$&tcycle
meas tran ck0fall when v(ck0)=$&half fall=1 td=$&tcycle
meas tran ck180rise when v(ck180)=$&half rise=1 td=$&tcycle
meas tran ck90fall when v(ck90)=$&half fall=1 td=$&tcycle
meas tran ck270rise when v(ck270)=$&half rise=1 td=$&tcycle
let tlate = tcycle + 100p
meas tran ck180fall when v(ck180)=$&half fall=1 td=$&tlate

* window of each branch input, in the order held0 held1 inverse2 inverse3,
* then the latch's open time for d0 and d1
let opens = vector(6)
let closes = vector(6)
let opens[0] = 0
let closes[0] = ck270fall - tcycle
let opens[1] = ck90rise - tcycle
let closes[1] = ck0fall - tcycle
let opens[2] = ck180rise - tcycle
let closes[2] = ck90fall - tcycle
let opens[3] = ck270rise - tcycle
let closes[3] = ck180fall - tcycle
let opens[4] = ck180rise - tcycle
let closes[4] = ck90fall - tcycle
let opens[5] = opens[4]
let closes[5] = closes[4]

* timing margin: distance from every change of an input to its own window,
* negative inside it
let margins = vector(6)
let index = 0
foreach node xser.held0 xser.held1 xser.inverse2 xser.inverse3 d0 d1
  let open = opens[index]
  let close = closes[index]
  let worst = 1
  let cycle = 1
  while cycle < 14
    let tstart = tcycle + (cycle - 1)*500p
    if cycle = 1
      let tstart = tcycle - 100p
    end
    meas tran tchange when v($node)=$&half cross=1 td=$&tstart
    if tchange < tstart + 500p
      let phase = tchange - tcycle - 500p*floor((tchange - tcycle)/500p)
      let after = phase - close
      if after < 0
        let after = after + 500p
      end
      let before = open - phase
      if before < 0
        let before = before + 500p
      end
      let margin = after
      if before < after
        let margin = before
      end
      if phase > open & phase < close
        let margin = open - phase
        if close - phase < phase - open
          let margin = phase - close
        end
      end
      if margin < worst
        let worst = margin
      end
    end
    let cycle = cycle + 1
  end
  let margins[index] = worst*1e12
  let index = index + 1
end
let ser_margin_held0_ps = margins[0]
let ser_margin_held1_ps = margins[1]
let ser_margin_inverse2_ps = margins[2]
let ser_margin_inverse3_ps = margins[3]
let ser_margin_latch_ps = margins[4]
if margins[5] < margins[4]
  let ser_margin_latch_ps = margins[5]
end
let ser_margin_ps = vecmin(margins)
print ser_margin_held0_ps ser_margin_held1_ps ser_margin_inverse2_ps ser_margin_inverse3_ps
print ser_margin_latch_ps ser_margin_ps

* q sampled 60, 90 and 120 ps into every window, words 0 to 13, and the
* closest any sample comes to VDD/2
compose expected values 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 1 0 0 0
compose window values 2 3 0 1
let symbol = 0
let ser_errors = 0
let ser_level_margin_mv = 1000
while symbol < 56
  let word = floor(symbol/4)
  let which = window[symbol - 4*word]
  let cycle = word
  if which < 2
    let cycle = word + 1
  end
  let topen = tcycle + (cycle - 1)*500p + opens[which]
  let wrong = 0
  foreach offset 60p 90p 120p
    let tsample = topen + $offset
    meas tran level find v(q) at=$&tsample
    let high = 0
    if level > half
      let high = 1
    end
    if high <> expected[symbol]
      let wrong = 1
    end
    if abs(level - half)*1000 < ser_level_margin_mv
      let ser_level_margin_mv = abs(level - half)*1000
    end
  end
  let ser_errors = ser_errors + wrong
  let symbol = symbol + 1
end
let ser_symbols = symbol
print ser_symbols ser_errors ser_level_margin_mv
.endc
.end
