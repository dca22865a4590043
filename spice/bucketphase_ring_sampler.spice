* bucketphase_ring_sampler: sense-amplifier flip-flops on the ring phases

* Sense-amplifier flip-flop
* q rises when plus is above minus at the rising edge of clk, and holds until the next edge.
.subckt bucketphase_ring_sampler_flop vdd vss clk plus minus q

* local clock inverter
* n 0.6 um: its falling edge starts evaluation, 50 to 60 ps into the flop's own gates
xclkn clk_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* p 0.6 um: only starts the reset, which has half a cycle to finish
xclkp clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* tail switch
* 3 um: the pair sources stay within 0.15 V of vdd at peak current
xtail tail clk_bar vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* input pair
* The plus device feeds the sense_m side, because the lower gate draws more current.
* 6 x 0.15 um: about 8 mV of the 9 to 10 mV offset sigma, for 3 to 8 fF on each ring node
xinplus stack_m plus tail vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xinminus stack_p minus tail vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* regenerative pair
* The pfet threshold mismatch reaches the input divided by only about two, because the
* stack nodes rise close to the tail before the nfets regenerate. Area at minimum length
* helps. A longer length or the lvt pfet raised the offset instead.
* p 3 um: about 4.5 mV of offset sigma
xcrosspp sense_p sense_m stack_p vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xcrosspm sense_m sense_p stack_m vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* n 1 um: about 2 mV of offset sigma
xcrossnp sense_p sense_m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrossnm sense_m sense_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output reset
* The stack nodes have no reset switch, which saves two devices and some kickback.
* They settle near the pfet threshold through the regenerative pfets either way.
* minimum: half a cycle to discharge a few fF
xresetp sense_p clk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetm sense_m clk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* local wiring
csensep sense_p vss 0.5f
csensem sense_m vss 0.5f
cqbar q_bar vss 0.5f

* NOR latch
* Each sense output drives the pfet at the vdd end of its stack. That pfet is on with
* no drain-source voltage in either latch state, so its gate charge does not depend on
* the last decision. With the stack order swapped the hysteresis was over 20 mV.
* n minimum: the only sense load that still depends on the latch state
xsetn q_bar sense_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* n minimum: holds the state only
xsetfbn q_bar q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* p 1 um in series: q rises in 0.26 to 0.41 ns (10 to 90 %) into its wire and a logic input
xsetp q_bar_stack sense_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsetfbp q_bar q q_bar_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same sizes on the q side
xclearn q sense_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclearfbn q q_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclearp q_stack sense_m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclearfbp q q_bar q_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bucketphase_ring_sampler_flop

* Fourteen flip-flops
* Flip-flop j compares ph[j] with its complement ph[j+14]. Each is its own instance
* so that mismatch is drawn for each.
.subckt bucketphase_ring_sampler vdd vss clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13
+ ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13
xflop0 vdd vss clk ph0 ph14 q0 bucketphase_ring_sampler_flop
xflop1 vdd vss clk ph1 ph15 q1 bucketphase_ring_sampler_flop
xflop2 vdd vss clk ph2 ph16 q2 bucketphase_ring_sampler_flop
xflop3 vdd vss clk ph3 ph17 q3 bucketphase_ring_sampler_flop
xflop4 vdd vss clk ph4 ph18 q4 bucketphase_ring_sampler_flop
xflop5 vdd vss clk ph5 ph19 q5 bucketphase_ring_sampler_flop
xflop6 vdd vss clk ph6 ph20 q6 bucketphase_ring_sampler_flop
xflop7 vdd vss clk ph7 ph21 q7 bucketphase_ring_sampler_flop
xflop8 vdd vss clk ph8 ph22 q8 bucketphase_ring_sampler_flop
xflop9 vdd vss clk ph9 ph23 q9 bucketphase_ring_sampler_flop
xflop10 vdd vss clk ph10 ph24 q10 bucketphase_ring_sampler_flop
xflop11 vdd vss clk ph11 ph25 q11 bucketphase_ring_sampler_flop
xflop12 vdd vss clk ph12 ph26 q12 bucketphase_ring_sampler_flop
xflop13 vdd vss clk ph13 ph27 q13 bucketphase_ring_sampler_flop

* clock spine wire
* About 130 um of met2 past the fourteen flip-flops at 0.15 fF/um.
cclock clk vss 20f

* output wires
* About 50 um each to the logic at 0.15 fF/um.
cq0 q0 vss 7.5f
cq1 q1 vss 7.5f
cq2 q2 vss 7.5f
cq3 q3 vss 7.5f
cq4 q4 vss 7.5f
cq5 q5 vss 7.5f
cq6 q6 vss 7.5f
cq7 q7 vss 7.5f
cq8 q8 vss 7.5f
cq9 q9 vss 7.5f
cq10 q10 vss 7.5f
cq11 q11 vss 7.5f
cq12 q12 vss 7.5f
cq13 q13 vss 7.5f
.ends bucketphase_ring_sampler
