Trim DAC
========

The trim DAC is a 6-bit binary-weighted unit current array with a half-unit cell,
steered into the buffer's trim inputs. Its unit current comes from ``vref`` across a
resistor: an OTA forces ``vref`` across R_u (rppd, about 1 Mohm) through an NMOS
follower, so I_ref = vref / R_u (1.14 uA at typical) and ``vref`` sees only a gate. A
PMOS diode of 252 unit fingers takes I_ref, and its gate sets a binary array of the
same fingers (W 1 um, L 8 um), so I_unit = I_ref / 252, about 4.5 nA.

The buffer's gm1 comes from the constant-gm bias, which tracks rppd, so the LSB,
2 I_unit / gm1 (20.4 uV at typical, gm1 0.44 mS), is a ratio of rppd values and of
like devices.

NMOS switches steer each group. A bit high sends its group to trimp, which raises
the bias, and low to trimn. ``half`` high sends a half unit to trimn (-0.5 LSB), and
low to trimp. A fixed cell of 1.5 units on trimn centres code 32 with ``half`` low at
zero shift, so the shift is (code - 32 - half / 2) LSB.

The reference loop is its own subcircuit with its feedback input ``fb`` as a port,
so that the loop bench can break it there. The DAC closes it by tying ``fb`` to
``vr``.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - b0 to b5, b0_b to b5_b
     - trim bits at 3.3 V and their complements
   * - half, half_b
     - half-unit cell control, high during the search trials
   * - trimp, trimn
     - current outputs into the buffer's trim inputs
   * - vref
     - reference, sets I_ref
   * - ib
     - 5 uA bias sink from bias_gen
   * - vdd, vss
     - supply

.. list-table::
   :header-rows: 1

   * - branch
     - current
   * - ib diode
     - 5 uA
   * - tail diode
     - 1 uA
   * - OTA
     - 1 uA
   * - I_ref
     - 1.14 uA
   * - array
     - 0.3 uA
