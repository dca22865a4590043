Behavioural model
=================

The model is a Python copy of the converter that runs long records in seconds. It is built at
each corner from block runs of the transistors at that corner, and it stands in for the whole
circuit where a record is too long for ngspice: the corrected SNDR is read from it, and its ring
frequency is held to the transistors' by the ``model_agreement`` row. The ``model`` bench runs
in ``signoff/bucketphase.toml`` at the three corners, so CI judges ``corrected_sndr``,
``corrected_sndr_typical`` and ``model_agreement``, and once more on the fast corner at 85 C and
1.71 V for the project row ``corrected_sndr_hot_low_supply`` (see Crossings of supply and
temperature). You can run it alone with ``make model``, which calls::

    signoff sim sweeps/model.toml model --corner tt,slow_cold,fast_hot -j 3 --out build/model

The bench is ``python3 -m bucketphase.blocks model``. ``bucketphase/model.py`` holds the equations
and ``bucketphase/blocks.py`` the block runs and the bench, and only the block runs import the
equations. Nothing is cached between runs.

Equations
---------

Each half is one V/I converter and one ring. The pin of V/I N sits at vcm - x/2 and that of V/I P
at vcm + x/2 for a differential input x, so with u the pin voltage above vcm:

* V/I converter: I(u) = I0 + g1 u + g2 u^2 + g3 u^3.
* Ring: f(I) = b0 + b1 r + b2 r^2 + b3 r^3 with r = (I - I0)/I0. The phase (in cycles) at clock
  edge n + 1 is the phase at edge n plus the integral of f over the period, taken by Simpson's
  rule on 8 sub-steps, so a tone moves the frequency within the period.
* Quantizer: flip-flop k (k = 0 to 13) compares ph[k] with ph[k + 14]. Its differential input is
  A sin(2 pi (theta - k/28 - d_k)), where d_k = (lag - 90)/360 on the odd pairs (sub-ring B) and
  0 on the even ones, and A is chosen so that the sine crosses zero with the ring's own slope.
  The flip-flop decides 1 when that input exceeds its threshold, which is the threshold after a 1
  or after a 0 according to its own previous decision.
* Logic: the bubble filter and the edge encoder of ``rtl/bucketphase_ring_decode.sv`` turn the 14
  bits into a phase p, the advance is (p[n] - p[n-1]) mod 28 in the RTL's 6-bit arithmetic, and
  the code is a_n - a_p. The code after clock edge n counts the rings' advance from edge n - 4 to
  edge n - 3, as in the RTL.
* Noise: each V/I pin gets white noise held over each clock period, with variance S fs/2, where S
  is the input-referred density of one half (below). Through the V/I and the ring it becomes the
  ring's frequency noise, and its integral in the phase is the ring's phase noise.

Parameters
----------

Every parameter comes from the same run of the ``model`` bench, at the corner's process, supply
and temperature, through signoff's header and netlist, so vi_ring is its extracted netlist.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - btrim
     - The production btrim search on V/I N, its ring and sampler, the replica bias and the clock
       buffer (``benches/model_ring.sp``), at 27 C and 1.8 V.
   * - I0, g1, g2, g3
     - Least-squares cubic of the V/I's supply current (vi_ring's own vdd source) against its pin
       less the pin at zero input, each averaged over its window at ten held inputs (x = ±0.05,
       ±0.15, ±0.25, ±0.35 and ±0.42 V) in one transient of the same deck at the corner.
   * - b0 to b3
     - Least-squares cubic of the ring frequency (below) against that current at the same ten
       inputs.
   * - lag
     - Sub-ring B's lag behind A at each held input, from the rising crossings of all 28 node
       pairs, interpolated in u.
   * - A
     - Mean slope of the 14 node-pair differentials at their zero crossings, at zero input.
   * - thresholds
     - One ring sampler flip-flop, clocked through the clock buffer, with a ramp of ±2 mV at
       0.125 mV per clock up and back down (``benches/model_sampler.sp``).
   * - S
     - ``.noise`` of one half at zero input (``benches/model_noise.sp``), input-referred to the
       N pin's source, integrated by ngspice over the record's band, from its lowest bin
       (fs/32768) to fs/64 at 20 points a decade, and divided by the band's width.

The V/I current and the ring frequency come from the same transient, with the ring running as
the V/I's load. A DC sweep would hold the ring at its switching point, where it loads the V/I
otherwise, and an ideal current into the ring would stand in for the V/I.

The pin is taken as measured, not as vcm less half the input. The driver follows vcm, and in the
one-half deck vcm settles by a few tenths of a millivolt after every step of the single ring's
current. In the converter both rings load the bias, so such a shift reaches both pins alike.

The held inputs follow each other in one transient after 1 ns ramps. Each is read over six
clock periods (24 ns), from 5 ns after its ramp (10 ns after a step of more than 0.2 V). Zero
input is read from 15 to 39 ns, within the 40 ns of zero input at the start of the source, which
the btrim search's own transients also use.

Every sampler decision kicks the ring's nodes, and the ring's phase swings by about ±0.01 cycle
within each clock period, much the same at every input. A frequency read from a ring period or
two of crossings lands anywhere in that swing, and the V/I's supply current carries 10 to 20 µA
at each harmonic of the clock. Both are read so that the clock's part drops out:

* Frequency. The zero crossings of the 14 node pairs in both directions give 28 events a ring
  cycle, each at a known step of the cycle (an edge is counted once it passes ±0.1 V, so that a
  kick on a slow edge is not taken for another cycle). The ring's phase at the events is fitted
  by least squares as a straight line in time, plus an offset of the odd steps (sub-ring B's
  lag), plus a Fourier series of the clock phase up to the fourth harmonic. The slope is the
  frequency.
* Current. The supply current is averaged exactly over the window of whole clock periods, the
  area being taken up to the window's ends rather than to the nearest time points.

What is left is a slow wander of the ring's phase by about ±0.001 cycle, where a harmonic of the
ring beats with the clock. Over 24 ns it leaves each held frequency within 90 kHz of one read
over 190 ns (0.01 code LSB), and each current within 0.08 % (0.4 % at the slowest ring). These
spreads come from one run of the bench's ring deck with -0.42, -0.05, +0.25 and +0.42 V held for
200 ns each (``signoff sim`` at tt, extracted vi_ring), read over windows started every 1.3 ns.

The noise figure is an estimate. ngspice's devices are silent in transient, and ``.noise`` runs
at the DC operating point, where the ring is not oscillating, so the ring's own jitter is not in
it. vcm's noise reaches both pins alike through the driver and cancels in the code, so the
noise run holds the driver's common mode at vcm's operating point, which an operating point of
the same session reads. The noise of vlim and of the reference, which both halves share, is
still counted in each half, and the trim DAC's noise is counted in full. The ``.noise`` run
leaves out KLU, which gives wrong densities.

Production trim and correction
------------------------------

Both halves are taken as alike and trimmed, so the model has no offset. The correction is
fitted as production does, from DC block runs at 27 C and 1.8 V of the corner's process. The
same deck holds V/I N at the ten fitting inputs at 27 C and 1.8 V, and the V/I and ring curves
fitted there give the mean code 28 (f_N - f_P)/fs at 41 inputs evenly spaced from -0.4 to
+0.4 V, with ring P at an input taken as ring N at its negative. G, a2 and a3 are the
least-squares fit of

    x/FS = y - a2 y^2 - (a3 - 2 a2^2) (y - a2 y^2)^3,    y = code/G

over those points. At tt the corner's own run serves. The fit goes through the curves rather
than the held frequencies themselves, which smooths what is left of each level's wander, as
production's long averages of the code would. The fit is then applied unchanged to the model at
the corner's supply and temperature.

The correction acts on band-limited codes, as a decimator's output would be: every bin above
fs/64 is removed from the record, the correction is applied to what is left, and the SNDR is
read over bins 1 to 512 (to fs/64 = 3.906 MHz, DC excluded).

Records
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Record
   * - ``model.sndr_db`` (row ``corrected_sndr``)
     - -3 dBFS tone, 137 cycles in 32768 codes (1.045 MHz), noise included, corrected
   * - ``model.raw_sndr_long_db``
     - the same record before correction
   * - ``model.sndr_narrow_fit_db``
     - the same record, corrected with G, a2 and a3 fitted over ±0.3 V only
   * - ``model.raw_sndr_db``
     - -6 dBFS tone, 976.5625 kHz, 256 codes, bins 1 to 4, as the whole-circuit ``sndr`` bench
   * - ``model.ring_error_pct_fs`` (row ``model_agreement``)
     - largest difference, in % of fs, between the model's f(I(u)) and the extracted
       transistors' ring frequency at x = -0.4 to +0.4 V in steps of 0.1 V, none of which
       is a fitting point, with u each check level's measured pin less the pin at zero input
   * - ``model.ring_error_lsb``
     - the same difference in code LSB (times 28/fs)

Results
-------

Every figure below is from the model, built from block runs on the extracted vi_ring with the
other blocks as schematics, in the ``model`` runs of the sign-off run recorded in the README
(``.ci/run`` on a clean clone), with every level read over six clock periods. The agreement
figures compare the model with the extracted vi_ring's transistors in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - tt
     - fast_hot
     - Limit
   * - corrected SNDR (``sndr_db``)
     - 60.5 dB
     - 63.6 dB
     - 59.5 dB
     - at least 58 dB, met; 62 dB at tt (stretch), met
   * - HD3 after correction
     - -63.9 dBc
     - -72.1 dBc
     - -61.8 dBc
     -
   * - SNDR before correction (32768 codes), and its HD3
     - 48.6 dB, -48.8 dBc
     - 51.1 dB, -51.3 dBc
     - 49.2 dB, -49.4 dBc
     -
   * - SNDR with the ±0.3 V fit
     - 59.1 dB
     - 64.3 dB
     - 58.2 dB
     - not a row
   * - ring error (``ring_error_pct_fs``)
     - 0.16 %
     - 0.09 %
     - 0.08 %
     - at most 2 % of fs, met
   * - ring error in code LSB (``ring_error_lsb``)
     - 0.046
     - 0.024
     - 0.023
     -
   * - raw SNDR, -6 dBFS, 256 codes
     - 54.0 dB
     - 59.5 dB
     - 57.9 dB
     -
   * - G, a3 of the 27 C fit (a2 below 1e-12)
     - 15.25 LSB, -0.023
     - 15.56 LSB, -0.025
     - 16.07 LSB, -0.025
     -
   * - input noise, both halves, fs/32768 to fs/64 (estimate)
     - 95 µV rms
     - 86 µV rms
     - 80 µV rms
     -
   * - sub-ring lag over the inputs
     - 89.90 to 90.11 deg
     - 89.91 to 90.12 deg
     - 88.97 to 90.34 deg
     -
   * - sampler threshold after a 1, after a 0
     - +0.055, -0.055 mV
     - +0.056, -0.056 mV
     - +0.057, +0.068 mV
     -
   * - btrim
     - 10
     - 16
     - 21
     -

The fit of G and a3 is made at 27 C and 1.8 V of each corner's process and applied unchanged at
the corner's supply and temperature. The bench prints the corner's own code gain against that of
the 27 C fit (``gain_ratio``) and the corner's own a3 (``corner_a3``):

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - tt
     - fast_hot
   * - code gain at the corner over the 27 C fit's
     - 1.044
     - 1.000
     - 0.918
   * - a3 at the corner, and of the 27 C fit
     - -0.033, -0.023
     - -0.025, -0.025
     - -0.031, -0.025

The correction leaves the difference between the corner's cubic and the fit's, scaled by the
gain's drift, as third harmonic: -63.9 and -61.8 dBc at slow_cold and fast_hot. The first lies
inside the -62 dBc that the design budgets for distortion after correction, and the second misses
it by 0.2 dB.

At tt the model's raw SNDR at -6 dBFS over 256 codes is 59.5 dB, against 57.6 dB from the
whole-circuit ``sndr`` bench in the same sign-off run, whose raw HD3 read -75.0 dBc in that run,
-60.5 dBc with a 50 ps largest step and -64.5 dBc with trtol 10, so about -60 dBc. The noise estimate grew
from 50 to 81 µV rms at tt with the longer degeneration (from fs/4096), and reads 86 µV rms from
the longer record's lowest bin; at tt it sets the corrected SNDR more than the distortion does.

Crossings of supply and temperature
-----------------------------------

The three corners hold 0 C with 1.71 V and 85 C with 1.89 V. ``make model-crossings`` runs the
bench at the other crossings of 0 and 85 C with 1.71 and 1.89 V on each corner's process and
passives, with btrim searched and the correction fitted at 27 C and 1.8 V of that process and
held. It calls::

    signoff sim sweeps/model.toml model --corner tt,slow_cold,fast_hot --at vdd=1.71,1.89 --at temp=0,85

The twelve runs below are from one such run on this circuit (model, extracted vi_ring), outside
CI. The run of the fast process at 85 C and 1.89 V is the fast_hot corner of the table above,
and the slow process at 0 C and 1.71 V is slow_cold.

.. list-table::
   :header-rows: 1

   * - Process and passives
     - Temperature, supply
     - Corrected SNDR
     - HD3 after correction
     - Code gain over the 27 C fit's
   * - tt
     - 0 C, 1.71 V
     - 60.7 dB
     - -63.6 dBc
     - 1.038
   * - tt
     - 0 C, 1.89 V
     - 59.2 dB
     - -61.0 dBc
     - 1.052
   * - tt
     - 85 C, 1.71 V
     - 58.5 dB
     - -60.6 dBc
     - 0.906
   * - tt
     - 85 C, 1.89 V
     - 61.7 dB
     - -66.8 dBc
     - 0.918
   * - slow_cold (ss, high R and C)
     - 0 C, 1.71 V
     - 60.5 dB
     - -63.9 dBc
     - 1.044
   * - slow_cold
     - 0 C, 1.89 V
     - 58.5 dB
     - -59.9 dBc
     - 1.048
   * - slow_cold
     - 85 C, 1.71 V
     - 59.1 dB
     - -61.3 dBc
     - 0.909
   * - slow_cold
     - 85 C, 1.89 V
     - 61.6 dB
     - -66.9 dBc
     - 0.921
   * - fast_hot (ff, low R and C)
     - 0 C, 1.71 V
     - 60.9 dB
     - -63.7 dBc
     - 1.038
   * - fast_hot
     - 0 C, 1.89 V
     - 58.4 dB
     - -59.8 dBc
     - 1.054
   * - fast_hot
     - 85 C, 1.71 V
     - **55.9 dB**
     - -56.9 dBc
     - 0.904
   * - fast_hot
     - 85 C, 1.89 V
     - 59.5 dB
     - -61.8 dBc
     - 0.918

The fast process at 85 C and 1.71 V misses 58 dB. There the code gain has fallen furthest and the
corner's a3 has grown to -0.036 against the fit's -0.025, because the bias current is lowest
relative to its 27 C value and the V/I swings its current deepest (see the failure notes). That
point runs in CI as the project row ``corrected_sndr_hot_low_supply``, which is listed in
``signoff/pending``. The other crossings run outside CI for its CPU time. Those at 0 C and 1.89 V
meet 58 dB with 0.4 to 1.2 dB to spare, and the third harmonic after correction there misses the
-62 dBc of the distortion budget, with the opposite sign of gain drift.

Repeatability
-------------

The bench ``model_long`` of ``sweeps/model.toml`` is the same bench with every level read over
eight clock periods (32 ns) instead of six. It was run once at the three corners on this circuit
(``signoff sim sweeps/model.toml model_long``, extracted vi_ring, schematic blocks), beside a
``signoff sim`` run of the ``model`` bench on the same revision, whose figures are those of the
sign-off run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Windows
     - slow_cold
     - tt
     - fast_hot
   * - corrected SNDR
     - six periods
     - 60.5 dB
     - 63.6 dB
     - 59.5 dB
   * -
     - eight periods
     - 60.4 dB
     - 63.6 dB
     - 59.3 dB
   * - HD3 after correction
     - six periods
     - -63.9 dBc
     - -72.1 dBc
     - -61.8 dBc
   * -
     - eight periods
     - -63.7 dBc
     - -73.2 dBc
     - -61.0 dBc
   * - a3 of the 27 C fit, and at the corner
     - six periods
     - -0.0231, -0.0334
     - -0.0245
     - -0.0254, -0.0309
   * -
     - eight periods
     - -0.0217, -0.0326
     - -0.0239
     - -0.0247, -0.0310
   * - ring error
     - six periods
     - 0.046 LSB
     - 0.024 LSB
     - 0.023 LSB
   * -
     - eight periods
     - 0.041 LSB
     - 0.022 LSB
     - 0.028 LSB

The two runs agree within 0.1 dB at slow_cold and tt and 0.3 dB at fast_hot, inside the 1 dB
aimed at. With the earlier record of 4096 codes they differed by 0.5, 1.9 and 1.2 dB. That record
held 63 bins of band, and how much of the rings' quantization error and of the noise fell into so
few bins moved with the start phases and the noise draw: one run's model, converted again with
eight start phases of ring N and eight noise seeds, read 62.3 to 64.2 dB at tt. Over 32768 codes
four such conversions of each run read 63.0 to 63.8 dB at tt, 60.0 to 60.7 dB at slow_cold and
59.0 to 59.8 dB at fast_hot (the failure notes give the runs).

Where the level windows fall matters more than their length. Two runs at fast_hot on btrim 22,
whose windows fell 12 ns apart (see the failure notes), fitted a3 at 27 C of -0.024 and -0.032
with the pins taken as vcm less half the input, and -0.026 and -0.028 with the pins as measured.

The table gives the bench's CPU time (``cpu_s``) on the previous circuit, whose held levels are
the same. The runs of each corner were made side by side on a shared host. At tt the bench ran beside the earlier bench in one pair of runs, and
``model_long`` beside it in another, where the earlier bench took 145 s.

.. list-table::
   :header-rows: 1

   * - Held-level windows
     - slow_cold
     - tt
     - fast_hot
   * - 1.5 ring periods (the earlier bench)
     - 248 s
     - 140 s
     - 216 s
   * - six clock periods (the bench)
     - 288 s
     - 158 s
     - 260 s
   * - eight clock periods (``model_long``)
     - 325 s
     - 197 s
     - 306 s

Plots
-----

``make datasheet`` draws these from the ``model`` run at tt of the last ``signoff run``. The ones
below come from the run at tt of the Results section (model built from the extracted vi_ring and
schematic blocks), drawn by ``python3 -m bucketphase.plots model``. The points in the ring plot
are the extracted transistors' frequencies at the nine check inputs of the same run.

.. image:: model_ring_frequency.png

.. image:: model_transfer_error.png

.. image:: model_corrected_spectrum.png

.. image:: model_sndr_amplitude.png

The transfer error is that of the mean code of the curves at 27 C and 1.8 V, before correction
as the code over the fitted gain, after it through y - a2*y^2 - (a3 - 2*a2^2)*(y - a2*y^2)^3.
What is left after correction near the ends of the range is the fifth order described above.
