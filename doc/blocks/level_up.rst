Level shifter
=============

The level shifter takes one control line of the 1.2 V logic to the 3.3 V supply. A
cross-coupled PMOS latch with long, weak devices is pulled down by wide NMOS driven
by the input and by its inverse on VDDL, and a 3.3 V inverter buffers each side.
Only sg13_hv devices are used, so the input inverter runs from VDDL on the same
thick-oxide devices.

The shifter flips at sf and fs, -20 C, VDDL 1.08 V and VDD 3.6 V (the crossings of
the design review). One shifter serves each control line and trim bit.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - in
     - input at VDDL level
   * - out, out_b
     - output and its complement at VDD level
   * - vddl, vdd, vss
     - supplies
