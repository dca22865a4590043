Bucketphase logic co-simulation smoke test

* Ring P advances 10, 24 and then 4 counts a clock and ring N 13, 4 and then 24,
* so the codes are 3, -20 and 20 with both full-scale steps in between. Each
* sampler word changes 0.3 ns after the rising clock edge. rst_n is released at
* 8 ns, so valid rises after the edge at 30 ns.

* Bridges for a 1.8 V supply
* A single 0.9 V threshold keeps every edge clean, because a 0-x-1 clock would
* give the Verilog two rising edges.
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f
+ t_rise=50p t_fall=50p

* Decoder logic in Icarus, built by make cosim
.model bucketphase_logic d_cosim simulation="ivlng"
+ sim_args=["${root}/build/cosim/bucketphase_cosim.vvp"${dump}] delay=100p

* Clock and reset
vclk clk 0 pulse(0 1.8 1.975n 50p 50p 1.95n 4n)
vrst rst_n 0 pwl(0 0 8n 0 8.05n 1.8)

* Sampler words
vqp0 qp0 0 pwl(0n 1.8 6.3n 1.8 6.35n 0 14.3n 0 14.35n 1.8 18.3n 1.8 18.35n 0 26.3n 0
+ 26.35n 1.8 30.3n 1.8 30.35n 0 34.3n 0 34.35n 1.8 42.3n 1.8 42.35n 0 46.3n 0
+ 46.35n 1.8 54.3n 1.8 54.35n 0 58.3n 0 58.35n 1.8 62.3n 1.8 62.35n 0 66.3n 0
+ 66.35n 1.8 78.3n 1.8 78.35n 0 94.3n 0 94.35n 1.8 106.3n 1.8 106.35n 0 118.3n 0
+ 118.35n 1.8 130.3n 1.8 130.35n 0 146.3n 0 146.35n 1.8 158.3n 1.8 158.35n 0)
vqp1 qp1 0 pwl(0n 1.8 6.3n 1.8 6.35n 0 14.3n 0 14.35n 1.8 18.3n 1.8 18.35n 0 26.3n 0
+ 26.35n 1.8 30.3n 1.8 30.35n 0 34.3n 0 34.35n 1.8 42.3n 1.8 42.35n 0 46.3n 0
+ 46.35n 1.8 54.3n 1.8 54.35n 0 58.3n 0 58.35n 1.8 62.3n 1.8 62.35n 0 66.3n 0
+ 66.35n 1.8 78.3n 1.8 78.35n 0 94.3n 0 94.35n 1.8 106.3n 1.8 106.35n 0 118.3n 0
+ 118.35n 1.8 130.3n 1.8 130.35n 0 146.3n 0 146.35n 1.8 158.3n 1.8 158.35n 0)
vqp2 qp2 0 pwl(0n 1.8 10.3n 1.8 10.35n 0 14.3n 0 14.35n 1.8 18.3n 1.8 18.35n 0 26.3n 0
+ 26.35n 1.8 30.3n 1.8 30.35n 0 38.3n 0 38.35n 1.8 42.3n 1.8 42.35n 0 46.3n 0
+ 46.35n 1.8 54.3n 1.8 54.35n 0 58.3n 0 58.35n 1.8 78.3n 1.8 78.35n 0 90.3n 0
+ 90.35n 1.8 106.3n 1.8 106.35n 0 118.3n 0 118.35n 1.8 134.3n 1.8 134.35n 0 146.3n 0
+ 146.35n 1.8)
vqp3 qp3 0 pwl(0n 1.8 10.3n 1.8 10.35n 0 14.3n 0 14.35n 1.8 18.3n 1.8 18.35n 0 26.3n 0
+ 26.35n 1.8 30.3n 1.8 30.35n 0 38.3n 0 38.35n 1.8 42.3n 1.8 42.35n 0 46.3n 0
+ 46.35n 1.8 54.3n 1.8 54.35n 0 58.3n 0 58.35n 1.8 78.3n 1.8 78.35n 0 90.3n 0
+ 90.35n 1.8 106.3n 1.8 106.35n 0 118.3n 0 118.35n 1.8 134.3n 1.8 134.35n 0 146.3n 0
+ 146.35n 1.8)
vqp4 qp4 0 pwl(0n 1.8 10.3n 1.8 10.35n 0 14.3n 0 14.35n 1.8 22.3n 1.8 22.35n 0 26.3n 0
+ 26.35n 1.8 30.3n 1.8 30.35n 0 38.3n 0 38.35n 1.8 42.3n 1.8 42.35n 0 50.3n 0
+ 50.35n 1.8 54.3n 1.8 54.35n 0 58.3n 0 58.35n 1.8 74.3n 1.8 74.35n 0 90.3n 0
+ 90.35n 1.8 102.3n 1.8 102.35n 0 122.3n 0 122.35n 1.8 134.3n 1.8 134.35n 0 150.3n 0
+ 150.35n 1.8)
vqp5 qp5 0 pwl(0n 1.8 10.3n 1.8 10.35n 0 14.3n 0 14.35n 1.8 22.3n 1.8 22.35n 0 26.3n 0
+ 26.35n 1.8 30.3n 1.8 30.35n 0 38.3n 0 38.35n 1.8 42.3n 1.8 42.35n 0 50.3n 0
+ 50.35n 1.8 54.3n 1.8 54.35n 0 58.3n 0 58.35n 1.8 74.3n 1.8 74.35n 0 90.3n 0
+ 90.35n 1.8 102.3n 1.8 102.35n 0 122.3n 0 122.35n 1.8 134.3n 1.8 134.35n 0 150.3n 0
+ 150.35n 1.8)
vqp6 qp6 0 pwl(0n 0 6.3n 0 6.35n 1.8 10.3n 1.8 10.35n 0 14.3n 0 14.35n 1.8 22.3n 1.8
+ 22.35n 0 26.3n 0 26.35n 1.8 34.3n 1.8 34.35n 0 38.3n 0 38.35n 1.8 42.3n 1.8
+ 42.35n 0 50.3n 0 50.35n 1.8 54.3n 1.8 54.35n 0 62.3n 0 62.35n 1.8 74.3n 1.8
+ 74.35n 0 86.3n 0 86.35n 1.8 102.3n 1.8 102.35n 0 122.3n 0 122.35n 1.8 138.3n 1.8
+ 138.35n 0 150.3n 0 150.35n 1.8)
vqp7 qp7 0 pwl(0n 0 6.3n 0 6.35n 1.8 10.3n 1.8 10.35n 0 14.3n 0 14.35n 1.8 22.3n 1.8
+ 22.35n 0 26.3n 0 26.35n 1.8 34.3n 1.8 34.35n 0 38.3n 0 38.35n 1.8 42.3n 1.8
+ 42.35n 0 50.3n 0 50.35n 1.8 54.3n 1.8 54.35n 0 62.3n 0 62.35n 1.8 74.3n 1.8
+ 74.35n 0 86.3n 0 86.35n 1.8 102.3n 1.8 102.35n 0 122.3n 0 122.35n 1.8 138.3n 1.8
+ 138.35n 0 150.3n 0 150.35n 1.8)
vqp8 qp8 0 pwl(0n 0 6.3n 0 6.35n 1.8 10.3n 1.8 10.35n 0 18.3n 0 18.35n 1.8 22.3n 1.8
+ 22.35n 0 26.3n 0 26.35n 1.8 34.3n 1.8 34.35n 0 38.3n 0 38.35n 1.8 46.3n 1.8
+ 46.35n 0 50.3n 0 50.35n 1.8 54.3n 1.8 54.35n 0 62.3n 0 62.35n 1.8 70.3n 1.8
+ 70.35n 0 86.3n 0 86.35n 1.8 98.3n 1.8 98.35n 0 126.3n 0 126.35n 1.8 138.3n 1.8
+ 138.35n 0 154.3n 0 154.35n 1.8)
vqp9 qp9 0 pwl(0n 0 6.3n 0 6.35n 1.8 10.3n 1.8 10.35n 0 18.3n 0 18.35n 1.8 22.3n 1.8
+ 22.35n 0 26.3n 0 26.35n 1.8 34.3n 1.8 34.35n 0 38.3n 0 38.35n 1.8 46.3n 1.8
+ 46.35n 0 50.3n 0 50.35n 1.8 54.3n 1.8 54.35n 0 62.3n 0 62.35n 1.8 70.3n 1.8
+ 70.35n 0 86.3n 0 86.35n 1.8 98.3n 1.8 98.35n 0 126.3n 0 126.35n 1.8 138.3n 1.8
+ 138.35n 0 154.3n 0 154.35n 1.8)
vqp10 qp10 0 pwl(0n 0 6.3n 0 6.35n 1.8 10.3n 1.8 10.35n 0 18.3n 0 18.35n 1.8 22.3n 1.8
+ 22.35n 0 30.3n 0 30.35n 1.8 34.3n 1.8 34.35n 0 38.3n 0 38.35n 1.8 46.3n 1.8
+ 46.35n 0 50.3n 0 50.35n 1.8 58.3n 1.8 58.35n 0 62.3n 0 62.35n 1.8 70.3n 1.8
+ 70.35n 0 82.3n 0 82.35n 1.8 98.3n 1.8 98.35n 0 110.3n 0 110.35n 1.8 114.3n 1.8
+ 114.35n 0 126.3n 0 126.35n 1.8 142.3n 1.8 142.35n 0 154.3n 0 154.35n 1.8)
vqp11 qp11 0 pwl(0n 0 6.3n 0 6.35n 1.8 10.3n 1.8 10.35n 0 18.3n 0 18.35n 1.8 22.3n 1.8
+ 22.35n 0 30.3n 0 30.35n 1.8 34.3n 1.8 34.35n 0 38.3n 0 38.35n 1.8 46.3n 1.8
+ 46.35n 0 50.3n 0 50.35n 1.8 58.3n 1.8 58.35n 0 62.3n 0 62.35n 1.8 70.3n 1.8
+ 70.35n 0 82.3n 0 82.35n 1.8 98.3n 1.8 98.35n 0 110.3n 0 110.35n 1.8 114.3n 1.8
+ 114.35n 0 126.3n 0 126.35n 1.8 142.3n 1.8 142.35n 0 154.3n 0 154.35n 1.8)
vqp12 qp12 0 pwl(0n 0 6.3n 0 6.35n 1.8 14.3n 1.8 14.35n 0 18.3n 0 18.35n 1.8 22.3n 1.8
+ 22.35n 0 30.3n 0 30.35n 1.8 34.3n 1.8 34.35n 0 42.3n 0 42.35n 1.8 46.3n 1.8
+ 46.35n 0 50.3n 0 50.35n 1.8 58.3n 1.8 58.35n 0 62.3n 0 62.35n 1.8 66.3n 1.8
+ 66.35n 0 82.3n 0 82.35n 1.8 94.3n 1.8 94.35n 0 110.3n 0 110.35n 1.8 114.3n 1.8
+ 114.35n 0 130.3n 0 130.35n 1.8 142.3n 1.8 142.35n 0 158.3n 0 158.35n 1.8)
vqp13 qp13 0 pwl(0n 0 6.3n 0 6.35n 1.8 14.3n 1.8 14.35n 0 18.3n 0 18.35n 1.8 22.3n 1.8
+ 22.35n 0 30.3n 0 30.35n 1.8 34.3n 1.8 34.35n 0 42.3n 0 42.35n 1.8 46.3n 1.8
+ 46.35n 0 50.3n 0 50.35n 1.8 58.3n 1.8 58.35n 0 62.3n 0 62.35n 1.8 66.3n 1.8
+ 66.35n 0 82.3n 0 82.35n 1.8 94.3n 1.8 94.35n 0 110.3n 0 110.35n 1.8 114.3n 1.8
+ 114.35n 0 130.3n 0 130.35n 1.8 142.3n 1.8 142.35n 0 158.3n 0 158.35n 1.8)
vqn0 qn0 0 pwl(0n 0 6.3n 0 6.35n 1.8 10.3n 1.8 10.35n 0 14.3n 0 14.35n 1.8 18.3n 1.8
+ 18.35n 0 22.3n 0 22.35n 1.8 26.3n 1.8 26.35n 0 34.3n 0 34.35n 1.8 38.3n 1.8
+ 38.35n 0 42.3n 0 42.35n 1.8 46.3n 1.8 46.35n 0 50.3n 0 50.35n 1.8 54.3n 1.8
+ 54.35n 0 58.3n 0 58.35n 1.8 62.3n 1.8 62.35n 0 74.3n 0 74.35n 1.8 86.3n 1.8
+ 86.35n 0 102.3n 0 102.35n 1.8 122.3n 1.8 122.35n 0 138.3n 0 138.35n 1.8 150.3n 1.8
+ 150.35n 0)
vqn1 qn1 0 pwl(0n 0 6.3n 0 6.35n 1.8 10.3n 1.8 10.35n 0 14.3n 0 14.35n 1.8 18.3n 1.8
+ 18.35n 0 22.3n 0 22.35n 1.8 30.3n 1.8 30.35n 0 34.3n 0 34.35n 1.8 38.3n 1.8
+ 38.35n 0 42.3n 0 42.35n 1.8 46.3n 1.8 46.35n 0 50.3n 0 50.35n 1.8 54.3n 1.8
+ 54.35n 0 58.3n 0 58.35n 1.8 62.3n 1.8 62.35n 0 74.3n 0 74.35n 1.8 86.3n 1.8
+ 86.35n 0 102.3n 0 102.35n 1.8 122.3n 1.8 122.35n 0 138.3n 0 138.35n 1.8 150.3n 1.8
+ 150.35n 0)
vqn2 qn2 0 pwl(0n 0 6.3n 0 6.35n 1.8 10.3n 1.8 10.35n 0 14.3n 0 14.35n 1.8 18.3n 1.8
+ 18.35n 0 26.3n 0 26.35n 1.8 30.3n 1.8 30.35n 0 34.3n 0 34.35n 1.8 38.3n 1.8
+ 38.35n 0 42.3n 0 42.35n 1.8 46.3n 1.8 46.35n 0 50.3n 0 50.35n 1.8 54.3n 1.8
+ 54.35n 0 58.3n 0 58.35n 1.8 62.3n 1.8 62.35n 0 74.3n 0 74.35n 1.8 90.3n 1.8
+ 90.35n 0 102.3n 0 102.35n 1.8 122.3n 1.8 122.35n 0 134.3n 0 134.35n 1.8 150.3n 1.8
+ 150.35n 0)
vqn3 qn3 0 pwl(0n 0 6.3n 0 6.35n 1.8 10.3n 1.8 10.35n 0 14.3n 0 14.35n 1.8 22.3n 1.8
+ 22.35n 0 26.3n 0 26.35n 1.8 30.3n 1.8 30.35n 0 34.3n 0 34.35n 1.8 38.3n 1.8
+ 38.35n 0 42.3n 0 42.35n 1.8 46.3n 1.8 46.35n 0 50.3n 0 50.35n 1.8 54.3n 1.8
+ 54.35n 0 58.3n 0 58.35n 1.8 62.3n 1.8 62.35n 0 74.3n 0 74.35n 1.8 90.3n 1.8
+ 90.35n 0 102.3n 0 102.35n 1.8 122.3n 1.8 122.35n 0 134.3n 0 134.35n 1.8 150.3n 1.8
+ 150.35n 0)
vqn4 qn4 0 pwl(0n 0 6.3n 0 6.35n 1.8 10.3n 1.8 10.35n 0 18.3n 0 18.35n 1.8 22.3n 1.8
+ 22.35n 0 26.3n 0 26.35n 1.8 30.3n 1.8 30.35n 0 34.3n 0 34.35n 1.8 38.3n 1.8
+ 38.35n 0 42.3n 0 42.35n 1.8 46.3n 1.8 46.35n 0 50.3n 0 50.35n 1.8 54.3n 1.8
+ 54.35n 0 58.3n 0 58.35n 1.8 62.3n 1.8 62.35n 0 78.3n 0 78.35n 1.8 90.3n 1.8
+ 90.35n 0 106.3n 0 106.35n 1.8 118.3n 1.8 118.35n 0 134.3n 0 134.35n 1.8 146.3n 1.8
+ 146.35n 0)
vqn5 qn5 0 pwl(0n 0 6.3n 0 6.35n 1.8 14.3n 1.8 14.35n 0 18.3n 0 18.35n 1.8 22.3n 1.8
+ 22.35n 0 26.3n 0 26.35n 1.8 30.3n 1.8 30.35n 0 34.3n 0 34.35n 1.8 38.3n 1.8
+ 38.35n 0 42.3n 0 42.35n 1.8 46.3n 1.8 46.35n 0 50.3n 0 50.35n 1.8 54.3n 1.8
+ 54.35n 0 58.3n 0 58.35n 1.8 62.3n 1.8 62.35n 0 78.3n 0 78.35n 1.8 90.3n 1.8
+ 90.35n 0 106.3n 0 106.35n 1.8 118.3n 1.8 118.35n 0 134.3n 0 134.35n 1.8 146.3n 1.8
+ 146.35n 0)
vqn6 qn6 0 pwl(0n 0 10.3n 0 10.35n 1.8 14.3n 1.8 14.35n 0 18.3n 0 18.35n 1.8 22.3n 1.8
+ 22.35n 0 26.3n 0 26.35n 1.8 30.3n 1.8 30.35n 0 34.3n 0 34.35n 1.8 38.3n 1.8
+ 38.35n 0 42.3n 0 42.35n 1.8 46.3n 1.8 46.35n 0 50.3n 0 50.35n 1.8 54.3n 1.8
+ 54.35n 0 58.3n 0 58.35n 1.8 66.3n 1.8 66.35n 0 78.3n 0 78.35n 1.8 94.3n 1.8
+ 94.35n 0 106.3n 0 106.35n 1.8 118.3n 1.8 118.35n 0 130.3n 0 130.35n 1.8 146.3n 1.8
+ 146.35n 0 158.3n 0 158.35n 1.8)
vqn7 qn7 0 pwl(0n 1.8 6.3n 1.8 6.35n 0 10.3n 0 10.35n 1.8 14.3n 1.8 14.35n 0 18.3n 0
+ 18.35n 1.8 22.3n 1.8 22.35n 0 26.3n 0 26.35n 1.8 30.3n 1.8 30.35n 0 34.3n 0
+ 34.35n 1.8 38.3n 1.8 38.35n 0 42.3n 0 42.35n 1.8 46.3n 1.8 46.35n 0 50.3n 0
+ 50.35n 1.8 54.3n 1.8 54.35n 0 62.3n 0 62.35n 1.8 66.3n 1.8 66.35n 0 78.3n 0
+ 78.35n 1.8 94.3n 1.8 94.35n 0 106.3n 0 106.35n 1.8 118.3n 1.8 118.35n 0 130.3n 0
+ 130.35n 1.8 146.3n 1.8 146.35n 0 158.3n 0 158.35n 1.8)
vqn8 qn8 0 pwl(0n 1.8 6.3n 1.8 6.35n 0 10.3n 0 10.35n 1.8 14.3n 1.8 14.35n 0 18.3n 0
+ 18.35n 1.8 22.3n 1.8 22.35n 0 26.3n 0 26.35n 1.8 30.3n 1.8 30.35n 0 34.3n 0
+ 34.35n 1.8 38.3n 1.8 38.35n 0 42.3n 0 42.35n 1.8 46.3n 1.8 46.35n 0 50.3n 0
+ 50.35n 1.8 58.3n 1.8 58.35n 0 62.3n 0 62.35n 1.8 66.3n 1.8 66.35n 0 82.3n 0
+ 82.35n 1.8 94.3n 1.8 94.35n 0 110.3n 0 110.35n 1.8 114.3n 1.8 114.35n 0 130.3n 0
+ 130.35n 1.8 142.3n 1.8 142.35n 0 158.3n 0 158.35n 1.8)
vqn9 qn9 0 pwl(0n 1.8 6.3n 1.8 6.35n 0 10.3n 0 10.35n 1.8 14.3n 1.8 14.35n 0 18.3n 0
+ 18.35n 1.8 22.3n 1.8 22.35n 0 26.3n 0 26.35n 1.8 30.3n 1.8 30.35n 0 34.3n 0
+ 34.35n 1.8 38.3n 1.8 38.35n 0 42.3n 0 42.35n 1.8 46.3n 1.8 46.35n 0 54.3n 0
+ 54.35n 1.8 58.3n 1.8 58.35n 0 62.3n 0 62.35n 1.8 66.3n 1.8 66.35n 0 82.3n 0
+ 82.35n 1.8 94.3n 1.8 94.35n 0 110.3n 0 110.35n 1.8 114.3n 1.8 114.35n 0 130.3n 0
+ 130.35n 1.8 142.3n 1.8 142.35n 0 158.3n 0 158.35n 1.8)
vqn10 qn10 0 pwl(0n 1.8 6.3n 1.8 6.35n 0 10.3n 0 10.35n 1.8 14.3n 1.8 14.35n 0 18.3n 0
+ 18.35n 1.8 22.3n 1.8 22.35n 0 26.3n 0 26.35n 1.8 30.3n 1.8 30.35n 0 34.3n 0
+ 34.35n 1.8 38.3n 1.8 38.35n 0 42.3n 0 42.35n 1.8 50.3n 1.8 50.35n 0 54.3n 0
+ 54.35n 1.8 58.3n 1.8 58.35n 0 62.3n 0 62.35n 1.8 70.3n 1.8 70.35n 0 82.3n 0
+ 82.35n 1.8 98.3n 1.8 98.35n 0 110.3n 0 110.35n 1.8 114.3n 1.8 114.35n 0 126.3n 0
+ 126.35n 1.8 142.3n 1.8 142.35n 0 154.3n 0 154.35n 1.8)
vqn11 qn11 0 pwl(0n 1.8 6.3n 1.8 6.35n 0 10.3n 0 10.35n 1.8 14.3n 1.8 14.35n 0 18.3n 0
+ 18.35n 1.8 22.3n 1.8 22.35n 0 26.3n 0 26.35n 1.8 30.3n 1.8 30.35n 0 34.3n 0
+ 34.35n 1.8 38.3n 1.8 38.35n 0 46.3n 0 46.35n 1.8 50.3n 1.8 50.35n 0 54.3n 0
+ 54.35n 1.8 58.3n 1.8 58.35n 0 62.3n 0 62.35n 1.8 70.3n 1.8 70.35n 0 82.3n 0
+ 82.35n 1.8 98.3n 1.8 98.35n 0 110.3n 0 110.35n 1.8 114.3n 1.8 114.35n 0 126.3n 0
+ 126.35n 1.8 142.3n 1.8 142.35n 0 154.3n 0 154.35n 1.8)
vqn12 qn12 0 pwl(0n 1.8 6.3n 1.8 6.35n 0 10.3n 0 10.35n 1.8 14.3n 1.8 14.35n 0 18.3n 0
+ 18.35n 1.8 22.3n 1.8 22.35n 0 26.3n 0 26.35n 1.8 30.3n 1.8 30.35n 0 34.3n 0
+ 34.35n 1.8 42.3n 1.8 42.35n 0 46.3n 0 46.35n 1.8 50.3n 1.8 50.35n 0 54.3n 0
+ 54.35n 1.8 58.3n 1.8 58.35n 0 62.3n 0 62.35n 1.8 70.3n 1.8 70.35n 0 86.3n 0
+ 86.35n 1.8 98.3n 1.8 98.35n 0 126.3n 0 126.35n 1.8 138.3n 1.8 138.35n 0 154.3n 0
+ 154.35n 1.8)
vqn13 qn13 0 pwl(0n 1.8 6.3n 1.8 6.35n 0 10.3n 0 10.35n 1.8 14.3n 1.8 14.35n 0 18.3n 0
+ 18.35n 1.8 22.3n 1.8 22.35n 0 26.3n 0 26.35n 1.8 30.3n 1.8 30.35n 0 38.3n 0
+ 38.35n 1.8 42.3n 1.8 42.35n 0 46.3n 0 46.35n 1.8 50.3n 1.8 50.35n 0 54.3n 0
+ 54.35n 1.8 58.3n 1.8 58.35n 0 62.3n 0 62.35n 1.8 70.3n 1.8 70.35n 0 86.3n 0
+ 86.35n 1.8 98.3n 1.8 98.35n 0 126.3n 0 126.35n 1.8 138.3n 1.8 138.35n 0 154.3n 0
+ 154.35n 1.8)

* Logic and its bridges
ain [clk rst_n qp13 qp12 qp11 qp10 qp9 qp8
+ qp7 qp6 qp5 qp4 qp3 qp2 qp1 qp0
+ qn13 qn12 qn11 qn10 qn9 qn8 qn7 qn6
+ qn5 qn4 qn3 qn2 qn1 qn0]
+ [clk_d rst_n_d qp13_d qp12_d qp11_d qp10_d qp9_d qp8_d
+ qp7_d qp6_d qp5_d qp4_d qp3_d qp2_d qp1_d qp0_d
+ qn13_d qn12_d qn11_d qn10_d qn9_d qn8_d qn7_d qn6_d
+ qn5_d qn4_d qn3_d qn2_d qn1_d qn0_d] to_logic
alogic [clk_d rst_n_d qp13_d qp12_d qp11_d qp10_d qp9_d qp8_d
+ qp7_d qp6_d qp5_d qp4_d qp3_d qp2_d qp1_d qp0_d
+ qn13_d qn12_d qn11_d qn10_d qn9_d qn8_d qn7_d qn6_d
+ qn5_d qn4_d qn3_d qn2_d qn1_d qn0_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d valid_d] bucketphase_logic
aout [code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ [code5 code4 code3 code2 code1 code0 valid] to_analog

.control
tran 20p 162n
linearize v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)

* Expected code and valid 2 ns after each rising edge
compose expected_code values 0 0 0 0 0 0 0 3 3 3 3 3 3 3 3 3 3 3 3 (-20) (-20) (-20) (-20) (-20) (-20) (-20) (-20) (-20) (-20) (-20) (-20) 20 20 20 20 20 20 20 20 20
compose expected_valid values 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1

* Compare every cycle
let step = time[1] - time[0]
let errors = 0
let checked = 0
let edge_index = 0
while edge_index < 40
  let sample = floor((4n + 4n * edge_index) / step + 0.5)
  let code = (v(code4)[sample] gt 0.9) * 16 + (v(code3)[sample] gt 0.9) * 8
  let code = code + (v(code2)[sample] gt 0.9) * 4 + (v(code1)[sample] gt 0.9) * 2
  let code = code + (v(code0)[sample] gt 0.9) - (v(code5)[sample] gt 0.9) * 32
  let valid_bit = v(valid)[sample] gt 0.9
  if valid_bit ne expected_valid[edge_index]
    let errors = errors + 1
  end
  if expected_valid[edge_index] & (code ne expected_code[edge_index])
    let errors = errors + 1
  end
  let checked = checked + 1
  let edge_index = edge_index + 1
end
echo "cycles_checked = $&checked"
echo "errors = $&errors"
.endc

.end
