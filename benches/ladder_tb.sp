* ref_ladder: tap voltages over every base and span code, power, and settling after a code step
Vsup vdd 0 {vdd}
Vbase0 base0 0 dc 0
Vbase1 base1 0 dc 0
Vbase2 base2 0 dc 0
Vbase3 base3 0 dc 0
Vspan0 span0 0 dc 0
Vspan1 span1 0 dc 0
Vspan2 span2 0 dc 0
Vspan3 span3 0 dc 0
Xladder t0 t1 t2 t3 t4 t5 t6 base0 base1 base2 base3 span0 span1 span2 span3 vdd 0 ref_ladder

* a second ladder whose code steps from base 4, span 5 to base 9, span 9 at 0.5 ns
Vrise rise 0 pwl(0 0 500p 0 520p {vdd})
Vfall fall 0 pwl(0 {vdd} 500p {vdd} 520p 0)
Xsettle s0 s1 s2 s3 s4 s5 s6 rise 0 fall rise vdd 0 fall rise vdd 0 ref_ladder

* Newton from an all-zero start often meets a singular matrix or NaN with the kit's
* BSIM-CMG models, so the operating point starts with gmin stepping and every node
* carries a 1 Gohm shunt (under 1 nA at vdd).
.option noopiter rshunt=1e9

.control
let supply = @vsup[dc]
let power_max = 0
let t0_min = 1
let t0_max = 0
let t6_min = 1
let t6_max = 0
let best_error = 1
let best_base = -1
let best_span = -1

* every code, base in the outer loop
foreach base 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 0 1 2 3
    let level = (floor($base / 2^$bit) - 2 * floor($base / 2^($bit + 1))) * supply
    alter vbase$bit dc = $&level
  end
  foreach span 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach bit 0 1 2 3
      let level = (floor($span / 2^$bit) - 2 * floor($span / 2^($bit + 1))) * supply
      alter vspan$bit dc = $&level
    end
    op
    let tap0 = v(t0)
    let tap6 = v(t6)
    let power = -i(vsup) * supply
    echo "t0_b{$base}_s{$span} = $&tap0"
    echo "t6_b{$base}_s{$span} = $&tap6"
    if power gt power_max
      let power_max = power
    end
    if tap0 lt t0_min
      let t0_min = tap0
    end
    if tap0 gt t0_max
      let t0_max = tap0
    end
    if tap6 lt t6_min
      let t6_min = tap6
    end
    if tap6 gt t6_max
      let t6_max = tap6
    end
    let error = abs(tap0 - 0.065) + abs(tap6 - 0.270)
    if error lt best_error
      let best_error = error
      let best_base = $base
      let best_span = $span
    end
  end
end

* code nearest T0 = 65 mV and T6 = 270 mV, all taps
foreach bit 0 1 2 3
  let level = (floor(best_base / 2^$bit) - 2 * floor(best_base / 2^($bit + 1))) * supply
  alter vbase$bit dc = $&level
  let level = (floor(best_span / 2^$bit) - 2 * floor(best_span / 2^($bit + 1))) * supply
  alter vspan$bit dc = $&level
end
op
let ladder_power_uw = -i(vsup) * supply * 1e6
let power_max_uw = power_max * 1e6
echo "ladder_best_base = $&best_base"
echo "ladder_best_span = $&best_span"
foreach tap 0 1 2 3 4 5 6
  let tap_mv = v(t$tap) * 1000
  echo "ladder_best_t$tap = $&tap_mv"
end
echo "ladder_best_power_uw = $&ladder_power_uw"
echo "ladder_power_max_uw = $&power_max_uw"
let t0_min_mv = t0_min * 1000
let t0_max_mv = t0_max * 1000
let t6_min_mv = t6_min * 1000
let t6_max_mv = t6_max * 1000
echo "ladder_t0_min_mv = $&t0_min_mv"
echo "ladder_t0_max_mv = $&t0_max_mv"
echo "ladder_t6_min_mv = $&t6_min_mv"
echo "ladder_t6_max_mv = $&t6_max_mv"

* settling after the code step: last time any tap is more than 1 mV from its final value
tran 1p 60n
let ladder_settle_ns = 0
foreach tap 0 1 2 3 4 5 6
  meas tran final find v(s$tap) at=60n
  meas tran start find v(s$tap) at=500p
  let band = final - 0.001 * (final - start) / abs(final - start)
  meas tran entered when v(s$tap)=$&band cross=last
  if (entered - 500p) * 1e9 gt ladder_settle_ns
    let ladder_settle_ns = (entered - 500p) * 1e9
  end
end
print ladder_settle_ns
.endc
.end
