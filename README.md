# spur-zero: zero-bias readout channel

This is hard IP for reading one photovoltaic van der Waals infrared detector at zero bias, on IHP SG13G2 with
sg13_hv MOS, a 3.0 to 3.6 V analog supply, 1.2 V logic and −20 to 85 °C. A capacitive transimpedance amplifier
(CTIA) on a chopper-stabilised folded-cascode OTA integrates the detector current onto a 14 pF cap_cmim. A two-stage
Miller buffer, chopped like the CTIA but on its own phases 1.4 µs after the CTIA's flips, holds the detector's far
terminal at the CTIA's virtual ground, so the detector sees only the buffer's residual offset. At power-up a six-step SAR search over a trim DAC on that buffer nulls the offset, with the CTIA and a
StrongARM comparator finding its sign. A passive switched-capacitor low-pass and a CDS stage form the output, and
control logic on the 1.2 V supply runs the calibration and the 33-period frames.

```
   vref ─────────────────────┐+
   det ──┬───────────────────┤ ctia: chopper OTA, Cint 14 pF, reset ├── lpf ── cds ──┬── out
         │                   │-                                                     comparator
         ├── buffer (+) ── force ── S_far ──┬── det_far                               │
         │  chopped (-) ◄── sense ◄─────────┘                                   logic (clk, rst_n)
         └── S_cal ── R_cal ── buffer force node (calibration)                 trim[5:0], phases
   trim_dac (+ level_up) ── trim current into the buffer's first stage, after its output chopper
   bias_gen feeds every block. clkgen makes the chopper phases of the CTIA and, 1.4 µs later, of the buffer from clk.
```

## Results

Every figure below comes from the schematic of every block, simulated in ngspice 45 with the kit's models, and
names the run that made it. Corners are typical (tt, 3.3 V, 27 °C), slow_cold (ss, 3.0 V, −20 °C, small MIM) and
fast_hot (ff, 3.6 V, 85 °C, large MIM). No block is drawn yet, so no figure comes from an extracted layout, and
none comes from a model.

| row | limit | typical | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| bias after calibration, six mismatch seeds | ≤ 150 µV | 5.4 to 32.2 µV | 0.8 to 11.6 µV | 4.8 to 31.3 µV | CI run |
| bias before trim, reported, six seeds | | 13.6 to 40.2 µV | 14.3 to 40.5 µV | 27.0 to 39.9 µV | CI run |
| calibration done | ≤ 350 µs | 322.4 µs | 322.4 µs | 322.4 µs | CI run |
| integrated output at 10 nA against I·T/Cint | ≤ 1 % | 1.43 %, missed | 1.25 %, missed | 1.41 %, missed | CI run |
| integral nonlinearity of out, 0 to 20 nA | ≤ 0.5 % FS | 0.205 % | 0.226 % | 0.217 % | CI run |
| integral nonlinearity of the CTIA ramp, 0 to 20 nA | | 0.093 % | 0.136 % | 0.034 % | CI run |
| V(det_far) − V(det) at 20 nA, residual bias | | −30.4 µV | −36.1 µV | −20.3 µV | CI run |
| noise over one frame, estimate from .noise | ≤ 50 pA | 16.0 pA | 15.2 pA | 17.0 pA | CI run |
| buffer noise at 1 Hz, choppers standing still | | 767 nV/√Hz | 707 nV/√Hz | 840 nV/√Hz | CI run |
| buffer supply rejection at 100 kHz, worse chopper state | ≥ 26 dB | 37.0 dB | 37.3 dB | 36.8 dB | CI run |
| CTIA loop phase margin, both chopper states | ≥ 45° | 73.2° | 72.1° | 73.8° | CI run |
| buffer loop phase margin, both chopper states | ≥ 45° | 70.0° | 68.1° | 70.3° | CI run |
| trim DAC reference loop phase margin | ≥ 45° | 85.6° | 85.5° | 85.7° | CI run |
| bias generator settling | ≤ 10 µs | 0 µs | 0 µs | 0 µs | CI run |
| power, both supplies | ≤ 1.1 mW | 0.70 mW | | | CI run |
| logic outputs unknown after reset | 0 | 0 | | | CI run |
| buffer without its Miller capacitor, planted fault | fails buffer_stability | caught | caught | caught | CI run |

The block figures come from the block benches of `benches/blocks.toml`, run one at a time with `signoff sim`
outside CI, without mismatch unless the row says otherwise.

| block figure | budget | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| trim LSB | 16 to 25 µV | 20.4 µV | 19.9 µV | 20.9 µV |
| trim range below and above the middle code | ≥ 500 µV | 654 / 634 µV | 636 / 616 µV | 668 / 647 µV |
| buffer systematic average offset, choppers and ripple on | ≤ 50 µV | 14.3 µV | 18.2 µV | 12.7 µV |
| buffer first-stage offset sigma, 20 seeds | ≤ 0.3 mV | 236 µV | | |
| buffer white noise | ≤ 12 nV/√Hz | 10.4 nV/√Hz | 9.8 nV/√Hz | 11.0 nV/√Hz |
| buffer supply current | ≤ 130 µA | 118 µA | 93 µA | 156 µA, over |
| clkgen flip skew between clk edges, CTIA and buffer phases | ≤ 50 ns | 0.25 ns | 0.73 ns | 0.09 ns |
| clkgen non-overlap, CTIA and buffer phases | ≥ 20 ns | 37.5 / 37.3 ns | 36.9 / 36.8 ns | 37.9 / 37.7 ns |
| buffer flip after the CTIA's flip | | 1.42 µs | 1.39 µs | 1.43 µs |
| CDS gain with the 2 pF load | ≥ 0.8 | 0.801 | 0.800 | 0.801 |
| buffer residual at code 100000 with half high, DC | | −10.3 µV | −10.0 µV | −10.4 µV |

The CI run is `.ci/run` on a clean clone of commit d0d4d43, which runs `signoff run signoff/channel.toml` whole
and ended SIGNOFF OPEN. The run of commit 1fdd1c4 before it gave the same figures. Rows that are not met, and every part that is not built yet, stand in `signoff/pending` with
their best figure and reason. The integrated output misses by 0.25 to 0.43 points because V(det_far) − V(det)
moves by about 2 µV over a 10 nA frame with the chopped buffer, which sends 1.2 % of the photocurrent through the
detector's resistance. The buffer draws 156 µA at fast_hot because bias_gen's output rises to 6.8 µA there.

![Power-up calibration](doc/startup.png)

## Fresh machine

You need the tools that this machine kind carries: ngspice 45 with its `vlnggen` script, Verilator, Icarus
Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and the sign-off command `signoff`. The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
the pending list `signoff/pending`.

Run the main job, the power-up calibration at the typical corner:

    make main

Run the tests:

    make test

`make test` installs the Python packages of `requirements.txt`, builds the logic library for ngspice from
`rtl/` and runs pytest. `.ci/run` runs the same tests and then `signoff run signoff/channel.toml`.

## Files

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, `channel_core.spice` wiring the analog blocks and `channel.spice` adding the logic |
| `rtl/` | the control logic in SystemVerilog and its d_cosim wrapper |
| `benches/` | the ngspice benches that `signoff/channel.toml` names, and the block benches, crossing corners and review runs of `benches/blocks.toml` |
| `scripts/` | the measurement scripts behind the frame, noise and logic figures |
| `gmid/` | the gm/ID tables of sg13_hv_nmos and sg13_hv_pmos and their generator (`make gmid`) |
| `tests/` | pytest tests of the scripts, and the Icarus tests of the logic |
| `doc/` | the design review, the design failures and the datasheet |

## Make targets

| target | what it runs |
|---|---|
| `make main` | setup, the logic library and the startup bench at `CORNER` (default typical) |
| `make test` | setup, the logic library and pytest |
| `make startup`, `frame`, `noise`, `psrr`, `power`, `ctia_loop`, `buffer_loop`, `dac_loop`, `bias_start` | one bench at `CORNER` |
| `make block BENCH=name` | one block bench of `benches/blocks.toml` at `CORNER` |
| `make ripple-phases` | the startup bench with the supply ripple at 0, 90, 180 and 270 degrees |
| `make crossings` | each block's shortest bench at the crossing corners of `benches/blocks.toml`, and startup with an unlocked ripple |
| `make reviews` | the review runs of `doc/design_review.rst` |
| `make gmid` | the gm/ID tables at the three corners |
| `make ci` | `.ci/run` |

## CPU time

The table gives the CPU seconds of each bench in the CI run of commit d0d4d43, read from its ngspice processes every
5 s, so a figure can be up to 5 s short for each run. The buffer_loop figure includes the planted fault's runs. The
bias_start and logic benches took less than 5 s a run. The whole run took 22,209 CPU-seconds (`time` on
`.ci/run`), 54 minutes on 8 cores. That misses the budget of 12,000 CPU-seconds, and on 2 cores it would take
about 3.1 hours against the 120 minutes that a CI run may take. The frame bench fell from 15,198 to 6,489 CPU-seconds
with the signal path alone, bench phases and no repeats, while startup rose from 8,490 to 12,750 with the chopped
buffer and the new clkgen. KLU and reltol 3e-4 stopped the runs with a step too small, so neither is used.

| bench | runs | typical | slow_cold | fast_hot | total |
|---|---|---|---|---|---|
| startup | 18 | 3635 | 5630 | 3485 | 12750 |
| frame | 15 | 1978 | 2544 | 1967 | 6489 |
| noise | 3 | 34 | 49 | 37 | 120 |
| psrr | 3 | 59 | 82 | 64 | 205 |
| power | 1 | 266 | | | 266 |
| ctia_loop | 3 | 437 | 956 | 425 | 1818 |
| buffer_loop | 6 | 95 | 143 | 113 | 351 |
| dac_loop | 3 | 7 | 23 | 19 | 49 |
| bias_start | 3 | under 5 | under 5 | under 5 | under 15 |
| logic | 1 | under 5 | | | under 5 |
| all | | | | | 22209 |
