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

Performance
-----------

The table gives the figures of the CI run of commit d4610e8, at typical unless it says otherwise. They
simulate the drawn CTIA core from its extracted layout with the schematic of every other block. The CI run of
``signoff run signoff/channel.toml`` prints every row at every corner, and ``signoff/pending`` lists what is
not met.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - extracted core
   * - bias after calibration
     - 150 uV
     - 2.0 to 24.9 uV over the three corners, six mismatch seeds at each
   * - calibration done after the supply is valid
     - 350 us
     - 322.4 us
   * - noise over one frame, estimate from .noise
     - 50 pA
     - 15.1 to 17.0 pA over the three corners, estimate
   * - buffer supply rejection at 100 kHz
     - 26 dB
     - 37.0 dB, worse chopper state
   * - integrated output at 10 nA against I T / Cint
     - 1 %
     - 0.235 to 0.298 % over the three corners
   * - integral nonlinearity, 0 to 20 nA
     - 0.5 % FS
     - 0.036 to 0.044 % over the three corners
   * - power, both supplies
     - 1.1 mW
     - 0.65 mW at typical

The plot shows the typical run of the first mismatch seed.

.. image:: startup.png
