* bucketphase_analog: analog top

.subckt bucketphase_analog vdd vss vinp vinn vcm clk bt0 bt1 bt2 bt3 bt4 tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11 qp12 qp13
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 qn12 qn13
+ clk_logic

* bias and trim
xbias vdd vss vcm vlim rail_p rail_n bt0 bt1 bt2 bt3 bt4 tr0 tr1 tr2 tr3 tr4 tr5 tr6 tr7 bucketphase_replica_bias

* halves
xhalfp vdd vss vinp rail_p vlim bt0 bt1 bt2 bt3 bt4
+ php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15 php16 php17 php18 php19 php20 php21 php22 php23 php24 php25 php26 php27 bucketphase_vi_ring
xhalfn vdd vss vinn rail_n vlim bt0 bt1 bt2 bt3 bt4
+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15 phn16 phn17 phn18 phn19 phn20 phn21 phn22 phn23 phn24 phn25 phn26 phn27 bucketphase_vi_ring

* samplers
xsamplep vdd vss clk_p
+ php0 php1 php2 php3 php4 php5 php6 php7 php8 php9 php10 php11 php12 php13 php14 php15 php16 php17 php18 php19 php20 php21 php22 php23 php24 php25 php26 php27
+ qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qp8 qp9 qp10 qp11 qp12 qp13 bucketphase_ring_sampler
xsamplen vdd vss clk_n
+ phn0 phn1 phn2 phn3 phn4 phn5 phn6 phn7 phn8 phn9 phn10 phn11 phn12 phn13 phn14 phn15 phn16 phn17 phn18 phn19 phn20 phn21 phn22 phn23 phn24 phn25 phn26 phn27
+ qn0 qn1 qn2 qn3 qn4 qn5 qn6 qn7 qn8 qn9 qn10 qn11 qn12 qn13 bucketphase_ring_sampler

* clock
xclock vdd vss clk clk_p clk_n clk_logic bucketphase_clock_buffer

* wire loads
cwinp vinp vss 10f $ pin to V/I gate, about 50 um
cwinn vinn vss 10f
.ends bucketphase_analog
