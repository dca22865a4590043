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

Figures are from schematic runs of the transistor circuit with the logic in co-simulation,
made with `signoff sim signoff/bucketphase.toml BENCH --corner CORNER` on this revision. The
model, the layout and the flow are not built yet, so no figure comes from them.

| row | figure | limit | corners | source |
|---|---|---|---|---|
| raw_sndr | 58.1 dB, HD3 -59.2 dBc, 7.9 LSB tone | at least 40 dB | tt | schematic, `sndr` |
| code_step | 17.0, 16.0, 13.8 LSB | 12.8 to 17.6 LSB | slow_cold, tt, fast_hot | schematic, `step` |
| zero_code | ZERO_CODE | within ±0.25 LSB | slow_cold, tt, fast_hot | schematic, `trim` |
| power | 3.56 mW | at most 5 mW | tt | schematic and synthesised logic, `power` |
| ring_span | 121.3 to 148.0 MHz | 120 to 150 MHz | all, 0 and 85 C | schematic, `ring` |
| ring ends | 42.5 to 211.4 MHz | 40 to 220 MHz | all, 0 and 85 C | schematic, `ring` |
| sub-ring phase | 88.8 to 90.5 deg | 90 ± 6 deg | all, 0 and 85 C | schematic, `ring` |
| startup | STARTUP_FIG | at most 500 ns | all | schematic, `startup` |
| sampler_hysteresis (stretch) | 0.02 to 0.10 mV | at most 2 mV | all | schematic, `sampler` |
| logic bench and reset test | 0 failures in 120980 cycles, 0 unknown outputs | 0 | none | Icarus, `logic` |
| corrected_sndr, model_agreement | not built yet | | | |
| flow rows | not built yet, synthesised setup slack +0.73 ns at ss_100C_1v60 | | | `make logic-timing` |

The ring rows name extracted figures. vi_ring is not drawn yet, so they are judged on its
schematic, and `signoff/pending` says so.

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
| `make test` | runs the Python and logic tests, then `signoff run signoff/bucketphase.toml`, then prints `signoff/pending` |

`make logic-check`, `make logic-timing` and `make logic-power VCD=...` run the logic's own
checks. `.ci/run` installs the Python packages and calls `make test`.

## Ports

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, 0 to 85 C |
| vinp, vinn | input | vcm ± 0.2 V at full scale (0.8 V peak to peak differential) |
| vcm | output | input common mode for the driver, about 0.45 to 0.75 V, to be sensed at high impedance |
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
   rings at zero input. One step moves the code by about 0.016 LSB.
3. The mean of 64 codes at zero input confirms the result.

The bench `trim` runs both searches in one ngspice session on the whole-circuit netlist and then
takes the 64 codes at the corner's supply and temperature with both codes held, as a shipped part
is used. The logic's co-simulation does not survive ngspice's `reset`, so the codes come from a
second session of the same circuit and seed, and the bench checks that both sessions drew the same
device mismatch. Every other bench that holds a V/I first runs the btrim search at 27 C and 1.8 V of its
own process corner.

## Ring sensitivity

The ring bench drives V/I N with the replica bias and its ring sampler as load, after the btrim
search at 27 C and 1.8 V of the corner's process, and holds five inputs from -FS to +FS for
160 ns each. The span falls by about 16 % from 0 to 85 C at every corner, because the ring's
frequency curve flattens when hot, and the highest rail voltage passes the 0.95 V headroom budget
by about 10 mV at slow_cold and 0 C. These two figures decide how the corners close.

SENSITIVITY_TABLE

## Power

POWER_TABLE

## Simulation cost

The whole circuit (731 transistors, with the logic in co-simulation) ran at 0.55 CPU
seconds per simulated nanosecond at tt on a 50 ns slice, measured once through `signoff sim`
from a scratch bench before the long benches were written. The table gives each bench's CPU time
in the signoff run of this revision, from the `cpu_s` figure that every command bench prints.

CPU_TABLE

## Files

| folder | contents |
|---|---|
| spice/ | one block a file: vi_ring, ring_sampler, replica_bias, clock_buffer, and the analog top bucketphase_analog |
| rtl/ | the logic and its d_cosim wrapper |
| benches/ | plain ngspice decks |
| bucketphase/ | Python: measurements, bench decks, trim searches, plots |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest, the logic testbenches, test cases |
| doc/ | design review, failure notes, logic timing, plots |
