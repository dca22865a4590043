V/I converter and quadrature ring alone, extracted

.param vgate = 0.45
.param btrim = 16

* supply
vsupply vdd 0 {vdd}

* bias trim pins and the current-limit gate, each through its driver's resistance
* The limit's gate sits at vdd, so the foot is fully on and the V/I alone sets the ring current.
vbt4 bt4_drv 0 {vdd}
rbt4 bt4_drv bt4 1k
vbt3 bt3_drv 0 0
rbt3 bt3_drv bt3 1k
vbt2 bt2_drv 0 0
rbt2 bt2_drv bt2 1k
vbt1 bt1_drv 0 0
rbt1 bt1_drv bt1 1k
vbt0 bt0_drv 0 0
rbt0 bt0_drv bt0 1k
vlimit vlim_drv 0 {vdd}
rlimit vlim_drv vlim 1k

* V/I gate at the common-mode level, from the driver's 100 ohm and pin capacitance
vgate gate_drv 0 {vgate}
rgate gate_drv vin 100
cgate vin 0 0.5p

* block under test
xdut vdd 0 vin rail vlim bt0 bt1 bt2 bt3 bt4
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 bucketphase_vi_ring

* ring sampler and its clock buffer as the next stage
.include $ROOT/spice/bucketphase_ring_sampler.spice
.include $ROOT/spice/bucketphase_clock_buffer.spice
vclock clock_source 0 pulse(0 {vdd} 0.5n 60p 60p 1.94n 4n)
rclock clock_source clk 50
xbuffer vdd 0 clk clk_p clk_n clk_logic bucketphase_clock_buffer
xsampler vdd 0 clk_n
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 bucketphase_ring_sampler
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cclkp clk_p 0 60f
cclkl clk_logic 0 20f

* ring caught in the wanted mode, sub-ring B 90 degrees behind A
.ic v(ph0)=0.7 v(ph1)=0.7 v(ph2)=0.7 v(ph3)=0.7 v(ph4)=0.7 v(ph5)=0.7 v(ph6)=0.7 v(ph7)=0.7 v(ph8)=0.7 v(ph9)=0.7 v(ph10)=0.7 v(ph11)=0.7 v(ph12)=0.7 v(ph13)=0.7 v(ph14)=0 v(ph15)=0 v(ph16)=0 v(ph17)=0 v(ph18)=0 v(ph19)=0 v(ph20)=0 v(ph21)=0 v(ph22)=0 v(ph23)=0 v(ph24)=0 v(ph25)=0 v(ph26)=0 v(ph27)=0

.control
save ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27
tran 50p 90n

* ring frequency over two cycles of ph0 - ph14
let dring = v(ph0) - v(ph14)
meas tran tfirst when dring=0 rise=1 td=25n
meas tran tlast when dring=0 rise=3 td=25n
let ring_mhz = 2 / (tlast - tfirst) / 1e6
echo "ring_mhz = $&ring_mhz"

* sub-ring lag, seven node pairs at two cycles each
let lag_sum = 0
let da0 = v(ph0) - v(ph14)
let db0 = v(ph7) - v(ph21)
meas tran ta01 when da0=0 rise=1 td=25n
meas tran tb01 when db0=0 rise=1 td=$&ta01
let lag_sum = lag_sum + tb01 - ta01
meas tran ta02 when da0=0 rise=2 td=25n
meas tran tb02 when db0=0 rise=1 td=$&ta02
let lag_sum = lag_sum + tb02 - ta02
let da1 = v(ph4) - v(ph18)
let db1 = v(ph11) - v(ph25)
meas tran ta11 when da1=0 rise=1 td=25n
meas tran tb11 when db1=0 rise=1 td=$&ta11
let lag_sum = lag_sum + tb11 - ta11
meas tran ta12 when da1=0 rise=2 td=25n
meas tran tb12 when db1=0 rise=1 td=$&ta12
let lag_sum = lag_sum + tb12 - ta12
let da2 = v(ph8) - v(ph22)
let db2 = v(ph15) - v(ph1)
meas tran ta21 when da2=0 rise=1 td=25n
meas tran tb21 when db2=0 rise=1 td=$&ta21
let lag_sum = lag_sum + tb21 - ta21
meas tran ta22 when da2=0 rise=2 td=25n
meas tran tb22 when db2=0 rise=1 td=$&ta22
let lag_sum = lag_sum + tb22 - ta22
let da3 = v(ph12) - v(ph26)
let db3 = v(ph19) - v(ph5)
meas tran ta31 when da3=0 rise=1 td=25n
meas tran tb31 when db3=0 rise=1 td=$&ta31
let lag_sum = lag_sum + tb31 - ta31
meas tran ta32 when da3=0 rise=2 td=25n
meas tran tb32 when db3=0 rise=1 td=$&ta32
let lag_sum = lag_sum + tb32 - ta32
let da4 = v(ph16) - v(ph2)
let db4 = v(ph23) - v(ph9)
meas tran ta41 when da4=0 rise=1 td=25n
meas tran tb41 when db4=0 rise=1 td=$&ta41
let lag_sum = lag_sum + tb41 - ta41
meas tran ta42 when da4=0 rise=2 td=25n
meas tran tb42 when db4=0 rise=1 td=$&ta42
let lag_sum = lag_sum + tb42 - ta42
let da5 = v(ph20) - v(ph6)
let db5 = v(ph27) - v(ph13)
meas tran ta51 when da5=0 rise=1 td=25n
meas tran tb51 when db5=0 rise=1 td=$&ta51
let lag_sum = lag_sum + tb51 - ta51
meas tran ta52 when da5=0 rise=2 td=25n
meas tran tb52 when db5=0 rise=1 td=$&ta52
let lag_sum = lag_sum + tb52 - ta52
let da6 = v(ph24) - v(ph10)
let db6 = v(ph3) - v(ph17)
meas tran ta61 when da6=0 rise=1 td=25n
meas tran tb61 when db6=0 rise=1 td=$&ta61
let lag_sum = lag_sum + tb61 - ta61
meas tran ta62 when da6=0 rise=2 td=25n
meas tran tb62 when db6=0 rise=1 td=$&ta62
let lag_sum = lag_sum + tb62 - ta62
let lag = 360 * lag_sum / 14 * ring_mhz * 1e6
echo "subring_lag_deg = $&lag"
.endc

.end
