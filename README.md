# spur-zero: zero-bias readout channel

This is hard IP for reading one photovoltaic van der Waals infrared detector at zero bias, on IHP SG13G2 with
sg13_hv MOS, a 3.0 to 3.6 V analog supply, 1.2 V logic and −20 to 85 °C. A capacitive transimpedance amplifier
(CTIA) on a chopper-stabilised folded-cascode OTA integrates the detector current onto a 14 pF cap_cmim. A two-stage
Miller buffer holds the detector's far terminal at the CTIA's virtual ground, so the detector sees only the buffer's
offset. At power-up a six-step SAR search over a trim DAC on that buffer nulls the offset, with the CTIA and a
StrongARM comparator finding its sign. A passive switched-capacitor low-pass and a CDS stage form the output, and
control logic on the 1.2 V supply runs the calibration and the 33-period frames.

```
   vref ─────────────────────┐+
   det ──┬───────────────────┤ ctia: chopper OTA, Cint 14 pF, reset ├── lpf ── cds ──┬── out
         │                   │-                                                     comparator
         ├── buffer (+) ── force ── S_far ──┬── det_far                               │
         │      (-) ◄── sense ◄─────────────┘                                   logic (clk, rst_n)
         └── S_cal ── R_cal ── buffer force node (calibration)                 trim[5:0], phases
   trim_dac (+ level_up) ── trim current into the buffer's first stage
   bias_gen feeds every block. clkgen makes the chopper phases from clk.
```

## Results

Every figure below comes from the schematic of every block, simulated in ngspice 45 with the kit's models, and
names the run that made it. Corners are typical (tt, 3.3 V, 27 °C), slow_cold (ss, 3.0 V, −20 °C, small MIM) and
fast_hot (ff, 3.6 V, 85 °C, large MIM). No block is drawn yet, so no figure comes from an extracted layout, and
none comes from a model.

| row | limit | typical | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| bias after calibration, six mismatch seeds | ≤ 150 µV | 11.5 to 55.2 µV | 9.9 to 62.7 µV | 3.8 to 38.0 µV | CI run of `signoff run` |
| bias before trim, reported, six seeds | | 6 to 625 µV | 15 to 621 µV | 13 to 586 µV | CI run of `signoff run` |
| calibration done | ≤ 350 µs | 322.4 µs | 322.4 µs | 322.4 µs | CI run of `signoff run` |
| bias over ripple phases 0, 90, 180, 270°, no mismatch | moves < 10 µV | 42.04 to 42.47 µV | | | `make ripple-phases` |
| integrated output at 10 nA against I·T/Cint | ≤ 1 % | 0.0022 % | 0.032 % | 0.0036 % | CI run of `signoff run` |
| integral nonlinearity, 0 to 20 nA | ≤ 0.5 % FS | 0.205 % | 0.134 % | 0.204 % | CI run of `signoff run` |
| V(det_far) − V(det) at 20 nA, residual bias | | 42.6 µV | −45.6 µV | −0.8 µV | CI run of `signoff run` |
| noise over one frame, estimate from .noise | ≤ 50 pA | 156 pA, missed | 141.6 pA, missed | 171.1 pA, missed | CI run of `signoff run` |
| buffer noise at 1 Hz | | 908 nV/√Hz | 824 nV/√Hz | 996 nV/√Hz | CI run of `signoff run` |
| buffer supply rejection at 100 kHz | ≥ 26 dB | 82.1 dB | 83.2 dB | 78.7 dB | CI run of `signoff run` |
| CTIA loop phase margin | ≥ 45° | 71.7° | 70.6° | 72.3° | CI run of `signoff run` |
| buffer loop phase margin | ≥ 45° | 74.9° | 72.3° | 75.8° | CI run of `signoff run` |
| bias generator settling | ≤ 10 µs | 0 µs | 0 µs | 0 µs | CI run of `signoff run` |
| power, both supplies | ≤ 1.1 mW | 0.60 mW | | | CI run of `signoff run` |
| logic outputs unknown after reset | 0 | 0 | | | CI run of `signoff run` |

The CI run is `.ci/run` on a clean clone of this commit, which runs `signoff run signoff/channel.toml` whole.
The other runs are the make targets named, at the corners given. Rows that are not met, and every part that is not built yet,
stand in `signoff/pending` with their best figure and reason. The noise row is missed because the buffer's
1/f noise is about ten times its budget, and the buffer's own chopper that the plan calls for is the next step.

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
| `benches/` | the ngspice benches that `signoff/channel.toml` names, and block benches |
| `scripts/` | the measurement scripts behind the frame, noise and logic figures |
| `gmid/` | the gm/ID tables of sg13_hv_nmos and sg13_hv_pmos and their generator (`make gmid`) |
| `tests/` | pytest tests of the scripts, and the Icarus tests of the logic |
| `doc/` | the design review, the design failures and the datasheet |

## Make targets

| target | what it runs |
|---|---|
| `make main` | setup, the logic library and the startup bench at `CORNER` (default typical) |
| `make test` | setup, the logic library and pytest |
| `make startup`, `frame`, `noise`, `psrr`, `power`, `ctia_loop`, `buffer_loop`, `bias_start` | one bench at `CORNER` |
| `make ripple-phases` | the startup bench with the supply ripple at 0, 90, 180 and 270 degrees |
| `make gmid` | the gm/ID tables at the three corners |
| `make ci` | `.ci/run` |

## CPU time

The table gives the CPU seconds of each bench in the CI run, read from its ngspice processes every 5 s, so a
figure can be up to 5 s short for each run. The frame bench's figure includes the repeated runs of its frames.
The bias_start and logic benches took less than 5 s a run. The whole run took 71 minutes on 8 cores,
over the 30 minutes that CI aims at, and would take about 3.4 hours on 2 cores.

| bench | runs | typical | slow_cold | fast_hot | total |
|---|---|---|---|---|---|
| startup | 18 | 2455 | 3735 | 2300 | 8490 |
| frame | 3 | 4279 | 6377 | 4542 | 15198 |
| noise | 3 | 10 | 11 | 10 | 31 |
| psrr | 3 | 4 | 5 | 6 | 15 |
| power | 1 | 123 |  |  | 123 |
| ctia_loop | 3 | 68 | 122 | 61 | 251 |
| buffer_loop | 3 | 13 | 9 | 7 | 29 |
| bias_start | 3 | under 5 | under 5 | under 5 | under 15 |
| logic | 1 | under 5 | | | under 5 |
| all | | | | | 24137 |
