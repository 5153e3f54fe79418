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
     - run at typical without mismatch, bias 42.04 to 42.47 uV, with the
       buffer on the CTIA's phases. On seed 3, whose CTIA offset is the
       largest of the six at typical (-3.13 mV), with the buffer on its own
       phases, the bias after calibration is 21.5, 27.1, 22.0 and 49.8 uV at
       0, 90, 180 and 270 degrees (codes 32, 35, 32 and 30), and the bias
       before trim 40.3, 34.2, 16.5 and 34.1 uV. It moves by 28 uV, so the
       row is missed. Listed in signoff/pending
   * - R2
     - critical
     - A sign-only six-step SAR stops a whole LSB below the null.
     - A half-unit cell is on during the trials and off in the loaded code.
     - tests/logic/sar_test.sv, offsets from -2.5 to +2.5 mV in 10 uV
       steps, and the logic bench around the channel model, offsets from
       -900 to +900 uV in 15 uV steps at comparator offsets of -0.7, 0 and
       +0.7 mV
     - run, 501 of 501 offsets within 1/2 LSB, and every offset of the logic
       bench within 1/2 LSB plus the comparator's offset referred to the bias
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
     - run, benches/bias_slice.sp (make reviews): the buffer, cal_switch and
       trim_dac at code 100000 with half high, settled with the chopper held
       in each state, give -10.3, -10.0 and -10.4 uV at typical, slow_cold
       and fast_hot without mismatch, the half cell's -0.5 LSB. The startup
       figures of the CI run stand beside them in the README
   * - R9
     - major
     - A synchroniser that waits a period after its output delays cal_done
       to 360 us.
     - The synchroniser's own output releases step 1.
     - tests/logic/reset_test.sv with the release phase swept over a period,
       and the startup bench with rst_n 100 ns after a rising edge
     - run, worst cal_done 322.0 us in Icarus and 322.4 us in the start-up
       run at typical. With rst_n released 100 ns before a rising edge
       (startup at typical without mismatch, release_at=44.8u) step 1 runs
       from that edge for 25.0 us and cal_done is 322.4 us, as for the
       release 100 ns after an edge
   * - R10
     - major
     - The CDS gain with its 2 pF load is below the sensitivity budget.
     - C2 of 15 pF over C1 of 0.5 pF, the load and the comparator's input
       of about 0.5 pF gives 0.83.
     - cds gain with its load
     - run, benches/cds.sp with the 2 pF cap_cmim and the comparator's
       input: 0.835 at typical, 0.834 at slow_cold and 0.835 at fast_hot,
       0.831 to 0.836 at the five crossings. With C2 at 14 pF and C1 at 1 pF
       it read 0.797 to 0.803, because the comparator's input had been left
       out of the ratio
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
     - run at slow_cold without mismatch on commit c4b0cfe
       (benches/review_residual.sp, the residual as a 6.3 nA current of
       either sign, the buffer's second stage at 20 uA and the frame reset
       of row S1): the CTIA output spans 0.55 V (0 nA, -105 uV) to 2.68 V
       (20 nA, +105 uV). Missed: at the top the PMOS cascode's Vds falls to
       59 mV, out of saturation. The ramp starts at 0.77 to 0.80 V, and the
       input choppers' injection adds about 1.2 nA to the dark current. Not
       run on a mismatch seed. Listed in signoff/pending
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
     - run at the three corners without mismatch with the frame reset of
       row S1 and the comparator's input on vref outside calibration (row
       S3), benches/review_bright_dark.sp, 20 nA then two dark frames, on
       commit fa41101 at typical and slow_cold and c4b0cfe at fast_hot: the
       dark frame after the bright one reads 0.0002, 0.0045 and 0.0005 % of
       full scale from the dark frame after a dark one, against 0.1 %, and
       out moves 0.047, 0.116 and 0.046 mV in the first half of the reset
       period. Before row S3 it moved 5.7, 6.5 and 5.0 mV with the supply
       ripple
   * - Q1
     - critical
     - A folded-cascode first stage with an NMOS second stage balances 1.75 V
       off its mirror's diode level, a systematic offset after the output
       chopper that the trim cannot reach.
     - A PMOS common-source second stage at the current density of the
       first stage's PMOS current sources.
     - buffer bench without mismatch, choppers running, middle code
     - run, benches/buffer.sp with the ripple on and the second stage at
       20 uA: 16.8, 20.9 and 12.8 uV at typical, slow_cold and fast_hot
       against 50 uV, and 4.0 to 18.4 uV at the five crossings
   * - Q2
     - critical
     - The CPU budget was set below what the benches must simulate.
     - Startup ends one period after cal_done, the frame bench runs the
       signal path alone at the middle code with no search, and each bench
       is costed from its CPU time.
     - CPU seconds of every bench from the CI run, 12,000 in all
     - run in the CI run of commit b4a0e36: 27,033 CPU-seconds against
       12,000, startup 19,102 and frame 6,202. Missed. The cure of row S4
       lets every run go through at the kit's tolerances, and pivtol 1e-18
       cut the slow_cold runs by 20 to 40 %. KLU makes the frame bench more
       than ten times slower, reltol 3e-4 in the startup bench still stops
       2 of the 32 ramp runs, and reltol 2e-4 in the frame bench moves the
       gain error at typical by 0.012 percentage points, over the 0.01
       allowed. Listed in signoff/pending
   * - Q3
     - major
     - A chopped device's flicker taken at its 40 kHz value carries the
       integrator's transfer at 40 kHz and shrinks the residual 316 times.
     - Only the source spectrum changes: below 40 kHz the chopped flicker
       power is multiplied by f/40 kHz.
     - tests/test_noise_figure.py, a chopped 4.5 nV/rtHz source across
       16.7 kohm behind the integrator
     - run, 6.73 pA against 6.7 pA within 2 %
   * - Q4
     - major
     - A 3 sigma buffer offset of 1.8 mV adds a 0.107 V triangle to the ramp,
       and no start level fits both signs of the residual.
     - First-stage offset sigma at most 0.3 mV referred to the input.
     - buffer_offset over 20 seeds, and the frame bench at slow_cold with
       the residual of either sign
     - run at typical on commit 86c6cff with the second stage at 20 uA:
       sigma 188 uV over seeds 1 to 20, every seed through its damped
       operating point. The headroom run is row C1
   * - Q5
     - major
     - A half Cint in the schematic alone, or a pattern that only moves
       fingers, would not fail its named row.
     - The half Cint in the count that the layout and the schematic share,
       and a finger wired to the other device's drain.
     - signoff run with each fault, and the model bench's block fits on the
       half-Cint netlist
     - run in the CI run of commit d4610e8: the finger fails lvs and the half
       Cint fails ctia_integrates at 98.3 to 98.5 %. The model's fitted Cint
       falls from 14.05 to 7.03 pF at typical (outside CI).
   * - Q6
     - major
     - The low-pass still holds part of a bright frame when the CDS clamp
       opens, 14 % of full scale on the next dark frame.
     - A second pair of bypass switches holds the low-pass series paths
       closed while the CDS is clamped.
     - a 20 nA frame, then two dark frames (row C4)
     - run at typical: when the clamp opens the low-pass sits 0.03 mV from
       the CTIA output, and the carry-over is 0.045 % of full scale
   * - F1
     - major
     - With reltol 3e-4 or the trapezoidal method the startup bench stopped
       at 7.73 us with a step too small at vref, and the frame bench
       repeated its runs.
     - The folding-node and cascode-source choppers of the CTIA and the
       buffer make before they break, and the reset switch has no shorted
       dummies. The frame bench runs without repeats.
     - startup at typical with reltol 3e-4 (benches/startup_reltol.sp)
     - run at typical on commit c4b0cfe: it reaches the end of its 120 us
       with chgtol 1e-16 and set xtrtol=7 (row S4). Before that cure it
       stopped at 95 us, and before the choppers made before they broke at
       7.7 us
   * - F2
     - major
     - bias_before_trim was read in a fixed window that matches step 1 only
       for the bench's own release phase.
     - The window runs from the first fall of ctia_rst to the first strobe,
       and the bench prints nothing unless it lasts one period.
     - startup with rst_n released 100 ns before a rising edge
     - run. In the CI run at the bench's release phase, and at typical
       without mismatch with rst_n 100 ns before a rising edge: step 1
       lasts 25.0 us from 44.909 us, and bias_before_trim reads 36.7 uV
   * - F3
     - major
     - A buffer chopped on the CTIA's own phases turns the CTIA's step at
       det between chopper states (62 uV at 10 nA, from the low-pass load
       in ph1 alone) into an offset across the detector that grows with
       the photocurrent. The frame's gain error was 1.25 to 1.43%.
     - clkgen drives the buffer on its own phases, 1.8 us after each clk
       edge and 1.4 us after the CTIA's flip, with the same delay after
       both edges, so a calibration window of one period still holds equal
       times of both buffer states.
     - frame bench, integrates rows; clkgen bench, buffer_delay_ns,
       buffer_skew_ns and stagger_ns
     - run in the CI run of commit 138ea48: gain error 0.104, 0.089 and
       0.056% and INL 0.17, 0.15 and 0.20% of full scale at typical,
       slow_cold and fast_hot; clkgen stagger 1.39 to 1.43 us
   * - S1
     - major
     - The reset switch ties the integrator to det, and the low-pass put its
       sampling capacitor, still at the frame's end level, on the integrator
       at the first ph1 of the reset period, and its hold and the CDS node at
       the clamp. After a 20 nA frame det swung to -156 mV at typical and
       -175 mV at slow_cold, and s_int closed 0.5 to 0.8 us after rst fell.
     - The reset switch discharges Cint with s_int closed, and only then
       does the precharge take cp to vpre. The low-pass opens its sampling
       path while pre is high and returns both capacitors and the CDS input
       to a level that a diode drives at 5 uA. s_int closes about 35 ns
       after the reset.
     - a 20 nA frame, then two dark frames, with V(det_far) - V(det) saved
       (benches/review_bright_dark.sp, make reviews)
     - run at typical and slow_cold without mismatch on commit fa41101: the
       bias averaged over each whole 825 us period lies within 0.024 to
       0.047 uV of its average over the integration alone at typical and
       0.030 to 0.040 uV at slow_cold, against 10 uV. In the reset period
       det moves from -11.2 to +12.5 mV at typical and -10.8 to +12.0 mV at
       slow_cold. At fast_hot on commit c4b0cfe the shift is 0.013 to
       0.022 uV and det moves from -11.5 to +13.1 mV
   * - S2
     - major
     - The noise script named the chopped devices by instance, and an
       extracted netlist gives each finger a name of its own, so the noise
       row would lose its value on the drawn core. Five benches read
       internal CTIA and buffer nets.
     - The noise bench selects chopped devices by their kind and the nets at
       their terminals and sums their fingers. spice/probed_nets.toml lists
       every internal net that a bench reads, for the layout to label.
     - noise, psrr, ctia_loop and buffer_loop at typical before and after;
       tests/test_probed_nets.py
     - run: noise 15.97 pA, psrr 36.968 dB and the loops' phase margins
       76.638 and 77.312 degrees at typical, the same to every digit
       printed before and after. The test finds every listed net in the
       schematic and no unlisted read
   * - S3
     - major
     - The comparator's input pair has its n-well on vdd and put about
       0.35 pF of the supply ripple onto the held out, 5.0 to 6.5 mV peak to
       peak (row C4). With the ripple at 1.000625 MHz the two CDS samples
       fall in opposite half cycles.
     - The comparator serves calibration only. While cal is low an NMOS
       switch takes its input off out and rests it on vref.
     - the frame bench with the ripple at 1.000625 MHz, each of the five
       currents at another ripple phase and 20 nA at two
       (review_ripple_unlocked, make reviews); the comparator bench for the
       kick
     - run at typical on commit fa41101: out moves at most 0.047 mV in the
       hold. Missed: INL 0.64 % against 0.5 % and the two phases at 20 nA
       0.37 % of full scale apart against 0.1 %. The CTIA ramp carries it,
       INL 0.54 % and 1.65 mV between the two phases, the effect of row S5.
       The comparator bench prints a kick of 0.34, 0.31 and 0.38 mV at
       typical, slow_cold and fast_hot on commit c4b0cfe, against 1 mV.
       Listed in signoff/pending
   * - S4
     - critical
     - Slow_cold mismatch seeds of the startup bench stopped in the supply
       ramp with a step too small and a NaN at every node, so the main row
       had no value on half the slow_cold seeds, and the tolerances that
       would cut the CI time hit the same stop.
     - chgtol 1e-16 C and set xtrtol=7 in every deck with clkgen or the
       logic, so the step stays short through the regenerative flips of
       clkgen and the level shifters and no Newton excursion reaches the
       impact-ionization NaN. pivtol 1e-18 keeps the first ordering at
       slow_cold from filling in. doc/failures.rst gives the trace.
     - make ramp-stops, the first 8 us of the startup circuit at typical and
       slow_cold, 8 seeds each, with and without the logic; the CI run
     - run: 16 of 32 stop on commit b437d6e and none on 86c6cff, 58567a3
       and c4b0cfe. In the CI run of commit 27f0e24 all 18 startup runs
       gave a value, and the buffer offset bench runs all 20 seeds (row Q4)
   * - S5
     - major
     - The 1 MHz ripple is the chopper's 25th harmonic, so what it does at
       each flip comes out as DC, and its polarity against clk moves the
       dark level. Calibration absorbs it at the phase it sees.
     - Recorded, not cured yet.
     - a dark frame with clkgen's phases and the ripple locked to clk at
       either polarity (benches/review_clkgen_ripple.sp, make clkgen-ripple)
     - run on commit fa41101: the CTIA ramp over 31 periods reads 131.2 and 118.6 mV at the two
       polarities at typical, 12.6 mV apart or 0.23 nA at the input, and
       177.2 and 171.2 mV at slow_cold, 6.0 mV apart (the second polarity at
       slow_cold on commit c4b0cfe, with the same circuit). V(det_far) -
       V(det) over the frame moves by 1.1 and 0.9 uV. Before the frame reset
       of row S1 the ramps at typical were 164.7 and 66.7 mV. A ripple that
       drifts against clk after calibration still moves the output by up to
       0.11 nA, twice the noise limit. Listed in signoff/pending
   * - S6
     - major
     - Calibration nulls supply ripple rectified at the CTIA's flips,
       which frames lack.
     - Not cured.
     - make ripple-phases at 0, 144 and 324 degrees, two seeds
     - typical, commit d67bcd6: codes 32, 28 to 29 and 33, bias up to
       73.5 uV, pending
