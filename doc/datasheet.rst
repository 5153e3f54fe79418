Zero-bias readout channel
=========================

The channel reads one photovoltaic van der Waals infrared detector with no bias across it. A chopper-stabilised
CTIA integrates the detector current onto a 14 pF cap_cmim for 800 us. A two-stage buffer, chopped like the CTIA on
phases that flip 1.4 us after the CTIA's, follows the CTIA's virtual ground (det) and forces the detector's far terminal (det_far) through a switch whose
drop sits inside the buffer's loop, so the detector sees only the buffer's residual offset. At power-up the channel trims that offset itself
with a six-step SAR search, and then runs frames of 33 clock periods. A passive switched-capacitor low-pass and a
CDS stage deliver the frame result on out. The CTIA core is drawn, and the figures here simulate its extracted layout with the schematic of every other block.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - domain
     - function
   * - det
     - inout
     - analog
     - detector terminal on the CTIA input
   * - det_far
     - inout
     - analog
     - detector far terminal, forced and sensed by the buffer
   * - vref
     - input
     - analog
     - reference, 1.1 V, through 1 kohm from the chip
   * - out
     - output
     - analog
     - CDS output, for a 2 pF load
   * - clk
     - input
     - VDDL
     - 40 kHz chopper clock, 50 % duty
   * - rst_n
     - input
     - VDDL
     - low until the supplies are valid, and its release starts the calibration
   * - cal_done, out_valid
     - output
     - VDDL
     - calibration finished, frame result valid
   * - trim[5:0]
     - output
     - VDDL
     - the calibrated code
   * - test_load, test_code[5:0]
     - input
     - VDDL
     - load a trim code in place of the search, sampled at a falling clk edge
   * - vdd, vddl, vss
     - supply
     -
     - 3.3 V (3.0 to 3.6 V), 1.2 V (1.08 to 1.32 V), ground

Operation
---------

While rst_n is low the channel holds the calibration connection (S_far open, the buffer driving det through
R_cal), the CTIA and CDS in reset and the middle code 100000. The first rising clk edge after rst_n rises
releases step 1. Each step lasts two clk periods. The CTIA integrates the buffer's offset across R_cal from
one rising edge to the next, the comparator reads the CDS output against vref at the second edge, and the
decision, the next trial code and a half-period reset follow at the falling edge. A half-unit cell subtracts
half an LSB during the trials and is off in the loaded code, so the search rounds to the nearest code. The low-
pass is bypassed during calibration, so the comparator sees the whole ramp.

After the sixth decision cal_done rises, S_far closes and frames start at the next rising edge. In the reset
period the reset switch first discharges Cint inside the CTIA's loop, and about 0.7 us later Cint is
precharged to about 0.8 V. out holds the last result with out_valid high for the first half, and C1, C2 and
out are clamped for the second half. The low-pass never touches the CTIA output in the reset period, because
the reset switch ties it to det. Its sampling path opens, and while the CDS is clamped both low-pass
capacitors and the CDS input return to the level of a local diode near 0.8 V, so every frame starts from the
same state and no charge of a finished frame reaches det. The clamp closes when ph2 rises, so out comes
back to vref by itself first. s_int closes about 35 ns after the reset ends, before the first sample. The
sample settles through 100 kohm in about 1 us, so a supply ripple edge at the end of ph1 barely reaches it.
While cal is low the comparator's input is taken off out and rests on vref. The buffer flips once det has
settled from the CTIA's flip, so the step of det between the CTIA's chopper states, which grows with the
photocurrent, is followed and averages away over each period. Photocurrent leaving det ramps the output up,
and out moves from vref by about 0.84 of the CTIA output's rise above the low-pass's reset level over the
800 us of integration.

Timing
------

.. list-table::
   :header-rows: 1

   * - event
     - time
   * - VDD and VDDL reach their corner values
     - 0, the end of a 10 us ramp
   * - rst_n released, bias settled
     - 10 us
   * - first rising clk edge after rst_n, step 1 starts
     - at most 35 us
   * - sixth decision, code loaded, S_far closed, cal_done high
     - at most 322.5 us, 287.5 us after the first edge
   * - frame period
     - 33 clk periods, 825 us
   * - out_valid high, out holding the last frame
     - first half of each frame's reset period, 12.5 us

Performance
-----------

Every figure of the table comes from the CI run of commit c4dfcf8, ``.ci/run`` on a clean clone, in which
``signoff run`` ended SIGNOFF PASS on both configurations. The analog figures simulate the drawn CTIA core's
extracted layout with the schematic of every other block, in ngspice 45 with the kit's models. The last column
says where each figure comes from, and ``signoff/pending`` lists what is not met.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - typical
     - slow_cold
     - fast_hot
     - source
   * - bias after calibration, six mismatch seeds, ripple locked, its rising edge on clk's rising edge
     - 150 uV
     - 3.3 to 19.8 uV
     - 5.5 to 24.9 uV
     - 2.0 to 21.8 uV
     - extracted core
   * - calibration done after the supply is valid
     - 350 us
     - 322.4 us
     - 322.4 us
     - 322.4 us
     - extracted core
   * - integrated output at 10 nA against I T / Cint
     - 1 %
     - 0.231 %
     - 0.297 %
     - 0.229 %
     - extracted core
   * - integral nonlinearity of out, 0 to 20 nA, ripple locked, its rising edge on clk's rising edge
     - 0.5 % FS
     - 0.036 %
     - 0.039 %
     - 0.043 %
     - extracted core
   * - noise over one frame, estimate from .noise
     - 50 pA
     - 16.0 pA
     - 15.1 pA
     - 17.0 pA
     - extracted core
   * - buffer supply rejection at 100 kHz
     - 26 dB
     - 37.0 dB
     - 37.3 dB
     - 36.8 dB
     - extracted core
   * - power, both supplies
     - 1.1 mW
     - 0.65 mW
     -
     -
     - extracted core
   * - model against transistors, 10 nA frame
     - 2 %
     - 0.24 %
     - 0.56 %
     - 0.24 %
     - model against the extracted core
   * - logic bench failures
     - 0
     - 0 of 384 checks
     -
     -
     - RTL and model in Icarus
   * - routing violations of the control logic
     - 0
     - 0
     -
     -
     - OpenROAD flow
   * - worst setup and hold slack, slow and fast corners, 5 % derate
     - 0 ns
     - 4999.68 ns and 0.176 ns
     -
     -
     - OpenROAD flow

A ripple whose edges fall just after the CTIA's chopper flips moves the calibrated code by several LSB and leaves
several times the bias of the table, within the specification's limit. With its edges about 0.1 us after the flips,
seeds 1 and 2 at typical calibrate to codes 29 and 28 with biases of 55.5 and 73.5 uV, close to the stretch limit
of 80 uV. At the startup bench's phase the same seeds give code 32 with 5.7 and 4.1 uV (``make ripple-phases
RIPPLE_PHASES=0,144,324 RIPPLE_SAMPLES=2`` on the circuit of commit d67bcd6, extracted core, outside CI). Other
ripple phases give more integral nonlinearity, and an unlocked ripple misses the limit (see the pending list).

Curves
------

Power-up calibration at typical, first mismatch seed, extracted core (CI run of commit c4dfcf8). The CTIA
output shows the six steps of the search. Once S_far closes after cal_done, the detector sees the chopped
buffer's offset as a square wave of about 1.5 mV at 40 kHz, and its average over each clk period is the bias
of the table.

.. image:: startup.png

Frame output against photocurrent at the three corners, with each corner's least-squares line and its
deviation in percent of full scale below (CI run of commit c4dfcf8, extracted core).

.. image:: frame.png

Input-referred noise density of the integrating channel at typical, estimate from .noise with the choppers
standing still, and the frame's sinc-squared weight (CI run of commit c4dfcf8, extracted core). The band that
counts lies below 1 kHz, where the chopped buffer's white noise sets the floor.

.. image:: noise.png

Loop gain of the buffer at typical in both chopper states, with the detector load and the extracted CTIA core
beside it (CI run of commit c4dfcf8). The bench puts the low-pass's 10 pF sampling capacitor directly on the CTIA
output, where the channel has the low-pass's 100 kohm in front of it and less margin.

.. image:: buffer_loop.png

Layout of the drawn CTIA core, 171 x 160 um, with Cint as two 7 pF cap_cmim units on the right.

.. image:: ctia_layout.png

Channel model
-------------

``model/channel_model.sv`` describes the channel by its equations in real numbers, and the logic drives it as
it drives the transistors. The CTIA integrates the current that leaves det onto Cint with the finite gain
A / (1 + A), stops at its swing limits and holds its offset above vref in reset. The bias across the
detector is the buffer's residual offset plus the trim shift, (code - 32) LSB less the half step while half
is high, and it drives bias / R_det into det in frames and bias / R_cal in calibration. The low-pass samples
the CTIA at each falling clk edge and moves its output the fitted fraction of the way at each rising edge.
The CDS follows the low-pass from the level it had when the clamp opened, scaled by its gain. The comparator
decides out - vref against its offset at each strobe, and its kick lands on out after the decision. The
detector adds its dark current, and its capacitance takes charge when the bias steps in a frame.

The model bench (``scripts/model_bench.py``) fits every parameter at the corner from block runs on the kit's
models, with the extracted CTIA core. It then runs the model and the transistors on one 10 nA frame of the
frame bench's timing, the CTIA with its buffer, trim DAC, low-pass, detector and supply ripple, and compares
the CTIA ramp over 31 periods. The table gives its figures in the CI run of commit c4dfcf8.

.. list-table::
   :header-rows: 1

   * - parameter
     - block run
     - typical
     - slow_cold
     - fast_hot
   * - Cint
     - CTIA transimpedance at 1 kHz, both chopper states
     - 14.05 pF
     - 12.64 pF
     - 15.45 pF
   * - OTA gain
     - CTIA open-loop DC sweep, both chopper states
     - 16,106
     - 16,172
     - 15,702
   * - CTIA offset
     - the same sweep, middle of the swing
     - 88.5 uV
     - 43.9 uV
     - 252.9 uV
   * - CTIA swing, where the gain falls to a tenth
     - the same sweep
     - 0.31 to 2.97 V
     - 0.29 to 2.74 V
     - 0.35 to 3.00 V
   * - buffer offset across the detector
     - dark run of the frame circuit, four periods
     - -30.3 uV
     - -35.1 uV
     - -24.5 uV
   * - trim LSB and half step
     - trim DAC sweep over 128 levels, both chopper states
     - 20.56 and 10.35 uV
     - 19.96 and 10.05 uV
     - 20.99 and 10.57 uV
   * - low-pass fraction and reset level
     - low-pass step with the CDS as load
     - 0.756, 0.821 V
     - 0.757, 0.893 V
     - 0.757, 0.739 V
   * - CDS gain
     - CDS step with its 2 pF load
     - 0.834
     - 0.833
     - 0.835
   * - comparator offset and kick
     - 21 strobes over -2 to +2 mV in 0.2 mV
     - 0.70 mV, 0.35 mV
     - 0.50 mV, 0.30 mV
     - 0.70 mV, 0.38 mV
   * - 10 nA frame ramp, model and transistors
     - the comparison
     - 0.6937 and 0.6954 V
     - 0.7882 and 0.7927 V
     - 0.6133 and 0.6118 V

The buffer offset is the bias that the chopped buffer leaves across the detector with the supply ripple on.
Its DC value from the trim sweep is 0.06 uV at typical, and a model with it ramps 0.04 V in a dark frame where
the transistors ramp 0.14 V. The comparator's offset comes from the comparator alone without mismatch, and its
steps of 0.2 mV bound it within 0.1 mV. The model's defaults are the typical fit. The half-Cint fault, the
Cint unit count halved in the one count that the layout script and the schematic share, gives a fitted Cint of
7.03 pF against 14.05 pF at typical (``--blocks-only`` on the patched and extracted netlist, outside CI).

Long records on the model run as make targets outside CI. The results below come from runs on the sources of
commit 2eaf3b4, and every figure is the model's.

.. list-table::
   :header-rows: 1

   * - target
     - record
     - result
   * - ``make linearity``
     - 81 frames from 0 to 20 nA in 0.25 nA after calibration to code 33
     - INL 6e-12 % of span, slope 46.26 mV/nA, out 1.1446 V in the dark, no miss
   * - ``make calibration-statistics``
     - 4000 drawn buffer offsets (sigma 300 uV) and comparator offsets (sigma 0.35 mV), 1 mV kick
     - 3894 within the trim range, bias sigma 7.18 uV against 7.12 uV predicted by the rounding and the
       comparator, largest 23.4 uV, no miss. The 106 beyond the range end at the end codes, the largest at
       448.7 uV.
   * - ``make noise-record``
     - 4000 frames at 10 nA after calibration, with a seeded input noise current of the .noise estimate's
       density at typical (its noise run in the CI run of commit d4610e8) from 0.1 Hz to 40 kHz
     - 15.92 pA rms referred to the input, against 15.99 pA through the model's frame weight (ratio 0.996,
       bounds 0.944 to 1.056 at 4000 frames)

The model is exact for its equations, so its linearity shows only the logic's timing and the equations. The
transistor INL above is the channel's. In the noise record the frame weighs the current through the low-pass,
which counts the current of the last periods less than a plain 800 us window would, so its effective window
is about 779 us and the expectation 1 % above the sinc-squared figure of the .noise estimate.

Control logic
-------------

The logic is SystemVerilog in ``rtl/``. The logic bench (``tests/logic/logic_bench.sv``) runs it against the
model in Icarus. It calibrates over buffer offsets from -900 to +900 uV in 15 uV steps at comparator offsets
of -0.7, 0 and +0.7 mV, runs frames at 0, 5, 10, 15 and 20 nA, checks out_valid's timing and loads test codes.
Every failed check prints a line that starts with ``miss:`` and counts in ``failures``. A SAR that tries the
LSB first, planted as a patch, fails 253 of its checks.

The flow script ``scripts/flow_bench.py`` runs the stock OpenROAD flow for ihp-sg13g2 on the 1.2 V cells with
the slow and fast Liberty views, and times each corner in a session of its own on the flow's extraction with a
5 % derate. The logic takes 226 cells and 38 flip-flops on a die of 107 x 107 um. The worst setup slack belongs
to rst_n's bound of 5 us, since the registers' own paths have about 7.5 us to spare. The worst hold slack is a
removal check at the fast corner.

Open items
----------

``signoff/pending`` lists what is not met. The review rows of ``doc/design_review.rst`` record the CTIA's
headroom at slow_cold with 20 nA and the largest residual of either sign, the bias with the largest CTIA offset
at four ripple phases, the bias with the ripple's edges just after the CTIA's flips, the output with an unlocked
ripple and the ripple's polarity against clk. The CI run takes more CPU time than its budget of 12,000
CPU-seconds, and the README gives each bench's share.
