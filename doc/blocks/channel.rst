Channel
=======

``channel_core`` wires every analog block of the channel with its level shifters.
Its control inputs are VDDL-level lines, from the control logic or from a bench that
drives them through a source impedance. Its port ``integrator`` is the CTIA output,
brought out for the small-signal benches, which close a DC path across Cint there.
The wire load estimates on ``vref``, ``det``, ``det_far``, ``sense`` and the
integrator sit in this cell, since ``vref`` runs to the CTIA, the CDS, the
comparator and the trim DAC, the longest analog route of the channel.

``channel`` adds the control logic. The logic is the SystemVerilog of ``rtl/``,
compiled by Verilator into ``build/cosim/channel_logic.so`` and run by ngspice's
d_cosim. Its outputs leave through bridges with real edges and 500 ohm of source
impedance, as the VDDL cells that drive the level shifters. The first node of each
bridge vector is its most significant bit.
