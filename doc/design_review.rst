Design review
=============

The plan of the channel was reviewed before design work by readers who had no
part in it, and again in a second reading of the plan and the
specification. Each row below is a failing case that they showed, the fix
that the design carries, and the test or run that covers it. The status
column says what has been run on the schematic so far. A row that says
"not run" has its test written down but not yet executed.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 24 18 14

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - P1
     - critical
     - A calibration ramp taken through the detector nulls bias plus dark
       current. The plan put the error at -12.7 mV, but 0.76 nA across
       16.7 kohm is 12.7 uV, which the start-up run shows across the open
       detector during calibration. The fix stands, since that error would
       still spend a tenth of the bias budget.
     - In calibration S_far opens and the buffer drives det through R_cal.
     - startup bench, bias row with dark current on
     - run at typical, 11 to 55 uV over six seeds
   * - P2
     - critical
     - A buffer that follows vref leaves the CTIA's virtual-ground excursion
       across the detector, a gain loss that grows near the rails.
     - The buffer follows det at all times.
     - frame bench, inl and integrates rows
     - run in CI at the three corners, see the README
   * - R1
     - critical
     - A window from a rising to a falling edge samples opposite chopper
       states and an odd half ripple cycle.
     - The window runs from rising edge to rising edge, the chopper flips
       at least 200 ns after each edge, and the decision and reset fall on
       the falling edge between.
     - make ripple-phases: startup at 0, 90, 180 and 270 degrees of ripple
     - run at typical without mismatch, bias 42.04 to 42.47 uV. The seed
       with the largest CTIA offset was not run
   * - R2
     - critical
     - A sign-only six-step SAR stops a whole LSB below the null.
     - A half-unit cell is on during the trials and off in the loaded code.
     - tests/logic/sar_test.sv, offsets from -2.5 to +2.5 mV in 10 uV steps
     - run, 501 of 501 offsets within 1/2 LSB
   * - R3
     - critical
     - An LSB set by I_unit/gm1 moves 1.41 times over temperature.
     - The unit current comes from vref/R and gm1 from the constant-gm bias.
     - trim_dac block bench at the three corners
     - run with bench current sinks in place of bias_gen, LSB out of its
       window at typical and fast_hot
   * - R4
     - critical
     - S_far outside the buffer loop drops 10 uV at 10 nA.
     - Force and sense, with the sense switch carrying no current.
     - frame bench, gain error and V(det_far) - V(det) at 20 nA
     - run in CI at the three corners, gain error at most 0.032 % and
       V(det_far) - V(det) moving by 0.2 uV from 0 to 20 nA
   * - R5
     - critical
     - The buffer's unchopped 1/f noise sits across the detector.
     - Buffer 1/f at most 86 nV/rtHz at 1 Hz, else a chopper of its own.
     - noise bench prints the buffer's 1 Hz and 100 Hz densities
     - buffer block bench reads about 900 nV/rtHz at 1 Hz, the chopper is
       still to come
   * - R6
     - major
     - A frame that starts at vref leaves the output range at slow_cold.
     - Reset precharges Cint so frames start near 0.8 V.
     - frame bench at slow_cold at 20 nA
     - not run
   * - R7
     - major
     - The integrating channel has no DC path for .op, .noise and .ac.
     - A bench-only noiseless 1e15 H inductor across Cint, the operating
       point checked first, and sampled kT/C added by formula.
     - tests/test_noise_figure.py reproduces the detector's 24.9 pA, and
       fails on a railed operating point
     - run
   * - R8
     - major
     - With S_far open through step 1 the start-up run sees the detector's
       open-circuit voltage.
     - bias_before_trim is taken across R_cal during step 1.
     - startup bench against a DC operating point at code 100000
     - startup figure taken, DC comparison not run
   * - R9
     - major
     - A synchroniser that waits a period after its output delays cal_done
       to 360 us.
     - The synchroniser's own output releases step 1.
     - tests/logic/reset_test.sv with the release phase swept over a period,
       and the startup bench with rst_n 100 ns after a rising edge
     - run, worst cal_done 322.0 us in Icarus and 322.4 us in the start-up
       run at typical. The release 100 ns before an edge was not run
   * - R10
     - major
     - The CDS gain with its 2 pF load is below the sensitivity budget.
     - C2 of 14 pF over C1 of 1 pF and the load gives 0.82.
     - cds gain with its load
     - by formula only
   * - R11
     - major
     - The frame run was estimated at 28 CPU-minutes.
     - DAC groups are single wide devices, and each bench's CPU time is
       recorded.
     - one full signoff run with its CPU seconds per bench in the README
     - run, 71 minutes on 8 cores, over the 30-minute aim
   * - C1
     - major
     - A residual bias of either sign moves the dark ramp, so both signs
       must fit in the output range at slow_cold.
     - Integration starts near 0.8 V and the CTIA must stay linear from 0.4
       to 2.55 V at slow_cold.
     - inl row with the residual bias at -105 and +105 uV
     - not run
   * - C2
     - major
     - A half-unit cell that adds in the direction of the trial bits shifts
       the result by a whole LSB.
     - The cell subtracts half an LSB during the trials and is off in the
       loaded code.
     - tests/logic/sar_test.sv with known offsets
     - run, 501 of 501 within 1/2 LSB
   * - C3
     - major
     - A two-phase low-pass delays the calibration ramp past the strobe.
     - The low-pass series switches are held closed while cal is high.
     - startup bench
     - in the design, run at typical
   * - C4
     - major
     - A CDS clamped at the edge that makes its output valid shows the clamp
       level, or carries the last frame into the next.
     - out holds with out_valid high for the first half of the reset
       period, then C1, C2 and out are clamped together.
     - a 20 nA frame followed by a 0 nA frame
     - not run
