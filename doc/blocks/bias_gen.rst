Bias generator
==============

The bias generator is a constant-gm beta multiplier with K = 4. Its reference
current is set by gm = 1/R of the rppd degeneration resistor, so every block's gm
tracks that resistor and not the mobility. Both PMOS mirror branches are
cascoded so their drains match. A long PMOS holds a start-up device on until the
core conducts and draws well under 1 uA afterwards.

Each output sinks the reference current, 5 uA at typical, into the receiving
block's own PMOS diode.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - ib_ctia
     - CTIA bias
   * - ib_buf
     - buffer bias
   * - ib_dac
     - trim DAC reference
   * - ib_cmp
     - comparator bias
   * - ib_lpf
     - the low-pass reset level
   * - vdd, vss
     - supply
