CTIA
====

The CTIA integrates the detector current on Cint while its chopped OTA holds
``det`` at ``vref``. It is two cells. ``ctia`` in ``spice/ctia.spice`` is the drawn
core, with the bias mirrors, the OTA and its three choppers, Cint and the reset
switch. ``ctia_control`` in ``spice/ctia_control.spice`` stays schematic. It holds
the integrating switch s_int between Cint's bottom plate ``cp`` and ``out``, its
timing logic, the precharge switch and the divider that sets vpre. The level above
wires ``cp``, ``out``, ``vref`` and ``rst`` of both cells together. The drawn cell
carries no wire load estimates, since its extraction will give its wiring.

The OTA is a PMOS-input folded cascode with choppers at three points: at the input
gates, at the folding nodes (the pair and sink drains to the NMOS cascode sources)
and at the PMOS cascode current sources. The single-ended output therefore stays
unchopped. ph1 high is straight, with ``det`` on the output-side gate ``gb``. ph2
high is crossed.

The folding-node and cascode-source choppers make before they break. In clkgen's
non-overlap gap all their switches conduct, so no folding or cascode node loses its
current path at a flip.

Cint is 14 pF from ``det`` to ``cp``, drawn as two parallel 7 pF cap_cmim units,
since the kit's cmim PCell stops at 8 pF. The layout script counts the ``xcint``
lines of the schematic, so a change of the unit count is made there alone. ``cp``
joins ``out`` through s_int in ``ctia_control``. The reset and precharge run in
this order.

.. list-table::
   :header-rows: 1

   * - state
     - what the CTIA does
   * - rst high
     - the reset switch ties ``out`` to ``det`` and discharges Cint with s_int still
       closed, so a finished frame's charge stays in the loop of Cint and the
       reset switch and ``det`` hardly moves
   * - rst and pre high, 0.7 us on
     - s_int opens and the precharge switch takes ``cp`` to vpre, about 0.8 V,
       through the divider's 260 kohm, a step from the ``det`` level that is the
       same in every frame
   * - pre falls
     - the precharge switch opens with rst, and s_int closes about 35 ns later,
       before ph1 loads ``out``

The reset switch has no injection dummies. A dummy with its drain on its source
stopped the transient with a NaN at the supply ramp and at reset release. The
switch's charge is about 1 fC, 0.5 uV of bias after calibration.

.. list-table::
   :header-rows: 1

   * - port
     - ctia
     - ctia_control
   * - det
     - inverting input, the detector node
     -
   * - vref
     - reference input
     - reference, divided to vpre
   * - out
     - integrator output
     - integrator output, one side of s_int
   * - cp
     - Cint's bottom plate
     - the other side of s_int, precharged to vpre
   * - ib
     - 5 uA bias sink from bias_gen
     -
   * - ph1, ph1_b, ph2, ph2_b
     - chopper phases from clkgen
     -
   * - rst, rst_b
     - reset, 3.3 V level
     - rst only
   * - pre
     -
     - precharge, 3.3 V level
   * - vdd, vss
     - supply
     - supply

.. list-table::
   :header-rows: 1

   * - branch
     - current
   * - tail
     - 20 uA
   * - NMOS sinks
     - 2 x 15 uA
   * - cascodes
     - 2 x 5 uA
   * - bias branches
     - 5 uA each
   * - precharge divider
     - 0.83 uA

The benches read the internal nets listed under ``[ctia]`` and ``[ctia_control]``
in ``spice/probed_nets.toml``. The layout labels those of ``ctia``, so a renamed net
must be renamed there too.
