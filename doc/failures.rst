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
a range of 2.25, and the ring's capacitance was cut by 13 %. The search still ended at code 0 at
slow_cold once the degeneration had been lengthened for the span, so the whole bank (both
degenerations, the replica and the reference) was shortened by 16 %, which moves every code by
about five steps and leaves the trimmed operating point where it was. The search now ends at
code 3 at slow_cold and 7 at tt.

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
over all seven pairs of sub-ring A and B nodes, held for 160 ns at each input when this was found
and for 70 to 110 ns since.

Ring span falls with temperature
--------------------------------

At each corner the span is 15 to 17 % lower at 85 C than at 0 C (tt: 148.3 and 124.9 MHz in the
signoff run recorded in the README), while the zero-input frequency falls only 6 %. The ring's frequency curve flattens when hot, because
its rail sits lower at low current and its mobility falls at high current. A V/I twice as wide
(less of V_eff from 1/gm) changed the span by under 1 MHz at slow_cold (ring bench, an earlier
sizing). This is not fixed. Every span is still inside 120 to 150 MHz (120.9 MHz at fast_hot and
85 C is the closest), and the sensitivity table in the README records the spread for later work.

Every code read zero in the first whole-circuit run
---------------------------------------------------

The first ``sndr`` run gave 267 valid codes, all zero (tt). The adc_bridge models into d_cosim
had separate low and high thresholds, so each analog edge passed through x, and Icarus saw two
rising clock edges for every real one. Both samples of a pair decode the same phase, so every
difference was zero. Each bridge now has a single threshold at vdd/2.

The first tone was at full scale
--------------------------------

The ``sndr`` bench first drove 0.4 V peak differential, which is 0 dBFS, and read 45.1 dB with
HD3 at -45.1 dBc and a 15.7 LSB tone (tt). The function that builds the tone takes the differential
peak, half of it on each pin, and the bench now asks it for 0.2 V (-6 dBFS). The next run of the
same bench gave 58.1 dB, HD3 at -59.2 dBc and a 7.9 LSB tone (tt, before the last bias rescaling).

Wrong-mode starts never read as locked
--------------------------------------

The first ``startup`` runs reported no lock from any start (tt). The ring had in fact settled near
90 degrees within a few cycles, but the lag of one node pair, taken cycle by cycle, swung by
+/- 11 degrees with the sampler's kickback, so the rule that every cycle lies within 90 +/- 6
degrees never held. Lock is now judged on the lag averaged over the seven node pairs and over
four ring cycles.

The logic's activity window ran past its VCD
--------------------------------------------

``make logic-power`` refused the power bench's VCD because the last logic change came at
294.8 ns and the window asked for 296 ns (tt). The window now stops two clocks before the end of
the transient.

The logic's co-simulation does not survive ``reset``
----------------------------------------------------

The first ``trim`` bench ran the searches and the 64 confirming codes in one ngspice session, as
planned, and ``valid`` never rose in the confirming run (tt and fast_hot). A small deck that runs
the logic's co-simulation, resets and runs it again hung in its second transient. The Icarus
simulation behind d_cosim is started once and is not restarted by ``reset``. The searches now run
in a first session whose netlist leaves out the logic and its bridges, and the codes are taken in
a second session of the same circuit and seed. Both sessions print the threshold offset
(``delvto``) of seven devices spread over the halves, the replica and the samplers, and the bench
fails unless every one agrees.

Sampler hysteresis over 20 mV
-----------------------------

A first ring_sampler flip-flop, with the sense outputs driving the pfet at the output end of each
NOR stack, shifted its decision threshold by more than 20 mV between a prior 1 and a prior 0
(``sampler`` bench, tt). That pfet's channel charge depended on the latch state. The sense outputs
now drive the pfet at the vdd end, whose channel sits at zero drain-source voltage in either state,
and the shift is 0.02 to 0.10 mV at the three corners.

Synthesised logic missed setup
------------------------------

The first synthesis of the decoder missed setup by 1.2 ns at ss_100C_1v60 with 5 % derate, and by
0.9 ns with the final RTL and Yosys's plain ``abc``, where the 6-bit subtract became a slow chain
of majority cells (``make logic-timing``, synthesised netlist without wires). ABC now maps against
a 1.5 ns delay target with buffering and gate sizing, which gives +0.73 ns.

Routed logic missed setup through full-adder cells
--------------------------------------------------

The first run of the stock OpenROAD flow on the logic missed setup by 0.71 ns at
ss_100C_1v60 with 5 % derate (``make flow``, routed layout). The platform's adder map
had turned the code subtraction into a ripple of ``fa_2`` cells of about 0.75 ns a bit at that
library, which the flow's repair does not restructure. The flow now leaves the adder map out,
so ABC maps the subtraction, and a setup repair margin of 0.4 ns raised the worst slack from
0.19 to 0.39 ns.

ngspice warnings passed as results
----------------------------------

A bench deck that printed a vector which did not exist still exited 0, because ngspice only warns
("vector ... is not available"). The runner in ``bucketphase/sim.py`` looked for error lines only,
so a failed measurement could have passed. It now also fails on that warning, on a missing
variable, on a failed ``meas`` and on an out-of-interval measure, and a test covers it.

Overload wrapped the code
-------------------------

With the pins at the rails nothing bounded the V/I current, and the fast ring ran at 258 to
306 MHz, past fs (``overload`` bench, schematic, the three corners). Its phase step wrapped
modulo 28, so the code read -14 to -18 LSB short of full scale, with the wrong sign at slow_cold.
A PMOS (``xlim``) now sits between vdd and the degeneration bank. Its gate comes from a diode
fed by a mirror of the reference, so it saturates near 2.3 times the trimmed reference current
and follows the bias trim. The replica carries a half-size copy, so that vcm accounts for its
drop.

The first current limit ate the span
------------------------------------

An 80/0.25 um limit device dropped about 150 mV at the zero-input current and compressed the
+FS end, so the span read 100 to 117 MHz at the three corners (ring bench, schematic with 10 fF
phase wiring). The device runs in strong inversion, where its triode resistance adds to the
degeneration and rises with temperature. It was widened four times (320/0.25 um), with its diode
and replica copy, and the degeneration was shortened.

Span still fell 13 % from 0 to 85 C
-----------------------------------

The ring's frequency per unit current falls when hot, and so does the V/I's transconductance, so
the span fell 13 % from 0 to 85 C at tt (first circuit, 15 to 17 %). Tried on one half at tt
with the bias trim held (exploration decks, schematic): a V/I twice as wide (-18 %), regular-Vt
ring NMOS (-20 %), regular-Vt ring PMOS (+6 %, but a 1.26 V rail that the headroom cannot
take), ring PMOS twice as wide (-18 %), ring PMOS at 0.35, 0.75 and 1 um length (-15, -21 and
-13 %), ring NMOS of 2.5 and 6.5 um (-16 and -15 %), and the ring PMOS bulk on vdd (-11 %).
The bulk on vdd was kept. With the current limit and the extracted ring the fall is 11 to 13 %
at every corner (ring bench, extracted).

Four bits of bias trim could not span the corners
-------------------------------------------------

With the current limit and 10 fF of phase wiring, the 4-bit search ended at codes 5, 10 and 14 of
15 at slow_cold, tt and fast_hot (ring bench, schematic). The resistor corner (1.34) times the
ring's speed spread (1.19 to 1.3) needs a range of about 1.7 in resistance, and R = Ru/(12 +
legs) over codes 3 to 12 gives 1.6 with no room for mismatch, while a smaller fixed part makes
the steps too coarse for the span (9 % a step). The trim became 5 bits with R = Ru/(16 + legs),
legs of 1, 2, 4, 8 and 16 units and 16 fixed units.

The bias current followed the supply
------------------------------------

The reference I = (vdd - Vgs)/Rref moved 8 % with a 5 % supply step, so a part trimmed at 1.8 V
ran its zero-input ring at 119 MHz at slow_cold and 1.71 V (ring bench, schematic). The reference
now puts one Vgs across Rref: a stack of two diodes fed from vdd, less a follower's Vgs. With
regular-Vt diodes the stack left too little voltage on its feed resistor at 1.71 V and 0 C, and
the ring fell to 113 MHz there (extracted), so the stack and the follower are lvt.

The drawn phase bus made the ring slow
--------------------------------------

The first drawing of vi_ring ran every phase node on its own full-width met2 track. Extraction
gave 30 to 38 fF on each node, mostly coupling between tracks, the ring ran at 86 MHz where the
schematic ran at 140 MHz at the same bias, and the extracted netlist simulated about 8 times
slower. The cell was redrawn as four rows of seven inverters with the ladder in bands between
them, which gives 13.8 to 15.6 fF on every node and simulates 1.2 times slower than the
schematic. The bias bank was then shortened by 30 % for the extracted load.

Floating dummy resistors slowed the runs
----------------------------------------

The dummy resistors beside the ladder and the degeneration bank were left unconnected in the
first drawing, and the extracted netlist gave singular-matrix warnings and slow transients. They
are now shorted and tied to vss.

Wide bank legs broke DRC and LVS
--------------------------------

When the trim bank grew to 5.73 um legs, the switch well stopped short of the new 4 um switch
fingers, whose diffusion then tapped the substrate and put two legs on vss (LVS), and two wide
legs side by side merged with the src strap into large metal within 0.28 um of the V/I's columns
(Magic met1.3a). The well now follows the widest switch, and the wide legs are kept apart.

Lower ring end on a slow_cold draw
----------------------------------

The lower ring end at slow_cold and 0 C and the span at fast_hot and 85 C pull against each
other: a shorter degeneration raises the span and lowers the end, and the span still falls 10 to
12 % from 0 to 85 C. Attempts, each a ring run at the three corners on the extracted vi_ring:

* Degeneration 21.2 um with the first Vgs reference: the end read 35.8 MHz at slow_cold and 0 C,
  because the reference's follower sat in triode at 1.71 V and the zero-input ring fell to
  112 MHz there.
* Degeneration 21.7 um with the follower and its mirror fixed: the end read 46.4 MHz, but the
  span read 111.7 MHz at fast_hot and 85 C.
* Degeneration 17.9 um: span 122.4 to 139.7 MHz and end 40.5 MHz, both met without mismatch.
* The same with the trim target raised from 0.52 to 0.53 fs: the end reads 41.5 MHz without
  mismatch and 39.2 to 43.8 MHz over five draws (sign-off run), so one draw misses 40 MHz, and
  the span reads 120.7 to 128.1 MHz over the five draws at fast_hot and 85 C.

The row stayed in ``signoff/pending`` with the figure of the last attempt until the limit moved
to the ring's foot and the reference was fed from its own mirror. With that circuit the lower end
reads 62.9 MHz on the nominal part at slow_cold and 0 C (ring bench by ``signoff sim``, extracted
vi_ring), and the row is met.

CI over its CPU budget
----------------------

The sign-off run took 357 CPU minutes of benches (529 runs of the reference ring) where CI is to
stay under 200, and the ``trim``, ``sndr`` and ``step`` runs took more than a third of their
``minutes``. Causes: three whole-circuit sessions of held codes on every typical-corner run of
the trim bench, ngspice's default solver, a five-trial binary btrim search in every run, rail
levels on every ring run, and the co-simulated logic. Attempts, each measured in a CI run or on
this host:

* KLU and device bypass: 20 % less CPU on a ring run at tt and 85 C and 15 to 30 % on a
  whole-circuit trim deck of the previous sign-off run cut to 120 ns (both extracted vi_ring), the same btrim codes, frequencies within 0.1 %, SNDR 47.98 dB
  against 47.28 dB. ``option reltol=2e-3`` saved 7 % more on the ring run and was not taken;
  ``trtol``, ``itl4``, the print step and the bridges' delays and edges left the timepoint
  counts of a 120 ns whole-circuit deck as they were, and ``method=gear`` was slower.
* A btrim search along a line through its last two trials (two or three trials instead of
  five), the range-end held codes and the ring's rail levels only where their rows read them,
  32 ns offset trials, and a 40 ps step in ``sndr``: the next CI run took 216.9 CPU minutes of
  benches (325 reference runs) and 234.7 in all. Every run but ``sndr`` (16.5 CPU minutes
  against its original ``minutes`` of 40) took less than a third of its ``minutes``. ``minutes`` had been
  raised for ``sndr``, ``step`` and ``trim`` to bring them under a third; that loosened the
  time-outs and was taken back.
* The co-simulated logic: on a 120 ns whole-circuit deck any XSPICE instance, even one
  adc_bridge on a quiet node, raised the timepoints from 2063 accepted and 265 rejected to 3209
  and 751 with the same ring frequencies, whatever ``trtol`` and ``itl4`` were; no ngspice option
  tried removed it.

A later CI run with the time-outs restored took 224.3 CPU minutes of benches against a
reference run of 33.1 s (407 reference runs) and 243.8 in all; ``sndr`` took 16.1 CPU minutes,
0.40 of its ``minutes``. The total stays 12 to 37 % over its target, depending on the reference
run it is scaled by. The largest single part left is the ten held-code
sessions at the range ends on the trim bench's draws (about 37 CPU minutes).

The cause of the co-simulation's cost was then found in ngspice's log: in any deck that holds an
XSPICE instance, ngspice lowers ``trtol`` from 7 to 1 ("Reducing trtol to 1 for xspice 'A'
devices"), which is why an ``option trtol`` line changed nothing. The variable ``xtrtol`` sets the
value it takes instead. With ``set xtrtol=7`` the 120 ns deck took 2063 accepted and 265 rejected
timepoints, exactly as without any XSPICE instance. At tt (``signoff sim``, extracted vi_ring) the
step, overload and power runs gave the same figures within 0.25 MHz and 0.002 mW in 20 to 36 %
less CPU, the trim runs' held means moved by at most one code in 64, and ``sndr`` read 48.02 dB
(HD3 -49.3 dBc) against 48.35 dB in 770 CPU seconds instead of 967.

The next CI run, with ``xtrtol``, the ring's inner inputs only on the typical corner's draws,
shorter startup windows, a sampler deck with KLU, device bypass and twelve bisection runs, and
the new ``flow`` bench, took 208.3 CPU minutes of benches against a reference run of 34.9 s (359
reference runs, against 407) and 230.2 in all, and ``sndr`` took 15.3 CPU minutes (0.38 of its
``minutes``). The savings measured with five runs on the host shrank with eight: ``sndr`` took 918
CPU seconds there against 770, and the ring runs cost more than in the run before although they
simulate less. A second CI run of the same figures (only the model's plots added) took 189.0 CPU
minutes of benches and 209.9 in all against a reference run of 41.9 s, and ``sndr`` took 13.1
(0.327 of its ``minutes``). Scaled to a reference run of 33.1 s, the two runs give 218 and 166 CPU
minutes, so the targets are met in one run and missed in the other, and neither holds with margin.
A third run, after small changes outside CI, took 176.5 CPU minutes of benches and 194.1 in all
against 33.9 s (189.5 scaled), and ``sndr`` 12.6 (0.315 of its ``minutes``): both targets met, with
little room.

The ``model`` bench then had to join CI, at about 12 CPU minutes for the three corners and as
much again for a planted fault on one of its rows. Its held levels, read over six clock periods
for repeatable figures, cost 13 to 20 % more than before. Room was made in the whole-circuit
sessions, each change measured at tt with its deck before and after run side by side (CPU
seconds) and its figures from ``signoff sim`` (``trim`` with two draws):

.. list-table::
   :header-rows: 1

   * - Change
     - CPU of the session, before and after
     - Figures, before and after
   * - Held zero-input sessions: stop 1.5 ns after the 64th code, average from the first valid
       code, steps up to 500 ps with trtol 14 (288 ns instead of 322)
     - 178.3 s, 118.7 s
     - held means of the nominal part and two draws 0, 0/0/0, -4/-4/-3 and 0, 0/0/-1, -4/-3/-3
       codes in 64; the same btrim and trim codes
   * - Offset search over one ring period, trials stopped at 16 ns instead of 32
     - 183.2 s, 137.9 s (search session)
     - the same codes; last kept difference -0.007, -0.005, -0.060 and -0.006, -0.002, -0.047 LSB
   * - Step bench switched 3.5 ns after the period of its last +0.2 V code and stopped 1.5 ns
       after its last code (588 ns instead of 618)
     - 293.3 s, 270.2 s
     - code step 16.55 and 16.56 LSB

Over CI's 18 held sessions, eight searches and three step runs that is about 25 CPU minutes. The
held sessions' coarser steps were tried on the step bench too and moved its code step to 16.34
LSB, because its two rings run at different frequencies and the steps move them unequally, so
the step bench keeps 100 ps and trtol 7. A largest step of 1 ns took more CPU than 500 ps on a
held session (161 against 149 s), and trtol 25 saved 4 % more than 14. Averaging the held codes
from the fifth valid code or from the first moved the means by one or two codes in 64 on the
sessions above, which is the spread of a 64-code mean itself; the CI run of the results in the
README read -5 codes in 64 where the same code here read -4.

The CI run with the model bench and its fault, on the foot-limit circuit, took 222 CPU minutes in
all (190.4 of benches) against a reference run of 47.9 s, which is 153.5 scaled to the 33.1 s of
the landing before; ``sndr`` took 0.35 of its ``minutes`` there and 0.24 scaled. The host was
slower than before (an earlier clean-clone run of the same circuit read 43.6 s for the reference
run and 224 CPU minutes). On a host as slow as this one, the 200 CPU minutes and the third of
``minutes`` for ``sndr`` are both missed; on one as fast as the last landing's, both are met.

The next clean-clone run, which changed only the model's pin reading, read the reference run as
29.9 s on the same machine, and its benches took about the same CPU as before (199.4 minutes of
benches, 227 in all). So the reference run did not follow the host, and the scaled figure above was
too low: the CPU budget is missed (251 minutes scaled to 33.1 s) and ``sndr`` takes 0.38 of its
``minutes`` unscaled. The largest parts are the trim bench's eight runs (59.0 minutes, each draw
188 s of searches and three held sessions of 125 to 145 s) and the ring bench's 21 runs (57.9
minutes). No further cut was made, because each one left changes a measured figure and needs its
own runs at the corners.

The clean-clone run after it, with the same benches and figures, read the reference run as 35.9 s
and took 208 CPU minutes in all (180.9 of benches), which is 192 scaled to 33.1 s, and ``sndr``
took 0.32 of its ``minutes``. So the budget is met or missed by the host's timing, and a host
three times slower would still overrun ``sndr``'s ``minutes``.

Two cuts of the ``sndr`` run, which would need 13 % less CPU to fall under a third of its
``minutes``, were tried at tt (``signoff sim``, extracted vi_ring, two runs side by side). A
largest step of 50 ps took 827 s instead of 915 and read 52.2 dB with HD3 at -60.5 dBc, and trtol
10 took 843 s and read 60.9 dB with -64.5 dBc, against 57.6 dB and -75.0 dBc in the sign-off run.
Neither was kept: both save too little, and the figures move by several dB. That spread also shows
how much of the raw SNDR and HD3 at 40 ps is numerical, not the circuit's, and both rows keep at
least 10 dB of margin over it.

The clean-clone run with the model's longer record, whose other benches and figures are unchanged,
took 218 CPU minutes in all (185.5 of benches) with a reference run of 47.4 s, 152 scaled, and
``sndr`` took 0.36 of its ``minutes`` (0.25 scaled). Its ``sndr`` run took 14.4 CPU minutes, against
12.6 in the run before on the same deck, which is the host's timing, not the change.

A conditional in the whole-circuit deck broke the kit's parameters
----------------------------------------------------------------

When the bench netlists moved into decks, the first whole-circuit deck left the logic out of the
search session with ngspice's ``.if``. The first ``step`` run on it stopped with "Undefined
parameter [rrdl]" and the like: any ``.if`` in a deck makes ngspice read the SKY130 parameters in
file order, and some are used before they are set. The search session now has a deck of its own
(``benches/trim_search.sp``), and a test checks that it equals ``benches/whole.sp`` without the
logic. The ``step`` run then gave the figures of the run before at tt.

Corrected SNDR below 58 dB
--------------------------

The model (``model`` bench, extracted vi_ring, every block run at the corner) reads the corrected
SNDR of a -3 dBFS tone below 58 dB at tt and fast_hot, with the third harmonic after correction
as its largest term. The mean-code transfer holds a strong fifth order: the V/I current runs
from 41 to 236 µA over full scale at tt, the ring's frequency bends with its current, and the
current limit flattens the V/I current above +0.3 V (25 and 17 µA per 0.1 V there, against 28
near zero). A third-order correction fitted over full scale cannot take the fifth order, and one
fitted over a narrower range is spoilt at 0 and 85 C, because a3 moves between 27 C and the
corner's temperature. Attempts, each a ``signoff sim ... model`` run at the corners named:

* G, a2 and a3 fitted to the held frequencies at the ten fitting inputs (to ±0.42 V): 47.8 dB at
  tt.
* Fitted to the held frequencies at the nine inputs from -0.4 to +0.4 V, read over two ring
  periods: 60.3, 47.9 and 45.7 dB at slow_cold, tt and fast_hot. Read over 1.5 periods: 55.4 and
  47.5 dB at slow_cold and tt. The spread comes from the held frequencies, which the sampler's
  kicks leave about 0.3 % off over so short a window.
* Fitted to the V/I and ring curves of the run at 27 C and 1.8 V, evenly over full scale: 60.1,
  50.6 and 47.6 dB at slow_cold, tt and fast_hot. The same fit over ±0.3 V, printed beside it,
  reads 50.9, 61.5 and 53.8 dB. With the noise estimate below corrected (the present bench):
  61.5, 50.3 and 47.4 dB, and 51.0, 63.6 and 53.6 dB over ±0.3 V.
* The same with the curves fitted at eight inputs (±0.05 V left out): 61.1 and 47.8 dB at
  slow_cold and tt. The model's raw third harmonic at tt moved from -39.1 to -43.6 dBc, where an
  odd fifth-order fit to the nine held check frequencies of the same run gives -40.2 dBc, so the
  ten inputs were kept.
* Every level read over six clock periods, with the clock's pull on the ring's phase fitted out
  of the frequency and the current averaged exactly over the window (the present bench, see
  below): 63.5, 50.3 and 46.7 dB at slow_cold, tt and fast_hot. Over eight periods: 60.4, 50.0
  and 46.7 dB.

The row stayed in ``signoff/pending`` until the transfer changed. The current limit moved out of
the V/I's loop to the ring's foot, the degeneration grew from 17.9 to 40.5 um and the V/I from 50
to 120 um. A DC sweep of the V/I composed with the ring's measured curve first showed a3 falling
from -0.13 to about -0.02 with the limit out of the loop. The model bench then read, on the
extracted vi_ring with its levels read over six clock periods:

* Foot limit 120/0.5 um, V/I 40/0.5 um, degeneration 32 um: 62.4 dB at tt, HD3 after correction
  -83 dBc, with the held levels read over 1.5 ring periods.
* Foot 240/0.5 um, V/I 120/0.5 um, degeneration 40.5 um (the present circuit), held levels over
  1.5 ring periods: 65.6, 61.5 and 57.6 dB at tt, slow_cold and fast_hot. The third harmonic
  after correction read -58.7 dBc at fast_hot, because the ring compresses more when hot (its
  slope at a fixed frequency falls 8 % from 0 to 85 C) and the reference, which falls 10 % when
  hot, deepens each ring's modulation there.
* A reference that falls 5 % instead of 10 % when hot (follower 176/1 um without its cascode,
  upper diode and follower with their bulk on their source, NMOS mirror 8 um long): 60.3 and
  58.5 dB at fast_hot and slow_cold, but the span spread to 118.3 to 147.7 MHz, below 120 MHz at
  slow_cold and 85 C. Not kept.
* The present circuit with the held levels read over six clock periods: 62.9, 61.2 and 60.0 dB
  at tt, slow_cold and fast_hot, with -71, -64 and -63 dBc of third harmonic after correction.
  The row is met at every corner, and the stretch row at tt.
* The same with the V/I curve fitted to the pins as measured (the present bench, see the note on
  the model's pins): 62.3, 60.4 and 59.3 dB, with -70.6, -64.6 and -60.9 dBc. The row is still
  met at every corner, but the third harmonic at fast_hot misses the -62 dBc budget.

Held model levels scattered with their windows
----------------------------------------------

The model's held levels were read over 1.5 periods of the slowest ring expected at each input,
which is 8 ns, two clock periods, at the fast end. Over a 200 ns hold at four inputs (model deck,
tt, extracted vi_ring) the ring's phase turned out to swing by about ±0.01 cycle within every
clock period, in step with the sampler's decisions, and the V/I's supply current to carry 10 to
20 µA at each harmonic of the clock. A window that cuts the clock period anywhere takes a part
of that swing: frequencies read that way at +0.42 V spread by 0.6 MHz rms, and current averages
over windows one nanosecond longer than whole clock periods by 0.1 to 4 % rms. The window's current
average also stopped at the time points inside it, which at a clock spike is the same error.

Each level is now read over six clock periods. The frequency is the slope of a least-squares fit
of the ring's phase at all 28 node-pair crossings, with a Fourier series of the clock phase and
an offset of sub-ring B beside it, and the current is the exact average over the window. The
same 200 ns holds then gave 18 to 35 kHz rms (at most 88 kHz) for the frequency and 0.015 to
0.06 % rms (at most 0.4 %) for the current. Against the earlier bench on the same circuit, the
held frequencies at tt moved by up to 0.8 MHz and the currents by up to 1.1 %, the ring error fell from
0.30, 0.31 and 0.59 % of fs to 0.20, 0.20 and 0.12 %, and the corrected SNDR moved from 61.5,
50.3 and 47.4 dB to 63.5, 50.3 and 46.7 dB at slow_cold, tt and fast_hot. The bench took 13 to 20
% more CPU. The repeatability of the figures is given in the model document (Behavioural model,
Repeatability).

The model's pins followed vcm's settling
----------------------------------------

Two model runs at fast_hot on the same code (22), whose level windows fell 12 ns apart, fitted a3
of -0.024 and -0.032 at 27 C and read 56.1 and 60.4 dB of corrected SNDR. Each level's pin, read
over the same window as its current, differed between the two runs by up to 0.57 mV, and the V/I
current by up to 0.34 %, in step with it. In the one-half bench vcm, which the driver follows,
settles by a few tenths of a millivolt after each step of the single ring's current, and the
model's V/I curve took each level's pin as exactly vcm less half the level.

The V/I curve is now fitted to each level's measured pin less the pin at zero input. On the same
two runs the fitted a3 then reads -0.026 and -0.028, and the corner's a3 -0.033 and -0.032. On the
foot-limit circuit the model bench moved from 61.2, 62.9 and 60.0 dB to 60.4, 62.3 and 59.3 dB at
slow_cold, tt and fast_hot (``signoff sim``, extracted vi_ring). In the converter both rings load
the bias and the driver's common mode follows vcm, so the shift is common to both pins.

The model's record was too short for its figure
-----------------------------------------------

Model runs with six and eight clock periods a level differed by 1.9 dB of corrected SNDR at tt,
with the third harmonic after correction near -71 to -75 dBc in both. The conversion of one run's
model (its ``model_run.json`` from a ``signoff sim sweeps/model.toml model`` run on the extracted
vi_ring, converted again outside the bench with eight start phases of ring N and eight noise seeds)
read 62.3 to 64.2 dB at tt, 60.4 to 61.7 dB at slow_cold and 58.3 to 60.3 dB at fast_hot over a
record of 4096 codes. That record holds 63 bins of band, and the quantization error that the rings'
phase steps leave there, with the noise, is read from too few bins to settle within 1 dB. The
record is now 32768 codes, 137 cycles of the -3 dBFS tone (512 bins of band). On the present
bench's runs of both window lengths (with the noise estimate below), four start phases and seeds a
run read 63.0 to 63.8 dB at tt, 60.0 to 60.7 dB at slow_cold and 59.0 to 59.8 dB at fast_hot.

The noise estimate then had to follow the band down to its lowest bin, fs/32768 (7.6 kHz). It had
been the mean density at 64 points spaced evenly from fs/4096 to fs/64, which weights the lowest
point's 1/f noise by a sixty-fourth of the band whatever its width: moved down to 7.6 kHz, it read
101 µV rms at tt, where ngspice's integral of the same ``.noise`` run over the same band gives 86
µV. The noise run now sweeps 20 points a decade and takes the integral over the band, divided by
its width, as the model's density (``signoff sim sweeps/model.toml model``, extracted vi_ring): 95,
86 and 80 µV rms in band for both halves at slow_cold, tt and fast_hot, where the earlier estimate
from fs/4096 read 89, 81 and 76 µV. Runs of the two window lengths then agree within 0.1 dB at
slow_cold and tt and 0.3 dB at fast_hot (the model document, Repeatability).

Model sampler threshold toggled near zero
-----------------------------------------

The model's flip-flop ramp first read thresholds of +1.81 and -1.56 mV after a 1 and a 0 at tt,
where the sampler bench reads -0.03 and -0.09 mV. Its decisions toggled at random within 2 mV of
the threshold, because the ramp ran with KLU, device bypass and 100 ps steps, the options of the
ring transients. The ramp now runs with ngspice's default solver and 20 ps steps, and reads
+0.056 and -0.056 mV at tt (0.125 mV per clock).

Model btrim search at the wrong input
-------------------------------------

The first model deck held its first input (-0.42 V) from time zero, so the btrim search, which
measures the ring at the start of the same source, ran at the slow end and its fourth crossing
never came. The held inputs now follow 40 ns at zero input, the length of a search transient.

Noise estimate held vcm's noise
-------------------------------

The first noise estimate read 116, 133 and 148 µV rms in band for both halves at slow_cold, tt
and fast_hot (``model`` bench), close to the whole noise budget of the design. The one-half noise
run drove the pin from vcm through the driver, so vcm's noise counted as input noise of each
half, where in the converter it reaches both pins alike and cancels in the code. The same deck
with the driver's common mode held at vcm's operating point (0.569 V, tt, by hand with
signoff's ``.spiceinit``) read 3.3e-16 against 2.3e-15 V^2/Hz. The noise run now holds the driver
there, and the bench reads 40, 50 and 57 µV rms.

No planted fault for the model yet
----------------------------------

A planted fault must turn a passing row into a failing one. ``corrected_sndr`` is missed at tt
and fast_hot without any fault, and ``model_agreement`` follows any smooth transfer, because the
model's curves are fitted on the faulty circuit as on the good one. Two circuit slips were
tried on a copy of the project (``model`` bench, with the held-frequency correction of the
second attempt above):

* The current limit's bias diode xplim sized as the replica's limit device xlimrep (w=160,
  nf=32): the span fell from 137 to 17.7 MHz and the corrected SNDR from 47.9 to 40.1 dB, but the
  ring error stayed at 0.08 % of fs.
* The replica's fixed degeneration leg at the V/I's length (l=17.9 instead of 35.8): btrim 13
  instead of 16, span 147.7 MHz, corrected SNDR 50.2 dB at tt and 60.6 dB at slow_cold (47.9
  and 60.3 dB without it), ring error 0.18 and 0.19 % of fs.

With the present circuit ``corrected_sndr`` is met at every corner, and the planted fault is the
limit's bias diode drawn at the minimum length (13/0.15 um instead of 13/0.5 um). On a copy of the
project the ``model`` bench read 37.7 dB of corrected SNDR at tt against 62.9 dB without it, a span
of 77.8 MHz, and a ring error of 2.8 % of fs, so ``model_agreement`` fails too. In the sign-off run recorded in the README
the fault read 14.1 to 41.0 dB of corrected SNDR over the three corners (14.0 to 41.0 dB with the model's pins taken as measured, and 14.0 to 40.7 dB over the record of
32768 codes).

Span margin with a straight transfer
------------------------------------

With the limit out of the V/I's loop, the span no longer loses its top at the cold corners, and it
spreads wider over the corners. The first foot-limit circuit (V/I 120/0.5 um, degeneration 42 um)
read 117.9 MHz at slow_cold and 85 C, below 120 MHz, and 144.8 MHz at fast_hot and 0 C (ring bench
by ``signoff sim``, extracted vi_ring). The spread has two parts:

* Temperature. The span falls 13 % from 0 to 85 C at every corner. The ring's slope at a fixed
  frequency falls 8 % (0.693 to 0.639 MHz per uA at 132 MHz, tt, current injected into the rail),
  and the degeneration's resistance rises 4 %. A sweep of V/I widths from 20 to 200 um and of
  references that fall 2 to 18 % when hot left the code gain's ratio between 85 C and 27 C
  between 0.90 and 0.92 (DC sweeps of the V/I composed with the ring's measured curves, outside
  the project).
* Process. The reference's Vgs follows the NMOS threshold, so the span at the slow process is
  3 % below the typical one and at the fast process 4 % above it.

The degeneration was shortened to 40.5 um, which centres the span: 120.6 MHz at slow_cold and 85 C
and 148.3 MHz at fast_hot and 0 C. Both rows are met with under 1 % of room. A btrim search aimed
at the span itself was tried next and gave the room, but cost the corrected SNDR at slow_cold and
fast_hot (next note).

Span room from a btrim search aimed at the span
-----------------------------------------------

The btrim search was changed to pick the code whose span of ring N at 27 C and 1.8 V lies nearest
a target, instead of the code whose zero-input frequency lies nearest 0.53 fs. Each trial timed
four ring periods with the N pin 0.2 V below vcm (32 ns) and two with it 0.2 V above (56 ns, then
68 ns), moving a DC source in series with the bench's driver. The runs below are ``signoff sim``
ring and model runs on the extracted vi_ring, nominal parts.

* Target 138.5 MHz: codes 7, 15 and 21 at slow_cold, tt and fast_hot. From 27 C the span rose
  3.8 to 6.7 % to 0 C and fell 7.9 to 9.5 % to 85 C.
* Target 136.5 MHz: codes 8, 15 and 22, span 123.5 to 145.3 MHz over the three corners at 0 and
  85 C, which is 2.9 % of room at the low end and 3.2 % at the high end. The twelve crossed
  corners read 123.8 to 146.1 MHz, but the +FS end at fs and 0 C reached 220.2 MHz (limit 220). A
  rule that passes over the wider of the two codes about the target when its +FS end at 27 C is
  above 205 MHz moved fs to code 14 (span 141.3 and 122.0 MHz, +FS end 215.7 MHz).
* The model then read 56.9 dB of corrected SNDR at slow_cold (code 8) and 56.1 and 60.4 dB at
  fast_hot (code 22), the two fast_hot runs differing only in where the level windows fell (see
  the note on the model's pins). Target 135 MHz (codes 9 and 23): 57.7 and 55.8 dB.

The span aim moves slow_cold to more current and fast_hot to less. At slow_cold the V/I's
saturation margin at 0 C and +FS fell from -0.001 V (code 10) to -0.006 and -0.011 V (codes 9 and
8), and the corner's a3 grew with it. At fast_hot the a3 at 85 C grows as the current falls.
Refitted with the measured pins, the third harmonic after correction (noise left out) read -65.0,
-61.3 and -58.6 to -60.3 dBc at slow_cold for codes 10, 9 and 8, and -61.5 to -61.8, -59.8 to
-64.5 and -59.0 dBc at fast_hot for codes 21, 22 and 23. The zero-input aim is kept. A fresh
review of the plan found the same slow_cold fault (see the review table). The span aim needs V/I
headroom at slow_cold and 0 C, and an a3 that moves less with temperature at fast_hot.

Degeneration that falls with temperature
----------------------------------------

Part of the span's fall from 0 to 85 C is the degeneration's resistance, which rises 4.4 % over
that range on res_high_po. The kit's res_xhigh_po (2 kohm a square) falls about 11 % instead (tc1
of its body -1.47e-3 per K). On a copy of the project the V/I's degeneration bank was drawn on
res_xhigh_po at 6.5 um (the same widths, and the same resistance on the widest legs), with the res
implant of the bank changed from RPM to URPM in the layout script, and the replica's bank (two such
legs in series a leg) and the reference's bank (20 um) put on it too, so that one sheet resistance
still sets all three. vi_ring's configuration passed DRC, LVS and its own row. The runs below are
``signoff sim`` on the extracted vi_ring, nominal parts, against the sign-off run of the present
circuit:

* Span from 0 to 85 C: 141.9 to 125.5, 137.4 to 122.3 and 143.1 to 126.1 MHz at tt, slow_cold
  and fast_hot (falls of 11.6, 11.0 and 11.9 %), against 142.1 to 123.2, 137.9 to 120.6 and 148.3
  to 128.0 MHz (13.3, 12.5 and 13.7 %). The room grew to 1.9 % at the low end and 4.6 % at the
  high end; fast_hot trimmed to code 23 instead of 21.
* Crossed corners: 151.4 MHz at sf and 0 C, as before, and 118.7 MHz at fs and 85 C, against
  116.1. Both stay outside the window.
* Model: code gain at fast_hot 0.933 of the 27 C fit's, against 0.918, but a3 at 85 C -0.034
  against -0.031, so the third harmonic after correction read -60.7 dBc at fast_hot and -62.5 dBc
  at slow_cold, against -61.8 and -63.9, and the corrected SNDR 59.8, 62.8 and 58.8 dB at
  slow_cold, tt and fast_hot, against 60.5, 63.6 and 59.5 dB.
* The V/I's saturation margin at slow_cold and 0 C stayed at -0.002 V, and f0 over the supply at
  -1.08 to -1.40 % and +0.92 to +1.07 %.

The change widens the span's room at the low end but takes distortion margin at both ends of
temperature, and fixes neither crossed corner, so it was not kept. Schematic runs of the same
change (the rings faster than extracted, and btrim at its top code, 31, at fast_hot) had shown the
same two-point narrowing of the span's fall.

The V/I's headroom at slow_cold
-------------------------------

The ring bench prints the V/I's source-drain voltage less its saturation voltage at +FS. At
slow_cold and 0 C it reads -0.001 V, against the +0.04 V that the headroom budget asks. The
foot's drop near its knee takes about 80 mV there (the review of the changed plan measured 89 mV
by simulation). Widening the foot from 120 to 240 um did not help, because near the knee the drop
depends on the current's ratio to the limit, not on the width. A higher limit ratio would leave
less than 4 % of room to 27/28 fs at fast_hot and 0 C. The budget stays missed. The model reads
61.2 dB of corrected SNDR at slow_cold with this term in the transfer.

The reference started slowly
----------------------------

The first start-up branch of the self-biased reference pulled its mirror on through a 0.42/20 um
pull-up and a 0.42/1 um switch. After a 50 ns supply ramp the reference took 186 ns to settle
within 2 % (``reference`` bench, tt), and the ring bench's start from 0 V at the fast input end
did not lock inside its 120 ns window. A 0.42/5 um pull-up and a 4/0.5 um switch settle it in 18
to 33 ns over the corners, and the ring locks 72 to 73 ns after the ramp.

Ring frequency over the supply
------------------------------

The zero-input ring frequency must hold within 1 % of its value at 1.8 V from 1.71 to 1.89 V at
27 C. Attempts, each a ring run by ``signoff sim`` on the extracted vi_ring at the three corners:

* The reference of the previous circuit, with its stack fed from vdd through a resistor: about
  -6 and +5 % (DC sweep of the V/I and the reference composed with the ring's curve, tt, outside
  the project).
* The stack fed from the reference's own mirror (320/2 um mirrors), and the replica's drain held
  by a cascode: -1.23 to -1.43 % and +0.94 to +1.05 % over the processes (the present circuit).
* The replica's NMOS mirror lengthened from 4 to 8 um: -1.05 to -1.11 % and +0.83 to +0.94 %, but
  the span fell to 118.9 MHz at slow_cold and 85 C. Not kept.
* The reference that falls less when hot, of the note on corrected SNDR: -1.01 to -1.11 % and
  +0.79 to +0.95 %, with the span spread given there.
* PMOS mirrors of 640/4 um (the stack's feed and the limit's feed at the same length) with the
  NMOS mirror 8 um long at twice its width: -0.70 to -0.89 % and +0.54 to +0.61 %, but the span
  at slow_cold and 85 C read 120.1 MHz (see the note on corrected SNDR at 85 C and 1.71 V). Not
  kept.

What is left comes from the replica's current sink, whose drain is vcm and so follows the supply,
and from the ring PMOS, whose bulk is on vdd. Both rows stay in ``signoff/pending``.

Span outside its window at two crossed corners
----------------------------------------------

The ring bench at the twelve crossed corners of ``sweeps/crossings.toml`` (``signoff sim``,
extracted vi_ring, once, outside CI) read a span of 151.4 MHz at sf, 1.8 V and 0 C and 116.1 MHz at
fs, 1.8 V and 85 C, where the previous circuit read 141.0 and 124.3 MHz. Every other point and
every other figure held. The mixed corners move the PMOS V/I's transconductance and the NMOS
reference that sets the trimmed current in opposite directions, and with the limit out of the
V/I's loop nothing compresses the span at the fast end any more. This is not fixed. A btrim search
aimed at the span put all twelve points inside the window (123.8 to 146.1 MHz, with a cap on the
+FS end at fs), but it was not kept, because of its cost in corrected SNDR (see the note on span
room). More degeneration would also help, which the V/I's headroom at slow_cold does not allow
today.

Corrected SNDR below 58 dB at 85 C and 1.71 V
---------------------------------------------

The model bench ran only at the three corners, and fast_hot takes 85 C at 1.89 V. At the
twelve crossings of 0 and 85 C with 1.71 and 1.89 V on the corners' processes and passives
(``make model-crossings``, extracted vi_ring), the fast process at 85 C and 1.71 V reads 55.9 dB
of corrected SNDR against at least 58 dB, with -56.9 dBc of third harmonic after correction. The
code gain there is 0.904 of the 27 C fit's and a3 -0.036 against -0.025.

The V/I's zero-input current at that point is 0.888 of its value at 27 C and 1.8 V (0.912 at
1.89 V), because the reference falls when hot and the bias current follows the supply. The
degeneration rises when hot, so I0 times R falls and the V/I swings its current deeper, and its
cubic grows. The model's curves of the two runs, composed crosswise outside the project, put
the difference between 1.71 and 1.89 V in the V/I, not in the ring. The same fall in
current holds the span at slow_cold and 85 C inside its window, because the ring's slope per
unit current is higher at a lower current. Three attempts, each a ``signoff sim`` run of the
model bench at the twelve crossings or at the point, and of the ring bench at the three corners,
on a copy of the project (extracted vi_ring):

* A reference that falls less when hot, with longer mirrors. The follower xfol was drawn 176 um
  wide, a quarter of the stack's current density, the PMOS mirrors 640/4 um (xm6 and the limit's
  feed at the same length), the NMOS mirror and the DAC's bias 8 um long at twice the width, and
  the Rref legs 137 um, so that btrim stayed on codes 10, 16 and 21. The current at the point
  rose to 0.907 of its 27 C value. The model read 59.3 dB at the point and 58.4 to 61.9 dB at
  all twelve crossings, -62.8 dBc of third harmonic after correction at fast_hot, but 58.8 dB at
  slow_cold (60.5 dB before). The ring frequency moved -0.83 to -0.85 % and +0.52 to +0.63 %
  over the supply, inside ±1 %. The span at slow_cold and 85 C fell to 119.9 MHz, below its
  limit, because the ring now runs hotter at a higher current where its slope is lower (a fall
  of 12.8 % from 0 to 85 C against 12.5 %). With 136 um legs slow_cold took code 11 and read
  118.1 MHz. Not kept.
* The longer mirrors alone, with 124 um Rref legs: 56.7 dB at the point, and f0 over the supply
  -0.70 to -0.89 % and +0.54 to +0.61 % with 124 and 125 um legs. With 125 um legs slow_cold
  kept code 10, and its span at 85 C read 120.1 MHz, which leaves 0.1 MHz of room where 0.6 MHz
  was left. Not kept.
* The foot limit raised, the limit's diode xnlim narrowed so that the foot saturates at 2.6
  instead of 2.3 times the reference. The top of the transfer then bends less when the current
  swings deeper: 57.2 dB at the point, but with the N pin at 0 V the ring reached 249.9 MHz at
  fast_hot and 0 C, above 27/28 fs (``ring_rail_max``). At 2.46 times (xnlim 12.2 um) the ring
  read 240.8 MHz, the corrected SNDR 56.6 dB and the span at fast_hot and 0 C 148.6 MHz, which
  leaves 1.4 MHz of room where 1.7 MHz was left. Not kept.

The row ``corrected_sndr_hot_low_supply`` holds the point in CI and stays in ``signoff/pending``
at 55.9 dB. A mend needs the span to fall less with temperature by some means other than the
falling current.
