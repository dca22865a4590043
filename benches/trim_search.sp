Trim searches on the whole circuit

* corner and analog top
.include ${header}
.include ${netlist}
.include ${root}/spice/bucketphase_analog.spice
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

* differential driver at zero input, common mode from vcm, 100 ohm per side
edrv drv 0 vcm 0 1
vsigp inp drv 0
vsign inn drv 0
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
+ clk_logic bucketphase_analog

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

* logic left out
* Its co-simulation does not survive ngspice's reset, which every search trial calls. The
* circuit is repeated here rather than switched with .if, because ngspice then reads the kit's
* parameters in file order and several are used before they are set.

* ring start
* Generated .ic lines: both rings in quadrature.
${start}

.control
${control}
.endc

.end
