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

RESULTS_TABLE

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

CPU_TABLE
