One half: ${session}

* corner
.include ${header}
.include ${netlist}
.param btrim=16 trim=128

* supply
vsup vdd 0 ${supply}

* production trim pins
* Each driver follows the supply node, as the microcontroller's pins do during a ramp.
ebt0 bt0_drv 0 vdd 0 {floor(btrim/1)-2*floor(btrim/2)}
rbt0 bt0_drv bt0 1k
ebt1 bt1_drv 0 vdd 0 {floor(btrim/2)-2*floor(btrim/4)}
rbt1 bt1_drv bt1 1k
ebt2 bt2_drv 0 vdd 0 {floor(btrim/4)-2*floor(btrim/8)}
rbt2 bt2_drv bt2 1k
ebt3 bt3_drv 0 vdd 0 {floor(btrim/8)-2*floor(btrim/16)}
rbt3 bt3_drv bt3 1k
ebt4 bt4_drv 0 vdd 0 {floor(btrim/16)-2*floor(btrim/32)}
rbt4 bt4_drv bt4 1k
etr0 tr0_drv 0 vdd 0 {floor(trim/1)-2*floor(trim/2)}
rtr0 tr0_drv tr0 1k
etr1 tr1_drv 0 vdd 0 {floor(trim/2)-2*floor(trim/4)}
rtr1 tr1_drv tr1 1k
etr2 tr2_drv 0 vdd 0 {floor(trim/4)-2*floor(trim/8)}
rtr2 tr2_drv tr2 1k
etr3 tr3_drv 0 vdd 0 {floor(trim/8)-2*floor(trim/16)}
rtr3 tr3_drv tr3 1k
etr4 tr4_drv 0 vdd 0 {floor(trim/16)-2*floor(trim/32)}
rtr4 tr4_drv tr4 1k
etr5 tr5_drv 0 vdd 0 {floor(trim/32)-2*floor(trim/64)}
rtr5 tr5_drv tr5 1k
etr6 tr6_drv 0 vdd 0 {floor(trim/64)-2*floor(trim/128)}
rtr6 tr6_drv tr6 1k
etr7 tr7_drv 0 vdd 0 {floor(trim/128)-2*floor(trim/256)}
rtr7 tr7_drv tr7 1k

* bias
* The absent P ring is a resistor at its rail voltage.
xbias vdd 0 vcm vlim rail_p rail_n bt0 bt1 bt2 bt3 bt4 tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 bucketphase_replica_bias
rrailp rail_p 0 7k

* driver on the N pin, common mode from vcm
* The bench's input sources drive inn from drv.
edrv drv 0 vcm 0 1
${source}
rinn inn vinn 100
cinn vinn 0 0.5p

* V/I N, ring and sampler
xvi vdd 0 vinn rail_n vlim bt0 bt1 bt2 bt3 bt4
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13
+ ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 bucketphase_vi_ring
xsample vdd 0 clk_n
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13
+ ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 bucketphase_ring_sampler

* logic inputs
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

* clock, 50 ohm source with 60 ps edges
vclk clk_src 0 pulse(0 {vdd} ${clock_start}n 60p 60p 1.94n 4n)
rclk clk_src clk 50
xclock vdd 0 clk clk_p clk_n clk_logic bucketphase_clock_buffer

* clock loads
* clk_p carries the absent P sampler's 14 clock inputs and its spine.
cclkp clk_p 0 60f
cclkl clk_logic 0 20f

* ring start
* Generated .ic line: quadrature, or the wrong mode that the session starts from.
${start}

.control
${control}
.endc

.end
