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

Each block is one file in `spice/`, and its design notes are on a page of its own.

| block | netlist | page |
|---|---|---|
| CTIA core, the chopper OTA with Cint and reset, drawn | `spice/ctia.spice` | [doc/blocks/ctia.rst](doc/blocks/ctia.rst) |
| CTIA control, the integrating switch and precharge | `spice/ctia_control.spice` | [doc/blocks/ctia.rst](doc/blocks/ctia.rst) |
| buffer, the chopped two-stage Miller follower | `spice/buffer.spice` | [doc/blocks/buffer.rst](doc/blocks/buffer.rst) |
| calibration switches S_far, S_cal and R_cal | `spice/cal_switch.spice` | [doc/blocks/cal_switch.rst](doc/blocks/cal_switch.rst) |
| trim DAC, 6 bits and a half-unit cell | `spice/trim_dac.spice` | [doc/blocks/trim_dac.rst](doc/blocks/trim_dac.rst) |
| switched-capacitor low-pass | `spice/lpf.spice` | [doc/blocks/lpf.rst](doc/blocks/lpf.rst) |
| CDS | `spice/cds.spice` | [doc/blocks/cds.rst](doc/blocks/cds.rst) |
| comparator | `spice/comparator.spice` | [doc/blocks/comparator.rst](doc/blocks/comparator.rst) |
| clock generator | `spice/clkgen.spice` | [doc/blocks/clkgen.rst](doc/blocks/clkgen.rst) |
| level shifter 1.2 V to 3.3 V | `spice/level_up.spice` | [doc/blocks/level_up.rst](doc/blocks/level_up.rst) |
| bias generator | `spice/bias_gen.spice` | [doc/blocks/bias_gen.rst](doc/blocks/bias_gen.rst) |
| analog core and channel with its logic | `spice/channel_core.spice`, `spice/channel.spice` | [doc/blocks/channel.rst](doc/blocks/channel.rst) |

## Results

Every analog figure of this section simulates the drawn CTIA core from its extracted layout, with the schematic of
every other block, in ngspice 45 with the kit's models. The model row compares the channel model with those
transistors, and the logic and flow rows come from the RTL in Icarus and from the OpenROAD flow. The runs are those
of the CI run, which is `.ci/run` on a clean clone of commit c4dfcf8. Corners are typical (tt, 3.3 V, 27 °C), slow_cold (ss, 3.0 V,
−20 °C, small MIM) and fast_hot (ff, 3.6 V, 85 °C, large MIM).

### Drawn core

The CTIA core `ctia` is drawn by one short script, `layout/ctia.py`, from the kit's PCells, and `make layout`
writes `build/gds/ctia.gds`. Its fingers stand in eight rows of single-finger units. The input pair, the NMOS
sinks, the PMOS current sources and both cascode pairs are common-centroid rows (ABBAABBA and the like) with a
dummy at each end. Source, drain and gate tracks run on Metal2 across each row, and every net that leaves a row
drops to its own Metal3 column in the channel between the rows and Cint. Cint is two 7 pF cap_cmim units beside
that channel. The script counts these units in `spice/ctia.spice`, so the schematic and the layout share one count.

![CTIA core layout](doc/ctia_layout.png)

`make pex` extracts the GDS with Magic (`signoff extract` through `layout/magic.toml`), and
`layout/merge_fingers.py` gives each set of parallel fingers of that flat netlist one device line with m and drops
the dummies whose four terminals are one net. Every wiring capacitor stays. Magic's netlist has 110 device lines,
and every finger is a PSP evaluation at every step. A startup run at typical without mismatch took 1,577
CPU-seconds on it, 1,259 on the merged netlist and 1,297 on the schematic, with the bias after calibration 3.8,
3.8 and 1.5 µV (`signoff sim` outside CI on commits 3473697 and f9d0f8f). Both `signoff/ctia.toml` and
`signoff/channel.toml` simulate the merged netlist, and the CTIA's sign-off matches it against the schematic.

`signoff run signoff/ctia.toml` in the CI run ended SIGNOFF PASS with these figures. Both planted faults of the
layout are caught there, the broken centroid by lvs and the half Cint by ctia_integrates, which reads 98.3 to
98.5 % with it. The half Cint also halves the channel model's Cint, fitted at 7.03 pF against 14.05 pF at
typical (`python3 -m scripts.model_bench --blocks-only` on the patched and extracted netlist, outside CI).

| check or row | limit | result |
|---|---|---|
| KLayout DRC, the kit's deck | no error | no error (density and antenna rules not run) |
| LVS, Magic and netgen, and the merged netlist against the schematic | match | 40 devices and 13 ports match |
| area | | 27,733 µm², 171 × 160 µm |
| wiring capacitance (Magic, capacitance only) | | 997 fF |
| ctia_integrates, the CTIA alone against a 14 pF cap_cmim | ≤ 1 % | 0.652 % typical, 0.470 % slow_cold, 0.659 % fast_hot, with 10.01 to 10.03 nA reaching det |

### Channel

`signoff run signoff/channel.toml` in the CI run ended SIGNOFF PASS, and all 18 startup runs gave a value. The extraction puts 27 fF from det to cp and out beside Cint, 0.19 % of it,
which is most of the change in the gain error from the schematic's 0.011 % at typical (commit 9affb67). The
datasheet `doc/datasheet.rst` gives the same figures with the model's fitted parameters and the main curves.

| row | limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| bias after calibration, six mismatch seeds, ripple locked, its rising edge on clk's rising edge | ≤ 150 µV | 3.3 to 19.8 µV | 5.5 to 24.9 µV | 2.0 to 21.8 µV |
| bias before trim, reported, six seeds | | 19.1 to 43.3 µV | 21.0 to 42.3 µV | 27.8 to 39.9 µV |
| calibration done | ≤ 350 µs | 322.4 µs | 322.4 µs | 322.4 µs |
| integrated output at 10 nA against I·T/Cint | ≤ 1 % | 0.231 % | 0.297 % | 0.229 % |
| integral nonlinearity of out, 0 to 20 nA, ripple locked, its rising edge on clk's rising edge | ≤ 0.5 % FS | 0.036 % | 0.039 % | 0.043 % |
| integral nonlinearity of the CTIA ramp, 0 to 20 nA | | 0.005 % | 0.003 % | 0.006 % |
| V(det_far) − V(det) at 20 nA, residual bias | | −23.9 µV | −28.9 µV | −13.3 µV |
| noise over one frame, estimate from .noise | ≤ 50 pA | 16.0 pA | 15.1 pA | 17.0 pA |
| buffer noise at 1 Hz, choppers standing still | | 752 nV/√Hz | 691 nV/√Hz | 826 nV/√Hz |
| buffer supply rejection at 100 kHz, worse chopper state | ≥ 26 dB | 37.0 dB | 37.3 dB | 36.8 dB |
| CTIA loop phase margin, both chopper states, with the 10 pF sampling capacitor directly on the CTIA output | ≥ 45° | 76.3° | 75.4° | 76.8° |
| buffer loop phase margin, both chopper states, with the 10 pF sampling capacitor directly on the CTIA output | ≥ 45° | 77.4° | 75.6° | 77.6° |
| trim DAC reference loop phase margin | ≥ 45° | 85.6° | 85.5° | 85.7° |
| bias generator settling | ≤ 10 µs | 0 µs | 0 µs | 0 µs |
| power, both supplies | ≤ 1.1 mW | 0.65 mW | | |
| logic outputs unknown after reset | 0 | 0 | | |
| model against transistors, CTIA ramp of a 10 nA frame | ≤ 2 % | 0.24 % | 0.56 % | 0.24 % |
| logic bench failures, RTL against the model | 0 | 0 of 384 checks | | |
| control logic routing violations, OpenROAD flow | 0 | 0 | | |
| control logic worst setup and hold slack, slow and fast corners | ≥ 0 ns | 4999.68 and 0.176 ns | | |
| buffer without its Miller capacitor, planted fault | fails buffer_stability | caught | caught | caught |
| SAR that tries the LSB first, planted fault | fails logic_bench | caught, 253 failures | | |

A ripple whose edges fall just after the CTIA's chopper flips moves the calibrated code by several LSB and leaves
several times the bias of the table, within the specification's limit. With its edges about 0.1 µs after the flips,
seeds 1 and 2 at typical calibrate to codes 29 and 28 with biases of 55.5 and 73.5 µV, close to the stretch limit
of 80 µV. At the startup bench's phase the same seeds give code 32 with 5.7 and 4.1 µV (`make ripple-phases
RIPPLE_PHASES=0,144,324 RIPPLE_SAMPLES=2` on the circuit of commit d67bcd6, outside CI). Other ripple phases give
more integral nonlinearity, and an unlocked ripple misses the limit (see the pending list). The two loop benches
put the low-pass's 10 pF sampling capacitor directly on the CTIA output, where the channel has the low-pass's
100 kohm in front of it and less margin.

Rows that are not met, and every part that is not built yet, stand in `signoff/pending` with their best figure
and reason.

### Blocks

The block figures come from the block benches of `benches/blocks.toml`, run one at a time with `signoff sim`
outside CI, without mismatch unless the row says otherwise. The buffer offset sigma comes from all 20 seeds of
the buffer offset bench at commit 86c6cff, whose operating point is damped.

| block figure | budget | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| trim LSB | 16 to 25 µV | 20.6 µV | 20.0 µV | 21.0 µV |
| trim range below and above the middle code | ≥ 500 µV | 658 / 637 µV | 639 / 619 µV | 672 / 651 µV |
| buffer systematic average offset, choppers and ripple on | ≤ 50 µV | 16.8 µV | 20.9 µV | 12.8 µV |
| buffer first-stage offset sigma, 20 seeds | ≤ 0.3 mV | 188 µV | | |
| buffer white noise | ≤ 12 nV/√Hz | 10.3 nV/√Hz | 9.7 nV/√Hz | 11.0 nV/√Hz |
| buffer supply current | ≤ 130 µA | 90 µA | 71 µA | 119 µA |
| clkgen flip skew between clk edges, CTIA and buffer phases | ≤ 50 ns | 0.25 ns | 0.72 ns | 0.09 ns |
| clkgen non-overlap, CTIA and buffer phases | ≥ 20 ns | 37.5 / 37.3 ns | 36.9 / 36.8 ns | 37.9 / 37.7 ns |
| buffer flip after the CTIA's flip | | 1.42 µs | 1.39 µs | 1.43 µs |
| CDS gain with the 2 pF load | ≥ 0.8 | 0.834 | 0.833 | 0.835 |
| buffer residual at code 100000 with half high, DC | | −10.3 µV | −10.0 µV | −10.4 µV |

The clkgen and CDS figures of the block table come from runs of the circuit of commit b4a0e36, and the other
block figures from the same blocks at earlier commits, all on the schematic.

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
the ripple unlocked from clk, at typical without mismatch on commit b555837, calibrates to 13.2 µV at 0.99 MHz and 43.9 µV at
1.01 MHz, with cal_done at 322.4 µs in both.

The review runs outside CI, among them the frame reset, the comparator's input, the supply-ramp stops and the
ripple's polarity, stand with their results in `doc/design_review.rst` (rows S1 to S5).

![Power-up calibration](doc/startup.png)

## Fresh machine

You need the tools that this machine kind carries: ngspice 45 with its `vlnggen` script, Verilator, Icarus
Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with its Python module, Magic, Netgen, OpenROAD and Yosys
with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 and the sign-off command `signoff`. The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
the pending list `signoff/pending`.

Run the main job, the power-up calibration at the typical corner:

    make main

Run the tests:

    make test

`make test` installs the Python packages of `requirements.txt`, builds the logic library for ngspice from
`rtl/` and runs pytest. `.ci/run` runs the same tests, draws and extracts the CTIA core with `make pex`, and
then runs `signoff run` on `signoff/channel.toml` and `signoff/ctia.toml`. `make main` draws and extracts the core
too, since the startup bench simulates its extracted netlist.

## Files

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, `channel_core.spice` wiring the analog blocks and `channel.spice` adding the logic |
| `rtl/` | the control logic in SystemVerilog and its d_cosim wrapper |
| `model/` | the real-number channel model and its frame run for the model bench |
| `flow/` | the OpenROAD flow's configuration and constraints for the control logic |
| `benches/` | the ngspice benches that `signoff/channel.toml` and `signoff/ctia.toml` name, and the block benches, crossing corners and review runs of `benches/blocks.toml` |
| `scripts/` | the measurement scripts behind the frame, model, noise, logic and flow figures, and the datasheet's plots |
| `layout/` | the layout script of the CTIA core, the merge of its extracted fingers with the configuration it extracts through, and the script of its picture |
| `gmid/` | the gm/ID tables of sg13_hv_nmos and sg13_hv_pmos and their generator (`make gmid`) |
| `tests/` | pytest tests of the scripts, the Icarus tests and logic bench of the logic, and the long records on the model |
| `doc/` | the design review, the design failures, the datasheet and a page for each block (`doc/blocks/`) |

## Make targets

| target | what it runs |
|---|---|
| `make main` | setup, the logic library, the extracted core and the startup bench at `CORNER` (default typical) |
| `make test` | setup, the logic library and pytest |
| `make startup`, `frame`, `noise`, `psrr`, `power`, `model`, `ctia_loop`, `buffer_loop`, `dac_loop`, `bias_start` | one bench at `CORNER` |
| `make flow` | the control logic through the stock OpenROAD flow, with its violations and slack |
| `make linearity`, `calibration-statistics`, `noise-record` | the long records on the model of the datasheet's Channel model section |
| `make plots` | the datasheet's plots from the run folders of `signoff run` |
| `make layout` | the CTIA core's GDS, `build/gds/ctia.gds` |
| `make pex` | Magic's netlist of that GDS and its merged fingers, `build/pex/ctia.spice`, which the benches simulate |
| `make layout-picture` | the layout picture `doc/ctia_layout.png` |
| `make ctia_ramp` | the CTIA alone against a reference capacitor (`signoff/ctia.toml`) at `CORNER` |
| `make block BENCH=name` | one block bench of `benches/blocks.toml` at `CORNER` |
| `make ripple-phases` | the startup bench with the supply ripple at `RIPPLE_PHASES` (default 0, 90, 180 and 270 degrees) on `RIPPLE_SAMPLES` mismatch seeds (default none) |
| `make crossings` | each block's shortest bench at the crossing corners of `benches/blocks.toml`, and startup with an unlocked ripple |
| `make reviews` | the review runs of `doc/design_review.rst` |
| `make clkgen-ripple` | a dark frame with clkgen's phases at both ripple polarities, at typical and slow_cold |
| `make ramp-stops` | the first 8 µs of the startup circuit on 8 seeds at typical and slow_cold, with and without the logic, and how many stop |
| `make gmid` | the gm/ID tables at the three corners |
| `make ci` | `.ci/run` |

## CPU time

The table gives the CPU seconds of each bench in the CI run of commit c4dfcf8, read from its ngspice processes
every 5 s, so a figure can be up to 5 s short for each run. Nothing else ran on the machine. The bias_start
bench took less than 5 s a run, and the drawing, extraction and merge of the core about 10 s. The logic bench
and the SAR fault run in Icarus, which the sampling did not read. A `time` run of the logic bench outside CI
took about 20 CPU-seconds. The flow printed its own children's CPU time. The whole run took 33,619
CPU-seconds (`time` on `.ci/run`, user and system), 77 minutes on 8 cores. That misses the budget of 12,000
CPU-seconds, and on 2 cores it would take about 4.7 hours against the 120 minutes that a CI run may take. The
longest startup run took 1,334 CPU-seconds against its time-out of 90 minutes. The ngspice rows add up to
33,211, and the rest went to Python, Icarus, OpenROAD, Yosys, KLayout, Magic and netgen.

The model bench costs most in its two transistor runs on the frame circuit with the supply ripple: the 10 nA
frame took 355 to 372 CPU-seconds and the four-period dark run about 70. Without the ripple the same frame
circuit runs about four times faster (150 µs at typical, 16 against 63 CPU-seconds, outside CI). The CI run of
commit d4610e8, before the model, the logic bench and the flow, took 31,414 CPU-seconds.

| bench | runs | typical | slow_cold | fast_hot | total |
|---|---|---|---|---|---|
| startup | 18 | 6991 | 7634 | 6915 | 21539 |
| frame | 15 | 2656 | 2642 | 2726 | 8024 |
| noise | 3 | 16 | 17 | 19 | 52 |
| psrr | 3 | 32 | 38 | 37 | 106 |
| power | 1 | 826 | | | 826 |
| model | 21 | 445 | 452 | 467 | 1364 |
| ctia_loop | 3 | 166 | 191 | 223 | 581 |
| buffer_loop | 3 | 46 | 67 | 61 | 175 |
| dac_loop | 3 | 13 | 14 | 12 | 39 |
| bias_start | 3 | under 5 | under 5 | under 5 | under 15 |
| logic | 1 | not sampled | | | not sampled |
| flow | 1 | 86 | | | 86 |
| buffer without its Miller capacitor, planted fault | 3 | 32 | 47 | 42 | 122 |
| SAR that tries the LSB first, planted fault | 1 | not sampled | | | not sampled |
| ctia_ramp, `signoff/ctia.toml` | 3 | 63 | 63 | 68 | 195 |
| half Cint, planted fault | 3 | 64 | 64 | 59 | 187 |
| broken centroid, planted fault | 0 | | | | no simulation |
| all | | | | | 33619 |

Every cut of the simulator settings was checked against the figures before it. The cure of the step-too-small
stops (chgtol 1e-16 and set xtrtol=7, `doc/failures.rst`) moved the bias at typical without mismatch by 0.5 µV
and costs about a tenth more per startup run. pivtol 1e-18 keeps the first ordering at slow_cold from filling in
and cut the slow_cold runs by 20 to 40 % with every figure unchanged. These attempts did not bring the run within
budget.

| attempt | result |
|---|---|
| KLU in place of the default solver | startup runs faster, the frame bench more than ten times slower |
| reltol 3e-4 in the startup bench, with the cure | 2 of the 32 runs of `make ramp-stops` stop |
| ngspice's default truncation tolerance before the cure | startup stops with a NaN at clkgen's flips |
| reltol 2e-4 in the frame bench | saves about 20 % but moves the gain error at typical by 0.012 percentage points, over the 0.01 allowed |
| step held to 5 ns | 2 of the 32 ramp runs stop |

