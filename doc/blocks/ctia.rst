CTIA
====

The CTIA integrates the detector current on Cint while its chopped OTA holds
``det`` at ``vref``. It is two cells. ``ctia`` in ``spice/ctia.spice`` is the drawn
core, with the bias mirrors, the OTA and its three choppers, Cint and the reset
switch. ``ctia_control`` in ``spice/ctia_control.spice`` stays schematic. It holds
the integrating switch s_int between Cint's bottom plate ``cp`` and ``out``, its
timing logic, the precharge switch and the divider that sets vpre. The level above
wires ``cp``, ``out``, ``vref`` and ``rst`` of both cells together. The drawn cell
carries no wire load estimates, since its extraction gives its wiring.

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

Layout
------

``layout/ctia.py`` draws ``ctia`` from the kit's PCells, one single-finger unit at a
time, and places and wires them with gdstk. The rows are, from the bottom, the NMOS
sinks with their bias copies, the NMOS cascodes with the ncasc diode, the NMOS
switches, the PMOS switches, the input pair in its own well on ``tail``, the mirrors
of ``ib`` with the tail source, the PMOS current sources and the PMOS cascodes with
the pcasc diode. Each matched pair stands in an ABBAABBA pattern with a shorted dummy
at each end. Every row's gate tracks run below it on Metal2, its source and drain
tracks across it, and each net that leaves a row drops to its own Metal3 column
between the rows and Cint. The reset switches stand at the left of the switch rows,
next to that channel and Cint. The ports are labelled on the columns and the nets
that benches read on their tracks.

.. list-table::
   :header-rows: 1

   * - row
     - fingers
     - pattern
   * - NMOS sinks, gate nbias
     - 18 of 18/3 um
     - dummy, xmb3, xmb7, ABBAABBAABBA, xmb7, xmb3, dummy
   * - NMOS cascodes, gate ncasc
     - 20 of 10/2 um and xmb6
     - dummy, xmb5 three times, ABBAABBAABBA, xmb5 three times, dummy
   * - NMOS switches
     - 9
     - reset switch, input chopper, folding chopper
   * - PMOS switches
     - 9
     - reset switch, input chopper, cascode-source chopper
   * - input pair, well on tail
     - 10 of 10/1 um
     - dummy, ABBAABBA, dummy
   * - mirrors of ib
     - 16 of 12/2 um
     - dummy, xmb1, xmb2, xmb4, tail eight times, xmb4, xmb2, xmb1, dummy
   * - PMOS current sources, gate xa
     - 10 of 15/2 um
     - dummy, ABBAABBA, dummy
   * - PMOS cascodes, gate pcasc
     - 14 of 10/1 um and xmb8
     - dummy, xmb9 twice, ABBAABBA, xmb9 twice, dummy

The benches simulate the drawn core through ``make pex``. It runs
``signoff extract`` on the GDS through ``layout/magic.toml``, and
``layout/merge_fingers.py`` turns Magic's flat netlist into
``build/pex/ctia.spice``. Magic writes each finger and each dummy as a device of
its own, 110 lines, and the merge gives every set of parallel fingers one line
with m and drops the dummies whose four terminals are one net. That leaves the
schematic's 40 lines and all 340 wiring capacitors of Magic's 997 fF. The kit's
model scales a device's mismatch by its m, so a merged set draws one offset with
the spread of the whole set. Both ``signoff/ctia.toml`` and
``signoff/channel.toml`` name the merged netlist in the cell's extracted key, and
the CTIA's sign-off matches it against the schematic. At typical, ctia_ramp gives
a gain error of 0.665 % on Magic's netlist and 0.652 % on the merged one, and
takes 118 s against 68 s (``signoff sim`` on commit f9d0f8f, outside CI, wall
time with nothing else running).
