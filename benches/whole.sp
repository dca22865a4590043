Whole circuit: ${session}

* corner and analog top
* The power bench includes a copy of the top whose blocks take their supplies from extra ports.
.include ${header}
.include ${netlist}
.include ${top}
.param btrim=16 trim=128

* supply
vsup vdd 0 {vdd}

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

* differential driver, common mode from vcm, 100 ohm per side
* The bench's input sources drive inp and inn from drv.
edrv drv 0 vcm 0 1
${source}
rinp inp vinp 100
rinn inn vinn 100
cinp vinp 0 0.5p
cinn vinn 0 0.5p

* clock, 50 ohm source with 60 ps edges
vclk clk_src 0 pulse(0 {vdd} 0.5n 60p 60p 1.94n 4n)
rclk clk_src clk 50

* reset, released after 10 ns
vrst rst_src 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rst_src rst_n 1k

* converter
xdut vdd 0 vinp vinn vcm clk bt0 bt1 bt2 bt3 bt4 tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11 qp12 qp13
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 qn12 qn13
+ clk_logic ${supplies} bucketphase_analog

* logic input pins
clp0 qp0 0 2f
clp1 qp1 0 2f
clp2 qp2 0 2f
clp3 qp3 0 2f
clp4 qp4 0 2f
clp5 qp5 0 2f
clp6 qp6 0 2f
clp7 qp7 0 2f
clp8 qp8 0 2f
clp9 qp9 0 2f
clp10 qp10 0 2f
clp11 qp11 0 2f
clp12 qp12 0 2f
clp13 qp13 0 2f
cln0 qn0 0 2f
cln1 qn1 0 2f
cln2 qn2 0 2f
cln3 qn3 0 2f
cln4 qn4 0 2f
cln5 qn5 0 2f
cln6 qn6 0 2f
cln7 qn7 0 2f
cln8 qn8 0 2f
cln9 qn9 0 2f
cln10 qn10 0 2f
cln11 qn11 0 2f
cln12 qn12 0 2f
cln13 qn13 0 2f
clogic clk_logic 0 20f

* logic, compiled from rtl/ by make cosim
* One threshold per bridge: a clock passing through x would give the Verilog two rising edges.
* d_cosim takes the module's inputs and then its outputs, in declaration order, each vector from
* its most significant bit.
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
.model logic_model d_cosim simulation="ivlng" sim_args=["${root}/build/cosim/bucketphase_cosim.vvp"${dump}] delay=100p
ain [clk_logic rst_n qp13 qp12 qp11 qp10 qp9 qp8 qp7 qp6 qp5 qp4 qp3 qp2 qp1 qp0
+ qn13 qn12 qn11 qn10 qn9 qn8 qn7 qn6 qn5 qn4 qn3 qn2 qn1 qn0]
+ [d_clk d_rst_n d_qp13 d_qp12 d_qp11 d_qp10 d_qp9 d_qp8 d_qp7 d_qp6 d_qp5 d_qp4 d_qp3 d_qp2 d_qp1 d_qp0
+ d_qn13 d_qn12 d_qn11 d_qn10 d_qn9 d_qn8 d_qn7 d_qn6 d_qn5 d_qn4 d_qn3 d_qn2 d_qn1 d_qn0] to_digital
alogic [d_clk d_rst_n d_qp13 d_qp12 d_qp11 d_qp10 d_qp9 d_qp8 d_qp7 d_qp6 d_qp5 d_qp4 d_qp3 d_qp2 d_qp1 d_qp0
+ d_qn13 d_qn12 d_qn11 d_qn10 d_qn9 d_qn8 d_qn7 d_qn6 d_qn5 d_qn4 d_qn3 d_qn2 d_qn1 d_qn0]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] logic_model
aout [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid] [code5 code4 code3 code2 code1 code0 valid] to_analog
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
ccode4 code4 0 5f
ccode5 code5 0 5f
cvalid valid 0 5f

* ring start
* Generated .ic lines: both rings in quadrature.
${start}

* block supply meters
* Only the power bench fills these in.
${meters}

.control
${control}
.endc

.end
