* Correlated double sampler
* C2 couples the low-pass output to out while out floats, so out moves from
* vref by the change of the input since the clamp opened, scaled by
* C2 / (C2 + C1 + load). The clear switch of the reference design's CDS is
* left out: node A is either tracking or floating together with out.
.subckt cds in out vref track track_b clamp clamp_b vdd vss

* Track the input
XMTN in track node_a vss sg13_hv_nmos w=2u l=0.5u
XMTP in track_b node_a vdd sg13_hv_pmos w=6u l=0.5u

* Clamp the output to vref
* Small gates: their injection is the same every frame, a fixed offset of out.
XMCN out clamp vref vss sg13_hv_nmos w=1u l=0.5u
XMCP out clamp_b vref vdd sg13_hv_pmos w=3u l=0.5u

* Set the capacitors
* C2 14 pF over C1 1 pF plus the 2 pF load gives a gain of 0.82.
XC2 node_a out cap_cmim w=96.6u l=96.6u
XC1 out vss cap_cmim w=25.8u l=25.8u

* Decouple vref locally
* Each clamp returns the charge of out to vref, which comes through 1 kohm and
* is also the CTIA's reference, so a local reservoir keeps the kick small.
XCREF vref vss cap_cmim w=115.5u l=115.5u

* Wire load estimate
CWIRE node_a vss 20f
.ends
