Buffer
======

The buffer is a chopped two-stage Miller follower that holds the detector's far
terminal at the CTIA's virtual ground. Its positive input is ``det``, its feedback
is sensed at ``det_far`` through the sense switch of ``cal_switch``, and its output
forces ``det_far`` through S_far. The detector therefore sees only the buffer's
residual offset.

The first stage is a PMOS-input folded cascode chopped at three points, like the
CTIA's OTA: at the input gates, at the folding nodes (the pair and sink drains to
the NMOS cascode sources) and at the PMOS cascode current sources. The second stage
is an unchopped PMOS common source with an NMOS current-source load, a 10 pF Miller
capacitor and a 9.9 kohm nulling resistor. Its PMOS runs at the current per W/L of
the first stage's PMOS current sources, so the first stage balances with its output
at its own mirror's diode level and adds no systematic offset after the output
chopper.

The input chopper breaks before it makes. The folding-node and cascode-source
choppers make before they break: each side is switched by the complement of the
other phase, so in clkgen's non-overlap gap all their switches conduct and no drain
floats.

The trim DAC's currents enter the NMOS cascode sources on the unchopped side of the
folding-node chopper, so they shift the average offset and are not chopped away.
One LSB is I_unit / gm1 on each side.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - inp
     - positive input, on ``det``
   * - inm
     - feedback input, on ``sense``
   * - out
     - output, the force node
   * - trimp, trimn
     - trim current inputs; current into trimp raises out - inp, into trimn
       lowers it
   * - ib
     - 5 uA bias sink from bias_gen
   * - ph1, ph1_b, ph2, ph2_b
     - chopper phases from clkgen (its buffer phases); ph1 high is straight
       (inp on the output-side gate gb), ph2 high is crossed
   * - vdd, vss
     - supply

.. list-table::
   :header-rows: 1

   * - branch
     - current
   * - ib diode
     - 5 uA
   * - tail
     - 47.5 uA
   * - NMOS sinks
     - 2 x 28.75 uA
   * - cascodes
     - 2 x 5 uA
   * - second stage
     - 20 uA
   * - bias branches
     - 2.5, 1.25 and 1.25 uA

The buffer draws 17.5 times its bias input, 87.5 uA from vdd at 5 uA. Every branch
scales with ib, which reaches 6.8 uA at fast_hot, so the buffer draws 119 uA there.

The benches read the internal nets listed under ``[buffer]`` in
``spice/probed_nets.toml``. The layout labels them, so a renamed net must be renamed
there too.
