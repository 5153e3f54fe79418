* buffer_noise bench: noise across the detector in frame mode
* Same connection as buffer_loop: follower through cal_switch (cal low), detector
* 16.7 kohm || 6.1 pF, det held at 1.1 V through 1 kohm from vref (CTIA not yet there),
* bench 5 uA sink for ib. The bench resistors are noiseless, so V(det_far) - V(det) carries
* the buffer and the switches alone. Default sparse solver: KLU breaks .noise.
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vref vref 0 1.1 ac 1
Rref vref det 1k noisy=0
Cdet det_far det 6.1p
Rdet det_far det 16.7k noisy=0
* bench sink standing in for bias_gen ib_buf
Ib ib 0 5u
Vcal calsrc 0 0
Rcalsrc calsrc calin 500 noisy=0
Xlcal calin cal cal_b vddl vdd 0 level_up
Xsw force sense det_far det cal cal_b vdd 0 cal_switch
Xbuf det sense force trimp trimn ib vdd 0 buffer
.control
set num_threads=1
noise v(det_far,det) vref dec 10 0.1 10meg
setplot noise1
let en = onoise_spectrum*1e9
* dec 10 from 0.1 Hz: index 10 is 1 Hz, 30 is 100 Hz, 60 is 100 kHz
let f1 = frequency[10]
let f2 = frequency[30]
let f3 = frequency[60]
let e1 = en[10]
let e2 = en[30]
let e3 = en[60]
if (abs(f1 - 1) lt 1e-3) & (abs(f2 - 100) lt 0.1) & (abs(f3 - 1e5) lt 100)
  echo "en_1hz_nv = $&e1"
  echo "en_100hz_nv = $&e2"
  echo "en_100khz_nv = $&e3"
end
.endc
.end
