Design failures
===============

Each entry is a failure met while the channel was built, with its cause and
the fix that stands in the sources now.

.. list-table::
   :header-rows: 1
   :widths: 20 30 30 20

   * - block
     - symptom
     - cause
     - fix
   * - bias_gen
     - The first bias_start run read 0 A at every output.
     - The cascode gate bias came from the core current itself, so with the
       start-up device pulling only the PMOS gates down the cascodes stayed
       off and the core never conducted.
     - The start-up device now pushes current into the NMOS diode, which
       turns on the cascode bias and the core together.
   * - bias_start bench
     - Settling read 46 us at every corner although the current was steady.
     - The supply ripple moves the current by more than 1 % within each
       ripple period, so a point-by-point band never held.
     - The bench averages the current over each 1 us ripple period before it
       applies the 1 % band.
   * - rtl
     - vlnggen wrote its library under a hidden name.
     - It names the library after the first file that ends in .v, and the
       sources end in .sv.
     - The build writes a stub channel_logic.v that includes the sources.
   * - rtl
     - The Verilated logic could start with trim 000000.
     - rst_n starts low, so no falling edge ever triggered the asynchronous
       resets.
     - The library is built with --x-initial-edge, so the first evaluation
       sees the reset level.
   * - comparator
     - The first calibration on transistors loaded code 39 where the bias
       called for 32 or 33, leaving 607 uV across the detector.
     - The StrongARM's large input pair kicked the floating CDS output by
       +70 mV within 20 ns of each strobe, so every decision within about
       45 mV of vref came out high.
     - A continuous PMOS preamplifier with gain 8 now sits in front of the
       StrongARM, so the latch kicks only the preamplifier's outputs. The
       comparator bench drives its input from a floating 17 pF node and
       prints the kick, 0.3 to 0.4 mV at the three corners.
   * - frame and power benches
     - Runs stopped at a chopper or switch edge with a step too small at
       vref, while the start-up run, which holds XSPICE devices, went through.
     - ngspice's default truncation tolerance (trtol 7) lets the step grow
       across the switch edges. The XSPICE devices of the start-up run set it
       to 1.
     - Every transient bench of the core sets trtol to 1.
   * - channel core
     - The DC operating point of the whole core does not converge: every node
       turns to NaN, and gmin and source stepping fail.
     - The low-pass and CDS hold nodes have no DC path with the clock
       stopped, so Newton steps there grow past 1e10 V, and the CTIA's
       current-source and chopper nodes need starting values.
     - Open. Every transient bench of the core starts from a supply ramp, so
       its first point is the trivial one at 0 V, and the frame bench finds
       its trim code by a quasi-static sweep of the codes instead of .op.
   * - buffer
     - The loop gain read 64 dB into the 16.7 kohm detector load.
     - The output stage gain is only about 6 into that load.
     - The first stage's NMOS mirror is cascoded, which gives about 88 dB.
   * - buffer
     - The 1/f noise read 2.7 uV/rtHz at 1 Hz, and 900 nV/rtHz after the
       mirror was enlarged.
     - The NMOS mirror dominated at first. Afterwards the input pair's own
       flicker noise does, and a pair of 0.02 mm2 reaches only 870 nV/rtHz.
     - Open. The plan gives the buffer a chopper of its own in that case.
   * - buffer
     - The phase margin read 27 degrees with a 0.02 mm2 input pair.
     - The pair's 16 pF of gate capacitance sits on the force node through
       the sense switch.
     - The pair is now 0.012 mm2, the second stage and switches are wider and
       the nulling resistor was retuned, for 50 to 57 degrees.
   * - cal_switch
     - S_cal leaked 3.3 pA at fast_hot.
     - The PMOS half of the gate saw 2.5 V of reverse bias at its drain
       junction on det at 85 C.
     - S_cal is an NMOS switch alone, 0.008 pA.
   * - ctia
     - The DC gain read 66.6 dB with the output at 0.4 V.
     - The NMOS cascode was near triode and the current sinks were short.
     - Longer sinks and cascodes and a lower folding node give 70.3 dB at
       fast_hot, with little margin.
   * - ctia
     - Integration started at 0.90 V instead of 0.80 V.
     - The integrating switch closed while the precharge switch still
       conducted, and the output load shared charge into det through Cint.
     - The integrating switch closes only after a delayed copy of the
       precharge command has fallen, and its gates ramp over about 1 us.
   * - clkgen
     - Runs stopped with a step too small at the chopper flips.
     - A Schmitt trigger after the RC delay switched too abruptly for the
       100 ns step limit.
     - An inverter chain with a long first stage replaces the Schmitt
       trigger.
   * - ctia, buffer
     - Every frame run, and the CTIA alone on its clkgen, stopped with a step
       too small (node vref) at a chopper flip when reltol was 3e-4, and the
       frame bench repeated its runs with other step limits to get past it.
     - In clkgen's non-overlap gap every switch of the folding-node and
       cascode-source choppers was off. The folded cascode then had no
       current path, its folding and cascode nodes floated, and its bias
       collapsed at each flip. Node vref is only the first node that
       ngspice lists as unconverged.
     - Those two choppers now make before they break: each side is switched
       by the complement of the other phase, so in the gap all their
       switches conduct. Only the input chopper breaks before it makes. The
       CTIA alone runs 200 us with reltol 3e-4, and the frame bench has no
       repeats.
   * - ctia
     - With the choppers held still, the CTIA alone stopped with a step too
       small at the release of reset when reltol was 3e-4.
     - The reset switch's injection dummies have drain and source on det.
       Without the two dummies the run goes through, so a PSP device with
       its drain shorted to its source is the likely cause.
     - The dummies are gone. The reset switch's channel charge is about
       1 fC, 43 uV on the CTIA output and under 1 uV of bias after
       calibration. With the chopped buffer the whole channel stopped the
       same way at 2.7 us of the supply ramp even at reltol 1e-4, and runs
       through without them.
   * - channel
     - The whole channel with its logic still stops with reltol 3e-4, at
       2.7 us of the supply ramp or at the first chopper flip (7.7 us).
       ngspice's debug output shows node vref as NaN.
     - A NaN from a device model. Replacing every rppd by an ideal resistor
       of the same value lets the run through, but no single rppd or group of
       them does, and the stop moves with each change, as a Newton iterate
       that a model without voltage limiting sends out of range would.
     - Open. The startup_reltol run keeps the case, and signoff/pending lists
       it. The binding benches run at reltol 1e-4.
   * - frame bench
     - With the default sparse solver replaced by KLU, the operating point at
       the start of the supply ramp failed and the run stopped at 2.9 us.
     - Not found. The same deck runs with the default solver.
     - The frame bench keeps the default solver.
   * - lpf
     - A 20 nA frame followed by a dark one read the dark frame 14 % of full
       scale low (finding Q6).
     - The low-pass moves 74 % of the way each period, and the CTIA's reset
       lasts one period, so the hold capacitor still held part of the bright
       frame when the CDS clamp opened.
     - A second pair of bypass switches holds both series paths closed while
       the CDS is clamped, so the low-pass sits at the CTIA's reset level when
       the clamp opens.
   * - noise script
     - The first cut's frame noise read 156 pA at typical.
     - Split by source, the first-cut buffer's NMOS mirror gave 99 pA a device
       and its pair 48 pA, all unchopped flicker.
     - The chopped buffer brings the estimate to 22.6 pA.
   * - noise script
     - Asking ngspice for a PSP flicker source by name returned only one of its
       two copies.
     - PSP lists its flicker source twice under one name.
     - The bench writes the whole plot, and the script adds the powers of
       columns of the same name.
   * - trim_dac
     - The reference loop's operating point failed at slow_cold.
     - A PMOS-input OTA could not drive the follower's gate above
       fb + |Vtp|, which left the pair in triode.
     - An NMOS-input OTA with a PMOS mirror leaves about 0.9 V of headroom.
   * - trim_dac
     - With the chopped buffer the LSB was 64.7 uV, its steps ran from 51 to
       71 uV, and the half step was 0.66 LSB.
     - The unit was 1/80 of the reference current against a gm1 of 0.44 mS,
       and groups built of fingers of different widths carried different
       currents per width.
     - A 252-unit reference diode and 1 um by 8 um unit fingers everywhere,
       with the half cell as two units in series, give 19.9 to 20.9 uV.
   * - trim_dac bench
     - A run took 10 minutes and misread the half-low and half-high levels.
     - Each operating point went through gmin stepping, and an ngspice range
       v[a,b] is contiguous, not a stride.
     - One DC sweep of a level source, with the two halves split in a loop.
   * - buffer
     - White noise read 14.1 nV/rtHz against 12.
     - The 1 um by 0.45 um input chopper copied from the CTIA put about
       2.2 kohm in series with each gate, and its PMOS half is nearly off at
       1.1 V with its well at vdd.
     - 8 um switches of about 300 ohm and a 47.5 uA tail give 10.3 nV/rtHz.
   * - buffer
     - The first-stage offset sigma read 278 uV against 300 uV, with little
       margin.
     - The kit draws mismatch for each device and adds a 3 nm sigma on L,
       0.11 mV on an L 2 um pair.
     - A 3 um pair, stacked L 10 um sinks and L 3 um current sources give
       236 uV over 20 seeds.
   * - buffer
     - The supply current read 128 uA at typical, and 156 uA at fast_hot.
     - bias_gen's output is 5.13 uA at typical and 6.8 uA at fast_hot, and
       every branch scales with it.
     - A 40 uA second stage and 2.5 uA bias branches give 118 uA at typical.
       fast_hot stays over its 130 uA budget.
   * - clkgen
     - The flips after the rising and the falling clk edge were 116 ns apart
       at fast_hot.
     - One RC edge was squared by an inverter whose threshold is not VDD/2,
       so the two edges took different times to cross it.
     - Two matched rising-edge delays, one on each side of the level
       shifter, set a NOR latch. The skew is under 1 ns.
   * - buffer_loop bench
     - The phase margin was folded into 0 to 360 degrees, so an unstable
       loop could have passed.
     - The phase was read without reference to its low-frequency value.
     - The phase is referred to its low-frequency value, and the bench
       without the Miller capacitor reads -82 degrees.
   * - buffer bench
     - A 22 uV tail after each flip, decaying over tens of us, showed with
       no mismatch.
     - Numerical, from reltol 1e-3 and vntol 1 uV, and meas keeps only seven
       digits.
     - buffer_offset runs at reltol 1e-6 and vntol 1 nV, and buffer.sp at
       reltol 1e-4, within 0.8 uV of a 1e-5 run.
   * - frame bench
     - Every frame printed the same output, whatever the photocurrent.
     - The script wrote the photocurrent's parameter before the body's
       default, and the last definition holds.
     - The parameters follow the body, and a test checks the order.
   * - buffer and clkgen
     - The frame's gain error was 1.25 to 1.43% against 1%. At 10 nA the
       average of V(det_far) - V(det) rose by about 0.1 uV each period as
       the ramp went on, with or without the supply ripple.
     - The CTIA's virtual ground steps by 62 uV between its chopper states
       at 10 nA, because the low-pass loads the CTIA in ph1 alone. The
       buffer flipped at the same instants, so each flip's transient met
       det's step in a fixed polarity and left an offset across the
       detector. With either block held in one state the offset stayed
       flat. Two sampling capacitors taking turns removed the step but not
       the offset.
     - clkgen makes a second set of phases for the buffer from its latch,
       1.8 us after each clk edge, 1.4 us after the CTIA's flip. The
       buffer follows det's step and averages it away over the period. The
       gain error is 0.10% at typical.
   * - startup bench
     - With ngspice's default truncation tolerance (set xtrtol=7) the
       startup bench stops with a step too small at the chopper flips,
       first at 7.7 us, and the last node named is vref.
     - The same stop as the next entry, at the flips that clkgen makes after
       the supply ramp. With the tolerance at 7 a flip falls inside one long
       step more often.
     - chgtol 1e-16 C, as in the next entry. The startup bench now runs
       with xtrtol 7.
   * - startup bench
     - After clkgen gained the buffer's phases, slow_cold seeds 2 and 3
       stopped with a step too small in the supply ramp, at 3.60 and
       3.29 us, with a NaN at every node. With the logic's outputs held
       low, 14 of the 16 ramp runs with mismatch at slow_cold and typical
       stopped (make ramp-stops, 16 of 32 runs in all).
     - A regenerative flip inside one long time step: clkgen's delay
       squarer and NOR latch, a level shifter's latch or the chopper
       drivers. The kit's PSP runs through OSDI with no voltage limiting
       and no predictor, so Newton's first steps across such a flip put
       hundreds of volts to 1e5 V on the latch, phase and chopper nodes
       (an instrumented copy of the model under build/, never a figure,
       printed every device's voltages in each iteration). With impact
       ionization switched off in a diagnosis copy of the cards and
       reltol 3e-4 and xtrtol 7, such excursions, up to 3e5 V, came at 44
       time points of the first 62 us at typical, and each one recovered.
       With it on, the impact-ionization current,
       which grows with Vds times Ids, turns the next iterate into a NaN,
       most of all in the PMOS whose well is on vdd while neither source
       nor drain is. ngspice then restarts each shorter step from that
       iterate, since an OSDI device reads the last iterate and gets no
       prediction, so no step recovers. The step grows that long because
       chgtol (1e-14 C) floors the truncation error's tolerance on every
       node that holds less charge, so a latch node of a few fF swings a
       whole supply within one step unseen.
     - chgtol 1e-16 C on the start-up and ramp benches, so the truncation
       error sees a latch node begin to move and steps through the flip.
       0 of the 32 ramp runs stop. A step held to 5 ns still stopped 2 of
       32, 10 fF from every node 4 of the 8 at slow_cold with the logic
       held low, and chgtol 1e-15 C with xtrtol 7 3 of 32.
   * - cds
     - The CDS gain with its 2 pF load read 0.797 to 0.803 over the corners
       and crossings, under 0.8 at slow_hot and ff_crossed, against 0.82 from
       the capacitor ratio.
     - The ratio left out the comparator's input pair, which adds 0.47 to
       0.57 pF at out. That capacitance does not follow the MIM corner, so it
       weighs most at cap bcs.
     - C2 is 15 pF and C1 0.5 pF. The gain is 0.831 to 0.836 at the eight
       corners, and C2 still sees the 2.5 pF series load that the low-pass
       hold was sized for.
   * - buffer
     - The buffer drew 156 uA at fast_hot and 137 to 151 uA at three
       crossings, against 130 uA.
     - bias_gen's output rises to 6.8 uA at fast_hot, and the buffer took 23
       times its input current, 40 uA of it in the second stage.
     - The second stage runs at 20 uA and the bias branches at half their
       current, 17.5 times the input in all. The buffer draws 70.8 to
       119.3 uA at the eight corners, with its first stage unchanged.
   * - buffer
     - Halving the sinks' reference branch with a stack of narrow 2.35 um
       devices ran the sinks 4 % high, which took back most of the saving.
     - The narrow devices' threshold differs from that of the sinks' 9 um
       fingers.
     - Four 4.7 um by 10 um devices in series set the same density at
       2.5 uA, within 2 %.
   * - buffer
     - With the second stage at 20 uA the phase margin fell to 45 degrees at
       typical.
     - The nulling resistor sits near 2/gm6, so it must follow the second
       stage's current, and it was left at 5 kohm.
     - It is 9.9 kohm. The margin is 75 to 78 degrees.
   * - buffer_offset bench
     - With the second stage at 20 uA, four of the 20 mismatch seeds stop in
       their operating point, and every node reads NaN after gmin and
       source stepping.
     - The operating point's Newton steps reach hundreds of volts, where
       the impact-ionization current of the kit's PSP cards turns the next
       iterate into a NaN, as in the startup bench's stops.
     - nodedamping scales back every Newton step over 10 V in the operating
       point, and itl1 500 gives the damped steps room. All 20 seeds run,
       and a seed that converged before gives the same offsets to six
       digits.
   * - cds and comparator
     - out moves 5.7, 6.5 and 5.0 mV peak to peak at typical, slow_cold and
       fast_hot in the first half of the reset period, where it should hold
       the frame's result, and it does so after dark frames too.
     - out carries a 1 MHz square wave locked to the supply ripple. The
       comparator's preamplifier pair has its n-well on vdd and couples
       about 0.35 pF of vdd into out, which floats on about 3 pF. The
       comparator bench left the ripple out as common to both inputs, but
       inp floats on the CDS while inm sits on the decoupled vref.
     - The comparator serves calibration only. While cal is low an NMOS
       switch takes its input off out and rests it on vref. In the review
       run of commit c4b0cfe out moves 0.047 and 0.116 mV in the hold at
       typical and slow_cold, and the comparator bench prints a kick of
       0.31 to 0.38 mV at the three corners. Tying the pair's n-well to its
       tail, tried first, cut the movement only to 0.7 to 1.6 mV and raised
       the kick to 2.5 mV at fast_hot.
   * - ctia and lpf
     - After a 20 nA frame the detector swung to -156 mV for about 1.2 us at
       the first ph1 of the reset period and to -39 mV at the clamp, -17.9 uV
       on the bias averaged over that period at typical and -31.4 uV at
       slow_cold. s_int closed 0.5 to 0.8 us after rst fell, while ph1 loaded
       out with the loop open.
     - The reset switch ties the integrator to det, and the low-pass put its
       10 pF sampling capacitor, still at the frame's end level, on the
       integrator at the first ph1, and its hold capacitor and the CDS node at
       the clamp. s_int closed through a 1 us RC ramp on its gates.
     - The reset switch discharges Cint with s_int still closed, and only
       0.7 us later s_int opens and the precharge takes cp to vpre. The
       low-pass opens its sampling path while pre is high and returns both
       capacitors and the CDS input to a level that a diode drives at 5 uA.
       s_int closes about 35 ns after the reset. The reset period now moves
       det by -11 to +12 mV and the period's bias by under 0.05 uV.
   * - power bench
     - The power bench stopped at 4.06 us of the supply ramp with a step too
       small.
     - It takes its phases from clkgen and its lines through the level
       shifters, whose flips lead to the impact-ionization NaN of the
       start-up stops.
     - chgtol 1e-16, as every transient deck whose phases come from clkgen.
   * - ctia layout
     - KLayout's DRC found Act.b between the taps of two PMOS rows on vdd,
       and then NBL.b between one row's tap and the next row's well.
     - Each row drew a tap at both of its sides, 0.2 um apart from the next
       row's. The kit derives nBuLay from every NWell shrunk by 1 um, and the
       wells of rows of other widths left a notch of 1.06 um in it beside the
       last tap.
     - A row on the same bulk as the row below shares that row's top tap, and
       every row's well and taps run to the right edge of the widest row.
   * - ctia layout
     - DRC found M4.d at the Cint taps.
     - A single-cut via stack from Metal3 to Metal5 leaves a Metal4 pad of
       0.058 um2 against 0.144 um2.
     - The Cint taps use two by two cuts.
   * - ctia_ramp bench
     - At slow_cold and fast_hot the CTIA alone read gain errors of 15 and
       45 %.
     - The detector's 16.7 kohm sits across the CTIA's virtual-ground error,
       25 and 75 uV there without the buffer and trim of the channel, which
       adds 1.5 and 4.5 nA to the 10 nA.
     - The photocurrent comes through the detector's capacitance and a
       1 Gohm source resistance, not the detector's shunt, and the bench
       compares the ramp with the charge that reaches det, read by a 0 V
       ammeter.
   * - ctia layout faults
     - The half-Cint fault's build failed with a missing file under /tmp while
       the broken-centroid fault built beside it.
     - The kit's PCell library writes its preprocessed modules to fixed names
       in the temporary folder, so two builds at once delete each other's.
     - The layout script gives the library a temporary folder of its own.
   * - buffer block bench
     - After the CTIA split the buffer bench stopped at 1.25 us of its supply
       ramp with a step too small at clkgen's node ra.
     - Not traced further. The deck takes its phases from clkgen, whose
       regenerative flips set off the impact-ionization NaN of the start-up
       stops, and it lacked the cure of the other such decks.
     - chgtol 1e-16, as every transient deck whose phases come from clkgen.
       Its bias moved from 15.332 to 15.325 uV.
   * - extracted ctia in the channel
     - With Magic's netlist of the drawn core, a startup run at typical without
       mismatch took 1,577 CPU-seconds, where the same run on the schematic
       core takes 1,297.
     - Magic writes each finger of the layout, and each shorted dummy, as a
       device of its own, 110 lines against the schematic's 40, and each is a
       PSP evaluation at every step. The 340 wiring capacitors cost nothing
       that could be measured. The same run with the couplings under 5 fF
       lumped to vss took 1,295.
     - ``layout/merge_fingers.py`` gives each set of parallel fingers one line
       with m and drops the dummies whose four terminals are one net. Every
       wiring capacitor stays. The channel simulates that netlist through the
       cell's extracted key, and the run takes 1,259 CPU-seconds with the bias
       3.8 uV as on Magic's netlist.
   * - make pex
     - Once ``signoff/ctia.toml`` named the merged netlist in its extracted key,
       the merge stopped on a finger that already had m.
     - ``signoff extract`` writes the configuration's own extracted netlist
       when that key is set, so it handed back the merged netlist and not
       Magic's.
     - ``make pex`` extracts through ``layout/magic.toml``, which names the
       layout and the schematic and no extracted netlist.
   * - power bench
     - In a CI run on a slower machine shared by the other benches, the power
       run at typical had not finished after 30 minutes.
     - The bench had the default time-out, and its run takes 779 CPU-seconds
       on this machine with nothing else running.
     - The power bench now has a time-out of 60 minutes, as the frame bench
       does.
   * - channel model
     - The model's first frame in the dark ramped 0.042 V at typical, where
       the transistors ramped 0.144 V.
     - The buffer offset came from the DC trim sweep (0.06 uV at code
       100000). With its choppers and the supply ripple running, the buffer
       leaves -30 uV across the detector, 1.8 nA.
     - The model bench fits the buffer offset from a dark run of four periods
       on the transistor circuit of its frame, and the model's 10 nA frame
       then agrees within 0.24 % at typical.
   * - channel model
     - The model's integrator started each frame from 1.1 V and not from the
       precharge level.
     - The logic releases rst and pre on one clk edge, and the model updated
       between the two events, when pre was already low and rst still high.
     - The model waits one delta cycle after an input event, so both lines
       settle before it updates.
   * - model bench, comparator
     - Every decision of the first comparator run was low, from -0.5 to
       +0.5 mV.
     - The comparator alone, without mismatch, has a systematic offset of
       0.6 to 0.7 mV at typical.
     - The run sweeps from -2 to +2 mV in steps of 0.2 mV.
   * - flow bench
     - With CORNERS = slow fast the flow's final metrics gave one setup and
       one hold slack, with no corner named.
     - The flow times both corners in one session and reports the worst.
     - ``flow/time_corners.tcl`` times each corner in its own scene on the
       routed layout and its SPEF, and the bench prints the worst of them.
   * - flow bench
     - The flow's typical Liberty and the kit's slow and fast views named
       the cells' footprints differently.
     - The platform's own Liberty copies are an older release (0.1.3) than
       the kit's under PDK_ROOT (0.1.4).
     - ``flow/config.mk`` takes the slow, fast and typical Liberty from the
       kit for every stage.
