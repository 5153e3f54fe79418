Low-pass
========

The low-pass is a switched-capacitor filter between the CTIA and the CDS. Its 10 pF
sampling capacitor takes the CTIA output while ph1 is high and shares it with the
2.5 pF hold capacitor while ph2 is high. The chopper's flip glitches therefore never
reach the CDS. Each period moves the output 75% of the way, so a frame ramp settles
within a few periods of its start.

The input passes 100 kohm before the sampling gates. Every supply ripple edge puts a
spike of about 20 mV for 150 ns on the CTIA output, and through 100 kohm the sample
settles in about 1 us, far inside ph1, so a spike at the instant ph1 opens does not
land on the sample whole.

In calibration a parallel pair of gates holds both series paths closed, so the CDS
follows the CTIA directly and the comparator sees the whole ramp at its strobe.

In the frame's reset period the CTIA output is tied to ``det``, and the low-pass
never touches it then. The sampling path opens while pre is high. While the CDS is
clamped and pre is high, both capacitors return to a level that a local NMOS diode
drives at 5 uA from bias_gen, 0.82 V at typical and 0.74 to 0.89 V over the corners,
near the CTIA's precharge level. No charge of a finished frame reaches ``det``,
``vref`` or the precharge, and every frame starts from the same low-pass state. The
level carries no supply ripple, since its current comes from the bias generator.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - in
     - CTIA output
   * - out
     - hold capacitor, to the CDS input
   * - ph1, ph1_b
     - sample phase
   * - ph2, ph2_b
     - transfer phase
   * - cal, cal_b
     - bypass in calibration
   * - pre, pre_b
     - frame reset, opens the sampling path
   * - clamp
     - CDS clamp, returns the capacitors to the level while pre is high
   * - ib
     - 5 uA bias sink from bias_gen, for the level
   * - vdd, vss
     - supply
