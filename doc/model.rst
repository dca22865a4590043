Behavioural model
=================

The model is a Python copy of the converter that runs long records in seconds. It is built at
each corner from block runs of the transistors at that corner, and it stands in for the whole
circuit where a record is too long for ngspice: the corrected SNDR is read from it, and its ring
frequency is held to the transistors' by the ``model_agreement`` row. You run it as the ``model``
bench at the three corners with ``make model``, which calls::

    signoff sim sweeps/model.toml model --corner tt,slow_cold,fast_hot -j 3 --out build/model

The bench is not in ``signoff/bucketphase.toml`` yet, because CI is at its CPU budget and the
bench adds about 11 CPU-minutes, so its rows stay in ``signoff/pending`` until it is.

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
     - Least-squares cubic of the V/I's supply current (vi_ring's own vdd source) against its pin,
       averaged over ten held inputs (x = ±0.05, ±0.15, ±0.25, ±0.35 and ±0.42 V) in one transient
       of the same deck at the corner.
   * - b0 to b3
     - Least-squares cubic of the ring frequency (every node pair, both edges) against that
       current at the same ten inputs.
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
       N pin's source, averaged over 64 points from fs/4096 to fs/64.

The V/I current and the ring frequency come from the same transient, with the ring running as
the V/I's load. A DC sweep would hold the ring at its switching point, where it loads the V/I
otherwise, and an ideal current into the ring would stand in for the V/I.

The held inputs follow each other in one transient after 1 ns ramps. Each is read over 1.5
periods of the slowest ring expected there at any corner, from 5 ns after its ramp (10 ns after a
step of more than 0.2 V). Zero input is read from 12 to 39 ns, within the 40 ns of zero input at
the start of the source, which the btrim search's own transients also use.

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
than the held frequencies themselves, because each held frequency is read over one or two ring
periods and the sampler's kicks leave it about 0.3 % off (a few tenths of a MHz from run to
run), where production would average many codes. The fit is then applied unchanged to the model
at the corner's supply and temperature.

The correction acts on band-limited codes, as a decimator's output would be: every bin above
fs/64 is removed from the record, the correction is applied to what is left, and the SNDR is
read over bins 1 to 64 (to fs/64 = 3.906 MHz, DC excluded).

Records
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Record
   * - ``model.sndr_db`` (row ``corrected_sndr``)
     - -3 dBFS tone, 17 cycles in 4096 codes (1.038 MHz), noise included, corrected
   * - ``model.raw_sndr_4096_db``
     - the same record before correction
   * - ``model.sndr_narrow_fit_db``
     - the same record, corrected with G, a2 and a3 fitted over ±0.3 V only
   * - ``model.raw_sndr_db``
     - -6 dBFS tone, 976.5625 kHz, 256 codes, bins 1 to 4, as the whole-circuit ``sndr`` bench
   * - ``model.ring_error_pct_fs`` (row ``model_agreement``)
     - largest difference, in % of fs, between the model's f(I(u)) and the extracted
       transistors' ring frequency at x = -0.4 to +0.4 V in steps of 0.1 V, none of which
       is a fitting point

Results
-------

Every figure below is from the model, built from block runs on the extracted vi_ring with the
other blocks as schematics, in one ``signoff sim ... model --corner CORNER`` run at each corner.
The same bench run at tt through ``sweeps/model.toml`` gave the same figures. The agreement
figures compare the model with the extracted vi_ring's transistors in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold
     - tt
     - fast_hot
     - Limit
   * - corrected SNDR (``sndr_db``)
     - 61.5 dB
     - 50.3 dB
     - 47.4 dB
     - at least 58 dB, missed
   * - HD3 after correction
     - -65.0 dBc
     - -50.5 dBc
     - -47.6 dBc
     -
   * - SNDR before correction (4096 codes)
     - 36.5 dB
     - 39.2 dB
     - 42.5 dB
     -
   * - SNDR with the ±0.3 V fit
     - 51.0 dB
     - 63.6 dB
     - 53.6 dB
     - not a row
   * - ring error (``ring_error_pct_fs``)
     - 0.30 %
     - 0.31 %
     - 0.59 %
     - at most 2 % of fs, met
   * - raw SNDR, -6 dBFS, 256 codes
     - 43.5 dB
     - 47.1 dB
     - 46.9 dB
     -
   * - G, a3 (a2 below 1e-11)
     - 17.63 LSB, -0.143
     - 17.12 LSB, -0.131
     - 16.51 LSB, -0.127
     -
   * - input noise, both halves, fs/4096 to fs/64
     - 40 µV rms
     - 50 µV rms
     - 57 µV rms
     -
   * - sub-ring lag over the inputs
     - 89.76 to 90.15 deg
     - 89.47 to 90.13 deg
     - 89.74 to 90.18 deg
     -
   * - sampler threshold after a 1, after a 0
     - +0.055, -0.055 mV
     - +0.056, -0.056 mV
     - +0.057, +0.068 mV
     -
   * - btrim
     - 5
     - 16
     - 25
     -
   * - CPU of the run
     - 263 s
     - 175 s
     - 257 s
     -

At tt the model's raw SNDR at -6 dBFS over 256 codes is 47.1 dB, against 48.0 dB from the
whole-circuit ``sndr`` bench at tt (extracted vi_ring, transistors and co-simulated logic, last
run with the solver options of ``bucketphase/sim.py``). The held frequencies of the same model
run at ±0.2 V give a mean code step of 16.60 LSB, and the whole-circuit ``step`` bench read
16.55 LSB at tt in the sign-off run of the README's results.

The held frequencies are read over one or two ring periods, and the sampler's kicks leave them
about 0.3 % apart from run to run. The model's distortion figures moved by up to 3 dB between
runs of the same circuit with other windows or fitting inputs (``doc/failures.rst``), so the
harmonics after correction are known to about that.

The CPU time of the same runs moves with the load on the host: an earlier run of the same
ring decks took 216, 146 and 244 s.

The corrected SNDR misses 58 dB at tt and fast_hot. The transfer has a strong fifth order (the
V/I current runs from 41 to 236 µA over full scale at tt, and the current limit bends it near
+FS), which a third-order correction fitted over full scale cannot take, and a3 moves between
27 C and the corner's temperature. ``doc/failures.rst`` gives the attempts.

Plots
-----

``make datasheet`` draws these from the last ``make model`` run at tt (model built from the
extracted vi_ring and schematic blocks). The points in the ring plot are the extracted
transistors' frequencies at the nine check inputs of the same run.

.. image:: model_ring_frequency.png

.. image:: model_transfer_error.png

.. image:: model_corrected_spectrum.png

.. image:: model_sndr_amplitude.png

The transfer error is that of the mean code of the curves at 27 C and 1.8 V, before correction
as the code over the fitted gain, after it through y - a2*y^2 - (a3 - 2*a2^2)*(y - a2*y^2)^3.
What is left after correction near the ends of the range is the fifth order described above.
