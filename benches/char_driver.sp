char_driver: sst_driver impedance of every code, and level and impedance of every state
.include @header@
.include @netlist@
Vdriver vdddriver 0 {vdd}
Vcodes vddcodes 0 {vdd}

* impedance codes, set by the control block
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

* slice inputs at the rails, as the serialisers hold them between edges
Vm1 m1 0 0
Vm2 m2 0 0
Vm3 m3 0 0
Vp1 p1 0 0
Vp2 p2 0 0
Vp3 p3 0 0
Vq1 q1 0 0
Vq2 q2 0 0
Vq3 q3 0 0

* driver into 50 ohm to a level that the control block moves
* Every operating point here ends in gmin stepping, so the direct Newton
* attempt is skipped; that halves the run and changes no figure.
.option noopiter
Xdriver m1 m2 m3 p1 p2 p3 q1 q2 q3 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad vdddriver 0
+ sst_driver
Rload pad sense 50
Vsense sense 0 0

.control
let supply = @vcodes[dc]
let search = @search@
let mains = 0
let posts = 0
let seconds = 0
let on = 0
let level = 0
let ohm = 0
let best = 0
let bestcode = 0
let pucode = 0
let pdcode = 0
let padlow = 0
let currentlow = 0
let currenthigh = 0
let vdd_volts = supply
op

* pull-up strength of every code, all slices up into 50 ohm to ground
foreach source vm1 vm2 vm3 vp1 vp2 vp3 vq1 vq2 vq3
  alter $source dc = $&supply
end
alter vsense dc = 0
let best = 1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 0 1 2 3 4
    let level = (floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))*supply
    alter vpu$bit dc = $&level
  end
  op
  let ohm = 50*(supply/v(pad) - 1)
  echo pull_up $code $&ohm
  if abs(ohm - 50) < best
    let best = abs(ohm - 50)
    let bestcode = $code
  end
end
let pucode = bestcode

* pull-down strength of every code, all slices down into 50 ohm to vdd
foreach source vm1 vm2 vm3 vp1 vp2 vp3 vq1 vq2 vq3
  alter $source dc = 0
end
alter vsense dc = $&supply
let best = 1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 0 1 2 3 4
    let level = (floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))*supply
    alter vpd$bit dc = $&level
  end
  op
  let ohm = 50*v(pad)/(supply - v(pad))
  echo pull_down $code $&ohm
  if abs(ohm - 50) < best
    let best = abs(ohm - 50)
    let bestcode = $code
  end
end
let pdcode = bestcode

* codes for the rest of the run: the calibrated ones, or those given
if search < 0.5
  let pucode = @pu@
  let pdcode = @pd@
end
foreach bit 0 1 2 3 4
  let level = (floor(pucode/2^$bit) - 2*floor(pucode/2^($bit + 1)))*supply
  alter vpu$bit dc = $&level
  let level = (floor(pdcode/2^$bit) - 2*floor(pdcode/2^($bit + 1)))*supply
  alter vpd$bit dc = $&level
end
print pucode pdcode

* every driver state at the operating point, the load moved 20 mV either side
* state 4 * main + p + 16 * q, for main segments up and legs up of each post group
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let seconds = floor($state/16)
  let mains = floor(($state - 16*seconds)/4)
  let posts = $state - 16*seconds - 4*mains
  let on = floor((mains + 3)/4)*supply
  alter vm1 dc = $&on
  let on = floor((mains + 2)/4)*supply
  alter vm2 dc = $&on
  let on = floor((mains + 1)/4)*supply
  alter vm3 dc = $&on
  let on = floor((posts + 3)/4)*supply
  alter vp1 dc = $&on
  let on = floor((posts + 2)/4)*supply
  alter vp2 dc = $&on
  let on = floor((posts + 1)/4)*supply
  alter vp3 dc = $&on
  let on = floor((seconds + 3)/4)*supply
  alter vq1 dc = $&on
  let on = floor((seconds + 2)/4)*supply
  alter vq2 dc = $&on
  let on = floor((seconds + 1)/4)*supply
  alter vq3 dc = $&on
  alter vsense dc = -20m
  op
  let padlow = v(pad)
  let currentlow = (v(pad) - v(sense))/50
  alter vsense dc = 20m
  op
  let currenthigh = (v(pad) - v(sense))/50
  let state_ohm_$state = -(v(pad) - padlow)/(currenthigh - currentlow)
  let state_mv_$state = 500*(v(pad) + padlow)
  print state_mv_$state state_ohm_$state
end
alter vsense dc = 0
print vdd_volts

.endc
.end
