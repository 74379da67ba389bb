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
* Each input is a DC source, which the code search moves, in series with a
* source that steps through the states in a transient. The 64 states as
* operating points took 128 cold solves and about 100 CPU s at tt, and the
* transient takes about 25 s. The steps start from zero after 100 ps, so
* the operating points see the DC sources alone.
Vm1 m1 m1_step 0
Vm2 m2 m2_step 0
Vm3 m3 m3_step 0
Vp1 p1 p1_step 0
Vp2 p2 p2_step 0
Vp3 p3 p3_step 0
Vq1 q1 q1_step 0
Vq2 q2 q2_step 0
Vq3 q3 q3_step 0

* states 0 to 63 (4 * main + p + 16 * q), 600 ps apiece from 100 ps, the
* load 20 mV below ground for 300 ps and then above it for 300 ps
* Each reading comes 295 ps after the last step. Read at 145 ps, a state
* that switches a main segment was 0.5 ohm off its operating point; at
* 295 ps levels agree within 0.01 mV and impedance within 0.11 ohm at tt.
Vstepm1 m1_step 0 pwl(0 0 2495p 0 2505p {vdd} 9695p {vdd} 9705p 0 12095p 0 12105p {vdd} 19295p {vdd}
+ 19305p 0 21695p 0 21705p {vdd} 28895p {vdd} 28905p 0 31295p 0 31305p {vdd})
Vstepm2 m2_step 0 pwl(0 0 4895p 0 4905p {vdd} 9695p {vdd} 9705p 0 14495p 0 14505p {vdd} 19295p {vdd}
+ 19305p 0 24095p 0 24105p {vdd} 28895p {vdd} 28905p 0 33695p 0 33705p {vdd})
Vstepm3 m3_step 0 pwl(0 0 7295p 0 7305p {vdd} 9695p {vdd} 9705p 0 16895p 0 16905p {vdd} 19295p {vdd}
+ 19305p 0 26495p 0 26505p {vdd} 28895p {vdd} 28905p 0 36095p 0 36105p {vdd})
Vstepp1 p1_step 0 pwl(0 0 695p 0 705p {vdd} 2495p {vdd} 2505p 0 3095p 0 3105p {vdd} 4895p {vdd}
+ 4905p 0 5495p 0 5505p {vdd} 7295p {vdd} 7305p 0 7895p 0 7905p {vdd} 9695p {vdd}
+ 9705p 0 10295p 0 10305p {vdd} 12095p {vdd} 12105p 0 12695p 0 12705p {vdd} 14495p {vdd}
+ 14505p 0 15095p 0 15105p {vdd} 16895p {vdd} 16905p 0 17495p 0 17505p {vdd} 19295p {vdd}
+ 19305p 0 19895p 0 19905p {vdd} 21695p {vdd} 21705p 0 22295p 0 22305p {vdd} 24095p {vdd}
+ 24105p 0 24695p 0 24705p {vdd} 26495p {vdd} 26505p 0 27095p 0 27105p {vdd} 28895p {vdd}
+ 28905p 0 29495p 0 29505p {vdd} 31295p {vdd} 31305p 0 31895p 0 31905p {vdd} 33695p {vdd}
+ 33705p 0 34295p 0 34305p {vdd} 36095p {vdd} 36105p 0 36695p 0 36705p {vdd})
Vstepp2 p2_step 0 pwl(0 0 1295p 0 1305p {vdd} 2495p {vdd} 2505p 0 3695p 0 3705p {vdd} 4895p {vdd}
+ 4905p 0 6095p 0 6105p {vdd} 7295p {vdd} 7305p 0 8495p 0 8505p {vdd} 9695p {vdd}
+ 9705p 0 10895p 0 10905p {vdd} 12095p {vdd} 12105p 0 13295p 0 13305p {vdd} 14495p {vdd}
+ 14505p 0 15695p 0 15705p {vdd} 16895p {vdd} 16905p 0 18095p 0 18105p {vdd} 19295p {vdd}
+ 19305p 0 20495p 0 20505p {vdd} 21695p {vdd} 21705p 0 22895p 0 22905p {vdd} 24095p {vdd}
+ 24105p 0 25295p 0 25305p {vdd} 26495p {vdd} 26505p 0 27695p 0 27705p {vdd} 28895p {vdd}
+ 28905p 0 30095p 0 30105p {vdd} 31295p {vdd} 31305p 0 32495p 0 32505p {vdd} 33695p {vdd}
+ 33705p 0 34895p 0 34905p {vdd} 36095p {vdd} 36105p 0 37295p 0 37305p {vdd})
Vstepp3 p3_step 0 pwl(0 0 1895p 0 1905p {vdd} 2495p {vdd} 2505p 0 4295p 0 4305p {vdd} 4895p {vdd}
+ 4905p 0 6695p 0 6705p {vdd} 7295p {vdd} 7305p 0 9095p 0 9105p {vdd} 9695p {vdd}
+ 9705p 0 11495p 0 11505p {vdd} 12095p {vdd} 12105p 0 13895p 0 13905p {vdd} 14495p {vdd}
+ 14505p 0 16295p 0 16305p {vdd} 16895p {vdd} 16905p 0 18695p 0 18705p {vdd} 19295p {vdd}
+ 19305p 0 21095p 0 21105p {vdd} 21695p {vdd} 21705p 0 23495p 0 23505p {vdd} 24095p {vdd}
+ 24105p 0 25895p 0 25905p {vdd} 26495p {vdd} 26505p 0 28295p 0 28305p {vdd} 28895p {vdd}
+ 28905p 0 30695p 0 30705p {vdd} 31295p {vdd} 31305p 0 33095p 0 33105p {vdd} 33695p {vdd}
+ 33705p 0 35495p 0 35505p {vdd} 36095p {vdd} 36105p 0 37895p 0 37905p {vdd})
Vstepq1 q1_step 0 pwl(0 0 9695p 0 9705p {vdd})
Vstepq2 q2_step 0 pwl(0 0 19295p 0 19305p {vdd})
Vstepq3 q3_step 0 pwl(0 0 28895p 0 28905p {vdd})
Vstepsense sense_step 0 pwl(0 0 95p 0 105p -20m 395p -20m 405p 20m 695p 20m 705p -20m 995p -20m
+ 1005p 20m 1295p 20m 1305p -20m 1595p -20m 1605p 20m 1895p 20m 1905p -20m 2195p -20m
+ 2205p 20m 2495p 20m 2505p -20m 2795p -20m 2805p 20m 3095p 20m 3105p -20m 3395p -20m
+ 3405p 20m 3695p 20m 3705p -20m 3995p -20m 4005p 20m 4295p 20m 4305p -20m 4595p -20m
+ 4605p 20m 4895p 20m 4905p -20m 5195p -20m 5205p 20m 5495p 20m 5505p -20m 5795p -20m
+ 5805p 20m 6095p 20m 6105p -20m 6395p -20m 6405p 20m 6695p 20m 6705p -20m 6995p -20m
+ 7005p 20m 7295p 20m 7305p -20m 7595p -20m 7605p 20m 7895p 20m 7905p -20m 8195p -20m
+ 8205p 20m 8495p 20m 8505p -20m 8795p -20m 8805p 20m 9095p 20m 9105p -20m 9395p -20m
+ 9405p 20m 9695p 20m 9705p -20m 9995p -20m 10005p 20m 10295p 20m 10305p -20m 10595p -20m
+ 10605p 20m 10895p 20m 10905p -20m 11195p -20m 11205p 20m 11495p 20m 11505p -20m 11795p -20m
+ 11805p 20m 12095p 20m 12105p -20m 12395p -20m 12405p 20m 12695p 20m 12705p -20m 12995p -20m
+ 13005p 20m 13295p 20m 13305p -20m 13595p -20m 13605p 20m 13895p 20m 13905p -20m 14195p -20m
+ 14205p 20m 14495p 20m 14505p -20m 14795p -20m 14805p 20m 15095p 20m 15105p -20m 15395p -20m
+ 15405p 20m 15695p 20m 15705p -20m 15995p -20m 16005p 20m 16295p 20m 16305p -20m 16595p -20m
+ 16605p 20m 16895p 20m 16905p -20m 17195p -20m 17205p 20m 17495p 20m 17505p -20m 17795p -20m
+ 17805p 20m 18095p 20m 18105p -20m 18395p -20m 18405p 20m 18695p 20m 18705p -20m 18995p -20m
+ 19005p 20m 19295p 20m 19305p -20m 19595p -20m 19605p 20m 19895p 20m 19905p -20m 20195p -20m
+ 20205p 20m 20495p 20m 20505p -20m 20795p -20m 20805p 20m 21095p 20m 21105p -20m 21395p -20m
+ 21405p 20m 21695p 20m 21705p -20m 21995p -20m 22005p 20m 22295p 20m 22305p -20m 22595p -20m
+ 22605p 20m 22895p 20m 22905p -20m 23195p -20m 23205p 20m 23495p 20m 23505p -20m 23795p -20m
+ 23805p 20m 24095p 20m 24105p -20m 24395p -20m 24405p 20m 24695p 20m 24705p -20m 24995p -20m
+ 25005p 20m 25295p 20m 25305p -20m 25595p -20m 25605p 20m 25895p 20m 25905p -20m 26195p -20m
+ 26205p 20m 26495p 20m 26505p -20m 26795p -20m 26805p 20m 27095p 20m 27105p -20m 27395p -20m
+ 27405p 20m 27695p 20m 27705p -20m 27995p -20m 28005p 20m 28295p 20m 28305p -20m 28595p -20m
+ 28605p 20m 28895p 20m 28905p -20m 29195p -20m 29205p 20m 29495p 20m 29505p -20m 29795p -20m
+ 29805p 20m 30095p 20m 30105p -20m 30395p -20m 30405p 20m 30695p 20m 30705p -20m 30995p -20m
+ 31005p 20m 31295p 20m 31305p -20m 31595p -20m 31605p 20m 31895p 20m 31905p -20m 32195p -20m
+ 32205p 20m 32495p 20m 32505p -20m 32795p -20m 32805p 20m 33095p 20m 33105p -20m 33395p -20m
+ 33405p 20m 33695p 20m 33705p -20m 33995p -20m 34005p 20m 34295p 20m 34305p -20m 34595p -20m
+ 34605p 20m 34895p 20m 34905p -20m 35195p -20m 35205p 20m 35495p 20m 35505p -20m 35795p -20m
+ 35805p 20m 36095p 20m 36105p -20m 36395p -20m 36405p 20m 36695p 20m 36705p -20m 36995p -20m
+ 37005p 20m 37295p 20m 37305p -20m 37595p -20m 37605p 20m 37895p 20m 37905p -20m 38195p -20m
+ 38205p 20m)

* driver into 50 ohm to a level that the control block moves
* Every operating point here ends in gmin stepping, so the direct Newton
* attempt is skipped; that halves the run and changes no figure.
.option noopiter
Xdriver m1 m2 m3 p1 p2 p3 q1 q2 q3 pu0 pu1 pu2 pu3 pu4 pd0 pd1 pd2 pd3 pd4 pad vdddriver 0
+ sst_driver
Rload pad sense 50
Vsense sense sense_step 0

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
let at = 0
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

* every driver state in one transient, read 5 ps before each load step
foreach source vm1 vm2 vm3 vp1 vp2 vp3 vq1 vq2 vq3 vsense
  alter $source dc = 0
end
tran 1p 38500p 0 5p
linearize v(pad) v(sense)
let at = 0
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let at = 100 + 600*$state + 295
  let padlow = v(pad)[at]
  let currentlow = (v(pad)[at] - v(sense)[at])/50
  let at = at + 300
  let currenthigh = (v(pad)[at] - v(sense)[at])/50
  let state_ohm_$state = -(v(pad)[at] - padlow)/(currenthigh - currentlow)
  let state_mv_$state = 500*(v(pad)[at] + padlow)
  print state_mv_$state state_ohm_$state
end
alter vsense dc = 0
print vdd_volts

.endc
.end
