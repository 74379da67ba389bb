char_ladder: ref_ladder taps for every base and span code
.include @header@
.include @netlist@
Vladder vddladder 0 {vdd}
Vbase0 base0 0 0
Vbase1 base1 0 0
Vbase2 base2 0 0
Vbase3 base3 0 0
Vspan0 span0 0 0
Vspan1 span1 0 0
Vspan2 span2 0 0
Vspan3 span3 0 0
* a 1 Gohm shunt on every node (under 1 nA, against 50 uA in the string) keeps
* gmin stepping from a singular matrix
.option rshunt=1e9
Xladder t0 t1 t2 t3 t4 t5 t6 base0 base1 base2 base3 span0 span1 span2 span3 vddladder 0
+ ref_ladder

.control
let supply = @vladder[dc]
let level = 0
foreach base 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 0 1 2 3
    let level = (floor($base/2^$bit) - 2*floor($base/2^($bit + 1)))*supply
    alter vbase$bit dc = $&level
  end
  foreach span 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach bit 0 1 2 3
      let level = (floor($span/2^$bit) - 2*floor($span/2^($bit + 1)))*supply
      alter vspan$bit dc = $&level
    end
    op
    echo taps $base $span $&v(t0) $&v(t1) $&v(t2) $&v(t3) $&v(t4) $&v(t5) $&v(t6)
  end
end
.endc
.end
