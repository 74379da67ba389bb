odt_tb: termination impedance over the pad range and return loss
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Vpd0 pd0 0 0
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0
Vpd4 pd4 0 0

* code search and return loss: 50 ohm source into the pad and its 200 fF
Vsource source 0 dc 0 ac 1
Rsource source pad 50
Cpad pad 0 200f
Xodt pad en pd0 pd1 pd2 pd3 pd4 vdd 0 odt

* impedance sweep: a second instance with its pad forced
Vforce forced 0 0
Xforced forced en pd0 pd1 pd2 pd3 pd4 vdd 0 odt

.control
op
let supply = v(vdd)
set supply = "$&supply"

* pull-down code: 50 ohm from VDD, pad nearest VDD/2
alter vsource dc = $supply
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

* resolution: termination at VDD/2 one code either side
let code = $pdcode - 1
foreach bit 0 1 2 3 4
  let level = (floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))*$supply
  alter vpd$bit dc = $&level
end
op
let ohm = 50*v(pad)/($supply - v(pad))
set ohmbelow = "$&ohm"
let code = $pdcode + 1
foreach bit 0 1 2 3 4
  let level = (floor(code/2^$bit) - 2*floor(code/2^($bit + 1)))*$supply
  alter vpd$bit dc = $&level
end
op
let ohm = 50*v(pad)/($supply - v(pad))
set ohmabove = "$&ohm"

foreach bit 0 1 2 3 4
  let level = (floor($pdcode/2^$bit) - 2*floor($pdcode/2^($bit + 1)))*$supply
  alter vpd$bit dc = $&level
end
op
let step = 50*($ohmbelow - $ohmabove)/(50*v(pad)/($supply - v(pad)))
set step = "$&step"

* small-signal impedance (5 mV either side) and V/I from 0 to 350 mV
set lowest = 1e9
set highest = 0
set staticlowest = 1e9
set statichighest = 0
foreach millivolts 0 25 50 75 100 125 150 175 200 225 250 275 300 325 350
  let below = ($millivolts - 5)/1000
  alter vforce dc = $&below
  op
  let current = -i(vforce)
  set currentbelow = "$&current"
  let above = ($millivolts + 5)/1000
  alter vforce dc = $&above
  op
  let ohm = 0.01/(-i(vforce) - $currentbelow)
  set ohm = "$&ohm"
  if $ohm < $lowest
    set lowest = $ohm
  end
  if $ohm > $highest
    set highest = $ohm
  end
  if $millivolts > 0
    let target = $millivolts/1000
    alter vforce dc = $&target
    op
    let ratio = $millivolts/1000/(-i(vforce))
    set ratio = "$&ratio"
    if $ratio < $staticlowest
      set staticlowest = $ratio
    end
    if $ratio > $statichighest
      set statichighest = $ratio
    end
  end
end

* return loss at the pad, 100 MHz to 4 GHz, pad at 0, VDD/4 and VDD/2
set worstloss = 1e9
foreach bias 0 0.5 1
  let level = $bias*$supply
  alter vsource dc = $&level
  ac dec 20 100meg 4g
  let loss = -20*log10(abs(2*v(pad) - 1))
  let least = vecmin(loss)
  set least = "$&least"
  if $least < $worstloss
    set worstloss = $least
  end
end

* disabled: pad current at 350 mV
alter ven dc = 0
alter vforce dc = 0.35
op
let odt_off_ua = -1e6*i(vforce)

let odt_pd_code = $pdcode
let odt_min_ohm = $lowest
let odt_max_ohm = $highest
let odt_static_min_ohm = $staticlowest
let odt_static_max_ohm = $statichighest
let odt_return_loss_db = $worstloss
let odt_code_step_pct = $step
print odt_pd_code odt_min_ohm odt_max_ohm odt_static_min_ohm odt_static_max_ohm
print odt_code_step_pct odt_return_loss_db odt_off_ua
.endc
.end
