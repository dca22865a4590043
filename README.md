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
                                                                            ├─► logic ──► code[5:0], valid
 vinn ──► V/I N ──rail_n──► ring N ──ph_n[27:0]──► sampler N ──q_n[13:0]──┘
 vcm ◄── replica bias ◄── reference (btrim[3:0])
                  └────── trim DAC (trim[7:0], steers between rail_p and rail_n)
 clk ──► clock buffer ──► both samplers, logic
```

## Results

Every figure below comes from one `signoff run signoff/bucketphase.toml` of this revision, made by
`.ci/run` in a clean clone (`make test`, 38 minutes on 8 cores). A second clean-clone run of the
last commit gave the same figures and took 44 minutes. All are from schematic
transistor runs, with the logic in co-simulation where the circuit is whole. The model and the
flow are not built yet, so no figure comes from them. The verdict was SIGNOFF OPEN:
every row that ran was met, and the rows of the parts not built yet are in `signoff/pending`.

| row | figure | limit | where | source |
|---|---|---|---|---|
| raw_sndr | 60.9 dB, HD3 -62.4 dBc, tone 8.0 LSB | at least 40 dB | tt | schematic, `sndr` |
| code_step | 17.0, 16.0, 13.8 LSB | 12.8 to 17.6 LSB | slow_cold, tt, fast_hot | schematic, `step` |
| zero_code | -0.016, -0.016, -0.016 LSB | within ±0.25 LSB | slow_cold, tt, fast_hot | schematic, `trim` |
| zero_code_mismatch | -0.016 to +0.016 LSB | within ±0.25 LSB | tt, 5 samples | schematic, `trim` |
| power | 3.56 mW | at most 5 mW | tt | schematic and synthesised logic, `power` |
| ring_span | 120.9 to 148.3 MHz | 120 to 150 MHz | all corners, 0 and 85 C | schematic, `ring` |
| ring_low_end, ring_high_end | 42.5 to 210.8 MHz | 40 to 220 MHz | all corners, 0 and 85 C | schematic, `ring` |
| sub-ring phase | 89.53 to 90.29 deg | 84 to 96 deg | all corners, 0 and 85 C, 5 samples | schematic, `ring` |
| startup | 69.2, 99.3, 69.2 ns | at most 500 ns | tt, slow_cold, fast_hot | schematic, `startup` |
| startup_wrong_mode (project row) | 28.8, 31.5, 28.8 ns | at most 500 ns | tt, slow_cold, fast_hot | schematic, `startup` |
| sampler_hysteresis (stretch) | 0.06, 0.02, 0.10 mV | at most 2 mV | tt, slow_cold, fast_hot | schematic, `sampler` |
| logic_failures, logic_cycles, logic_reset | 0 failures in 120980 cycles, 0 unknown outputs | | Icarus | `logic` |
| corrected_sndr, model_agreement | not built yet | | | pending |
| flow rows | not built yet; the synthesised logic has +0.73 ns setup slack at ss_100C_1v60 | | | pending, `make logic-timing` |

The ring rows name extracted figures. These were judged on vi_ring's schematic, before it was
drawn. vi_ring is now simulated from its layout, and the ring bench on the extracted netlist is
listed in `signoff/pending` (see Layout). The planted logic fault (the phase step wrapped by 27
Three project rows came after that run and have not been through a `signoff run` yet. In one
`signoff sim` of the nominal tt draw, the held codes read 0.000 LSB at 0 C and 1.71 V and 0.000
LSB at 85 C and 1.89 V (`zero_code_cold`, `zero_code_hot`). With the N pin at 0 V the ring ran at
286 MHz at tt and 0 C, above the 241 MHz of `ring_rail_max`, because the current limit is not
designed yet. With the pin at vdd it ran at 13.8 MHz.

The ring rows name extracted figures. vi_ring is not drawn yet, so they are judged on its
schematic, and `signoff/pending` says so. The planted logic fault (the phase step wrapped by 27
instead of 28) was caught by the `logic` bench in the same run.

![code spectrum](doc/sndr_spectrum.png)

The code spectrum of the `sndr` run above: 256 valid codes of a -6 dBFS tone at 976.5625 kHz,
schematic at tt. The band edge (fs/64) is dashed. The noise is shaped by the first difference, as
in any first-order modulator. ngspice's devices are silent in transient, so the spectrum holds
quantization and distortion only. A noise figure for this clocked circuit will be an estimate
from `.noise`, which the model is to take.

Only `SIGNOFF PASS` from `signoff run` is a sign-off. Every row that is not met yet, and every
part of the specification that is not built yet, is listed with its reason in
`signoff/pending`, which `make test` prints.

## Using it

You need the tools of this machine's image on the path: ngspice 45 with XSPICE and the Icarus
Verilog shim (ivlng), Icarus Verilog, Yosys, OpenSTA (`sta`), the SKY130 PDK under `$PDK_ROOT`,
and `signoff`, the sign-off command that the project is judged by. Python 3.11 needs numpy,
scipy, pytest and matplotlib.

| command | what it does |
|---|---|
| `make sndr` | builds the logic for co-simulation, runs the whole circuit at the typical corner, prints the raw SNDR and HD3, and writes the code spectrum to `build/sndr_spectrum.png` |
| `make layout` | draws vi_ring into `build/layout/bucketphase_vi_ring.gds` and its picture into `doc/bucketphase_vi_ring_layout.png` |
| `make test` | runs the Python and logic tests, draws vi_ring, then `signoff run` on `signoff/bucketphase_vi_ring.toml` and `signoff/bucketphase.toml`, then prints `signoff/pending` |
| `make test` | runs the Python and logic tests, then `signoff run signoff/bucketphase.toml`, then prints `signoff/pending` |
| `make mismatch` | runs 30 mismatch draws of the ring and sampler benches at the typical corner and prints their spread against the rows (see Mismatch sweep) |
| `make test` | runs the Python and logic tests and the reference run, then `signoff run signoff/bucketphase.toml`, then prints `signoff/pending` |
| `make reference` | runs `benches/reference.sp`, a fixed ring of 31 inverters on the kit's tt models, and prints its CPU seconds to `build/reference/reference.txt` |
| `make cost` | prints each bench's runs and CPU time in the last `signoff run`, the total, and the total divided by the reference run |

`make logic-check`, `make logic-timing` and `make logic-power VCD=...` run the logic's own
checks. `.ci/run` installs the Python packages and calls `make test`.

## Ports

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, 0 to 85 C |
| vinp, vinn | input | vcm ± 0.2 V at full scale (0.8 V peak to peak differential) |
| vcm | output | input common mode for the driver, set by the replica, 0.43 to 0.75 V over the corners and temperatures of the `ring` runs (schematic), to be sensed at high impedance |
| clk | input | 250 MHz sample clock |
| rst_n | input | logic reset, active low |
| trim[7:0] | input | offset trim, 128 balanced, a high bit steers its current to ring N |
| btrim[3:0] | input | bias trim, set once in production, a higher code lowers the bias current |
| code[5:0] | output | two's complement, a_n - a_p, one code per rising clock edge |
| valid | output | high from the sixth rising edge after reset is released |

Positive differential input lowers the current of V/I P and raises that of V/I N, so the code
rises with the input.

## Production trim

Both searches run at 27 C and 1.8 V, on one part and one mismatch draw.

1. btrim is searched from its top bit down for the zero-input ring frequency nearest 0.52 fs
   (130 MHz). btrim switches legs of a resistor bank, R = Ru/(12 + enabled legs), used for both
   degenerations, the replica and the reference, so every bias resistor scales by one factor.
2. trim[7:0] is searched from its top bit down to null the frequency difference of the two
   rings at zero input. Near the balanced code one step moved the ring difference by about
   127 kHz, or 0.014 code LSB, in the tt `trim` run of the signoff run above (schematic).
3. The mean of 64 codes at zero input confirms the result.

The bench `trim` runs both searches in one ngspice session on the whole-circuit netlist and then
takes the 64 codes at the corner's supply and temperature with both codes held, as a shipped part
is used. At the typical corner, in the nominal run and in every mismatch draw, it also takes 64
codes at 0 C and 1.71 V and at 85 C and 1.89 V (rows `zero_code_cold` and `zero_code_hot`). The
logic's co-simulation does not survive ngspice's `reset`, so every set of codes comes from a
session of its own with the same circuit and seed, and the bench checks that each session drew the
same device mismatch as the searches. Every other bench that holds a V/I first runs the btrim search at 27 C and 1.8 V of its
own process corner.

## Ring sensitivity

The ring bench drives V/I N with the replica bias and its ring sampler as load, after the btrim
search at 27 C and 1.8 V of the corner's process. It holds five inputs from -FS to +FS for 70 to
110 ns each, the -FS end longest, and reads each frequency and sub-ring lag after 20 ns of
settling. It then ties the N pin to 0 V for 60 ns and to vdd for 150 ns through the same 100 ohm.
Its row `ring_rail_max` holds the faster of the two below 27/28 fs, so the phase difference cannot
wrap, and `ring.f_rail_min_mhz` shows that the ring of a cut-off V/I still runs on the trim DAC's
current. That ring is too slow for three crossings of one node pair, so both rail frequencies are
read over all 14 pairs and both edges, with 0.1 V of hysteresis against the sampler's kicks.
The figures in the table are from the `ring` runs above, made with 160 ns levels and no rail levels. The span falls by 15 to 17 % from 0 to
85 C at every corner, because the ring's frequency curve flattens when hot, and the highest rail
voltage passes the 0.95 V headroom budget by 13 mV at slow_cold and 0 C. These two figures decide
how the corners close.

| run | btrim | f0 (MHz) | span (MHz) | -FS end (MHz) | +FS end (MHz) | sub-ring lag (deg) | V/I saturation margin (V) | highest rail (V) |
|---|---|---|---|---|---|---|---|---|
| slow_cold, 0 C | 3 | 119.1 | 148.0 | 42.5 | 190.6 | 89.53 to 90.02 | 0.281 | 0.963 |
| slow_cold, 85 C | 3 | 115.7 | 126.3 | 50.3 | 176.6 | 89.86 to 90.06 | 0.301 | 0.920 |
| tt, 0 C | 7 | 132.9 | 148.3 | 54.7 | 203.0 | 89.93 to 90.05 | 0.390 | 0.920 |
| tt, 85 C | 7 | 125.3 | 124.9 | 60.3 | 185.2 | 89.90 to 90.20 | 0.401 | 0.887 |
| tt_sample_1 | 8 | 129.4 | 135.9 | 58.1 | 194.0 | 89.86 to 90.01 | 0.391 | 0.906 |
| tt_sample_2 | 7 | 131.3 | 140.5 | 57.7 | 198.3 | 89.92 to 90.14 | 0.389 | 0.910 |
| tt_sample_3 | 7 | 130.1 | 140.5 | 56.3 | 196.8 | 90.03 to 90.22 | 0.392 | 0.912 |
| tt_sample_4 | 8 | 129.0 | 135.3 | 58.1 | 193.4 | 89.80 to 90.10 | 0.393 | 0.906 |
| tt_sample_5 | 7 | 128.5 | 141.0 | 54.7 | 195.7 | 90.00 to 90.13 | 0.398 | 0.908 |
| fast_hot, 0 C | 11 | 142.1 | 145.2 | 65.6 | 210.8 | 89.97 to 90.23 | 0.496 | 0.880 |
| fast_hot, 85 C | 11 | 130.5 | 120.9 | 67.9 | 188.8 | 89.92 to 90.29 | 0.496 | 0.859 |

btrim is the code that the search at 27 C and 1.8 V of each process corner found. f0 is the
zero-input frequency at the corner's own supply and temperature. It differs from the 130 MHz of
the search because the reference current, (vdd - Vgs)/Rref, follows the supply, and because the
ring slows when hot.

## Power

From the `power` run above: supply current by block over 256 ns of a -6 dBFS tone, and the
logic's power from its netlist synthesised at the typical library with that run's switching
activity. Only the logic's ports match netlist pins in the activity file, so OpenSTA propagates
the activity through the rest of the netlist.

| part | power (mW) |
|---|---|
| V/I converters and rings | 0.355 |
| replica, reference and trim DAC | 0.326 |
| samplers and clock buffer | 1.052 |
| logic (3.6 % of pins annotated) | 1.823 |
| total | 3.556 |

## Trim results

From the `trim` runs above. The predicted code is the last frequency difference of the offset
search, in code LSB.

| run | btrim | trim | mean zero-input code (LSB) | predicted from the last search step (LSB) |
|---|---|---|---|---|
| slow_cold | 3 | 127 | -0.016 | -0.009 |
| tt | 7 | 127 | -0.016 | -0.005 |
| tt_sample_1 | 8 | 132 | -0.016 | -0.013 |
| tt_sample_2 | 7 | 129 | +0.000 | -0.000 |
| tt_sample_3 | 7 | 130 | +0.000 | -0.012 |
| tt_sample_4 | 8 | 131 | +0.016 | -0.002 |
| tt_sample_5 | 7 | 129 | -0.016 | -0.013 |
| fast_hot | 11 | 127 | -0.016 | -0.005 |

## Layout

vi_ring is drawn by `layout/bucketphase_vi_ring.py`, a klayout.db script that places every shape
from the kit's rules. The cell is 47.6 um wide and 118.7 um tall (5650 um²).

![vi_ring layout](doc/bucketphase_vi_ring_layout.png)

The ring is an array of four rows of seven inverters, one row for each seven-stage ring
(r = j mod 4), with the ladder resistors in bands between the rows. From the bottom the rows hold
rings 0, 1, 3 and 2, so band A joins rings 0 and 1, band C rings 3 and 2, and band B carries the
two links that skip a row (1 to 2, and 3 back to 0 one stage on). Within a row the stages are
placed in folded order, so every ring neighbour is one or two slots away. Each phase node owns one
spine, the drain line of the inverter that drives it, and its wiring leaves from the spine's two
ends. Every node carries the same set of wires: a met2 jumper or pin stub at each end, one met3
wire across one band and one row (the skipping link for rings 0 and 2, the pin wire for rings 1
and 3), and one met2 jog over a band padded to 5 um. Bands A and C hold a dummy resistor beside
every ladder resistor, so that each resistor has the same neighbours. The phase pins of rings 0 and
1 are on the bottom edge and those of rings 3 and 2 on the top edge.

The ring PMOS sit in an n-well on `vdd`, one well for each row with its own tap strip. The V/I
transistor, the degeneration bank with its switches and the current limit are placed to the right
of the array, beyond the three supply spines (`vss`, `vdd`, `rail`). The V/I transistor has a dummy
gate at each end tied to `src`, and every dummy resistor is shorted and tied to `vss`, so no net
floats. The sizes that the bias design may still change (V/I width, length and fingers, the
degeneration unit length, and the current limit's width, length and fingers) are constants at the
top of the script.

`signoff/bucketphase_vi_ring.toml` checks the cell on its own: zero errors in the kit's KLayout
deck and in Magic's full rules, an LVS match (98 devices, 37 ports), and one row on the extracted
netlist. Its bench (`benches/vi_ring_alone.sp`) holds the V/I gate at 0.45 V and btrim at 8
through driver resistances, loads the phases with the ring sampler clocked through the clock
buffer, and starts the ring in quadrature. The planted fault clamps the far stage of the links from
ring 3 to ring 0 instead of wrapping it, and LVS refuses it.

| figure | extracted | schematic |
|---|---|---|
| ring frequency, block alone | 62.6, 116.7, 183.2 MHz at slow_cold, tt, fast_hot | 182.8 MHz at tt |
| sub-ring lag, block alone | 90.00, 89.82, 90.41 deg at slow_cold, tt, fast_hot | 90.45 deg at tt |
| CPU time of the block-alone run at tt | 38 s | 31 s |
| capacitance on a phase node, over the 28 | 13.8 to 15.6 fF | |
| capacitance on `rail` | 86.4 fF | |
| capacitance on `src` | 24.4 fF | |
| capacitance on `top` | 23.0 fF | |
| capacitors in the netlist | 299 | |

The block-alone figures are from `signoff sim signoff/bucketphase_vi_ring.toml alone` at each
corner on the extracted netlist, and with `--schematic` at tt, each run once. The capacitances come
from `python3 layout/wiring.py` on the netlist that the signoff run extracts.
Each is the sum of every extracted capacitor on the net, couplings included. About a third of a
phase node's capacitance is to the supplies, and the rest is coupling to other phase nodes, mostly
between a node's own gate line and drain spine, and between the met3 wires that share a slot. The wiring still lowers the ring frequency by 36 % at a
fixed bias (116.7 against 182.8 MHz at tt), so the btrim range must take it up.
## Overload

The `overload` bench drives the whole circuit, with the logic in co-simulation, after the btrim
search and at trim code 128. The pins go through 100 ohm with 1 ns edges, and one transient
holds these segments from 58 ns on.

| segment | pins | codes |
|---|---|---|
| +FS | vcm + 0.2 V on vinp, vcm - 0.2 V on vinn | 16 |
| -FS | the reverse | 16 |
| zero | both at vcm | 12 |
| positive overload | vinp at vdd, vinn at 0 V | 30 |
| zero | both at vcm | 12 |
| negative overload | vinp at 0 V, vinn at vdd | 30 |
| zero | both at vcm | 12 |

Every edge starts 1.5 ns after a rising clock edge. A code counts the rings' advance over the
clock period that ended 3.5 periods before it is read at a falling clock edge (the sampler's
latch, the decoder's phase and advance registers and the code register). The one code whose
period holds an edge is left out, so a segment of n codes gives n - 1 whole codes, and the bench
fails when any is missing. The full-scale code of each sign is the mean code of its FS segment. The settled code is the
mean code of the zero segment rounded to the nearest code, because a settled code dithers by
1 LSB about its mean (-1 and +1 in turn at fast_hot).

| figure | definition | row |
|---|---|---|
| margin_lsb | the smallest of sign(input) x code over both overload segments, less the magnitude of the full-scale code of that sign | overload_margin, at least 0 |
| recovery_codes | after either return to zero, the codes before the code comes within 1 LSB of the settled code and stays there for 6 codes, the larger of the two | overload_recovery, at most 4 |
| ring_max_mhz | the frequency of ring N with vinp at vdd and of ring P with vinn at vdd, from one clock period after the edge to the end of the overload, the higher of the two | overload_ring, at most 241.07 MHz (27/28 fs) |

The V/I current limit (xlim in vi_ring) is not designed yet and its gate is tied on, so with the
pins at the rails the fast ring passes fs and the code wraps. One run each of
`signoff sim signoff/bucketphase.toml overload --corner tt --samples 0` and of the same at
each other corner (schematic) gave the figures below. The fast_hot recovery is from that run's
capture, read again after the settled code was changed to the rounded mean.

| corner | btrim | full-scale codes | overload codes | margin_lsb | recovery_codes | ring_max_mhz | CPU (min) |
|---|---|---|---|---|---|---|---|
| slow_cold | 0 | +16.20, -16.20 | -2 to 0, 0 to +2 | -18.20 | 0 | 257.8 | 15.2 |
| tt | 6 | +15.07, -15.07 | +1 to +4, -1 to -4 | -14.07 | 0 | 287.3 | 14.3 |
| fast_hot | 10 | +13.13, -13.07 | +2 to +5, -2 to -5 | -11.13 | 1 | 305.6 | 13.7 |

At slow_cold the wrapped code has the wrong sign, and the btrim search ends at code 0, the
bottom of its range.

The tt run took 1.5 CPU seconds per simulated nanosecond, against the 0.55 of the slice in
Simulation cost. It ran on a host shared with other simulations (load average 7 to 14 on 8
cores), and the share of the host and of the fast ring in overload has not been separated.

## Mismatch sweep

`make mismatch` runs `signoff sim` with `--samples 30` on the ring bench at tt and 85 C, where
the span is smallest, and on the sampler bench at tt, four runs at once. Each also makes one run
without mismatch. The summary (`python3 -m bucketphase.mismatch`) then prints the mean, sigma,
least and greatest of the ring span, the smallest and largest sub-ring phase, and the sampler's
offset and threshold shift over the draws, with the number of draws outside each row that
limits the figure. A draw that failed or printed nothing counts as a failure of every figure,
and the target fails when any binding row fails. You can set `MISMATCH_SAMPLES`,
`MISMATCH_CORES` and `MISMATCH_TEMP`.

The 30-draw sweep has not been run yet. A trial with `MISMATCH_SAMPLES=2 MISMATCH_CORES=1` ran
to the end, and its ring span at tt and 85 C was 119.3 and 119.7 MHz in the two draws and
119.7 MHz without mismatch, below the 120 MHz of ring_span. Each ring run took about 9.5 CPU
minutes on that shared host.

The sampler deck searches both thresholds over ±100 mV, beyond 10 sigma of the flip-flop's
offset, and prints the offset as `offset_mv`, the mean of the thresholds after a 1 and after a 0.
Its clock-to-output levels are overdrives of 100 to 20 mV beyond the threshold that the
flip-flop has after its previous decision, so every draw toggles at every edge, and the deck
fails when an edge takes more than 3 ns. A 1 mV overdrive did not toggle one draw at fast_hot.
`signoff sim signoff/bucketphase.toml sampler --corner fast_hot --samples 5` gave these figures
(schematic).

| run | offset (mV) | threshold shift (mV) | clock-to-output (ps) |
|---|---|---|---|
| fast_hot | +0.18 | 0.10 | 412 to 517 |
| fast_hot_sample_1 | +19.42 | 0.13 | 413 to 512 |
| fast_hot_sample_2 | +16.14 | 0.50 | 433 to 503 |
| fast_hot_sample_3 | +9.97 | 0.01 | 405 to 519 |
| fast_hot_sample_4 | +11.47 | 0.36 | 416 to 527 |
| fast_hot_sample_5 | -7.52 | 0.23 | 429 to 520 |

## Simulation cost

Every command bench prints `cpu_s`, the CPU seconds of its own process and its ngspice runs, and
`make cost` gathers them from the last `signoff run` (the run's `report.json` and the command log
of each of its runs) into a table of runs, longest run and total per bench. It divides the total
by the CPU time of the reference run, a fixed ring of 31 inverters on the kit's tt models
(`benches/reference.sp`), which `make test` runs before signoff. Hosts of this kind differ in
speed by two to three times, and `minutes` in the configuration is a wall-clock time-out, so every
run is kept under a third of its bench's `minutes`.

A sign-off run makes 27 command bench runs: `sndr` and `power` once at tt, `step` and `startup`
at each corner, `trim` at each corner and in five mismatch draws at tt, and `ring` at 0 and 85 C
of each corner and in five draws at tt. The whole of CI is to stay under 200 CPU minutes on a host
as fast as the one of the last signoff run, with room left for the benches still to come.

The figures below are one run of each bench at tt (`signoff sim --samples 0`, `ring` at 0 C), on
a host that was shared with other simulations at the time and ran about 2.4 times slower than the
one of the last signoff run (which took 200 CPU minutes for these benches). The reference run took
34.2 CPU seconds there.

| bench | runs | CPU s a run, 160 ns levels, 20 ps steps | CPU s a run now | what changed |
|---|---|---|---|---|
| sndr | 1 | 1448 | about 1390, not run again | shorter btrim search |
| step | 3 | 981 | 478 | shorter btrim search, 100 ps steps |
| trim | 8 | 1528 | 977 at tt, about 530 elsewhere | searches of 40 ns that keep their measured trials, 100 ps steps, two more sets of codes at tt |
| power | 1 | 508 | 230 | shorter btrim search, 100 ps steps |
| ring | 11 | 607 | 182 | levels of 70 to 110 ns and two rail levels, 100 ps steps |
| startup | 3 | over 1594 (timed out at 30 minutes) | 317 | 350 and 200 ns after the ramps, 150 ns in each wrong mode, 100 ps steps |

Scaled by the runs of a sign-off run, these benches took about 480 CPU minutes on that host before
and are expected to take about 215 now, which is about 90 CPU minutes on the host of the last
signoff run. The figures they gave at tt moved as follows. The btrim and trim searches found
the same codes (6 and 127). The trim bench's predicted code agreed with its mean code within
0.016 LSB, and the mean codes moved by at most one code in 64. The ring frequencies moved by at
most 0.3 %, and the slow-end startup lock moved by one ring cycle (70.8 to 81.6 ns), because the
ring starts from numerical noise.

With 100 ps steps the `sndr` bench lost 4.6 dB (60.2 to 55.6 dB, HD3 -65.6 to -57.4 dBc), so it
keeps the 20 ps step. Its transient is then the one of the first column, and it was not run again.

The startup bench reports 1 ms when a ring does not lock within its window, so a window that is
too short fails the row rather than passing it. The sampler bench takes under a minute a corner,
and the logic bench about 16 s.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file: vi_ring, ring_sampler, replica_bias, clock_buffer, and the analog top bucketphase_analog |
| rtl/ | the logic and its d_cosim wrapper |
| benches/ | plain ngspice decks |
| bucketphase/ | Python: measurements, bench decks, trim searches, plots |
| layout/ | the klayout.db script that draws vi_ring, and the picture script |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest, the logic testbenches, test cases |
| doc/ | design review, failure notes, logic timing, plots |
