Channel noise over one frame
* Small-signal estimate from .noise, since ngspice has no periodic noise analysis. Real blocks
* from benches/ss_slice.inc (bias_gen, ctia, buffer tracking through cal_switch in frame mode,
* trim_dac at code 100000 through level_up), not channel_core. The LPF and CDS are left out:
* scripts/noise_figure.py adds their sampled kT/C and the CDS frame weighting; the CTIA output
* carries the LPF sampling cap (10 pF cap_cmim) directly, without the LPF's 100 kohm. The
* choppers of the CTIA and the buffer stand still (ph1). The detector resistor is noiseless,
* since its own noise is excluded. AC bench: no supply ripple.
* Chopped devices: those between an input chopper and its output chopper. The control section
* names each by its kind and the nets at its terminals, not by its instance, and writes them to
* chopped_devices.txt, since an extracted core splits a device into fingers with names of its
* own. It writes the expanded deck that ngspice runs to expanded_deck.txt, from which the script
* takes every MOSFET's nets, sums the fingers of each chopped device, holds their flicker at its
* 40 kHz density, and fails if one of them matches no MOSFET or has no contribution. Drain and
* source may be swapped. Every net named here is in spice/probed_nets.toml, which the layout
* labels.
*   ctia:   input pair (PMOS, source tail, gate ga or gb), NMOS sinks (drain da or db, gate
*           nbias), PMOS sources (drain ta or tb, gate xa)
*   buffer: input pair as the CTIA's, stacked NMOS sinks (both devices of a stack have sa or sb
*           on their channel, gate nbias), PMOS sources as the CTIA's
* The buffer's second stage, the trim DAC and the cascodes are outside the choppers.
* Bench-only aids (R7): a noiseless 1e15 H inductor with a source from out to det closes the DC
* path across Cint (resonance near 1 mHz, below the band; out = det + 0.4 V); a second one holds
* det at DC from vhold, set by secant steps until it carries under 2 nA, so the operating point
* is the free one. Both are open in the band. Nodesets start the op.
* Writes in the run folder: operating_point.txt, chopped_devices.txt, expanded_deck.txt,
* channel_transfer.txt, channel_contributions.txt (every source of every device, a header naming
* each column) and buffer_noise.txt, read by scripts/noise_figure.py.
.include $ROOT/benches/ss_slice.inc
.nodeset v(det)=1.1 v(det_far)=1.1 v(force)=1.1 v(xs.sense)=1.1 v(integrator)=1.5
+ v(xs.xctia_control.xb)={vdd} v(xs.xctia_control.x)=0 v(xs.xctia_control.late)=0 v(xs.xctia_control.late_b)={vdd} v(xs.xctia_control.late_d)=0 v(xs.xctia_control.sint)={vdd} v(xs.xctia_control.sint_b)=0
+ v(xs.xctia.fa)=0.18 v(xs.xctia.fb)=0.18 v(xs.xctia.da)=0.18 v(xs.xctia.db)=0.18 v(xs.xctia.tail)=1.9
+ v(xs.xctia.ga)=1.1 v(xs.xctia.gb)=1.1 v(xs.xctia.xa)={vdd-0.85} v(xs.xctia.ya)={vdd-0.2}
+ v(xs.xctia.yb)={vdd-0.2} v(xs.xctia.ta)={vdd-0.2} v(xs.xctia.tb)={vdd-0.2}

* Supplies and references
vsupply vdd 0 {vdd}
vlogic vddl 0 {vddl}
vgnd lo 0 0
vrefsrc vref_src 0 1.1
rref vref_src vref 1k

* Integrate in frame mode at the middle code
xs det det_far vref vref integrator force force vdd lo vddl vdd ss_slice

* Model the detector without its own noise
rdet det_far det 16.7k noisy=0
cdet det_far det 6.1p
idark det det_far 0.76n
iphoto det det_far dc 0 ac 1

* Load the CTIA with the LPF sampling cap
xload integrator 0 cap_cmim w=81.6u l=81.6u

* Close the DC path across Cint
vos integrator lx 0.4
lclose lx det 1e15
* Hold det at DC, nulled before the analysis
vhold hsrc 0 1.1
lhold hsrc det 1e15

.control
set num_threads=1

* Name the chopped devices by their nets
echo noise: naming the chopped devices by the nets at their terminals
echo ctia.pair_a pmos g=xs.xctia.ga s=xs.xctia.tail > chopped_devices.txt
echo ctia.pair_b pmos g=xs.xctia.gb s=xs.xctia.tail >> chopped_devices.txt
echo ctia.sink_a nmos d=xs.xctia.da g=xs.xctia.nbias >> chopped_devices.txt
echo ctia.sink_b nmos d=xs.xctia.db g=xs.xctia.nbias >> chopped_devices.txt
echo ctia.source_a pmos d=xs.xctia.ta g=xs.xctia.xa >> chopped_devices.txt
echo ctia.source_b pmos d=xs.xctia.tb g=xs.xctia.xa >> chopped_devices.txt
echo buffer.pair_a pmos g=xs.xbuf.ga s=xs.xbuf.tail >> chopped_devices.txt
echo buffer.pair_b pmos g=xs.xbuf.gb s=xs.xbuf.tail >> chopped_devices.txt
* Both devices of a stacked sink have sa or sb on their channel.
echo buffer.sink_a nmos g=xs.xbuf.nbias s=xs.xbuf.sa >> chopped_devices.txt
echo buffer.sink_b nmos g=xs.xbuf.nbias s=xs.xbuf.sb >> chopped_devices.txt
echo buffer.source_a pmos d=xs.xbuf.ta g=xs.xbuf.xa >> chopped_devices.txt
echo buffer.source_b pmos d=xs.xbuf.tb g=xs.xbuf.xa >> chopped_devices.txt
* Write the expanded deck for every device's nets
* listing r writes it whole; listing e cuts the kit's long model lines and warns on each.
listing r > expanded_deck.txt

* Null the hold
set va0 = 1.1
set va1 = 1.0995
alter vhold dc = $va0
op
let tmp = i(vhold)
set ia0 = "$&tmp"
repeat 6
  alter vhold dc = $va1
  op
  let tmp = i(vhold)
  set ia1 = "$&tmp"
  let di = ($ia1) - ($ia0)
  if abs(di) gt 1e-15
    let vn = ($va1) - ($ia1) * (($va1) - ($va0)) / di
    set va0 = "$va1"
    set ia0 = "$ia1"
    set va1 = "$&vn"
  end
end
alter vhold dc = $va1
op

* Check the operating point
let vd = v(vdd)
let det_error = v(det) - v(vref)
let ihold = abs(i(vhold))
let sat_n = (v(xs.xctia.fa) gt 0.1) & (v(integrator) - v(xs.xctia.fb) gt 0.12) & (v(xs.xctia.xa) - v(xs.xctia.fa) gt 0.12)
let sat_p = (vd - v(xs.xctia.ya) gt 0.1) & (v(xs.xctia.yb) - v(integrator) gt 0.12) & (v(xs.xctia.ya) - v(xs.xctia.xa) gt 0.12)
let sat_t = (vd - v(xs.xctia.tail) gt 0.18) & (v(xs.xctia.tail) - v(xs.xctia.da) gt 0.2)
let railed = 1 - (sat_n & sat_p & sat_t & (ihold lt 2n))
let op_ok = (abs(det_error) lt 5m) & (railed eq 0)
let det_mv = det_error * 1e3
let ihold_na = ihold * 1e9
echo "op_ok = $&op_ok"
echo "op_det_mv = $&det_mv"
echo "op_hold_na = $&ihold_na"
wrdata operating_point.txt det_error railed

if op_ok gt 0
  * Take the input transfer
  ac dec 20 0.1 10meg
  let transfer = mag(v(integrator))
  wrdata channel_transfer.txt transfer
  * Take the output noise of every source
  noise v(integrator) iphoto dec 20 0.1 10meg 1
  * the spectrum plot comes just before the integrated one
  setplot previous
  * Write the names in a header and the frequency once
  set wr_vecnames
  set wr_singlescale
  wrdata channel_contributions.txt all
  unset wr_vecnames
  unset wr_singlescale
  * Take the noise across the detector
  noise v(det_far, det) iphoto dec 20 0.1 10meg
  setplot previous
  wrdata buffer_noise.txt onoise_spectrum
end
.endc
.end
