Design failures
===============

Each note gives what failed, its cause and the fix. The notes also stand as the record of
attempts for any specification row that is still unmet. Figures are from schematic runs at the
corner named.

Ring far too fast at the planned current
----------------------------------------

A first ring of near-minimum LVT inverters ran at 742 MHz from 250 uA, with its rail at 1.1 V
(tt, ideal current into the rail, exploration deck). The node capacitance was about 11 fF, where
130 MHz at 250 uA needs about 90 fF. The current per half was lowered to about 100 uA and the
inverters were widened and lengthened (PMOS 6.5/0.5 um, NMOS 3.25/0.25 um), which puts the
zero-input ring near 130 MHz with a 0.73 V rail.

Parallel resistor legs drawn with ``m`` were single resistors
-------------------------------------------------------------

The kit's res_high_po is a subcircuit of two resistors and two capacitors, and ngspice applies
neither ``m`` nor ``mult`` to it. A leg written as eight parallel units carried the current of
one (tt, operating point). The bias-trim legs now use the kit's fixed widths, which double in
turn (0.35, 0.69, 1.41, 2.85 um), so each leg is one resistor.

Bias trim could not reach the slow corner
-----------------------------------------

With a bank of R = Ru/(16 + enabled legs), the btrim search at slow_cold ended at code 0 with the
zero-input ring at 111 MHz instead of 130 MHz (ring bench, 27 C and 1.8 V search). The bank's
range of 1.92 was centred too close to the slow end. The bank became R = Ru/(12 + enabled legs),
a range of 2.25, and the ring's capacitance was cut by 13 %. The search now ends at code 1
(slow_cold), 6 (tt) and 10 (fast_hot).

Search state lost across ``reset``
----------------------------------

The first btrim search in ngspice's control language kept its code in vectors, which vanished
after each ``reset`` and ``tran`` because every transient makes a new plot. The search state is
now kept in control variables (``set``), and only the measured frequency lives in the plot.

Sub-ring phase read 80.5 degrees with the real sampler load
-----------------------------------------------------------

With the ring sampler as load, one pair of nodes over four or five ring cycles gave a sub-ring lag
of 80.5 degrees at one input (tt, 85 C), where the stub load had given 90.0. Each sampler decision
kicks every ring node, so a short window on one pair is noisy. The ring bench now averages the lag
over all seven pairs of sub-ring A and B nodes and holds each input for 160 ns.

Ring span falls with temperature
--------------------------------

At each corner the span is about 16 % lower at 85 C than at 0 C (tt: 149.6 and 125.6 MHz), while
the zero-input frequency falls only 6 %. The ring's frequency curve flattens when hot, because
its rail sits lower at low current and its mobility falls at high current. A V/I twice as wide
(less of V_eff from 1/gm) changed the span by under 1 MHz at slow_cold. This is not fixed. The
sensitivity table in the README records the spread, and the corners close in later work.
