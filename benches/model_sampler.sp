Model block runs: sampler flip-flop threshold after each decision

.include ${header}
.include ${netlist}

* supply
vsupply vdd 0 {vdd}

* clock from 50 ohm with 75 ps edges, rising at 2 ns and every 4 ns after
vclock clock_source 0 pulse(0 {vdd} 1.9625n 75p 75p 1.925n 4n)
rclock clock_source clk 50
xbuffer vdd 0 clk clk_p clk_n clk_logic bucketphase_clock_buffer
* the other 13 flip-flops on clk_p, the other sampler and the logic
cclkp clk_p 0 56f
cclkn clk_n 0 60f
clogic clk_logic 0 20f

* ring nodes, a slow differential ramp up and back about their common mode
vplus plus_source 0 pwl(${plus})
vminus minus_source 0 pwl(${minus})
rplus plus_source plus 4k
rminus minus_source minus 4k

* flip-flop under test, loaded by a logic input
xflop vdd 0 clk_p plus minus q bucketphase_ring_sampler_flop
cq q 0 2f

.control
set wr_singlescale
set wr_vecnames
save v(clk_p) v(q) v(plus_source) v(minus_source)
* Default solver without bypass, 20 ps steps: with KLU, bypass and 100 ps steps the
* flip-flop's decisions toggled at random within 2 mV of its threshold.
tran 20p ${stop} 0 20p
wrdata model_sampler.txt v(clk_p) v(q) v(plus_source) v(minus_source)
echo "bp: ramp = 1"
.endc
.end
