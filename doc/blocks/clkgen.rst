Chopper clock generator
=======================

clkgen makes the non-overlapping chopper phases of the CTIA and, about 1.4 us
later, of the buffer from the 40 kHz ``clk``. ``clk`` is shifted to 3.3 V by its own
level shifter. Two like rising-edge delays, one on each side of the shifter, set and
reset a NOR latch, which drives a cross-coupled NOR non-overlap stage with RC delays
and the gate drivers of ``ph1``, ``ph1_b``, ``ph2`` and ``ph2_b``.

Each delay charges a cap_cmim through an rppd while its side is high and
discharges it at once when the other side rises. The flips after the rising and the
falling clk edge therefore both come from a rising RC edge through the same devices,
and share one delay. ``ph1`` is high (straight) while the delayed clk is high, and
``ph2`` (crossed) while it is low.

The buffer's phases ``bph1`` and ``bph2`` repeat the delays and the latch from the
CTIA's latch. Flipping the buffer at the same instant as the CTIA would turn the
CTIA's step at ``det``, which grows with the photocurrent, into an offset across the
detector, a gain error of about 1 %. A buffer that flips once ``det`` has settled
follows the step and averages it away.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - clk
     - 40 kHz clock at VDDL level
   * - ph1, ph1_b, ph2, ph2_b
     - the CTIA's and the low-pass's phases, about 0.3 us after each clk edge
   * - bph1, bph1_b, bph2, bph2_b
     - the buffer's phases, about 1.8 us after each clk edge
   * - vdd, vddl, vss
     - supplies

.. list-table::
   :header-rows: 1

   * - stage
     - timing
   * - CTIA delay
     - tau near 0.5 us with 2 pF, about 0.3 us
   * - buffer delay
     - tau near 2.5 us with 5 pF, about 1.5 us more
   * - non-overlap gap
     - about 40 ns, tau 60 ns
   * - driver edges
     - 2 to 3 ns with the choppers as load
