Comparator
==========

The comparator is a preamplified StrongARM. A continuous PMOS preamplifier with
resistor loads drives a PMOS-input StrongARM on vdd, a NAND set-reset latch and a
down shift to vddl. strobe high evaluates, and strobe low precharges every latch
node to vss. ``out`` is 1 when ``inp`` is above ``inm``. The preamplifier shields the
inputs from the latch's kickback and divides the latch offset by its gain of about 8.

The comparator serves calibration only. While cal is low its input leaves ``inp``
and rests on ``inm``, since the input pair's n-well on vdd would otherwise put about
0.35 pF of supply ripple onto the held CDS output. The input switch is an NMOS
alone, because ``inp`` sits near 1.1 V and a PMOS well on vdd at ``inp`` would
couple the ripple again.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - inp
     - CDS output
   * - inm
     - vref
   * - strobe
     - evaluate while high, 3.3 V level
   * - out
     - decision at the vddl level
   * - ib
     - 5 uA bias sink from bias_gen
   * - cal, cal_b
     - connect ``inp`` in calibration
   * - vdd, vddl, vss
     - supplies

The preamplifier draws 10 uA and its mirror diode 5 uA, so the comparator draws
15 uA from vdd between strobes.
