Decoder logic flow
==================

The decoder logic (``bucketphase_logic``) is placed and routed by the stock
OpenROAD-flow-scripts flow of the kit (``$FLOW_HOME``, platform ``sky130hd``,
cells ``sky130_fd_sc_hd``). The flow synthesises the RTL, builds the clock
tree, repairs setup and hold at a slow and a fast library, routes, inserts
fill cells and writes the GDS and DEF. KLayout then checks the GDS against the
platform's rule deck, and a timing session reads the routed design with its
extracted parasitics and the committed constraints and reports the worst
setup and hold paths at both libraries.

Running the flow
----------------

You run the flow from the project's root with::

   make -s flow

The target runs the flow in an emptied ``build/flow`` whenever the routed
netlist is missing or older than the RTL, ``flow/config.mk``, the constraints
or ``bucketphase/flow.py``. It then checks and times the routed design and
prints its figures as ``name = value`` lines. The ``flow`` bench of
``signoff/bucketphase.toml`` runs the same target. A lock on
``build/flow.lock`` keeps the flow, its checks and the power estimate below
from reading a folder that another of them is rebuilding. These are the
figures:

==========================  ==================================================
Figure                      Meaning
==========================  ==================================================
``setup_slack_ns``          worst setup or recovery slack of the two libraries
``hold_slack_ns``           worst hold or removal slack of the two libraries
``route_violations``        ``drc_violations`` plus ``antenna_nets``
``drc_violations``          violations left by the detailed router
``antenna_nets``            nets that break the antenna rule (``check_antennas``)
``antenna_pins``            pins that break the antenna rule
``klayout_drc_violations``  violations of the platform's KLayout rule deck
``setup_slack_slow_ns``     and the other three: each check at each library
``cells``, ``area_um2``     cells other than fill and tap cells, and their area
``cpu_s``                   CPU seconds of the target, the flow included when it ran
==========================  ==================================================

The routed design is left in ``build/flow/results/sky130hd/bucketphase_logic/base``
(``6_final.gds``, ``6_final.def``, ``6_final.v``, ``6_final.spef``), the
worst paths in ``build/flow/reports/sky130hd/bucketphase_logic/base`` (``setup_slow.rpt``,
``hold_fast.rpt`` and so on), and every step's log under ``build/flow/logs``.
The figures are read from the reports and logs by ``bucketphase/flow.py``,
which fails when a report is missing or cannot be read.

Settings
--------

The design's settings are in ``flow/config.mk`` and its constraints in
``flow/bucketphase_logic.sdc``.

==========================  ==================================================
Setting                     Value
==========================  ==================================================
Synthesis front end         ``read_slang``, adders mapped by ABC
Corners                     ``slow``: ``sky130_fd_sc_hd__ss_100C_1v60``,
                            ``fast``: ``sky130_fd_sc_hd__ff_n40C_1v95``
Clock                       4 ns (250 MHz) on ``clk``, 0.15 ns input transition,
                            propagated after the tree is built
Derate                      1.05 late, 0.95 early, cells and nets
Core utilisation            35 %
Placement density           0.55
Repair margins              0.4 ns setup, 0.05 ns hold
Router seed                 ``OR_SEED = 1``
Threads                     ``NUM_CORES = 2``
==========================  ==================================================

The platform's adder map is left out. With it, the code subtraction became a
ripple of full-adder cells and the routed logic missed setup by 0.71 ns at
the slow library (see the failure notes).

Input delays
------------

The sampler words (``q_p``, ``q_n``) come from the ring samplers, which are
clocked through the clock buffer from the ``clk`` pin. The logic's own clock
(``clk_logic``) comes out of the same buffer, so both are referred to the
rising edge at the ``clk`` pin. The constraints count every time from the
logic's ``clk`` port, which sees the edge later by the buffer's delay to
``clk_logic``, and the logic's clock tree adds its own latency after that
port. The input delays are therefore:

==================  ========  ===============================================
Delay               Value     Derivation
==================  ========  ===============================================
maximum             0.90 ns   latest sampler clock-to-output from ``clk``
minimum             0.15 ns   earliest clock-to-output from ``clk``, less the
                              longest delay from ``clk`` to ``clk_logic``
==================  ========  ===============================================

The maximum is pessimistic by the buffer's delay, which costs setup slack at
the inputs only. The minimum pairs the fastest flip-flop with the slowest
buffer, so hold is judged against the latest logic clock that any corner
gives. The transitions on the sampler words are 0.26 to 0.41 ns, the rise
times that the ring sampler's schematic gives for its output stage into its
wire and a logic input.

The times come from the ``sampler`` bench (schematic flip-flop and clock
buffer, 75 ps clock edges through 50 ohm, 20 fF on ``clk_logic``), run by
``signoff sim signoff/bucketphase.toml sampler --corner tt,fast_hot,slow_cold``
on this revision:

==========  ======================  ======================  ===================
Corner      clock-to-output, first  clock-to-output, last   ``clk`` to
                                                            ``clk_logic``
==========  ======================  ======================  ===================
slow_cold   653 ps                  899 ps                  253 ps
tt          499 ps                  664 ps                  205 ps
fast_hot    412 ps                  517 ps                  179 ps
==========  ======================  ======================  ===================

The twelve crossed corners of ``make crossings`` gave clock-to-output times of
412 to 899 ps as well. They did not measure the buffer's delay to ``clk_logic``.

Results
-------

The figures below come from the ``flow`` bench, run by
``signoff sim signoff/bucketphase.toml flow --corner tt`` on this revision
(routed layout, parasitics extracted by OpenRCX with the platform's rules).
The run, which rebuilt the flow from an empty folder, took 322 CPU seconds
and 4.2 minutes of wall time.

==========================  ==============  ==============
Quantity                    slow            fast
==========================  ==============  ==============
Setup slack                 0.385 ns        2.446 ns
Hold slack                  0.402 ns        0.180 ns
==========================  ==============  ==============

==========================  ==================================================
Quantity                    Value
==========================  ==================================================
Cells (without fill, tap)   297
Cell area                   3137 um²
Core area                   6756 um² (die 7323 um²)
Detailed-route violations   0
Antenna violations          0 nets, 0 pins
KLayout rule violations     0
==========================  ==================================================

The worst setup path runs from a phase register through the modulo-28 step to
the advance register of the same ring. The worst input path has 0.713 ns of
setup slack at the slow library. The worst hold path runs from a sampler word
to a phase register at the fast library, through the input buffer that the
flow sized to a delay cell. The removal check of the synchronised reset has
0.182 ns. The clock tree's latency is 0.51 to 0.58 ns at the slow library and
0.21 to 0.24 ns at the fast one.

The analog corners lie inside the two libraries: slow_cold runs at 1.71 V
against the slow library's 1.60 V, and fast_hot at 1.89 V and 85 C against
the fast library's 1.95 V and -40 C.

The row ``flow_violations`` counts the detailed router's violations and the
antenna nets. The KLayout check runs on one thread, from a copy of the
platform's deck, and is printed beside them. The flow's LVS is not run,
because its ``make lvs`` fails as installed.

Power
-----

You get the logic's power with ``make logic-power VCD=path``, optionally
limited to the window ``FROM_NS`` to ``TO_NS``. The VCD is the one that a
co-simulation writes when its d_cosim model is given the extra argument
``"+vcd+path"`` in ``sim_args``, as the ``power`` bench does. The target
depends on the routed netlist, so it runs the flow first when that is missing
or out of date. It then proceeds as follows:

#. The changes of the logic's ports (``clk``, ``rst_n``, ``q_p``, ``q_n``) are
   read from the VCD and replayed on the routed netlist (``6_final.v``) in
   Icarus with the kit's cell models (``FUNCTIONAL``).
#. The netlist's ``code`` and ``valid`` are compared, 1 ps before every rising
   clock edge, with the values that the co-simulated RTL held then. A single
   difference, or no edge compared, fails the target.
#. OpenSTA reads the routed netlist, its SPEF and the flow's constraints at the
   typical library (``sky130_fd_sc_hd__tt_025C_1v80``), takes the activity of
   every cell pin from the gate-level VCD, and reports the power.

The cell models have no delays, so the estimate holds no glitch power. The
flip-flops are given 10 ps from clock to output, so that the clock tree,
which has no delay either, cannot race them. The target prints ``logic_mw``,
its internal, switching and leakage parts, ``annotated_pct`` (the share of
pins whose activity came from the gate-level run) and ``edges_checked``.

In the ``power`` bench, run by
``signoff sim signoff/bucketphase.toml power --corner tt`` on this revision
(extracted vi_ring, the other blocks' schematics, routed logic), the logic
took 1.849 mW over the window from 40 to 288 ns, with all 1008 pins
annotated and 73 clock edges compared without a difference:

==========================  ==============
Part                        Power (mW)
==========================  ==============
Sequential cells            0.569
Combinational cells         0.908
Clock tree                  0.372
Total                       1.849
==========================  ==============

The bench's run took 194 CPU seconds, the flow not included, because its
netlist was up to date. The synthesised netlist without wires, whose activity
came from its 37 port pins only (3.6 %) and was propagated by OpenSTA through
the rest, gave 1.813 mW in the earlier sign-off run recorded in the README.

