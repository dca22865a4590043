# bucketphase

bucketphase is a 250 MS/s ring-oscillator delta-sigma ADC macro for a SKY130 microcontroller.
Each input pin drives a source-degenerated PMOS V/I converter, whose current starves a
quadrature-coupled ring oscillator of 28 phases. Sense-amplifier flip-flops sample the phases on
every clock edge, and SystemVerilog logic turns the two rings' phases into one 6-bit code per
clock. The code is the first difference of phase, so the converter is a first-order delta-sigma
modulator. After production trim and correction by the microcontroller it is meant to resolve a
3.9 MHz band (fs/64) at 58 dB SNDR.

```
 vinp ──► V/I P ──rail_p──► ring P ──ph_p[27:0]──► sampler P ──q_p[13:0]──┐
                              ▲ foot limit (vlim)                           ├─► logic ──► code[5:0], valid
 vinn ──► V/I N ──rail_n──► ring N ──ph_n[27:0]──► sampler N ──q_n[13:0]──┘
                              ▲ foot limit (vlim)
 vcm ◄── replica bias ◄── reference (btrim[4:0]) ──► foot limit bias (vlim)
                  └────── trim DAC (trim[7:0], steers between rail_p and rail_n)
 clk ──► clock buffer ──► both samplers, logic
```

## Results

Every figure below comes from one `signoff run` of `signoff/bucketphase_vi_ring.toml` and
`signoff/bucketphase.toml`, made by `.ci/run` in a clean clone of this revision (`make test`). The
ring rows are judged on vi_ring's extracted netlist (capacitance only), every other analog row on
the schematic of the other blocks with the extracted vi_ring, with the logic in co-simulation
where the circuit is whole, the model's rows on the model built from block runs at each corner, and
the flow rows on the routed logic. The run ended SIGNOFF PASS for vi_ring's configuration and
SIGNOFF OPEN for the converter's, with exit 0: every locked row was met, and the three project rows
that are missed (the ring frequency over the supply, and the corrected SNDR on the fast process at
85 C and 1.71 V) are in `signoff/pending`, beside the span at
two crossed corners, which CI does not run (see Crossed corners), and the targets that are missed
without a row (the span's room, the distortion after correction at fast_hot, and CI's CPU time,
which is marginal). Its spec check took 22.9 minutes of wall
time on 8 cores, and the whole of `.ci/run` 33.9 minutes. `doc/datasheet.md` holds every row with
its limit, figure, margin and run.

| row | figure | limit | where | source |
|---|---|---|---|---|
| raw_sndr | 57.6 dB, tone 7.8 LSB | at least 40 dB | tt | extracted vi_ring, `sndr` |
| raw_hd3 (project row) | -75.0 dBc in this run, -60.5 dBc with a 50 ps largest step; about -60 dBc | at most -50 dBc | tt | extracted vi_ring, `sndr` |
| corrected_sndr | 60.5, 63.6, 59.5 dB | at least 58 dB | slow_cold, tt, fast_hot | model, `model` |
| corrected_sndr_hot_low_supply (project row) | 55.9 dB (missed, pending) | at least 58 dB | fast_hot's process and passives at 85 C and 1.71 V | model, `model` |
| corrected_sndr_typical (stretch) | 63.6 dB | at least 62 dB | tt | model, `model` |
| model_agreement | 0.16, 0.09, 0.08 % of fs (0.046, 0.024, 0.023 LSB) | at most 2 % of fs | slow_cold, tt, fast_hot | model against extracted vi_ring, `model` |
| code_step | 15.75, 15.44, 14.63 LSB | 12.8 to 17.6 LSB | slow_cold, tt, fast_hot | extracted vi_ring, `step` |
| zero_code | 0.000, -0.016, -0.016 LSB | within ±0.25 LSB | slow_cold, tt, fast_hot | extracted vi_ring, `trim` |
| zero_code_mismatch | -0.047 to +0.016 LSB | within ±0.25 LSB | tt, 5 draws | extracted vi_ring, `trim` |
| zero_code_cold, zero_code_hot (project rows) | -0.047 to 0.000 LSB | within ±0.25 LSB | tt draws held at 0 C and 1.71 V, and at 85 C and 1.89 V | extracted vi_ring, `trim` |
| power | 4.16 mW | at most 5 mW | tt | extracted vi_ring and routed logic (100 % of pins annotated), `power` |
| ring_span | 120.6 to 148.3 MHz | 120 to 150 MHz | every corner, 0 and 85 C | extracted, `ring` |
| ring_low_end, ring_high_end | 54.6 to 208.7 MHz | 40 to 220 MHz | every corner, 0 and 85 C | extracted, `ring` |
| sub-ring phase | 89.68 to 90.41 deg | 84 to 96 deg | every corner, 0 and 85 C, and 5 draws at each point | extracted, `ring` |
| ring rows on five draws (project rows) | span 127.6 to 130.7 MHz at fast_hot and 85 C, 137.3 to 141.2 MHz at slow_cold and 0 C; ends 53.0 to 202.0 MHz | as the ring rows | fast_hot 85 C, slow_cold 0 C | extracted, `ring` |
| ring_rail_max (project row) | 197.8 to 231.0 MHz | at most 241 MHz | every corner, 0 and 85 C | extracted, `ring` |
| ring_f0_supply_low, ring_f0_supply_high (project rows) | -1.23 to -1.43 %, +0.94 to +1.05 % (missed, pending) | within ±1 % | every corner's process at 27 C | extracted, `ring` |
| overload rows (project rows) | margin +6.5, +6.7, +5.7 LSB; recovery 0, 1, 2 codes; fast ring 215.5, 216.7, 204.8 MHz (slow_cold, tt, fast_hot) | margin at least 0, recovery at most 4 codes, ring at most 241 MHz | every corner | extracted vi_ring, `overload` |
| startup | 71.7, 73.2, 72.5 ns | at most 500 ns | slow_cold, tt, fast_hot | extracted vi_ring, `startup` |
| startup_wrong_mode (project row) | 27.8, 28.8, 30.9 ns | at most 500 ns | slow_cold, tt, fast_hot | extracted vi_ring, `startup` |
| reference_loop_gain (project row) | 0.17, 0.20, 0.24 | at most 0.5 | slow_cold, tt, fast_hot | schematic replica bias, `reference` |
| reference_start (project row) | 31.7, 18.0, 31.9 ns | at most 500 ns | slow_cold, tt, fast_hot | schematic replica bias, `reference` |
| sampler_clock_to_output (project row) | 898.8, 663.8, 516.9 ps | at most 1200 ps | slow_cold, tt, fast_hot | schematic, `sampler` |
| sampler_hysteresis (stretch) | 0.00, 0.05, 0.15 mV | at most 2 mV | slow_cold, tt, fast_hot | schematic, `sampler` |
| alone_subring_lag (vi_ring's own row) | 90.13, 89.83, 90.19 deg | 84 to 96 deg | slow_cold, tt, fast_hot | extracted, `alone` |
| DRC, LVS of vi_ring | 0 errors, match | | | `signoff/bucketphase_vi_ring.toml` |
| logic_failures, logic_cycles, logic_reset | 0 failures in 120980 cycles of the model's sampler words, 0 unknown outputs | | Icarus | `logic` |
| flow_setup_slack, flow_hold_slack, flow_violations | setup +0.385 ns, hold +0.180 ns, 0 violations | slack at least 0, no violation | ss_100C_1v60 and ff_n40C_1v95 libraries, 5 % derate | routed logic, `flow` (see `doc/logic_flow.rst`) |

Four planted faults were caught in the same run: the logic's phase step wrapped by 27 instead of
28 (`logic`), the sampler's tail switch drawn at minimum width (`sampler_clock_to_output`), the far
stage of vi_ring's ladder links from ring 3 to ring 0 drawn clamped instead of wrapped (LVS), and
the current limit's bias diode drawn at minimum length (`corrected_sndr`, which reads 14.0 to 40.7 dB
over the three corners with the foot saturating just above the zero-input current).

The limit now sits at the ring's foot, outside the loop that sets the V/I current, and the V/I is
degenerated harder, so the raw third harmonic at -6 dBFS fell from -49.3 dBc to about -60 dBc
(-75.0 dBc in this run, -60.5 dBc with a 50 ps largest step) and the
corrected SNDR rose from 61.5, 50.3 and 47.4 dB to 60.5, 63.6 and 59.5 dB at slow_cold, tt and
fast_hot, read with the model's V/I curve fitted to the pins as measured, over a record of 32768
codes. Runs with the model's levels read over six and over eight clock periods agree within 0.3 dB.
The corrected SNDR misses 58 dB on the fast process at 85 C and 1.71 V, a crossing that no corner
holds: 55.9 dB, with the code gain at 0.904 of the 27 C fit's (project row
`corrected_sndr_hot_low_supply`, pending). The other crossings of 0 and 85 C with 1.71 and 1.89 V
meet it (`make model-crossings`, table in `doc/model.rst`). Three attempts to mend it were not kept:
one met the row but put the span at slow_cold and 85 C below 120 MHz, and two fell short of 58 dB
(failure notes).
At fast_hot the third harmonic after correction (-61.8 dBc) misses the -62 dBc that the distortion
budget allows, because the cubic at 85 C moves away from the 27 C fit's as the code gain drifts to
0.92 of it. The span
has little room at both ends (120.6 MHz at slow_cold and 85 C, 148.3 MHz at fast_hot and 0 C), and
the V/I touches saturation at +FS at slow_cold and 0 C; the failure notes give the causes.

![code spectrum](doc/sndr_spectrum.png)

The code spectrum of the `sndr` run above (extracted vi_ring, tt): 256 valid codes of a -6 dBFS
tone at 976.5625 kHz, drawn by `python3 -m bucketphase.plots spectrum` from the run's codes. The
band edge (fs/64) is dashed. ngspice's devices are silent in transient, so the spectrum holds
quantization and distortion only. The model takes the noise of this clocked circuit as an
estimate from a `.noise` run of one half (80 to 95 µV rms in band for both halves, `doc/model.rst`).
The raw figures also carry a numerical spread: the same run with a largest step of 50 ps instead of
40 ps read 52.2 dB and -60.5 dBc, and with trtol 10 instead of 7 read 60.9 dB and -64.5 dBc
(`signoff sim` at tt, extracted vi_ring).

Only `SIGNOFF PASS` from `signoff run` is a sign-off. Every row that is not met yet, and every
part of the specification that is not built yet, is listed with its reason in
`signoff/pending`, which `make test` prints.

## Using it

You need the tools of this machine's image on the path: ngspice 45 with XSPICE and the Icarus
Verilog shim (ivlng), Icarus Verilog, Yosys, OpenSTA (`sta`), KLayout, Magic and Netgen, the
SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that the project is judged by.
Python 3.11 needs numpy, scipy, pytest, matplotlib and klayout, which `.ci/run` installs.

| command | what it does |
|---|---|
| `make sndr` | the main job: builds the logic for co-simulation, runs the whole circuit at the typical corner, prints the raw SNDR and HD3, and writes the code spectrum to `build/sndr_spectrum.png` |
| `make test` | the tests: pytest and the logic tests, the reference run, then `signoff run` on `signoff/bucketphase_vi_ring.toml` and `signoff/bucketphase.toml`, then prints `signoff/pending` |
| `make layout` | draws vi_ring into `build/layout/bucketphase_vi_ring.gds` and its picture into `doc/bucketphase_vi_ring_layout.png` |
| `make cost` | prints each bench's runs and CPU time in the last `signoff run`, the total, and the total divided by the reference run |
| `make crossings` | runs the ring and sampler benches once at the crossed corners of `sweeps/crossings.toml` |
| `make model` | runs the behavioural model's bench at the three corners on its own, as `signoff run` does; `MODEL_BENCH=model_long` reads every held level over longer windows, to check the figures' repeatability (Behavioural model, Repeatability) |
| `make datasheet` | writes `doc/datasheet.md` from the last `signoff run`, the code spectrum from its `sndr` run, and the model's plots in `doc/model.rst` from its `model` run at tt |
| `make model-crossings` | runs the model's bench once at the twelve crossings of 0 and 85 C with 1.71 and 1.89 V on the three corners' processes and passives (`doc/model.rst`) |
| `make mismatch` | runs 30 mismatch draws of the ring and sampler benches at the typical corner and prints their spread against the rows |

`make logic-check`, `make logic-timing` and `make logic-power VCD=...` run the logic's own
checks, and `make flow` places and routes the logic with the stock OpenROAD flow in `build/flow`. `.ci/run` installs the Python packages, calls `make test` and then `make cost`, and
prints the CPU time of everything it ran.

## Ports

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, 0 to 85 C |
| vinp, vinn | input | vcm ± 0.2 V at full scale (0.8 V peak to peak differential) |
| vcm | output | input common mode for the driver, set by the replica, to be sensed at high impedance (see below) |
| clk | input | 250 MHz sample clock |
| rst_n | input | logic reset, active low |
| trim[7:0] | input | offset trim, 128 balanced, a high bit steers its current to ring N |
| btrim[4:0] | input | bias trim, set once in production, a higher code lowers the bias current |
| code[5:0] | output | two's complement, a_n - a_p, one code per rising clock edge |
| valid | output | high from the sixth rising edge after reset is released |

Positive differential input lowers the current of V/I P and raises that of V/I N, so the code
rises with the input.

vcm follows the replica's threshold, so it moves with process and temperature. Over the ring
runs of the sign-off run it lay between 0.36 and 0.78 V (extracted vi_ring). The driver must
therefore swing each pin from 0.36 - 0.2 V to 0.78 + 0.2 V, that is from 0.16 to 0.98 V,
and hold its common mode on vcm.

## Production trim

Both searches run at 27 C and 1.8 V, on one part and one mismatch draw.

1. btrim is searched for the zero-input ring frequency nearest 0.53 fs (132.5 MHz). btrim
   switches legs of a resistor bank, R = Ru/(16 + enabled legs), with legs of 1, 2, 4, 8 and 16
   units and 16 fixed units, used for both degenerations, the replica and the reference, so
   every bias resistor scales by one factor. A leg is enabled when its bit is low, and the ring
   slows by about 2 % for each code. The first trial is code 16. Each later trial is the code
   where a straight line through the last two trials (after the first trial, the 2 % a code)
   meets the target, kept strictly between the highest code tried whose ring ran faster than the
   target and the lowest code tried whose ring did not. The search ends when those two codes are
   neighbours, or at code 0 or 31, and takes the nearer of the two. It took two or three trials
   at each corner of the sign-off run, where a binary search takes five; after ten trials
   without an end it gives no code and the bench fails.
2. trim[7:0] is searched from its top bit down to null the frequency difference of the two
   rings at zero input.
3. The mean of 64 codes at zero input confirms the result.

The bench `trim` runs both searches in one ngspice session on the whole-circuit netlist and then
takes the 64 codes at the corner's supply and temperature with both codes held, as a shipped part
is used. On every mismatch draw at the typical corner, where the rows `zero_code_cold` and
`zero_code_hot` judge them, it also takes 64 codes at 0 C and 1.71 V and at 85 C and 1.89 V. The
logic's co-simulation does not survive ngspice's `reset`, so every set of codes comes from a
session of its own with the same circuit and seed, and the bench checks that each session drew
the same device mismatch as the searches. Every other bench that holds a V/I first runs the
btrim search at 27 C and 1.8 V of its own process corner.

## Bias and current limit

Each V/I converter is a pfet_01v8 of 120/0.5 um (24 fingers) with its bulk on its source, degenerated
by a bank of res_high_po legs hung from vdd. The bank is R = Ru/(16 + enabled legs) with legs of
1, 2, 4, 8 and 16 units of 40.5 um and 16 fixed units, which gives about 1.2 kohm at btrim 16 by
the kit's nominal sheet resistance. The V/I's gm times its degeneration is 1.0 to 1.3 at zero input
(`ring` runs of the sign-off run, extracted vi_ring, every corner), so the degeneration sets a
little over half of the transconductance.

The reference puts one Vgs across the Rref bank (the same switched structure, 125 um legs): a stack
of two lvt diodes less the Vgs of an lvt follower near the stack's current density. The follower's
current is mirrored by long lvt PMOS (320/2 um) into the replica's and the trim DAC's mirror
(`nref`), into the limit's bias, and back into the diode stack (1/32 of the reference). The stack's
current therefore does not follow the supply, and the reference closes a loop whose gain is 0.17
to 0.24 at DC (`reference` runs of the sign-off run, schematic). A start-up branch pulls the
mirror on while the stack is off and is held off once it conducts, when its pull-up draws
2.3 uA (operating point of the schematic at tt). The reference falls when hot, and the zero-input
ring with it: 8 % from 27 to 85 C at tt (see Ring over corners).

The replica is half the V/I on twice its degeneration, with its gate on `vcm`. An lvt PMOS cascode
holds its drain 1.15 V above ground at tt (operating point of the schematic), so that the V/I, whose drain is the ring's rail,
and the replica see drain voltages that do not follow the supply. The V/I then carries twice the
replica's current at zero input.

The overload limit is an nfet_01v8 of 240/0.5 um (48 fingers) between the ring's NMOS sources (the
net `foot`) and vss, with its gate on `vlim`. `vlim` is an NMOS diode of 13/0.5 um fed with an
eighth of the reference, so the foot saturates near 2.3 times the reference current. In normal
operation the foot is in triode and lifts the ring by its drop. That drop lies outside the loop that
sets the V/I current, so it costs headroom but does not bend the transfer. With a pin at 0 V the
foot saturates, the rail rises and the V/I falls into triode, which holds the fast ring below
27/28 fs, so the logic's phase difference never wraps. A V/I cut off by a pin at vdd leaves its
ring running on its share of the trim DAC's current, about 11 to 12 MHz.

The ring PMOS take their bulk from vdd. The body effect raises their threshold, which flattens the
span over temperature (see the failure notes).

## Ring over corners

The ring bench drives V/I N with the replica bias and its ring sampler as load, after the btrim
search at 27 C and 1.8 V of the corner's process, and holds five inputs from -FS to +FS and then,
on the nominal part, the N pin at 0 V and at vdd. The draws leave the rail levels out, because
only `ring_rail_max` reads them and it has no mismatch samples. Draws away from the typical corner
also leave out the inputs of -FS/2 and +FS/2, because their rows judge only the span and its ends,
and the sub-ring lag rows that read every input have their draws at the typical corner. On the
nominal part the bench also reads the zero-input frequency at 27 C at 1.71, 1.8 and 1.89 V with
the btrim code held, and it prints the V/I's gm times its degeneration at -FS, zero and +FS. The
figures are from the `ring` runs of the sign-off run above, on the extracted vi_ring.

The span falls 13 % from 0 to 85 C at every corner, and the slow process reads 3 % below the
typical one and the fast process 4 % above it, so the corners take all but 1 % of the 120 to
150 MHz window: 0.6 MHz of room at slow_cold and 85 C and 1.7 MHz at fast_hot and 0 C. The 3 % of
room aimed at is missed at both ends. A btrim search aimed at the span instead of the zero-input
frequency gave 2.9 % of room at the low end and 3.2 % at the high end, but it gives slow_cold more
current and fast_hot less, and the model then read the corrected SNDR below 58 dB at both, so the
zero-input aim is kept. A degeneration on res_xhigh_po, whose resistance falls when hot, narrowed
the span's fall to 11 to 12 % (`signoff sim` ring and model runs on a copy, extracted vi_ring) and gave 1.9 % of room at the low end, but it moved the third
harmonic after correction to -60.7 dBc at fast_hot, so it was not kept either. The failure notes
give the causes and the runs. The
draws at fast_hot and 85 C and at slow_cold and 0 C lie well inside the window, because those are
not the points where the window is tight. The zero-input frequency falls with the reference, from
131.8 MHz at 27 C to 121.0 MHz at 85 C at tt.

| run | btrim | f0 (MHz) | span (MHz) | -FS end (MHz) | +FS end (MHz) | pin at 0 V (MHz) | pin at vdd (MHz) | sub-ring lag (deg) | V/I saturation margin (V) | gm x R at -FS, 0, +FS | highest rail (V) | vcm (V) | f0 at 1.71, 1.89 V (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast_hot, 0 | 21 | 139.0 | 148.3 | 60.4 | 208.7 | 231.0 | 11.7 | 89.78 to 90.00 | 0.297 | 0.53, 1.27, 1.83 | 1.095 | 0.600 | -1.23, +0.98 |
| fast_hot, 85 | 21 | 122.1 | 128.0 | 54.6 | 182.6 | 202.4 | 11.0 | 89.81 to 90.00 | 0.352 | 0.40, 1.00, 1.51 | 1.057 | 0.777 | -1.23, +0.98 |
| fast_hot, 85 draw 1 | 21 | 121.8 | 127.6 | 54.1 | 181.8 | not run | not run | 89.93 to 90.23 | 0.335 | 0.38, 0.96, 1.48 | 1.078 | 0.779 | not run, not run |
| fast_hot, 85 draw 2 | 20 | 122.1 | 130.7 | 53.2 | 183.9 | not run | not run | 89.81 to 90.08 | 0.366 | 0.38, 0.96, 1.47 | 1.050 | 0.782 | not run, not run |
| fast_hot, 85 draw 3 | 21 | 120.9 | 128.2 | 53.0 | 181.2 | not run | not run | 89.61 to 90.03 | 0.344 | 0.39, 0.98, 1.50 | 1.069 | 0.780 | not run, not run |
| fast_hot, 85 draw 4 | 21 | 121.9 | 128.1 | 54.3 | 182.4 | not run | not run | 89.67 to 90.06 | 0.360 | 0.40, 1.00, 1.53 | 1.050 | 0.779 | not run, not run |
| fast_hot, 85 draw 5 | 21 | 121.4 | 127.9 | 53.6 | 181.5 | not run | not run | 90.03 to 90.41 | 0.342 | 0.40, 1.01, 1.54 | 1.067 | 0.780 | not run, not run |
| slow_cold, 0 | 10 | 135.9 | 137.9 | 62.9 | 200.8 | 215.1 | 11.8 | 89.95 to 90.06 | -0.001 | 0.58, 1.25, 1.63 | 1.192 | 0.362 | -1.43, +0.94 |
| slow_cold, 0 draw 1 | 10 | 135.5 | 137.3 | 62.6 | 199.9 | not run | not run | 90.07 to 90.22 | -0.023 | 0.55, 1.20, 1.54 | 1.219 | 0.363 | not run, not run |
| slow_cold, 0 draw 2 | 9 | 135.2 | 141.2 | 60.8 | 202.0 | not run | not run | 89.98 to 90.02 | 0.014 | 0.55, 1.20, 1.62 | 1.185 | 0.367 | not run, not run |
| slow_cold, 0 draw 3 | 10 | 134.5 | 138.2 | 61.3 | 199.5 | not run | not run | 89.94 to 90.00 | -0.013 | 0.56, 1.22, 1.58 | 1.209 | 0.365 | not run, not run |
| slow_cold, 0 draw 4 | 10 | 135.4 | 138.3 | 62.5 | 200.8 | not run | not run | 89.81 to 89.86 | 0.008 | 0.57, 1.24, 1.65 | 1.185 | 0.364 | not run, not run |
| slow_cold, 0 draw 5 | 10 | 134.6 | 138.0 | 61.5 | 199.5 | not run | not run | 90.02 to 90.04 | -0.013 | 0.59, 1.26, 1.61 | 1.207 | 0.366 | not run, not run |
| slow_cold, 85 | 10 | 122.4 | 120.6 | 59.0 | 179.6 | 197.8 | 10.8 | 89.91 to 90.02 | 0.063 | 0.45, 1.01, 1.44 | 1.140 | 0.533 | -1.43, +0.94 |
| tt draw 1 | 16 | 130.9 | 135.6 | 59.3 | 194.9 | not run | not run | 90.07 to 90.20 | 0.150 | 0.47, 1.12, 1.63 | 1.151 | 0.539 | not run, not run |
| tt draw 2 | 15 | 131.9 | 139.6 | 58.6 | 198.2 | not run | not run | 89.96 to 90.01 | 0.186 | 0.48, 1.12, 1.62 | 1.116 | 0.541 | not run, not run |
| tt draw 3 | 16 | 130.4 | 136.1 | 58.4 | 194.5 | not run | not run | 89.93 to 90.09 | 0.163 | 0.49, 1.14, 1.65 | 1.138 | 0.540 | not run, not run |
| tt draw 4 | 16 | 131.2 | 135.8 | 59.4 | 195.2 | not run | not run | 89.68 to 89.89 | 0.184 | 0.50, 1.16, 1.68 | 1.114 | 0.539 | not run, not run |
| tt draw 5 | 16 | 130.5 | 135.8 | 58.9 | 194.7 | not run | not run | 89.99 to 90.11 | 0.161 | 0.51, 1.18, 1.70 | 1.137 | 0.540 | not run, not run |
| tt, 0 | 16 | 136.2 | 142.1 | 61.2 | 203.3 | 222.8 | 11.5 | 89.94 to 90.02 | 0.153 | 0.55, 1.26, 1.79 | 1.140 | 0.482 | -1.28, +1.05 |
| tt, 85 | 16 | 121.0 | 123.2 | 56.4 | 179.5 | 198.9 | 10.6 | 89.91 to 90.09 | 0.217 | 0.43, 1.01, 1.50 | 1.090 | 0.657 | -1.28, +1.05 |

btrim is the code that the search found. f0 is the zero-input frequency at the run's own supply
and temperature, where the search aimed at 132.5 MHz at 27 C and 1.8 V. The last column is the
zero-input frequency at 27 C and 1.71 V and at 1.89 V against that at 1.8 V, read in every nominal
run of the process (so the two runs of a process repeat it). The highest rail is at +FS. vcm is the
replica's output at zero input. The V/I's saturation margin is its source-drain voltage less its
saturation voltage at +FS; it is about zero at slow_cold and 0 C, where the foot's drop near its
knee takes the room (see the failure notes). gm x R is the V/I's transconductance times its
source degeneration (bank and switch), from the means of gm, the bank's drop and the current over
each level.

## Crossed corners

The ring bench was run once, outside CI, at twelve crossed corners of process, supply, passives
and temperature on this circuit (`signoff sim sweeps/crossings.toml ring` at the twelve points,
extracted vi_ring). The btrim search ran at 27 C and 1.8 V of each point's process and passives,
as production does. The sampler bench was not run again, because the sampler and its clock buffer
are unchanged and its deck holds no other block; its columns are from the previous circuit's
`make crossings`. The limits are the specification's (span 120 to 150 MHz, ends 40 to 220 MHz,
sub-ring lag 84 to 96 deg) and the project's (pin at 0 V at most 241 MHz, clock-to-output at most
1200 ps), applied here for information.

| point | process | vdd (V) | temp (C) | passives | btrim | span (MHz) | -FS end (MHz) | +FS end (MHz) | pin at 0 V (MHz) | sub-ring lag (deg) | V/I margin at +FS (V) | sampler offset (mV) | sampler clock-to-output (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_0 | sf | 1.8 | 0 | nominal | 12 | **151.4** | 57.0 | 208.4 | 231.9 | 89.98 to 90.08 | 0.080 | -0.01 | 492 to 701 |
| sf_85 | sf | 1.8 | 85 | nominal | 12 | 133.7 | 53.7 | 187.4 | 212.5 | 89.89 to 90.45 | 0.159 | +0.03 | 499 to 667 |
| fs_0 | fs | 1.8 | 0 | nominal | 17 | 134.3 | 67.1 | 201.4 | 214.5 | 89.92 to 89.97 | 0.169 | -0.11 | 517 to 657 |
| fs_85 | fs | 1.8 | 85 | nominal | 17 | **116.1** | 58.9 | 175.0 | 190.0 | 89.88 to 90.05 | 0.218 | -0.10 | 537 to 650 |
| ff_1v71_85 | ff | 1.71 | 85 | nominal | 17 | 124.2 | 53.5 | 177.8 | 195.5 | 89.93 to 90.17 | 0.216 | +0.03 | 474 to 604 |
| ss_1v89_85 | ss | 1.89 | 85 | nominal | 15 | 122.0 | 58.8 | 180.8 | 202.2 | 89.92 to 90.03 | 0.207 | -0.08 | 562 to 709 |
| ss_lowrc_0 | ss | 1.71 | 0 | low R, low C | 19 | 138.9 | 62.0 | 200.8 | 216.5 | 89.99 to 90.03 | 0.003 | -0.06 | 653 to 899 |
| ff_highrc_85 | ff | 1.89 | 85 | high R, high C | 13 | 125.9 | 55.7 | 181.6 | 200.0 | 89.79 to 90.02 | 0.351 | +0.18 | 412 to 517 |
| tt_1v71_0 | tt | 1.71 | 0 | nominal | 16 | 140.9 | 60.3 | 201.2 | 218.4 | 89.95 to 90.01 | 0.085 | -0.06 | 549 to 751 |
| tt_1v71_85 | tt | 1.71 | 85 | nominal | 16 | 122.6 | 55.3 | 177.9 | 196.2 | 89.85 to 89.99 | 0.146 | -0.05 | 553 to 711 |
| tt_1v89_0 | tt | 1.89 | 0 | nominal | 16 | 143.2 | 61.8 | 204.9 | 226.1 | 89.94 to 90.01 | 0.222 | -0.07 | 459 to 611 |
| tt_1v89_85 | tt | 1.89 | 85 | nominal | 16 | 124.6 | 56.4 | 181.0 | 201.3 | 89.85 to 90.03 | 0.286 | -0.05 | 478 to 599 |

The span misses its window at two points, which the previous circuit met: 151.4 MHz at sf and 0 C
and 116.1 MHz at fs and 85 C (bold). A fast PMOS with a slow NMOS widens the span and the reverse
narrows it, on top of the 13 % fall from 0 to 85 C. The V/I's own gm, which follows the PMOS, is
still 45 to 50 % of its transconductance (gm times degeneration 1.0 to 1.3), while the reference
that sets the trimmed current follows the NMOS; that reading comes from the pattern of the twelve
points, not from a run of its own. Every other figure holds at every point. A btrim search aimed
at the span put all twelve points between 123.8 and 146.1 MHz (`signoff sim`, extracted vi_ring,
with the code at fs moved off a +FS end of 220.2 MHz), but it was not kept, for its cost in
corrected SNDR at slow_cold and fast_hot (see Ring over corners and the failure notes). The
degeneration on res_xhigh_po read 151.4 MHz at sf and 0 C and 118.7 MHz at fs and 85 C (`signoff sim
sweeps/crossings.toml ring` at those two points on a copy, extracted vi_ring), and was not kept
either.

## Mismatch

The sign-off run takes five mismatch draws of the ring bench at each of three points (tt at 27 C,
fast_hot at 85 C and slow_cold at 0 C), with the bias trim searched on each draw, and five of the
trim bench at tt (tables above). The statistics of each point come from the draws at that point.

| figure (five draws) | tt, 27 C | fast_hot, 85 C | slow_cold, 0 C |
|---|---|---|---|
| span (MHz), mean and sigma | 136.6, 1.71 | 128.5, 1.25 | 138.6, 1.50 |
| span (MHz), least and greatest | 135.6, 139.6 | 127.6, 130.7 | 137.3, 141.2 |
| lower end (MHz), least | 58.4 | 53.0 | 60.8 |
| higher end (MHz), greatest | 198.2 | 183.9 | 202.0 |
| sub-ring lag (deg), least and greatest | 89.68, 90.20 | 89.61, 90.41 | 89.81, 90.22 |
| btrim found | 15 to 16 | 20 to 21 | 9 to 10 |
| V/I saturation margin at +FS (V), least | 0.150 | 0.335 | -0.023 |

None of the draws comes near a limit at these three points, where the rows with draws sit. The
nominal part is tightest at slow_cold and 85 C (120.6 MHz) and at fast_hot and 0 C (148.3 MHz),
which have no draws in the sign-off run. If the span's sigma there is like that of the nearby
points (1.3 to 1.7 MHz), a normal spread about the nominal figures puts about a third of parts
outside 120 MHz at slow_cold and 85 C and about 16 % above 150 MHz at fast_hot and 0 C. That is an
estimate from these figures, not a simulation at those points, and it is why the failure notes
treat the span's room as the next thing to fix.

`make mismatch` runs 30 draws of the ring bench at tt and 85 C and of the sampler bench at tt, and
prints the mean, sigma and extremes of the span, the sub-ring phase and the sampler's offset with
the number of draws outside each row. Its ring part was run once on this circuit (extracted
vi_ring, 8 runs at a time); its sampler part was stopped before it ended, because the sampler and
its clock are unchanged, and the sampler's figures below are from the run on the previous circuit.

| figure (30 draws, tt) | mean | sigma | least | greatest | draws outside the limits |
|---|---|---|---|---|---|
| span at 85 C (MHz) | 123.6 | 1.38 | 121.0 | 126.5 | 0 (120 to 150) |
| lower end at 85 C (MHz) | 56.2 | 0.91 | 54.7 | 57.7 | 0 (at least 40) |
| higher end at 85 C (MHz) | 179.8 | 1.45 | 177.7 | 182.8 | 0 (at most 220) |
| smallest sub-ring lag at 85 C (deg) | 89.87 | 0.078 | 89.74 | 90.02 | 0 (at least 84) |
| largest sub-ring lag at 85 C (deg) | 90.01 | 0.092 | 89.82 | 90.22 | 0 (at most 96) |
| btrim found at 27 C and 1.8 V | 15.9 | 0.52 | 15 | 17 | |
| V/I saturation margin at +FS, 85 C (V) | 0.22 | 0.007 | 0.20 | 0.23 | |
| sampler offset (mV), previous run | +1.55 | 9.68 | -22.17 | +15.49 | no row |
| sampler threshold shift (mV), previous run | 0.094 | 0.068 | 0.012 | 0.345 | 0 (stretch, at most 2) |
| sampler clock-to-output, latest (ps), previous run | 662 | 6.7 | 644 | 681 | 0 (at most 1200) |

The span's sigma over these draws (1.38 MHz at tt and 85 C) is close to that of the five draws at
the other points, which supports the estimate above for slow_cold and 85 C. The sampler's offset,
sigma 9.7 mV, is not limited by a row; it acts as a static error in the phase that its flip-flop
reads. The model takes each corner's thresholds from a nominal flip-flop, so it does not hold this
spread.

The sampler deck searches both thresholds over ±100 mV and prints the offset as `offset_mv`, the
mean of the thresholds after a 1 and after a 0. Its clock-to-output levels are overdrives of 100
to 20 mV beyond the threshold that the flip-flop has after its previous decision, so every draw
toggles at every edge, and the deck fails when an edge takes more than 3 ns. It also prints
`clk_logic_delay_ps`, the clock buffer's delay from `clk` to the logic's clock, from which the
logic flow takes its earliest input delay (`doc/logic_flow.rst`).

## Overload

The `overload` bench drives the whole circuit, with the logic in co-simulation, after the btrim
search and at trim code 128. The pins go through 100 ohm with 1 ns edges, and one transient
holds these segments.

| segment | pins | codes |
|---|---|---|
| +FS | vcm + 0.2 V on vinp, vcm - 0.2 V on vinn | 16 |
| -FS | the reverse | 16 |
| zero | both at vcm | 12 |
| positive overload | vinp at vdd, vinn at 0 V | 30 |
| zero | both at vcm | 12 |
| negative overload | vinp at 0 V, vinn at vdd | 30 |
| zero | both at vcm | 12 |

A code counts the rings' advance over the clock period that ended 3.5 periods before it is read,
and the one code whose period holds an edge is left out. The full-scale code of each sign is the
mean code of its FS segment, and the settled code is the mean code of the zero segment rounded to
the nearest code.

| figure | definition | row |
|---|---|---|
| margin_lsb | the smallest of sign(input) x code over both overload segments, less the magnitude of the full-scale code of that sign | overload_margin, at least 0 |
| recovery_codes | after either return to zero, the codes before the code comes within 1 LSB of the settled code and stays there for 6 codes, the larger of the two | overload_recovery, at most 4 |
| ring_max_mhz | the frequency of the ring whose V/I is driven hardest, from one clock period after the edge to the end of the overload | overload_ring, at most 241.07 MHz (27/28 fs) |

From the `overload` runs of the sign-off run above (extracted vi_ring):

| corner | btrim | margin_lsb | recovery_codes | ring_max_mhz |
|---|---|---|---|---|
| slow_cold | 10 | +6.53 | 0 | 215.5 |
| tt | 16 | +6.73 | 1 | 216.7 |
| fast_hot | 21 | +5.67 | 2 | 204.8 |

With a pin at a rail the foot saturates and lifts the ring's common mode, which the sampler's PMOS
inputs must still read. Every code in the overload segments reads 20 or more with the sign of the
input (the smallest is 20 at fast_hot).

## Power

From the `power` bench of the sign-off run above (extracted vi_ring, the other blocks'
schematics, routed logic): supply current by block over 256 ns of a -6 dBFS tone, and the logic's
power from its routed netlist at the typical library. The logic's inputs in that run are replayed
on the routed netlist in Icarus, and every pin takes its activity from that gate-level run
(`doc/logic_flow.rst`).

| part | power (mW) |
|---|---|
| V/I converters and rings | 0.504 |
| reference, replica, limit bias and trim DAC | 0.751 |
| samplers and clock buffer | 1.042 |
| logic (100 % of pins annotated) | 1.864 |
| total | 4.161 |

The bias fell from 0.887 mW in the previous circuit, because the reference runs near 145 uA at
tt and no longer feeds a PMOS limit's diode.

## Trim results

From the `trim` runs of the sign-off run above (extracted vi_ring, the other blocks' schematics,
the logic in co-simulation). The predicted code is the last frequency difference of the offset
search, in code LSB.

| run | btrim | trim | mean zero-input code (LSB) | at 0 C, 1.71 V | at 85 C, 1.89 V | predicted (LSB) |
|---|---|---|---|---|---|---|
| fast_hot | 21 | 127 | -0.016 | not taken | not taken | -0.005 |
| slow_cold | 10 | 127 | +0.000 | not taken | not taken | -0.005 |
| tt | 16 | 127 | -0.016 | not taken | not taken | -0.006 |
| tt draw 1 | 16 | 129 | -0.016 | -0.016 | -0.016 | -0.009 |
| tt draw 2 | 15 | 126 | +0.016 | +0.000 | -0.016 | -0.009 |
| tt draw 3 | 16 | 129 | +0.000 | -0.016 | +0.000 | -0.014 |
| tt draw 4 | 16 | 128 | +0.000 | +0.000 | +0.000 | -0.004 |
| tt draw 5 | 15 | 128 | -0.047 | -0.031 | -0.047 | -0.010 |

The range ends are read on the draws only, where their rows judge them. The offset search now
times each trial over one ring period, because only the sign of the two rings' difference steers
it.

## Layout

vi_ring is drawn by `layout/bucketphase_vi_ring.py`, a klayout.db script that places every shape
from the kit's rules. The cell is 88.2 um wide and 118.7 um tall (10475 um²).

![vi_ring layout](doc/bucketphase_vi_ring_layout.png)

The ring is an array of four rows of seven inverters, one row for each seven-stage ring
(r = j mod 4), with the ladder resistors in bands between the rows. From the bottom the rows hold
rings 0, 1, 3 and 2, so band A joins rings 0 and 1, band C rings 3 and 2, and band B carries the
two links that skip a row (1 to 2, and 3 back to 0 one stage on). Within a row the stages are
placed in folded order, so every ring neighbour is one or two slots away. Each phase node owns one
spine, the drain line of the inverter that drives it, and its wiring leaves from the spine's two
ends. Every node carries the same set of wires: a met2 jumper or pin stub at each end, one met3
wire across one band and one row, and one met2 jog over a band padded to 5 um. Bands A and C hold
a dummy resistor beside every ladder resistor, so that each resistor has the same neighbours.

The ring PMOS sit in n-wells on `vdd`. In each row the NMOS sources end on their own met1 strap,
`foot`, between the row's vss strap with its substrate taps and the NMOS diffusion, and the four
foot straps meet on a met2 spine beside the vss, vdd and rail spines. The V/I transistor (24
fingers), the degeneration bank with its switches, and the foot limit (48 fingers, in its own
p-tap guard ring) are placed to the right of the array. The V/I and the foot each have a dummy
gate at each end, tied to `src` and to vss, the bank has a dummy resistor at each end, and every
dummy resistor is shorted and tied to `vss`, so no net floats. The wide legs reach the `src`
strap through a 2 um neck, because a wide leg beside the V/I's source columns broke Magic's
wide-metal spacing rule. The sizes that the bias design sets (V/I fingers and length,
degeneration length, foot fingers and length) are constants at the top of the script, and the
picture labels the V/I, the limit, the bank and the ring array.

`signoff/bucketphase_vi_ring.toml` checks the cell on its own: zero errors in the kit's KLayout
deck and in Magic's full rules, an LVS match, and one row on the extracted netlist. Its bench
(`benches/vi_ring_alone.sp`) holds the V/I gate at 0.45 V, btrim at 16 and `vlim` at vdd, so the
foot is fully on, through driver resistances, loads the phases with the ring sampler clocked through the clock buffer, and
starts the ring in quadrature. The planted fault clamps the far stage of the links from ring 3 to
ring 0 instead of wrapping it, and LVS refuses it. In `signoff/bucketphase.toml` the cell has its
`layout` key, so every bench that holds vi_ring simulates its extracted netlist (capacitance
only), and the ring rows are extracted figures.

| figure (extracted, sign-off run of Results) | value |
|---|---|
| ring frequency, block alone | 84.9, 152.8, 233.8 MHz at slow_cold, tt, fast_hot |
| sub-ring lag, block alone | 90.13, 89.83, 90.19 deg at slow_cold, tt, fast_hot |
| capacitance on a phase node, over the 28 | 13.8 to 15.7 fF |
| capacitance on `rail`, `src`, `foot` | 98.7, 48.2, 98.6 fF |
| capacitors in the netlist | 331 |

The capacitances come from `python3 layout/wiring.py` on the netlist that the sign-off run
extracted, each the sum of every extracted capacitor on the net, couplings included. About a third
of a phase node's capacitance is to the supplies, and the rest is coupling to other phase nodes.

## Bench decks

Every command bench simulates one of three testbenches. `benches/half.sp` holds V/I N with its
ring and ring sampler, the replica bias and the clock buffer, and `benches/whole.sp` holds the
analog top with the logic in co-simulation. `benches/trim_search.sp` is the whole circuit at zero
input without the logic, because the co-simulation does not survive ngspice's `reset`, which
every search trial calls. Each drives the pins as a board does: trim pins through 1k, the input
through 100 ohm per pin and the clock through 50 ohm with 60 ps edges.

| deck | sessions |
|---|---|
| `benches/half.sp` | the btrim search that every bench with a V/I runs first, `ring`, `startup` |
| `benches/whole.sp` | `sndr`, `step`, `overload`, `power`, the held codes of `trim` |
| `benches/trim_search.sp` | both searches of `trim` |

A session fills in the deck's `${name}` fields and writes the complete deck into its run folder.
The fields hold the corner's header and netlist, the input sources, the rings' starting state
(`.ic` lines) and the control block, into which the trim searches of `bucketphase/search.py` and
the session's own transient go. A field left without a value fails the bench. ngspice's own
variables (`$name` without braces) pass through. If you change the circuit of `benches/whole.sp`,
change `benches/trim_search.sp` with it; a test checks that the two agree.

To run a filled deck again by hand, set `SPICE_USERINIT_DIR` to the `spice/` folder of the same
run, so that ngspice reads the kit with signoff's settings.

## Logic testbench and behavioural view

The logic testbench (`tests/logic/bucketphase_logic_tb.sv`, run by `make logic-check`) drives
the logic with sampler words from the behavioural model's rings and compares every code with the
model's own logic stage. `tests/logic/make_logic_words.py` writes the words and the expected
codes into `tests/cases/logic_words.txt` (121000 cycles, fixed seed), and a test checks that the
committed file is its output. The rings follow ring N of the typical corner's ring runs at 27 C,
and the cases cover slow random walks of both rings over the input range, full-scale tones at
61 kHz to 3.9 MHz, overload with either pin at a rail (one ring at 216.8 MHz, the other at 12 MHz),
a single wrong bit in about one word in 24, and a reset in the middle. The bench prints its
failures, the cycles it checked and any unknown output; the reset test
(`tests/logic/bucketphase_reset_tb.sv`) starts every register unknown.

| figure | value |
|---|---|
| failures | 0 |
| cycles checked | 120980 |
| unknown outputs | 0 |

These come from `make logic-check` on this revision (Icarus Verilog, RTL).

`views/bucketphase.sv` is a behavioural view of the whole macro for an integrator's simulation.
Its analog pins (`vinp`, `vinn`, `vcm`) are real-valued, its supplies appear under
`USE_POWER_PINS`, and it integrates the model's ring frequency curve between clock edges, samples
both rings with ideal flip-flops in quadrature and decodes them with the RTL logic. Its default
terms follow ring N at the typical corner and 27 C, and it models a part after production trim,
so `trim` and `btrim` change nothing. `tests/test_view.py` runs it in Icarus on two tones and
checks its codes against the model's: at most one code apart, and at least 98 % equal.

`pip install .` installs the measurements and the model as the Python package `bucketphase`.

## Simulation cost

Every command bench prints `cpu_s`, the CPU seconds of its own process and its ngspice runs, and
`make cost` gathers them from the last `signoff run` into the table below. It divides the total
by the CPU time of the reference run, a fixed ring of 31 inverters on the kit's tt models
(`benches/reference.sp`), which `make test` runs before signoff, so that hosts of different speed
can be compared. `minutes` in the configuration is a wall-clock time-out for each run.

From the sign-off run above (`.ci/run` on a clean clone, nothing else running on the host; the
spec check ran its benches in parallel on 8 cores). The reference run took 37.1 CPU seconds, against
33.1 at the landing before the foot-limit change. The last column scales each run's share of its
`minutes` to a host as fast as that one.

| bench | runs | longest run (CPU min) | all runs (CPU min) | `minutes` | longest run / `minutes` | scaled to 33.1 s |
|---|---|---|---|---|---|---|
| sndr | 1 | 11.2 | 11.2 | 40 | 0.28 | 0.25 |
| step | 3 | 5.0 | 14.6 | 30 | 0.17 | 0.15 |
| trim | 8 | 7.1 | 46.9 | 50 | 0.14 | 0.13 |
| power | 1 | 2.6 | 2.6 | 30 | 0.09 | 0.08 |
| overload | 3 | 4.6 | 13.6 | 50 | 0.09 | 0.08 |
| ring | 21 | 3.0 | 41.2 | 15 | 0.20 | 0.18 |
| startup | 3 | 4.0 | 11.8 | 30 | 0.13 | 0.12 |
| model | 4 | 4.1 | 13.1 | 20 | 0.21 | 0.18 |
| reference | 3 | 0.1 | 0.4 | 15 | 0.01 | 0.01 |
| logic | 1 | 0.9 | 0.9 | | | |
| flow | 1 | 0.5 | 0.5 | 20 | 0.03 | 0.02 |
| total | 49 | | 156.7 | | | |

`.ci/run` printed 180.5 minutes of user time and 2.0 of system time, 33.9 minutes of wall time,
against the 30 minutes that CI aims at. Beyond the benches that is the sampler deck at three
corners, the planted faults (339 s of wall time, most of it the model bench at three corners under
the limit-bias fault), vi_ring's own configuration (DRC, LVS and three block runs), and pytest,
which builds the routed logic for the logic power test. The whole run took 182.5 CPU minutes on
this host, 163 scaled to the reference run of 33.1 s, against the 200 aimed at, and the longest
share of its `minutes` is `sndr`'s 0.28 (0.25 scaled). The model's fourth run, on the fast process
at 85 C and 1.71 V, took 3.0 CPU minutes.

The margin is thin and the host's timing moves it. The three clean-clone runs of the two landings
before, with the same benches less that model run, took 218, 208 and 227 CPU minutes with
reference runs of 47.4, 35.9 and 29.9 s (152, 192 and 251 scaled), with `sndr` at 0.36, 0.32 and
0.38 of its `minutes`. The reference run is timed alone before the spec check, while the benches
run eight at a time, so it follows the host's speed only loosely. On a host three times slower,
`sndr` would overrun its `minutes`. `signoff/pending` carries this.

The model bench and its fault came into CI with about 25 CPU minutes saved elsewhere, each measured
at tt before and after with the same figures (the failure notes give the runs): the held
zero-input sessions stop after their 64th code and take coarser steps, the offset search times
each trial over one ring period, and the step bench switches and stops just after the codes it
averages. The earlier cuts (KLU with device bypass, the btrim search along a line, range-end codes
only where their rows read them, `xtrtol=7` in the co-simulated sessions) stay.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file: bucketphase_vi_ring, bucketphase_ring_sampler, bucketphase_replica_bias, bucketphase_clock_buffer, and the analog top bucketphase_analog |
| rtl/ | the logic and its d_cosim wrapper |
| benches/ | ngspice decks: the sampler, vi_ring alone and the reference run, which run as they are, and the testbenches that the command benches fill in |
| bucketphase/ | Python: trim searches, bench sessions and measurements, overload, cost, plots |
| layout/ | the klayout.db script that draws vi_ring, its picture script and its wiring report |
| signoff/ | the configurations, the locked limits and the pending list |
| sweeps/ | the crossed-corner configuration run by `make crossings` |
| tests/ | pytest, the logic testbenches and their word generator, test cases, planted faults |
| views/ | the behavioural SystemVerilog view of the macro |
| doc/ | design review, failure notes, logic timing, plots |
