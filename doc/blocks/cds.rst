CDS
===

The correlated double sampler clamps ``out`` to ``vref`` while its node A tracks the
low-pass output, then lets ``out`` float. C2 couples the input to ``out``, so ``out``
moves from ``vref`` by the change of the input since the clamp opened, scaled by
C2 / (C2 + C1 + load + comparator input). The clear switch of the reference design's
CDS is left out, since node A is either tracking or floating together with ``out``.

The clamp waits for ph2. It closes when ph2 rises, about 0.3 us after track, so node
A reaches the low-pass's reset level while ``out`` floats and ``out`` returns to
``vref`` by itself. Clamped at once, ``out`` would first return its held swing to
``vref`` and then draw it back as node A falls, a kick of tens of mV on ``vref``.
The clamp gates are small, so their injection is the same every frame, a fixed
offset of ``out``.

C2 is 15 pF, five times C1, the load and the comparator's input together. The
comparator's input pair adds about 0.5 pF at ``out`` and does not follow the MIM
corner, so the gain is lowest at cap bcs. A 20 pF capacitor on ``vref`` keeps the
kick of each clamp small, since ``vref`` arrives through 1 kohm and is also the
CTIA's reference.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - in
     - low-pass output
   * - out
     - channel output
   * - vref
     - reference, the clamp level
   * - track, track_b
     - node A follows the input
   * - clamp, clamp_b
     - clamp ``out`` to ``vref``, once ph2 is high
   * - ph2, ph2_b
     - transfer phase from clkgen
   * - vdd, vss
     - supply
