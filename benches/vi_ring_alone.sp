V/I converter and quadrature ring alone, extracted

.param vgate = 0.52
.param btrim = 8

* supply
vsupply vdd 0 {vdd}

* bias trim pins and the current-limit gate, each through its driver's resistance
vbt3 bt3_drv 0 {vdd}
rbt3 bt3_drv bt3 1k
vbt2 bt2_drv 0 0
rbt2 bt2_drv bt2 1k
vbt1 bt1_drv 0 0
rbt1 bt1_drv bt1 1k
vbt0 bt0_drv 0 0
rbt0 bt0_drv bt0 1k
vlimit vlim_drv 0 0
rlimit vlim_drv vlim 1k

* V/I gate at the common-mode level, from the driver's 100 ohm and pin capacitance
vgate gate_drv 0 {vgate}
rgate gate_drv vin 100
cgate vin 0 0.5p

* block under test
xdut vdd 0 vin rail vlim bt0 bt1 bt2 bt3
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
tran 20p 110n

* ring frequency over four cycles of ph0 - ph14
let dring = v(ph0) - v(ph14)
meas tran tfirst when dring=0 rise=1 td=50n
meas tran tlast when dring=0 rise=5 td=50n
let ring_mhz = 4 / (tlast - tfirst) / 1e6
echo "ring_mhz = $&ring_mhz"

* sub-ring lag, seven node pairs at two cycles each
let da0 = v(ph0) - v(ph14)
let db0 = v(ph7) - v(ph21)
meas tran ta01 when da0=0 rise=1 td=50n
meas tran tb01 when db0=0 rise=1 td=$&ta01
meas tran ta03 when da0=0 rise=3 td=50n
meas tran tb03 when db0=0 rise=1 td=$&ta03
let da1 = v(ph4) - v(ph18)
let db1 = v(ph11) - v(ph25)
meas tran ta11 when da1=0 rise=1 td=50n
meas tran tb11 when db1=0 rise=1 td=$&ta11
meas tran ta13 when da1=0 rise=3 td=50n
meas tran tb13 when db1=0 rise=1 td=$&ta13
let da2 = v(ph8) - v(ph22)
let db2 = v(ph15) - v(ph29)
meas tran ta21 when da2=0 rise=1 td=50n
meas tran tb21 when db2=0 rise=1 td=$&ta21
meas tran ta23 when da2=0 rise=3 td=50n
meas tran tb23 when db2=0 rise=1 td=$&ta23
let da3 = v(ph12) - v(ph26)
let db3 = v(ph19) - v(ph33)
meas tran ta31 when da3=0 rise=1 td=50n
meas tran tb31 when db3=0 rise=1 td=$&ta31
meas tran ta33 when da3=0 rise=3 td=50n
meas tran tb33 when db3=0 rise=1 td=$&ta33
let da4 = v(ph16) - v(ph30)
let db4 = v(ph23) - v(ph37)
meas tran ta41 when da4=0 rise=1 td=50n
meas tran tb41 when db4=0 rise=1 td=$&ta41
meas tran ta43 when da4=0 rise=3 td=50n
meas tran tb43 when db4=0 rise=1 td=$&ta43
let da5 = v(ph20) - v(ph34)
let db5 = v(ph27) - v(ph41)
meas tran ta51 when da5=0 rise=1 td=50n
meas tran tb51 when db5=0 rise=1 td=$&ta51
meas tran ta53 when da5=0 rise=3 td=50n
meas tran tb53 when db5=0 rise=1 td=$&ta53
let da6 = v(ph24) - v(ph38)
let db6 = v(ph31) - v(ph45)
meas tran ta61 when da6=0 rise=1 td=50n
meas tran tb61 when db6=0 rise=1 td=$&ta61
meas tran ta63 when da6=0 rise=3 td=50n
meas tran tb63 when db6=0 rise=1 td=$&ta63
let lag_s = (tb01 - ta01 + tb03 - ta03 + tb11 - ta11 + tb13 - ta13 + tb21 - ta21 + tb23 - ta23 + tb31 - ta31 + tb33 - ta33 + tb41 - ta41 + tb43 - ta43 + tb51 - ta51 + tb53 - ta53 + tb61 - ta61 + tb63 - ta63) / 14
let lag = 360 * lag_s * ring_mhz * 1e6
echo "subring_lag_deg = $&lag"
.endc

.end
