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
| bias after calibration, six mismatch seeds | ≤ 150 µV | 0.4 to 24.4 µV | 5.3 to 14.3 µV, five seeds | 3.0 to 20.3 µV | CI run, slow_cold rerun |
| bias before trim, reported, six seeds | | 8.8 to 43.4 µV | 10.8 to 44.3 µV, five seeds | 23.2 to 41.3 µV | CI run, slow_cold rerun |
| calibration done | ≤ 350 µs | 322.4 µs | 322.4 µs | 322.4 µs | CI run |
| integrated output at 10 nA against I·T/Cint | ≤ 1 % | 0.104 % | 0.089 % | 0.056 % | CI run |
| integral nonlinearity of out, 0 to 20 nA | ≤ 0.5 % FS | 0.174 % | 0.154 % | 0.200 % | CI run |
| integral nonlinearity of the CTIA ramp, 0 to 20 nA | | 0.015 % | 0.010 % | 0.008 % | CI run |
| V(det_far) − V(det) at 20 nA, residual bias | | −29.1 µV | −35.2 µV | −17.9 µV | CI run |
| noise over one frame, estimate from .noise | ≤ 50 pA | 16.0 pA | 15.2 pA | 17.0 pA | CI run |
| buffer noise at 1 Hz, choppers standing still | | 767 nV/√Hz | 707 nV/√Hz | 840 nV/√Hz | CI run |
| buffer supply rejection at 100 kHz, worse chopper state | ≥ 26 dB | 37.0 dB | 37.3 dB | 36.8 dB | CI run |
| CTIA loop phase margin, both chopper states | ≥ 45° | 73.2° | 72.1° | 73.8° | CI run |
| buffer loop phase margin, both chopper states | ≥ 45° | 70.0° | 68.1° | 70.3° | CI run |
| trim DAC reference loop phase margin | ≥ 45° | 85.6° | 85.5° | 85.7° | CI run |
| bias generator settling | ≤ 10 µs | 0 µs | 0 µs | 0 µs | CI run |
| power, both supplies | ≤ 1.1 mW | 0.71 mW | | | CI run |
| logic outputs unknown after reset | 0 | 0 | | | CI run |
| buffer without its Miller capacitor, planted fault | fails buffer_stability | caught | caught | caught | CI run |

The block figures come from the block benches of `benches/blocks.toml`, run one at a time with `signoff sim`
outside CI, without mismatch unless the row says otherwise. Four of the 20 seeds of the buffer offset bench
stopped in their operating point with a NaN at every node, so its sigma holds the other 16. With the buffer's
earlier bias branches all 20 ran and gave 236 µV.

| block figure | budget | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| trim LSB | 16 to 25 µV | 20.6 µV | 20.0 µV | 21.0 µV |
| trim range below and above the middle code | ≥ 500 µV | 658 / 637 µV | 639 / 619 µV | 672 / 651 µV |
| buffer systematic average offset, choppers and ripple on | ≤ 50 µV | 16.8 µV | 20.9 µV | 12.8 µV |
| buffer first-stage offset sigma, 16 of 20 seeds | ≤ 0.3 mV | 162 µV | | |
| buffer white noise | ≤ 12 nV/√Hz | 10.3 nV/√Hz | 9.7 nV/√Hz | 11.0 nV/√Hz |
| buffer supply current | ≤ 130 µA | 90 µA | 71 µA | 119 µA |
| clkgen flip skew between clk edges, CTIA and buffer phases | ≤ 50 ns | 0.25 ns | 0.73 ns | 0.09 ns |
| clkgen non-overlap, CTIA and buffer phases | ≥ 20 ns | 37.5 / 37.3 ns | 36.9 / 36.8 ns | 37.9 / 37.7 ns |
| buffer flip after the CTIA's flip | | 1.42 µs | 1.39 µs | 1.43 µs |
| CDS gain with the 2 pF load | ≥ 0.8 | 0.835 | 0.834 | 0.835 |
| buffer residual at code 100000 with half high, DC | | −10.3 µV | −10.0 µV | −10.4 µV |

The CI run is `.ci/run` on a clean clone of commit 138ea48, which runs `signoff run signoff/channel.toml`
whole. It ended SIGNOFF FAIL, because two of the six slow_cold seeds of the startup bench stopped with a step too
small in the supply ramp, at 3.2 and 3.6 µs. The startup bench then got ngspice's `cshunt` of 1 fF on every node,
which carries both seeds and the run without mismatch past the ramp, and its six slow_cold seeds were rerun with
`signoff sim` (the slow_cold rerun in the table). In that rerun seed 2 stopped at 3.6 µs instead, so the
slow_cold figures hold five seeds. The cshunt moved the typical figures by under 1 µV. CI has not been run again
on that commit. Rows that are not met,
and every part that is not built yet, stand in `signoff/pending` with their best figure and reason. The buffer
draws 156 µA at fast_hot because bias_gen's output rises to 6.8 µA there.

The crossings ran each block's shortest bench once without mismatch, with `signoff sim benches/blocks.toml`
outside CI. slow_hot is ss at 3.0 V and 85 °C, fast_low is ff at 3.0 V, ss_crossed is ss with res bcs and cap
wcs, and ff_crossed is ff with res wcs and cap bcs. The buffer and CDS figures come from the buffer with its
second stage at 20 µA and the CDS with C2 at 15 pF and C1 at 0.5 pF. The trim DAC figures and the clkgen figure at
slow_hot were taken with that buffer. The other clkgen figures were taken before it, with the same chopper
switches as load.

| crossing | clkgen skew, non-overlap, stagger | buffer systematic offset, current | trim LSB, range | CDS gain |
|---|---|---|---|---|
| slow_hot | 0.23 ns, 39.4 ns, 1.47 µs | 16.3 µV, 89 µA | 22.2 µV, −709 / +687 µV | 0.832 |
| fast_low_cold | 0.49 ns, 35.7 ns, 1.36 µs | 18.4 µV, 92 µA | 19.3 µV, −617 / +598 µV | 0.836 |
| fast_low_hot | 0.01 ns, 38.2 ns, 1.45 µs | 14.4 µV, 116 µA | 21.5 µV, −686 / +665 µV | 0.835 |
| ss_crossed | 0.53 ns, 38.3 ns, 1.43 µs | 15.6 µV, 104 µA | 20.7 µV, −663 / +642 µV | 0.836 |
| ff_crossed | 0.22 ns, 36.6 ns, 1.38 µs | 4.0 µV, 107 µA | 16.2 µV, −517 / +501 µV | 0.831 |

The level shifter and the comparator ran at sf_cold and fs_cold (VDDL 1.08 V, VDD 3.6 V, −20 °C). The shifter
flips in 4.3 and 4.6 ns, and the comparator decides every strobe of its bench at both. The startup bench with
the ripple unlocked from clk, at typical without mismatch, calibrates to 13.2 µV at 0.99 MHz and 43.9 µV at
1.01 MHz, with cal_done at 322.4 µs in both.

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

The table gives the CPU seconds of each bench in the CI run of commit 138ea48, read from its ngspice processes every
5 s, so a figure can be up to 5 s short for each run. The buffer_loop figure includes the planted fault's runs. The
bias_start and logic benches took less than 5 s a run. Two slow_cold startup runs stopped at about 3 µs, so that
figure holds four whole runs. The whole run took 23,052 CPU-seconds (`time` on `.ci/run`, user and system), 64
minutes on 8 cores while review runs shared the machine. That misses the budget of 12,000 CPU-seconds, and on 2
cores it would take about 3.2 hours against the 120 minutes that a CI run may take. The CTIA loop bench fell from
1,818 to 862 CPU-seconds once its secant steps end with the holds nulled. The startup bench rose from 12,750 to
15,080 with the buffer's own chopper flips, which double the flips per period. KLU, reltol 3e-4 and ngspice's
default truncation tolerance stop the startup runs with a step too small, so none is used.

| bench | runs | typical | slow_cold | fast_hot | total |
|---|---|---|---|---|---|
| startup | 18 | 5024 | 5528 | 4528 | 15080 |
| frame | 15 | 1836 | 2341 | 1830 | 6007 |
| noise | 3 | 32 | 43 | 35 | 110 |
| psrr | 3 | 50 | 77 | 60 | 187 |
| power | 1 | 325 | | | 325 |
| ctia_loop | 3 | 194 | 465 | 203 | 862 |
| buffer_loop | 6 | 51 | 77 | 58 | 279 |
| dac_loop | 3 | 5 | 20 | 17 | 42 |
| bias_start | 3 | under 5 | under 5 | under 5 | under 15 |
| logic | 1 | under 5 | | | under 5 |
| all | | | | | 23052 |
