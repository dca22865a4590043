* bucketphase_clock_buffer: sampler and logic clock buffer

* Four inverters from the pin to each output. The sampler clocks share every stage
* but the last, and their last stages and wires are equal, so both halves sample at
* the same instant.
.subckt bucketphase_clock_buffer vdd vss clk clk_p clk_n clk_logic

* input stage
* 0.6 and 1.2 um: small load on the pin
xin1n in1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xin1p in1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* second stage
* 1.5 and 3 um: fanout of about 2.5
xin2n in2 in1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xin2p in2 in1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* shared third stage
* 3 and 6 um: drives the three last stages, about 50 fF
xmidn mid in2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xmidp mid in2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* sampler clock drivers
* p 10 um: the rising edge samples, under 100 ps (10 to 90 %) into about 65 fF at the slow corner
* n 3 um: the falling edge only starts the reset
xpn clk_p mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xpp clk_p mid vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xnn clk_n mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnp clk_n mid vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* logic clock driver
* 1.5 and 4 um: about 150 ps edges into the 20 fF tree input and its wire
xlogicn clk_logic mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlogicp clk_logic mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* output wires
* About 100 um of met2 to each sampler and to the logic at 0.15 fF/um.
cwirep clk_p vss 15f
cwiren clk_n vss 15f
cwirelogic clk_logic vss 15f
.ends bucketphase_clock_buffer
