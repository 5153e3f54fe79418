* Correlated double sampler
.subckt cds in out vref track track_b clamp clamp_b ph2 ph2_b vdd vss

* Track the input
XMTN in track node_a vss sg13_hv_nmos w=2u l=0.5u
XMTP in track_b node_a vdd sg13_hv_pmos w=6u l=0.5u

* Clamp the output to vref
* Small gates: their injection is the same every frame, a fixed offset of out.
XMCN out clamp clamped vss sg13_hv_nmos w=1u l=0.5u
XMCP out clamp_b clamped vdd sg13_hv_pmos w=3u l=0.5u

* Wait for ph2 before clamping
* The clamp closes when ph2 rises, about 0.3 us after track, so node A reaches
* the low-pass's reset level while out floats and out comes back to vref by
* itself. Clamped at once, out would first return its held swing to vref and
* then draw it back as node A falls, a kick of tens of mV on vref.
* Twice the clamp gates, so they add little resistance
XMWN clamped ph2 vref vss sg13_hv_nmos w=2u l=0.5u
XMWP clamped ph2_b vref vdd sg13_hv_pmos w=6u l=0.5u

* Set the capacitors
* The comparator's input pair adds about 0.5 pF at out. It does not follow the
* MIM corner, so the gain is lowest at cap bcs. C2 in series with C1, the load
* and that input stays at the 2.5 pF that the low-pass hold was sized for.
* 100 um square: 15 pF, five times C1, the load and the comparator's input
XC2 node_a out cap_cmim w=100u l=100u
* 18.3 um square: 0.5 pF, brings out to 3 pF so C2's series load is 2.5 pF
XC1 out vss cap_cmim w=18.3u l=18.3u

* Decouple vref locally
* Each clamp returns the charge of out to vref, which comes through 1 kohm and
* is also the CTIA's reference, so a local reservoir keeps the kick small.
XCREF vref vss cap_cmim w=115.5u l=115.5u

* Wire load estimate
CWIRE node_a vss 20f
.ends
