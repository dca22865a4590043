Decoder logic timing
====================

The decoder logic (``bucketphase_logic``) takes the two sampler words, removes
single bubbles, encodes each ring's phase, forms the phase advance of each ring
modulo 28 and subtracts the two advances. Each of these three steps ends in a
register, and a two-flop synchroniser releases the reset. The figures below
come from a synthesised netlist at the slow library. The netlist has no
placement, no clock tree and no wires. The routed logic, with the sampler's
measured clock-to-output times as input delays and a propagated clock, is
timed by the OpenROAD flow (see Decoder logic flow), and its figures are the
ones that the flow rows judge.

Results
-------

=========================  ==========================================
Quantity                   Value
=========================  ==========================================
Library                    ``sky130_fd_sc_hd__ss_100C_1v60``
Clock period               4 ns (250 MHz), ideal clock
Derate                     1.05 late, 0.95 early
Input delay on q_p, q_n    1.2 ns
Setup slack                0.730 ns
Hold slack                 0.562 ns
Cells                      323
Flip-flops                 41
Cell area                  2484 um²
=========================  ==========================================

The worst setup path starts at a sampler word, passes the bubble filter and
the edge encoder, and ends at the phase register. Its slack falls one for one
with the input delay, so the logic meets setup at this corner for a sampler
clock-to-output time of up to about 1.9 ns. The worst flop-to-flop setup slack
is 1.18 ns. The hold figure is the removal check of the synchronised reset at
the decoder flip-flops. The worst flop-to-flop hold slack is 0.648 ns.

How the figures were made
-------------------------

You can reproduce the table from the project's root with::

   make logic-timing

The target prints the input delay, the slacks, the cell and flip-flop counts
and the area as ``name = value`` lines, and leaves the netlist, the Yosys log
and the OpenSTA report in ``build/logic_timing``. The input delay stands for the
sampler's clock-to-output time from the ``clk`` pin. The sampler bench measured
0.41 to 1.09 ns over the three analog corners at a 0.4 V input common mode, and
up to 1.22 ns at slow_cold with a 0.6 V common mode (schematic, ``benches/sampler.sp``
and scratch runs of the same deck), so 1.2 ns covers all but the last case, which
still leaves 0.71 ns of setup slack. Those times were taken with overdrives
down to 1 mV. The deck now stops at 20 mV beyond the measured threshold, so that
every mismatch draw toggles, and its latest time at fast_hot fell from 548 to
517 ps. The project row ``sampler_clock_to_output`` holds the latest time to 1.2 ns at every
corner, and the sign-off run of the README read 0.90, 0.66 and 0.52 ns at slow_cold, tt and
fast_hot. The flow takes the latest of these times as its maximum input delay, and
the earliest, less the clock buffer's delay to ``clk_logic``, as its minimum
(see Decoder logic flow). To try another delay,
pass it in nanoseconds::

   make logic-timing INPUT_DELAY_NS=1.5

Yosys reads the RTL with ``read_slang``, runs ``synth -flatten``, maps the
flip-flops and then maps the logic with ABC against a 1.5 ns delay target,
with buffering and gate sizing to the same target. The low-power isolation
cells (``lpflow``) and the probe cells are excluded from mapping. OpenSTA then
times the netlist with these constraints:

=========================  ==========================================
Constraint                 Value
=========================  ==========================================
``q_p``, ``q_n``           input delay as above, driven by ``buf_1``
``rst_n``                  false path, driven by ``buf_1``
``code``, ``valid``        output delay 0 ns, load 10 fF
=========================  ==========================================

``rst_n`` is a false path because it only reaches the reset synchroniser.
The synchroniser's output is timed as usual, through the recovery and removal
checks of every flip-flop it clears.

The logic's power is estimated on the routed netlist (see Decoder logic flow).
