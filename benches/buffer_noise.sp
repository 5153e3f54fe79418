* buffer_noise bench: the buffer's input-referred noise density in frame mode
* The buffer follows det, forces det_far through cal_switch in frame mode (cal low through
* level_up) and senses det_far, so V(det_far) - V(det) is its input-referred noise within the
* loop's bandwidth. Detector 16.7 kohm || 6.1 pF; det held at 1.1 V through 1 kohm, the AC input.
* Bias from bias_gen, its other outputs sunk from vdd through 10 kohm; trim_dac at code 100000
* with half low, each line through level_up from vddl or ground through 500 ohm. The chopper
* stands still (ph1 high), so the chopped devices' flicker noise is counted unchopped here.
* The bench resistors are noiseless, so the density carries the buffer, its bias and the
* switches alone. Default sparse solver: KLU breaks .noise.
* Writes buffer_noise.txt in the run folder: frequency and density (V/rtHz), as wrdata pairs.
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vref vref 0 1.1 ac 1
rref vref det 1k noisy=0
cdet det_far det 6.1p
rdet det_far det 16.7k noisy=0
* bias every block; the other outputs sink from vdd
xbias vdd 0 ib_ctia ib_buf ib_dac ib_cmp ib_lpf bias_gen
rctia vdd ib_ctia 10k noisy=0
rcmp vdd ib_cmp 10k noisy=0
* hold ph1 high through 500 ohm
rp1 vdd ph1 500 noisy=0
rp1b 0 ph1_b 500 noisy=0
rp2 0 ph2 500 noisy=0
rp2b vdd ph2_b 500 noisy=0
* set code 100000, half low, cal low
rt0 0 t0 500 noisy=0
rt1 0 t1 500 noisy=0
rt2 0 t2 500 noisy=0
rt3 0 t3 500 noisy=0
rt4 0 t4 500 noisy=0
rt5 vddl t5 500 noisy=0
rth 0 th 500 noisy=0
rtc 0 tc 500 noisy=0
xu0 t0 b0 b0_b vddl vdd 0 level_up
xu1 t1 b1 b1_b vddl vdd 0 level_up
xu2 t2 b2 b2_b vddl vdd 0 level_up
xu3 t3 b3 b3_b vddl vdd 0 level_up
xu4 t4 b4 b4_b vddl vdd 0 level_up
xu5 t5 b5 b5_b vddl vdd 0 level_up
xuh th half half_b vddl vdd 0 level_up
xuc tc cal cal_b vddl vdd 0 level_up
xdac b0 b0_b b1 b1_b b2 b2_b b3 b3_b b4 b4_b b5 b5_b half half_b trimp trimn vref_dac ib_dac vdd 0 trim_dac
* the DAC's vref, 1.1 V through 1 kohm
vrefdac vrdsrc 0 1.1
rrefdac vrdsrc vref_dac 1k noisy=0
xsw force sense det_far det cal cal_b vdd 0 cal_switch
xbuf det sense force trimp trimn ib_buf ph1 ph1_b ph2 ph2_b vdd 0 buffer
.control
set num_threads=1
op
noise v(det_far,det) vref dec 10 0.1 10meg
setplot previous
wrdata buffer_noise.txt onoise_spectrum
let en = onoise_spectrum*1e9
* dec 10 from 0.1 Hz: index 10 is 1 Hz, 30 is 100 Hz, 56 is 39.8 kHz, 60 is 100 kHz
let f1 = frequency[10]
let f2 = frequency[30]
let f3 = frequency[56]
let f4 = frequency[60]
let e1 = en[10]
let e2 = en[30]
let e3 = en[56]
let e4 = en[60]
if (abs(f1 - 1) lt 1e-3) & (abs(f2 - 100) lt 0.1) & (abs(f3 - 39810.7) lt 10) & (abs(f4 - 1e5) lt 100)
  echo "en_1hz_nv = $&e1"
  echo "en_100hz_nv = $&e2"
  echo "en_40khz_nv = $&e3"
  echo "en_100khz_nv = $&e4"
end
.endc
.end
