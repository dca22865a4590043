Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the
plan, and a second set of cases was raised later against the same plan. Each row below gives the
failing case as it was found, its severity, what the design does about it, and the test or run
that covers it. The figures in the failing cases are the reviewers' arithmetic on the plan and the
kit files, not simulations. Rows marked *open* are listed in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - res_high_po spans 0.84 to 1.18 times nominal over corners and temperature, and both the V/I
       transconductance and the mid-scale current follow 1/R. Untrimmed, the ring span runs from
       115 to 160 MHz against the 120 to 150 MHz window, and the top end passes 220 MHz.
     - blocker
     - A 4-bit bias trim (``btrim``) switches legs of one resistor bank design that is used for
       both degenerations, the replica and the reference, so every bias resistor scales by one
       factor. It is searched at 27 C and 1.8 V for a zero-input ring frequency of 0.52 fs.
     - ``ring`` bench at three corners and 0 and 85 C, sensitivity table in the README
   * - Searching the offset trim on a one-half netlist and confirming it on the whole circuit
       draws two different mismatch samples from the same seed.
     - blocker
     - The ``trim`` bench runs the btrim and offset searches in one ngspice session on the
       whole-circuit netlist, stepping the codes with ``alterparam`` and ``reset``. The logic's
       co-simulation does not survive ``reset``, so the 64 confirming codes are taken in a second
       session of the same circuit and seed, and the bench fails unless seven devices' threshold
       offsets read the same in both sessions.
     - ``zero_code_mismatch``; the bench prints ``predicted_code_lsb`` from the last frequency
       difference beside the measured mean. No test compares the two over several seeds yet.
   * - A 14-bit popcount decoder misses setup by 2.2 ns at ss_100C_1v60 with 5 % derate.
     - blocker
     - The decoder finds the thermometer edge after a bubble filter and encodes its position.
     - ``doc/logic_timing.rst`` (synthesised slack), ``flow_setup_slack`` and ``flow_hold_slack``
       (routed slack, ``doc/logic_flow.rst``), logic testbench single-bit errors
   * - A one-half ring bench driving the P half measures a negative span.
     - major
     - The ring bench drives V/I N, whose gate falls as the differential input rises.
     - ``ring_span``; ``ring_figures`` test with the input in both orders
   * - Raw HD3 of -45 dBc at -6 dBFS moves the half-scale code step outside 12.8 to 17.6 LSB.
     - major
     - Raw HD3 at -6 dBFS is held below -50 dBc.
     - ``code_step``; the ``sndr`` bench prints ``hd3_dbc``
   * - A sub-ring phase error of 6 degrees costs about 3 dB of SQNR, which a model with uniform
       thresholds cannot see.
     - major
     - The design target is 90 +/- 2 degrees. The model takes each corner's measured sub-ring lag
       and the nominal flip-flop's thresholds (``model`` bench, in the sign-off configuration).
     - ``subring_phase_*`` rows; ``corrected_sndr`` (*open*)
   * - Logic with 64 flops and a popcount, plus a fine-step trim DAC, puts power at 5.1 to 5.6 mW.
     - major
     - The sampler latch is the logic's first register, each half runs near 100 uA, and the trim
       DAC is sized from its range.
     - ``power``
   * - At slow_cold and 1.71 V the V/I loses saturation under a 1.05 V ring supply.
     - major
     - LVT ring devices keep the ring supply under 0.95 V at the highest frequency. The ring bench
       prints the V/I saturation margin and the highest rail voltage.
     - ``ring`` bench at slow_cold
   * - signoff's 30-minute run limit and about 500 CPU-minutes of benches.
     - major
     - CPU time per simulated ns was measured on a 50 ns slice first. Whole-circuit runs start
       from a locked ring state, the ring bench takes five inputs in one run, and every long
       bench sets ``minutes``.
     - CI run time, reported in the README
   * - After reset the first code is random in -27..27, and a 14 LSB glitch in 256 codes limits
       SNDR to 32 dB.
     - major
     - A ``valid`` output rises once two decoded phases exist. Benches drop codes until ``valid``
       and start from a locked ring.
     - ``raw_sndr``, ``zero_code``, ``logic_reset``
   * - In overload a ring can pass fs and the code wraps.
     - major
     - See case 1 of the second review. The over-range corrector was removed.
     - ``overload_margin``, ``overload_recovery``, ``overload_ring``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - An over-range corrector that adds 28 to a small difference after a large one reads a
       legal full-scale swap (22 then 7) as overload and keeps the wrong sign.
     - major
     - The logic has no corrector. Each ring must stay below 27/28 fs at every corner with the
       pins at the rails, which the overload bench is to show.
     - ``overload_margin``, ``overload_ring``; ``ring_rail_max`` on one half
   * - A model bench that refits the correction at each corner hides the drift of a part that
       keeps its 27 C coefficients.
     - major
     - The model bench fits G, a2 and a3 to the curves of a block run at 27 C and 1.8 V of the
       same process corner and applies them unchanged at the corner's conditions.
     - ``corrected_sndr``, judged in CI by the ``model`` bench
   * - Start-up shown from one initial state can miss a stable wrong lock mode.
     - major
     - The ``startup`` bench also starts the ring with sub-ring B at 0, 180 and -90 degrees and
       in the third harmonic, at every corner, and requires lock at +90 degrees within 500 ns.
     - ``startup``; project row ``startup_wrong_mode``
   * - An offset search at the corner's conditions nulls the drift that a shipped part keeps.
     - major
     - The ``trim`` bench runs both searches at 27 C and 1.8 V and then takes the 64 codes at
       the corner's supply and temperature with both codes and the mismatch draw held.
     - ``zero_code``, ``zero_code_mismatch``
   * - The sampler's clock-to-output time is not budgeted against the logic's input delay.
     - major
     - The sampler bench prints the earliest and latest clock-to-output times from the ``clk``
       pin and the clock buffer's delay to ``clk_logic``. The flow takes the latest as the
       maximum input delay and the earliest less that delay as the minimum, with the propagated
       logic clock (``doc/logic_flow.rst``).
     - ``sampler`` bench; ``flow_setup_slack``, ``flow_hold_slack``
   * - The drawn block is judged only in the models configuration, so a layout fault goes unseen.
     - major
     - vi_ring has a configuration of kind analog that gates DRC and LVS with a row of its own on
       the extracted netlist, and every bench that holds vi_ring reads its extracted netlist.
     - ``signoff/bucketphase_vi_ring.toml``; the planted ladder fault

Review of the first circuit
---------------------------

The first circuit met every transistor row at the three corners on its schematic. These cases
were read from its netlists and sign-off figures, with a few runs outside CI.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Nothing limits the V/I current. With the pins at the rails the fast ring passes fs, its
       phase step wraps, and the code reads about +6.6 LSB where full scale is about 15.
     - major
     - A current limit above the degeneration bank, biased from the trimmed reference, with a
       half-size copy in the replica. The ring that is cut off keeps running on its share of
       the trim DAC's current.
     - ``overload`` bench: ``overload_margin``, ``overload_recovery``, ``overload_ring``;
       ``ring`` bench: ``ring_rail_max``
   * - The span falls 15 to 17 % from 0 to 85 C, so corners and temperatures take 98 % of the
       120 to 150 MHz window, and mismatch draws that trim one code higher miss it.
     - blocker
     - Ring PMOS bulk on vdd, a wide current limit, and a 5-bit bias trim whose steps move the
       span by about 3 %. The fall is still 11 to 13 % (see the failure notes), so the margin
       left is small.
     - ``ring_span`` at 0 and 85 C; ``ring_*_mismatch_fast_hot`` and ``_slow_cold`` with five
       draws
   * - The bias trim ended three codes from its end at slow_cold, and more phase wiring would
       push it off the end.
     - major
     - Five bits, R = Ru/(16 + legs), centred on the extracted ring's load.
     - ``btrim`` printed by every bench that holds a V/I
   * - CI took 200 CPU-minutes, and on a slower host several runs hit their time-outs.
     - blocker
     - Shorter search transients that reuse measured trials, shorter ring levels, 100 ps
       transient steps except in ``sndr``, shorter startup windows, and a fixed reference run
       against which the README gives the total. Then KLU with device bypass, a btrim search of
       two or three trials, range-end codes, rail levels and the ring's inner inputs only where
       their rows read them, and ``xtrtol=7`` in the co-simulated sessions, where ngspice had
       lowered ``trtol`` to 1. Three CI runs of the same figures took 230.2, 209.9 and 194.1 CPU
       minutes in all (218, 166 and 189.5 scaled to the earlier reference run), and ``sndr``
       0.38, 0.327 and 0.315 of its ``minutes``. The last two meet both targets, with little
       room (see the failure notes).
     - ``make cost``; README cost table
   * - Crossed corners of process, supply, passives and temperature missed the span.
     - blocker
     - Ring and sampler benches run once at twelve crossings, outside CI (``make crossings``). On
       the circuit with the series limit every point met every ring and sampler limit. On the
       foot-limit circuit the span reads 151.4 MHz at sf and 0 C and 116.1 MHz at fs and 85 C,
       outside its window, and every other figure holds (*open*, see the failure notes).
     - README crossing table
   * - vcm falls to 0.43 V at slow_cold and 0 C, which the driver must reach.
     - minor
     - The port table gives the driver's required output range from the ring runs.
     - ``vcm_v`` printed by the ring bench

Review of the changed bias plan
-------------------------------

The bias, trim and overload changes were reviewed by a reviewer who saw only the specification
and the changed plan, by reading and arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The search's last step may compare the wrong pair of codes.
     - major
     - Not a fault. The last kept trial is the code and the last refused trial is always the
       code plus one, so the pair compared is adjacent. The unit widths (0.35 to 5.73 um) make
       the 15 to 16 step 1.23 units instead of 1.
     - search tests in ``tests/test_sim.py``
   * - The search's end codes leave no room after extraction.
     - major
     - The bank was centred on the extracted ring. A higher code means less current (a leg is
       enabled when its bit is low).
     - ``btrim`` printed by the ring bench at each corner
   * - The overload ceiling leaves about 2.5 % of margin at the worst corner.
     - major
     - The limit mirror was trimmed to leave more room and the ring's highest frequency is a
       row at every corner and temperature. The decoding is not widened to 1..28, because a
       ring cut off by its pin runs only 10 to 14 MHz, which is near one count.
     - ``ring_rail_max``, ``overload_ring``
   * - The limit device's soft knee sits inside full scale and adds higher orders.
     - major
     - The device was widened four times (320/0.25 um). The raw HD3 at -6 dBFS still rose from
       -62.4 to -47.5 dBc (``sndr``, sign-off run). The model now shows the knee's effect: the
       corrected SNDR reads 63.5, 50.3 and 46.7 dB at slow_cold, tt and fast_hot (``model``
       bench by ``signoff sim``, extracted vi_ring, levels read over six clock periods), because
       the transfer's fifth order is beyond the third-order correction. Fixed by the next
       circuit, which moves the limit out of the V/I's loop (see the review of the converter
       with its model below).
     - ``corrected_sndr``
   * - The span missed 120 MHz on the schematic.
     - blocker
     - The degeneration was shortened after the wider limit device. The ring rows are judged on
       the extracted netlist.
     - ``ring_span``
   * - The reference's stack leaves too little on its feed resistor at 1.71 V and 0 C.
     - major
     - Found in the extracted ring runs too (zero-input ring at 113 MHz at slow_cold, 0 C). The
       stack and the follower are lvt.
     - ``ring`` bench at slow_cold, 0 C
   * - The V/I may leave saturation at +FS at slow_cold.
     - major
     - The ring bench prints the V/I's saturation margin at +FS at every corner.
     - ``vi_saturation_margin_v`` in the ring bench

Review of the converter with its model
--------------------------------------

The converter with its drawn vi_ring and its model was reviewed by one reviewer who had the
specification, the README, the netlists and the model notes. A DC sweep of V/I N with its rail held
at 0.95 V checked the first case. The circuit that answers these cases is described in the README
under Bias and current limit.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The series current limit bends the transfer inside full scale. Its triode drop ran from 9 to
       109 mV over full scale at tt, the V/I's transconductance fell from 0.56 mS at zero input
       to 0.31 mS at +FS, and the model read 50.5 dBc of HD3 after correction at tt.
     - blocker
     - The limit is an NMOS at the ring's foot, outside the loop that sets the V/I current, so its
       drop only lifts the ring. The degeneration is 2.3 times longer and the V/I three times
       wider. The model reads -89 dBc of HD3 after correction at tt and the raw HD3 of the -6 dBFS
       tone is a project row.
     - ``corrected_sndr``; ``raw_hd3`` (at most -50 dBc); ``gm_r_*`` printed by the ring bench
   * - The correction divides by the gain fitted at 27 C, and the code gain fell 9 % at fast_hot,
       where a3 of -0.127 then leaves -52.8 dBc.
     - blocker
     - a3 fell to about -0.02, so the gain's drift leaves little cubic. The gain still falls about
       9 % from 27 to 85 C, most of it from the ring, whose slope at a fixed frequency falls 8 %
       from 0 to 85 C. The third order that is left at fast_hot comes from the ring's
       compression, which grows when hot; a reference that falls less when hot reduces it (see
       the failure notes).
     - ``corrected_sndr`` at every corner; the model bench prints G and a3
   * - The reference follows the supply through its feed resistor, so the lower ring end moved
       from 42.8 to 54.9 MHz over 1.71 to 1.89 V at tt and 0 C.
     - major
     - The diode stack is fed from the reference's own mirror. That closes a loop, which has a
       start-up circuit, a loop-gain row and a start-up row. The mirrors are long, and the
       replica's drain is held near the rail's level. f0 moves about -1.5 and +1.1 % over the
       supply, against the +-1 % aimed at (*open*).
     - ``reference_loop_gain``, ``reference_start``, ``ring_f0_supply_low``,
       ``ring_f0_supply_high``
   * - The model's held frequencies scatter by 0.3 %, so its corrected figures moved by 3 dB
       between runs.
     - major
     - Each level is held for six clock periods and its frequency fitted to every pair crossing
       with the clock's pull removed; the current is averaged exactly over the window. The
       corrected record is 32768 codes long, so that its in-band error is read from 512 bins. The
       model notes give the repeatability of two window lengths (within 0.3 dB).
     - ``model_agreement`` and ``ring_error_lsb``; the model notes
   * - The mismatch estimate at fast_hot and 85 C used the sigma of the draws at tt.
     - minor
     - The README's mismatch table gives the statistics of each point from the draws at that
       point.
     - README mismatch table

Review of the changed V/I, limit and reference
----------------------------------------------

The changed plan (foot limit, degeneration, self-biased reference) was reviewed by one reviewer
who saw only the specification, the locked limits, the changed plan and the netlists of the
changed blocks, and who worked by arithmetic and by ngspice runs of the schematics at nominal
resistors.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - At slow_cold and 0 C with the N pin at +FS the foot drops 89 mV, which leaves the V/I
       31 mV above saturation against the 40 mV budget, and the current falls 0.8 %.
     - blocker
     - Not fixed. Widening the foot does not help near its knee, and a higher limit ratio leaves
       less room to 27/28 fs at fast_hot and 0 C. The model judges what the term does to the
       transfer at slow_cold and 0 C (*open* budget, see the failure notes).
     - ``vi_saturation_margin_v`` printed by the ring bench; ``corrected_sndr`` at slow_cold
   * - f0 moves -1.47 and +1.13 % over 1.71 to 1.89 V, against the +-1 % rows, because the
       replica's current sink has its drain on vcm, which follows the supply.
     - major
     - Not fixed. An NMOS mirror lengthened from 4 to 8 um brought f0 to -1.1 and +0.9 % but moved
       the span at slow_cold and 85 C to 118.9 MHz, below its limit, so it was not kept. The rows
       stay open (see the failure notes).
     - ``ring_f0_supply_low``, ``ring_f0_supply_high``
   * - With a pin at 0 V the ring reaches 230.9 MHz at fast_hot and 0 C, 4.4 % below 27/28 fs,
       where a 3 sigma error of the limit current is about 10 %.
     - major
     - Not fixed. The limit and its copy are 240/0.5 and 13/0.5 um, and the nominal margin is
       checked at every corner and temperature. No mismatch draw reads the rail levels, because
       of CI's CPU budget.
     - ``ring_rail_max``, ``overload_ring``
   * - The follower xfol runs in triode (76 mV against a saturation voltage of 200 mV), because
       the cascode xcas shares its gate, so the pair acts as one self-cascoded device.
     - minor
     - Kept. Without the cascode the follower saturates and the reference falls less when hot,
       which raised the corrected SNDR at fast_hot by 2.7 dB, but the span then spread to 118.3 to
       147.7 MHz over the corners, past the 120 MHz limit at slow_cold and 85 C (see the failure
       notes).
     - ``ring_span``, ``reference_loop_gain``
   * - The replica's drain sits between 0.94 and 1.32 V over the corners, not near 1.1 V, and at
       slow_cold the replica is 54 mV above triode.
     - minor
     - Not fixed. The error is common to every code and is trimmed at 27 C with f0.
     - ``f0_mhz`` printed by the ring bench at every corner

Review of a span-aimed bias trim
--------------------------------

A btrim search aimed at the ring's span at 27 C and 1.8 V, in place of the zero-input frequency,
was reviewed by one reviewer who saw only the specification and the changed plan, and who worked
by arithmetic on the plan's figures. The change was then dropped, because the model read the
corrected SNDR below 58 dB at slow_cold and fast_hot with it (see the failure notes), so the
rows below cover a plan that is not built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - At slow_cold, 1.71 V and 0 C the span aim moves btrim from 10 to 8, which raises every bias
       current by 5.4 %, and the V/I's saturation margin at +FS falls to -0.011 V. The 27 C fit
       does not see the compression this adds at the corner.
     - major
     - The plan was dropped. The model bench confirmed the fault: 56.9 dB of corrected SNDR at
       slow_cold on code 8.
     - ``vi_saturation_margin_v``; ``corrected_sndr`` at slow_cold
   * - A part whose -FS end at 27 C is 44 MHz, inside the 40 MHz floor, needs 56.8 ns for its
       first crossing and two periods, more than the 56 ns trial.
     - minor
     - The trial was lengthened to 68 ns before the plan was dropped. The zero-input search in use
       times three periods near 132 MHz in 40 ns.
     - ``tests/test_search.py``
   * - As the plan worded it, the bracket kept the widest too-wide code and the narrowest code that
       was not, which need not close.
     - minor
     - The search keeps the highest too-wide code and the lowest code that is not, never repeats a
       code and gives no code after ten trials. The wording was the plan's only.
     - ``tests/test_search.py`` (distinct trials, at most three trials on ring-like lines, no code
       when the search does not end)

Cases found by later runs
-------------------------

These cases came from runs of the project's own benches after the sign-off run, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - The fast process at 85 C and 1.71 V, which no corner holds, reads 55.9 dB corrected (model).
     - major
     - A project row holds it in CI and ``make model-crossings`` runs every crossing. Three mends
       failed (failure notes). *open*
     - ``corrected_sndr_hot_low_supply``
   * - The datasheet gave the raw HD3 as -75.0 dBc, beside runs reading -60.5 dBc.
     - minor
     - The datasheet and README give the spread, about -60 dBc.
     - ``raw_hd3``; datasheet test
