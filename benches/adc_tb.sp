* adc: PAM4-like input into an ADC pair on a shared ladder, thermometer codes after the capture flip-flops
* supplies (both ADCs on their own for power)
Vsup vdd 0 {vdd}
Vadc vadc 0 {vdd}

* 4 GHz clocks, the odd one half a period later, 20 ps edges through kit buffers
Vclkeven clkineven 0 pulse(0 {vdd} 100p 20p 20p 105p 250p)
Vclkodd clkinodd 0 pulse(0 {vdd} 225p 20p 20p 105p 250p)
Xbufeven 0 vdd clkineven clkeven BUFx4_ASAP7_75t_R
Xbufodd 0 vdd clkinodd clkodd BUFx4_ASAP7_75t_R

* ladder at base 4, span 5
Vbase0 base0 0 dc 0
Vbase1 base1 0 dc 0
Vbase2 base2 0 dc {vdd}
Vbase3 base3 0 dc 0
Vspan0 span0 0 dc {vdd}
Vspan1 span1 0 dc 0
Vspan2 span2 0 dc {vdd}
Vspan3 span3 0 dc 0
Xladder t0 t1 t2 t3 t4 t5 t6 base0 base1 base2 base3 span0 span1 span2 span3 vdd 0 ref_ladder

* PAM4-like input at 8 GBd, 25 ps transitions
* Levels 68, 136, 204 and 272 mV at 0.7 V (70 to 280 mV less 3 % of channel loss), each
* sent 12 mV high and 12 mV low so that the level comparators see both signs. Like the
* driver's levels and the ladder, they scale with vdd. The pad's Thevenin resistance
* and capacitance sit in front of the ADC inputs.
Vsrc src 0 pwl(
+ 0p {0.08*vdd} 100p {0.08*vdd} 200p {0.08*vdd} 225p {0.37143*vdd} 325p {0.37143*vdd} 350p {0.40571*vdd} 450p {0.40571*vdd} 475p {0.17714*vdd}
+ 575p {0.17714*vdd} 600p {0.27429*vdd} 700p {0.27429*vdd} 725p {0.30857*vdd} 825p {0.30857*vdd} 850p {0.11429*vdd} 950p {0.11429*vdd} 975p {0.21143*vdd}
+ 1075p {0.21143*vdd} 1100p {0.40571*vdd} 1200p {0.40571*vdd} 1225p {0.21143*vdd} 1325p {0.21143*vdd} 1350p {0.37143*vdd} 1450p {0.37143*vdd} 1475p {0.17714*vdd}
+ 1575p {0.17714*vdd} 1600p {0.08*vdd} 1700p {0.08*vdd} 1725p {0.27429*vdd} 1825p {0.27429*vdd} 1850p {0.11429*vdd} 1950p {0.11429*vdd} 1975p {0.30857*vdd}
+ 2075p {0.30857*vdd} 2100p {0.21143*vdd} 2200p {0.21143*vdd} 2225p {0.27429*vdd} 2325p {0.27429*vdd} 2350p {0.30857*vdd} 2450p {0.30857*vdd} 2475p {0.17714*vdd}
+ 2575p {0.17714*vdd} 2600p {0.08*vdd} 2700p {0.08*vdd} 2725p {0.40571*vdd} 2825p {0.40571*vdd} 2850p {0.11429*vdd} 2950p {0.11429*vdd} 2975p {0.37143*vdd}
+ 3075p {0.37143*vdd} 3100p {0.37143*vdd} 3200p {0.37143*vdd} 3225p {0.27429*vdd} 3325p {0.27429*vdd} 3350p {0.40571*vdd} 3450p {0.40571*vdd} 3475p {0.21143*vdd}
+ 3575p {0.21143*vdd} 3600p {0.30857*vdd} 3700p {0.30857*vdd} 3725p {0.11429*vdd} 3825p {0.11429*vdd} 3850p {0.17714*vdd} 3950p {0.17714*vdd} 3975p {0.08*vdd}
+ 4075p {0.08*vdd} 4100p {0.08*vdd} 4200p {0.08*vdd} 4225p {0.37143*vdd} 4325p {0.37143*vdd} 4350p {0.30857*vdd} 4450p {0.30857*vdd} 4475p {0.27429*vdd}
+ 4575p {0.27429*vdd} 4600p {0.11429*vdd} 4700p {0.11429*vdd} 4725p {0.40571*vdd} 4825p {0.40571*vdd} 4850p {0.17714*vdd} 4950p {0.17714*vdd} 4975p {0.21143*vdd}
+ )
Rsrc src in 25
Cpad in 0 200f
Vinmeter in ineven dc 0

* even and odd ADCs, trims at code 0
Xeven ineven t0 t1 t2 t3 t4 t5 t6 clkeven 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ qe0 qe1 qe2 qe3 qe4 qe5 qe6 vadc 0 adc
Xodd in t0 t1 t2 t3 t4 t5 t6 clkodd 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ qo0 qo1 qo2 qo3 qo4 qo5 qo6 vadc 0 adc

* capture flip-flops on the next rising edge of each ADC's own clock
Xcapturee0 0 vdd clkeven qe0 qneven0 DFFHQNx1_ASAP7_75t_R
Xcapturee1 0 vdd clkeven qe1 qneven1 DFFHQNx1_ASAP7_75t_R
Xcapturee2 0 vdd clkeven qe2 qneven2 DFFHQNx1_ASAP7_75t_R
Xcapturee3 0 vdd clkeven qe3 qneven3 DFFHQNx1_ASAP7_75t_R
Xcapturee4 0 vdd clkeven qe4 qneven4 DFFHQNx1_ASAP7_75t_R
Xcapturee5 0 vdd clkeven qe5 qneven5 DFFHQNx1_ASAP7_75t_R
Xcapturee6 0 vdd clkeven qe6 qneven6 DFFHQNx1_ASAP7_75t_R
Xcaptureo0 0 vdd clkodd qo0 qnodd0 DFFHQNx1_ASAP7_75t_R
Xcaptureo1 0 vdd clkodd qo1 qnodd1 DFFHQNx1_ASAP7_75t_R
Xcaptureo2 0 vdd clkodd qo2 qnodd2 DFFHQNx1_ASAP7_75t_R
Xcaptureo3 0 vdd clkodd qo3 qnodd3 DFFHQNx1_ASAP7_75t_R
Xcaptureo4 0 vdd clkodd qo4 qnodd4 DFFHQNx1_ASAP7_75t_R
Xcaptureo5 0 vdd clkodd qo5 qnodd5 DFFHQNx1_ASAP7_75t_R
Xcaptureo6 0 vdd clkodd qo6 qnodd6 DFFHQNx1_ASAP7_75t_R

* wire load on the nets between blocks
Cnet0 clkeven 0 {cwire*cfactor}
Cnet1 clkodd 0 {cwire*cfactor}
Cnet2 in 0 {cwire*cfactor}
Cnet3 ineven 0 {cwire*cfactor}
Cnet4 qe0 0 {cwire*cfactor}
Cnet5 qe1 0 {cwire*cfactor}
Cnet6 qe2 0 {cwire*cfactor}
Cnet7 qe3 0 {cwire*cfactor}
Cnet8 qe4 0 {cwire*cfactor}
Cnet9 qe5 0 {cwire*cfactor}
Cnet10 qe6 0 {cwire*cfactor}
Cnet11 qo0 0 {cwire*cfactor}
Cnet12 qo1 0 {cwire*cfactor}
Cnet13 qo2 0 {cwire*cfactor}
Cnet14 qo3 0 {cwire*cfactor}
Cnet15 qo4 0 {cwire*cfactor}
Cnet16 qo5 0 {cwire*cfactor}
Cnet17 qo6 0 {cwire*cfactor}

* The transient starts from uic, because operating points of the ADC pair now and then
* stop on a singular matrix. The ladder taps start from initial conditions estimated
* from the resistor values (within a few millivolts), and the check reads the taps
* at every decision.

.control
let supply = @vsup[dc]
let half = supply / 2

* Vectors made before the first analysis live in the constants plot and keep their
* values across analyses. A vector first made after an analysis is lost with its plot.
let checked = 0
let errors = 0
let next = 0
let sampletime = 0
let capturetime = 0
let decision = 0
let reading = 0
let inlevel = 0
let taplevel = 0
let captured = 0
let expected = 0
let code = 0
let setbit = 0
let segment = 0
let rbase = 700
let rtop = 10250
let value = 0

* tap estimates at base 4, span 5 (a shorted segment keeps about 0.13 of its value)
foreach bit 0 1 2 3
  let setbit = floor(4 / 2^$bit) - 2 * floor(4 / 2^($bit + 1))
  let segment = 380 * 2^$bit
  let rbase = rbase + segment * (setbit + 0.13 * (1 - setbit))
  let setbit = floor(5 / 2^$bit) - 2 * floor(5 / 2^($bit + 1))
  let segment = 1300 * 2^$bit
  let rtop = rtop + segment * (setbit + 0.13 * (1 - setbit))
end
foreach tap 0 1 2 3 4 5 6
  let value = supply * (rbase + 1500 * $tap) / (rbase + 9000 + rtop)
  alter c.xladder.cdec$tap ic = $&value
end

* 40 symbols, 20 a side
tran 1p 5.2n uic
meas tran adccurrent avg i(vadc) from=130p to=5130p
let adc_pair_power_uw = -adccurrent * supply * 1e6

* input capacitance of the even ADC from the charge it draws across a symbol edge
* The edge at 200 ps falls while its clock is high (decided), the one at 825 ps while it is low (reset).
meas tran decidedcharge integ i(vinmeter) from=190p to=250p
meas tran decidedstart find v(in) at=190p
meas tran decidedend find v(in) at=250p
let adc_cin_decided_ff = decidedcharge / (decidedend - decidedstart) * 1e15
meas tran resetcharge integ i(vinmeter) from=815p to=875p
meas tran resetstart find v(in) at=815p
meas tran resetend find v(in) at=875p
let adc_cin_reset_ff = resetcharge / (resetend - resetstart) * 1e15
print adc_cin_decided_ff adc_cin_reset_ff

* each code, as captured one period later, against the input and taps at the decision
foreach side even odd
  let checked = 0
  let errors = 0
  foreach edge 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    let next = $edge + 1
    meas tran sampletime when v(clk$side)=$&half rise=$edge
    meas tran capturetime when v(clk$side)=$&half rise=$&next
    let decision = sampletime + 15p
    let reading = capturetime + 100p
    meas tran inlevel find v(in) at=$&decision
    foreach bit 0 1 2 3 4 5 6
      meas tran taplevel find v(t$bit) at=$&decision
      meas tran captured find v(qn{$side}$bit) at=$&reading
      let expected = inlevel gt taplevel
      let code = captured lt half
      if expected ne code
        let errors = errors + 1
        echo "code mismatch: $side ADC, edge $edge, comparator $bit"
      end
      let checked = checked + 1
    end
  end
  let adc_{$side}_bits_checked = checked
  let adc_{$side}_bit_errors = errors
end
print adc_even_bits_checked adc_even_bit_errors adc_odd_bits_checked adc_odd_bit_errors
print adc_pair_power_uw
.endc
.end
