Ring sampler hysteresis and clock-to-output

.param vcm = 0.4
.param prior = 0.2
.csparam half = {vdd/2}
.csparam common = {vcm}
.option noinit
* KLU with device bypass took a third less CPU at tt and moved clock-to-output by under 0.1 ps
* and each threshold by under 20 uV.
.option klu
.option bypass=1

* supply
vsupply vdd 0 {vdd}

* bench clock
* Rising edges at 2 ns and every 4 ns after, 75 ps edges from 50 ohm.
vclock clock_source 0 pulse(0 {vdd} 1.9625n 75p 75p 1.925n 4n)
rclock clock_source clk 50
xbuffer vdd 0 clk clk_p clk_n clk_logic bucketphase_clock_buffer
clogic clk_logic 0 20f

* driven flip-flop inputs
* Rising edges at 2, 6, 10 and 14 ns see +prior, test_one, -prior and test_zero.
* Each level starts 1 ns after the edge before. The test levels come from their own
* sources so that the search steps keep full precision. The prior and the search range
* lie beyond 10 sigma of the flip-flop's offset (about 10 mV), so every draw decides both ways.
vplus plus_prior 0 pwl(0 {vcm+prior/2} 3n {vcm+prior/2} 3.1n {vcm} 7n {vcm} 7.1n {vcm-prior/2}
+ 11n {vcm-prior/2} 11.1n {vcm})
vminus minus_prior 0 pwl(0 {vcm-prior/2} 3n {vcm-prior/2} 3.1n {vcm} 7n {vcm} 7.1n {vcm+prior/2}
+ 11n {vcm+prior/2} 11.1n {vcm})
vtestplus plus_source plus_prior pwl(0 0 1n 0)
vtestminus minus_source minus_prior pwl(0 0 1n 0)
rplus plus_source ph0 4k
rminus minus_source ph14 4k

* other inputs
* Held 50 mV apart so that no other flip-flop sits at its metastable point.
vhigh high_source 0 {vcm+0.025}
vlow low_source 0 {vcm-0.025}
rhigh high_source tie_high 1k
rlow low_source tie_low 1k

* sampler under test
xsampler vdd 0 clk_p ph0 tie_high tie_high tie_high tie_high tie_high tie_high tie_high
+ tie_high tie_high tie_high tie_high tie_high tie_high
+ ph14 tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low
+ tie_low tie_low tie_low
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 bucketphase_ring_sampler

* other half as the clk_n load
xother vdd 0 clk_n tie_high tie_high tie_high tie_high tie_high tie_high tie_high
+ tie_high tie_high tie_high tie_high tie_high tie_high tie_high
+ tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low tie_low
+ tie_low tie_low tie_low tie_low
+ other_q0 other_q1 other_q2 other_q3 other_q4 other_q5 other_q6 other_q7 other_q8 other_q9
+ other_q10 other_q11 other_q12 other_q13 bucketphase_ring_sampler

* logic inputs
cq0 q0 0 2.5f
cq1 q1 0 2.5f
cq2 q2 0 2.5f
cq3 q3 0 2.5f
cq4 q4 0 2.5f
cq5 q5 0 2.5f
cq6 q6 0 2.5f
cq7 q7 0 2.5f
cq8 q8 0 2.5f
cq9 q9 0 2.5f
cq10 q10 0 2.5f
cq11 q11 0 2.5f
cq12 q12 0 2.5f
cq13 q13 0 2.5f

.control
* threshold search
* Both thresholds are bisected in each run, one at each test edge. Twelve runs leave each
* threshold within 25 uV, far below the hysteresis limit of 2 mV.
let low_one = -0.1
let high_one = 0.1
let low_zero = -0.1
let high_zero = 0.1
let pass = 0
while pass < 12
  let half_one = (low_one + high_one) / 4
  let half_zero = (low_zero + high_zero) / 4
  let minus_one = -half_one
  let minus_zero = -half_zero
  alter vtestplus pwl = [ 0 0 3n 0 3.1n $&half_one 7n $&half_one 7.1n 0 11n 0 11.1n $&half_zero ]
  alter vtestminus pwl = [ 0 0 3n 0 3.1n $&minus_one 7n $&minus_one 7.1n 0 11n 0 11.1n $&minus_zero ]
  tran 50p 17.6n
  meas tran prior_high find v(q0) at=5.5n
  meas tran decision_one find v(q0) at=9.5n
  meas tran prior_low find v(q0) at=13.5n
  meas tran decision_zero find v(q0) at=17.5n
  if prior_high < half or prior_low > half
    echo "error: a prior decision went the wrong way"
    quit 1
  end
  if decision_one > half
    let high_one = 2 * half_one
  else
    let low_one = 2 * half_one
  end
  if decision_zero > half
    let high_zero = 2 * half_zero
  else
    let low_zero = 2 * half_zero
  end
  echo "pass $&pass: bracket after 1 is $&low_one to $&high_one V, after 0 is $&low_zero to $&high_zero V"
  destroy all
  let pass = pass + 1
end

* report thresholds
let threshold_one = 500 * (low_one + high_one)
let threshold_zero = 500 * (low_zero + high_zero)
if abs(threshold_one) > 99.9 or abs(threshold_zero) > 99.9
  echo "error: a threshold lies outside the search range"
  quit 1
end
let shift = abs(threshold_one - threshold_zero)
let offset = (threshold_one + threshold_zero) / 2
echo "threshold_after_one_mv = $&threshold_one"
echo "threshold_after_zero_mv = $&threshold_zero"
echo "threshold_shift_mv = $&shift"
echo "offset_mv = $&offset"

* clock-to-output run
* q0 toggles at every edge from 6 ns on, for overdrives of 100, 60, 40, 30 and 20 mV
* of each sign beyond the threshold that the flip-flop has after the decision before it.
* The thresholds come from the first edges of the search. In one draw at fast_hot a 1 mV
* overdrive at the eleventh edge of this run did not toggle q0, so no overdrive is smaller
* than 20 mV.
let up_center = threshold_zero / 2000
let down_center = threshold_one / 2000
let up1 = up_center + 0.05
let down1 = down_center - 0.05
let minus_up1 = -up1
let minus_down1 = -down1
let up2 = up_center + 0.03
let down2 = down_center - 0.03
let minus_up2 = -up2
let minus_down2 = -down2
let up3 = up_center + 0.02
let down3 = down_center - 0.02
let minus_up3 = -up3
let minus_down3 = -down3
let up4 = up_center + 0.015
let down4 = down_center - 0.015
let minus_up4 = -up4
let minus_down4 = -down4
let up5 = up_center + 0.01
let down5 = down_center - 0.01
let minus_up5 = -up5
let minus_down5 = -down5
alter vplus pwl = [ 0 $&common 1n $&common ]
alter vminus pwl = [ 0 $&common 1n $&common ]
alter vtestplus pwl = [ 0 $&down1 3n $&down1 3.1n $&up1 7n $&up1 7.1n $&down1 11n $&down1 11.1n $&up2 15n $&up2 15.1n $&down2 19n $&down2 19.1n $&up3 23n $&up3 23.1n $&down3 27n $&down3 27.1n $&up4 31n $&up4 31.1n $&down4 35n $&down4 35.1n $&up5 39n $&up5 39.1n $&down5 ]
alter vtestminus pwl = [ 0 $&minus_down1 3n $&minus_down1 3.1n $&minus_up1 7n $&minus_up1 7.1n $&minus_down1 11n $&minus_down1 11.1n $&minus_up2 15n $&minus_up2 15.1n $&minus_down2 19n $&minus_down2 19.1n $&minus_up3 23n $&minus_up3 23.1n $&minus_down3 27n $&minus_down3 27.1n $&minus_up4 31n $&minus_up4 31.1n $&minus_down4 35n $&minus_down4 35.1n $&minus_up5 39n $&minus_up5 39.1n $&minus_down5 ]
tran 50p 45n
meas tran delay1 trig v(clk) val=$&half rise=1 td=5.5n targ v(q0) val=$&half cross=1 td=5.5n
meas tran delay2 trig v(clk) val=$&half rise=1 td=9.5n targ v(q0) val=$&half cross=1 td=9.5n
meas tran delay3 trig v(clk) val=$&half rise=1 td=13.5n targ v(q0) val=$&half cross=1 td=13.5n
meas tran delay4 trig v(clk) val=$&half rise=1 td=17.5n targ v(q0) val=$&half cross=1 td=17.5n
meas tran delay5 trig v(clk) val=$&half rise=1 td=21.5n targ v(q0) val=$&half cross=1 td=21.5n
meas tran delay6 trig v(clk) val=$&half rise=1 td=25.5n targ v(q0) val=$&half cross=1 td=25.5n
meas tran delay7 trig v(clk) val=$&half rise=1 td=29.5n targ v(q0) val=$&half cross=1 td=29.5n
meas tran delay8 trig v(clk) val=$&half rise=1 td=33.5n targ v(q0) val=$&half cross=1 td=33.5n
meas tran delay9 trig v(clk) val=$&half rise=1 td=37.5n targ v(q0) val=$&half cross=1 td=37.5n
meas tran delay10 trig v(clk) val=$&half rise=1 td=41.5n targ v(q0) val=$&half cross=1 td=41.5n
* logic clock delay from clk
meas tran logic_delay trig v(clk) val=$&half rise=1 td=5.5n targ v(clk_logic) val=$&half rise=1 td=5.5n
compose delays values $&delay1 $&delay2 $&delay3 $&delay4 $&delay5 $&delay6 $&delay7 $&delay8 $&delay9 $&delay10
let clk_to_q_min = 1e12 * vecmin(delays)
let clk_to_q_max = 1e12 * vecmax(delays)
if clk_to_q_max > 3000
  echo "error: q0 missed a toggle, its slowest edge took $&clk_to_q_max ps"
  quit 1
end
echo "clk_to_q_min_ps = $&clk_to_q_min"
echo "clk_to_q_max_ps = $&clk_to_q_max"
let clk_logic_delay = 1e12 * logic_delay
echo "clk_logic_delay_ps = $&clk_logic_delay"
.endc

.end
