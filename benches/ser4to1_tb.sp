ser4to1_tb: 4:1 serialiser fed by kit flip-flops on ck0, into the driver predriver
Vsupply vdd 0 {vdd}

* 2 GHz phases, 20 ps edges, each through a kit inverter
Vphase0 phase0 0 pulse({vdd} 0 100p 20p 20p 230p 500p)
Vphase90 phase90 0 pulse({vdd} 0 225p 20p 20p 230p 500p)
Vphase180 phase180 0 pulse(0 {vdd} 100p 20p 20p 230p 500p)
Vphase270 phase270 0 pulse(0 {vdd} 225p 20p 20p 230p 500p)
Xck0 0 vdd phase0 ck0 INVx3_ASAP7_75t_R
Xck90 0 vdd phase90 ck90 INVx3_ASAP7_75t_R
Xck180 0 vdd phase180 ck180 INVx3_ASAP7_75t_R
Xck270 0 vdd phase270 ck270 INVx3_ASAP7_75t_R

* gearbox flip-flops
* Each D carries the inverse of word k from half a cycle before the ck0 edge
* that launches it. Words 0 to 3 toggle every input, words 4 to 12 are PRBS7
* and word 13 toggles every input again, so every node moves in the last cycle.
* D starts high, QN is held low for the operating point and gmin is raised
* to 1e-10 S (below), because without all three the kit flip-flop's operating
* point ends in NaN at one corner or another.
Vdata0 data0 0 pwl(0p {vdd} 20p {vdd} 40p 0 340p 0 360p {vdd} 840p {vdd}
+ 860p 0 1340p 0 1360p {vdd} 2340p {vdd} 2360p 0 2840p 0 2860p {vdd}
+ 3840p {vdd} 3860p 0 4340p 0 4360p {vdd} 5340p {vdd} 5360p 0 6340p 0
+ 6360p {vdd})
Vdata1 data1 0 pwl(0p {vdd} 340p {vdd} 360p 0 840p 0 860p {vdd} 1340p {vdd}
+ 1360p 0 1840p 0 1860p {vdd} 2840p {vdd} 2860p 0 3340p 0 3360p {vdd}
+ 3840p {vdd} 3860p 0 5340p 0 5360p {vdd} 5840p {vdd} 5860p 0 6340p 0
+ 6360p {vdd})
Vdata2 data2 0 pwl(0p {vdd} 20p {vdd} 40p 0 340p 0 360p {vdd} 840p {vdd}
+ 860p 0 1340p 0 1360p {vdd} 4340p {vdd} 4360p 0 4840p 0 4860p {vdd}
+ 6340p {vdd} 6360p 0)
Vdata3 data3 0 pwl(0p {vdd} 340p {vdd} 360p 0 840p 0 860p {vdd} 1340p {vdd}
+ 1360p 0 1840p 0 1860p {vdd} 2340p {vdd} 2360p 0 2840p 0 2860p {vdd}
+ 3340p {vdd} 3360p 0 4340p 0 4360p {vdd} 5340p {vdd} 5360p 0 6340p 0
+ 6360p {vdd})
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

.option gmin=1e-10
.ic v(d0)=0 v(d1)=0 v(d2)=0 v(d3)=0
.tran 1p 7.5n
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

* q sampled three times in every window, words 0 to 13
compose expected values 1 0 1 0 0 1 0 1 1 0 1 0 0 1 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 1 0 0 0
compose window values 2 3 0 1
let symbol = 0
let ser_errors = 0
let ser_level_mv = 1000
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
    if abs(level - half)*1000 < ser_level_mv
      let ser_level_mv = abs(level - half)*1000
    end
  end
  let ser_errors = ser_errors + wrong
  let symbol = symbol + 1
end
let ser_symbols = symbol
print ser_symbols ser_errors ser_level_mv
.endc
.end
