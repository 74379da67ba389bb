char_odt: odt current over the pad's voltage range for every pull-down code
.include @header@
.include @netlist@
Vcodes vddcodes 0 {vdd}
Vpd0 pd0 0 0
Vpd1 pd1 0 0
Vpd2 pd2 0 0
Vpd3 pd3 0 0
Vpd4 pd4 0 0
Vpad pad 0 0
Xodt pad vddcodes pd0 pd1 pd2 pd3 pd4 vddcodes 0 odt

.control
let supply = @vcodes[dc]
let level = 0
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 0 1 2 3 4
    let level = (floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))*supply
    alter vpd$bit dc = $&level
  end
  dc vpad 0 0.45 0.025
  let current = -i(vpad)
  wrdata odt_{$code}.txt current
end
.endc
.end
