Design failures
===============

Each entry is a failure met while the channel was built, with its cause and
the fix that stands in the sources now.

.. list-table::
   :header-rows: 1
   :widths: 20 30 30 20

   * - block
     - symptom
     - cause
     - fix
   * - bias_gen
     - The first bias_start run read 0 A at every output.
     - The cascode gate bias came from the core current itself, so with the
       start-up device pulling only the PMOS gates down the cascodes stayed
       off and the core never conducted.
     - The start-up device now pushes current into the NMOS diode, which
       turns on the cascode bias and the core together.
   * - bias_start bench
     - Settling read 46 us at every corner although the current was steady.
     - The supply ripple moves the current by more than 1 % within each
       ripple period, so a point-by-point band never held.
     - The bench averages the current over each 1 us ripple period before it
       applies the 1 % band.
   * - rtl
     - vlnggen wrote its library under a hidden name.
     - It names the library after the first file that ends in .v, and the
       sources end in .sv.
     - The build writes a stub channel_logic.v that includes the sources.
   * - rtl
     - The Verilated logic could start with trim 000000.
     - rst_n starts low, so no falling edge ever triggered the asynchronous
       resets.
     - The library is built with --x-initial-edge, so the first evaluation
       sees the reset level.
   * - comparator
     - The first calibration on transistors loaded code 39 where the bias
       called for 32 or 33, leaving 607 uV across the detector.
     - The StrongARM's large input pair kicked the floating CDS output by
       +70 mV within 20 ns of each strobe, so every decision within about
       45 mV of vref came out high.
     - A continuous PMOS preamplifier with gain 8 now sits in front of the
       StrongARM, so the latch kicks only the preamplifier's outputs. The
       comparator bench drives its input from a floating 17 pF node and
       prints the kick, 0.3 to 0.4 mV at the three corners.
   * - frame and power benches
     - Runs stopped at a chopper or switch edge with a step too small at
       vref, while the start-up run, which holds XSPICE devices, went through.
     - ngspice's default truncation tolerance (trtol 7) lets the step grow
       across the switch edges. The XSPICE devices of the start-up run set it
       to 1.
     - Every transient bench of the core sets trtol to 1.
   * - channel core
     - The DC operating point of the whole core does not converge: every node
       turns to NaN, and gmin and source stepping fail.
     - The low-pass and CDS hold nodes have no DC path with the clock
       stopped, so Newton steps there grow past 1e10 V, and the CTIA's
       current-source and chopper nodes need starting values.
     - Open. Every transient bench of the core starts from a supply ramp, so
       its first point is the trivial one at 0 V, and the frame bench finds
       its trim code by a quasi-static sweep of the codes instead of .op.
   * - buffer
     - The loop gain read 64 dB into the 16.7 kohm detector load.
     - The output stage gain is only about 6 into that load.
     - The first stage's NMOS mirror is cascoded, which gives about 88 dB.
   * - buffer
     - The 1/f noise read 2.7 uV/rtHz at 1 Hz, and 900 nV/rtHz after the
       mirror was enlarged.
     - The NMOS mirror dominated at first. Afterwards the input pair's own
       flicker noise does, and a pair of 0.02 mm2 reaches only 870 nV/rtHz.
     - Open. The plan gives the buffer a chopper of its own in that case.
   * - buffer
     - The phase margin read 27 degrees with a 0.02 mm2 input pair.
     - The pair's 16 pF of gate capacitance sits on the force node through
       the sense switch.
     - The pair is now 0.012 mm2, the second stage and switches are wider and
       the nulling resistor was retuned, for 50 to 57 degrees.
   * - cal_switch
     - S_cal leaked 3.3 pA at fast_hot.
     - The PMOS half of the gate saw 2.5 V of reverse bias at its drain
       junction on det at 85 C.
     - S_cal is an NMOS switch alone, 0.008 pA.
   * - ctia
     - The DC gain read 66.6 dB with the output at 0.4 V.
     - The NMOS cascode was near triode and the current sinks were short.
     - Longer sinks and cascodes and a lower folding node give 70.3 dB at
       fast_hot, with little margin.
   * - ctia
     - Integration started at 0.90 V instead of 0.80 V.
     - The integrating switch closed while the precharge switch still
       conducted, and the output load shared charge into det through Cint.
     - The integrating switch closes only after a delayed copy of the
       precharge command has fallen, and its gates ramp over about 1 us.
   * - clkgen
     - Runs stopped with a step too small at the chopper flips.
     - A Schmitt trigger after the RC delay switched too abruptly for the
       100 ns step limit.
     - An inverter chain with a long first stage replaces the Schmitt
       trigger.
   * - frame bench
     - In the CI run, two of the five typical frames and one at fast_hot and
       slow_cold stopped with a step too small, at 4.4 us into the supply ramp
       (node vref) or at a clk edge (node clk).
     - Not found. The failing point moves, or goes away, with any small change
       of the deck, such as the step limit, the control levels during the ramp
       or one more wire load, so it is a convergence failure of the transient
       and not an element that misbehaves.
     - Worked round in the frame script, which repeats a stopped run with a
       step limit of 90 ns and then 110 ns before it fails the bench. The
       cause stays open.
