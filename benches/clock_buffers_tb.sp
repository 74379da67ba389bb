clock_buffers_tb: delays, duty, ck_odd skew and runt pulses on enable
* A 4 GHz strobe with 20 ps edges drives in through a kit inverter. The
* enable toggles eight times, at eighths of the strobe period, then stays on
* while the skew code steps from 0 to 7.
* Run: python -m eldwell.sim benches/clock_buffers_tb.sp --cells clock_buffers
*      --kit INVx3_ASAP7_75t_R,INVx1_ASAP7_75t_R,DFFHQNx1_ASAP7_75t_R --corner tt

Vsupply vdd 0 {vdd}

* strobe, inverted by the kit inverter, so in rises at 225 ps + 250 ps * k
Vstrobe strobe 0 pulse({vdd} 0 215p 20p 20p 105p 250p)
Xstrobe 0 vdd strobe in INVx3_ASAP7_75t_R

* enable from the logic: rises and falls at in's rising edge + 0, 31, ... 219 ps
Venable enable_b 0 pwl(0 {vdd} 1.215n {vdd} 1.235n 0 2.246n 0 2.266n {vdd} 3.277n {vdd} 3.297n 0
+ 4.309n 0 4.329n {vdd} 5.340n {vdd} 5.360n 0 6.371n 0 6.391n {vdd} 7.402n {vdd} 7.422n 0
+ 8.434n 0 8.454n {vdd} 9.465n {vdd} 9.485n 0)
Xenable 0 vdd enable_b en INVx1_ASAP7_75t_R

* skew code 0 to 7, 0.5 ns each from 10 ns, then 4 for the reference
Vskew0 skew0 0 pwl(0 0 10.49n 0 10.51n {vdd} 10.99n {vdd} 11.01n 0 11.49n 0 11.51n {vdd} 11.99n {vdd}
+ 12.01n 0 12.49n 0 12.51n {vdd} 12.99n {vdd} 13.01n 0 13.49n 0 13.51n {vdd} 13.99n {vdd} 14.01n 0)
Vskew1 skew1 0 pwl(0 0 10.99n 0 11.01n {vdd} 11.99n {vdd} 12.01n 0 12.99n 0 13.01n {vdd} 13.99n {vdd}
+ 14.01n 0)
Vskew2 skew2 0 pwl(0 0 11.99n 0 12.01n {vdd})

Xclocks in en skew0 skew1 skew2 ck_even ck_odd vdd 0 clock_buffers

* loads: 7 comparator clocks of 2 fF (assumed) and 7 gearbox flip-flops each
Ccomparators_even ck_even 0 14f
Ccomparators_odd ck_odd 0 14f
Xeven0 0 vdd ck_even vdd qe0 DFFHQNx1_ASAP7_75t_R
Xeven1 0 vdd ck_even vdd qe1 DFFHQNx1_ASAP7_75t_R
Xeven2 0 vdd ck_even vdd qe2 DFFHQNx1_ASAP7_75t_R
Xeven3 0 vdd ck_even vdd qe3 DFFHQNx1_ASAP7_75t_R
Xeven4 0 vdd ck_even vdd qe4 DFFHQNx1_ASAP7_75t_R
Xeven5 0 vdd ck_even vdd qe5 DFFHQNx1_ASAP7_75t_R
Xeven6 0 vdd ck_even vdd qe6 DFFHQNx1_ASAP7_75t_R
Xodd0 0 vdd ck_odd vdd qo0 DFFHQNx1_ASAP7_75t_R
Xodd1 0 vdd ck_odd vdd qo1 DFFHQNx1_ASAP7_75t_R
Xodd2 0 vdd ck_odd vdd qo2 DFFHQNx1_ASAP7_75t_R
Xodd3 0 vdd ck_odd vdd qo3 DFFHQNx1_ASAP7_75t_R
Xodd4 0 vdd ck_odd vdd qo4 DFFHQNx1_ASAP7_75t_R
Xodd5 0 vdd ck_odd vdd qo5 DFFHQNx1_ASAP7_75t_R
Xodd6 0 vdd ck_odd vdd qo6 DFFHQNx1_ASAP7_75t_R


.tran 1p 14.8n uic
.control
run
let vd = v(vdd)[0]
let h = vd/2
let period = 250p

* reference timing at skew 4 (14.0 to 14.5 ns). odd_after_even_ps is the
* skew of ck_odd against ck_even beyond that of the edges of in.
meas tran in_rise when v(in)=$&h rise=1 td=14.0n
meas tran in_fall when v(in)=$&h fall=1 td=14.0n
meas tran even_rise when v(ck_even)=$&h rise=1 td=$&in_rise
meas tran even_fall when v(ck_even)=$&h fall=1 td=$&even_rise
meas tran even_next when v(ck_even)=$&h rise=1 td=$&even_fall
meas tran odd_rise when v(ck_odd)=$&h rise=1 td=$&in_fall
meas tran odd_fall when v(ck_odd)=$&h fall=1 td=$&odd_rise
meas tran odd_next when v(ck_odd)=$&h rise=1 td=$&odd_fall
let delay_even_ps = (even_rise - in_rise)*1e12
let delay_odd_ps = (odd_rise - in_fall)*1e12
let duty_even_pct = (even_fall - even_rise)/(even_next - even_rise)*100
let duty_odd_pct = (odd_fall - odd_rise)/(odd_next - odd_rise)*100
let odd_after_even_ps = (odd_rise - even_rise)*1e12 - (in_fall - in_rise)*1e12
print delay_even_ps delay_odd_ps duty_even_pct duty_odd_pct odd_after_even_ps

* ck_odd delay from in falling at each skew code, in the last period of its slot
let code = 0
let skew_first = 0
let skew_last = 0
let skew_min_step_ps = 1000
while code < 8
  let t1 = 10.25n + code*0.5n
  meas tran f1 when v(in)=$&h fall=1 td=$&t1
  meas tran r1 when v(ck_odd)=$&h rise=1 td=$&f1
  let d = (r1 - f1)*1e12
  echo "skew_delay_ps_$&code = $&d"
  if code = 0
    let skew_first = d
  else
    let step = d - previous
    if step < skew_min_step_ps
      let skew_min_step_ps = step
    end
  end
  let previous = d
  let skew_last = d
  let code = code + 1
end
let skew_step_ps = (skew_last - skew_first)/7
print skew_step_ps skew_min_step_ps

* runt pulses: every period from 0.5 ns to 10 ns must be empty or whole
let runts_even = 0
let runts_odd = 0
let pulses_even = 0
let pulses_odd = 0
let k = 2
while k < 40
  meas tran tr when v(in)=$&h rise=$&k
  let from = tr + delay_even_ps*1e-12 - period/4
  let to = from + period
  meas tran peak max v(ck_even) from=$&from to=$&to
  if peak > 0.9*vd
    meas tran width trig v(ck_even) val=$&h rise=1 td=$&from targ v(ck_even) val=$&h fall=1 td=$&from
    let pulses_even = pulses_even + 1
    if width < 0.4*period
      let runts_even = runts_even + 1
    end
  else
    if peak > 0.1*vd
      let runts_even = runts_even + 1
    end
  end
  meas tran tf when v(in)=$&h fall=$&k
  let from = tf + delay_odd_ps*1e-12 - period/4
  let to = from + period
  meas tran peak max v(ck_odd) from=$&from to=$&to
  if peak > 0.9*vd
    meas tran width trig v(ck_odd) val=$&h rise=1 td=$&from targ v(ck_odd) val=$&h fall=1 td=$&from
    let pulses_odd = pulses_odd + 1
    if width < 0.4*period
      let runts_odd = runts_odd + 1
    end
  else
    if peak > 0.1*vd
      let runts_odd = runts_odd + 1
    end
  end
  let k = k + 1
end
print runts_even runts_odd pulses_even pulses_odd
.endc
.end
