strobe_rx_tb: duty cycle at every trim code and delay from the pad
* The pad stands for the channel copy with its 50 ohm source and odt: a 4 GHz
* sine of 80 mV around 175 mV (2 mV/ps at the crossing) behind 25 ohm and
* 200 fF. The load is the delay line at code 0. The trim steps from 0 to 15,
* 1.25 ns a code, and is read in the last period of each step.
* Run: python -m eldwell.sim benches/strobe_rx_tb.sp --cells strobe_rx,delay_line --corner tt

Vsupply vdd 0 {vdd}
Vstrobe strobe_source 0 sin(0.175 0.0806 4g 0 0 -90)
Rstrobe strobe_source dqs_rx 25
Cpad dqs_rx 0 {200e-15*cfactor}
Iref iref 0 20u

Vtrim0 trim0 0 pwl(0 0 1.99n 0 2.01n {vdd} 3.24n {vdd} 3.26n 0 4.49n 0 4.51n {vdd} 5.74n {vdd}
+ 5.76n 0 6.99n 0 7.01n {vdd} 8.24n {vdd} 8.26n 0 9.49n 0 9.51n {vdd} 10.74n {vdd} 10.76n 0
+ 11.99n 0 12.01n {vdd} 13.24n {vdd} 13.26n 0 14.49n 0 14.51n {vdd} 15.74n {vdd} 15.76n 0
+ 16.99n 0 17.01n {vdd} 18.24n {vdd} 18.26n 0 19.49n 0 19.51n {vdd} 20.74n {vdd} 20.76n 0
+ 21.99n 0 22.01n {vdd})
Vtrim1 trim1 0 pwl(0 0 3.24n 0 3.26n {vdd} 5.74n {vdd} 5.76n 0 8.24n 0 8.26n {vdd} 10.74n {vdd}
+ 10.76n 0 13.24n 0 13.26n {vdd} 15.74n {vdd} 15.76n 0 18.24n 0 18.26n {vdd} 20.74n {vdd} 20.76n 0)
Vtrim2 trim2 0 pwl(0 0 5.74n 0 5.76n {vdd} 10.74n {vdd} 10.76n 0 15.74n 0 15.76n {vdd} 20.74n {vdd}
+ 20.76n 0)
Vtrim3 trim3 0 pwl(0 0 10.74n 0 10.76n {vdd})
Vcode code 0 0

Xreceiver dqs_rx iref trim0 trim1 trim2 trim3 strobe vdd 0 strobe_rx
Vload vdd_load 0 {vdd}
Xdelay strobe late code code code code code code code vdd_load 0 delay_line

* uic skips an operating point that is hard to find, and the mean starts at
* the strobe's mean. Trim code 0 sits from 0 to 2 ns so that everything settles.
.ic v(xreceiver.mean)=0.175
.tran 1p 21.5n uic
.control
run
let h = v(vdd)[0]/2
let period = 250p
let code = 0
let low = 100
let high = 0
let worst_step = 0
let best = 100
while code < 16
  let t1 = 1.75n + code*1.25n
  meas tran rise1 when v(strobe)=$&h rise=1 td=$&t1
  meas tran fall1 when v(strobe)=$&h fall=1 td=$&rise1
  meas tran rise2 when v(strobe)=$&h rise=1 td=$&fall1
  let duty = (fall1 - rise1)/(rise2 - rise1)*100
  echo "duty_trim$&code = $&duty"
  if code > 0
    let step = duty - previous
    if step > worst_step
      let worst_step = step
    end
    if step < 0
      echo "trim_not_monotonic = $&code"
    end
  end
  if abs(duty - 50) < best
    let best = abs(duty - 50)
  end
  let previous = duty
  let code = code + 1
end
let duty_trim_max_step_pct = worst_step
let duty_after_trim_pct = best
print duty_trim_max_step_pct duty_after_trim_pct

* delay at trim 8, pad crossing its mean to the output crossing half supply
meas tran pad_rise when v(dqs_rx)=0.175 rise=1 td=11.5n
meas tran out_rise when v(strobe)=$&h rise=1 td=$&pad_rise
meas tran pad_fall when v(dqs_rx)=0.175 fall=1 td=11.5n
meas tran out_fall when v(strobe)=$&h fall=1 td=$&pad_fall
let delay_rise_ps = (out_rise - pad_rise)*1e12
let delay_fall_ps = (out_fall - pad_fall)*1e12
print delay_rise_ps delay_fall_ps

* receiver supply current at trim 8, one period
meas tran supply avg i(vsupply) from=11.5n to=11.75n
let supply_ua = -supply*1e6
print supply_ua
.endc
.end
