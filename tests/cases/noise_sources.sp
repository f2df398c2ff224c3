Noise sources: trnoise and trrandom of one density through two low-pass filters

.param density=1e-18 step=40p span=4u settle=10n
.param rms={sqrt(density/(2*step))}
.param fast=0.2n slow=2n

* Sources of one density
Vtrnoise white_trnoise 0 dc 0 trnoise({rms} {step} 0 0)
Vtrrandom white_trrandom 0 dc 0 trrandom(2 {step} 0 {rms} 0)

* Low-pass filters of 1 kohm
Rtrnoise_fast white_trnoise trnoise_fast 1k noisy=0
Ctrnoise_fast trnoise_fast 0 {fast/1k}
Rtrnoise_slow white_trnoise trnoise_slow 1k noisy=0
Ctrnoise_slow trnoise_slow 0 {slow/1k}
Rtrrandom_fast white_trrandom trrandom_fast 1k noisy=0
Ctrrandom_fast trrandom_fast 0 {fast/1k}
Rtrrandom_slow white_trrandom trrandom_slow 1k noisy=0
Ctrrandom_slow trrandom_slow 0 {slow/1k}

.csparam density={density} step={step} span={span} settle={settle} fast={fast} slow={slow}

.control
set num_threads=1
let t_stop = settle + span
tran $&step $&t_stop 0 $&step

* Output power of each filter, against density / (4 R C)
foreach node trnoise_fast trnoise_slow trrandom_fast trrandom_slow
  meas tran level avg v($node) from=$&settle to=$&t_stop
  let deviation = (v($node) - level)^2
  meas tran power integ deviation from=$&settle to=$&t_stop
  let variance = power / span
  echo $node = $&variance
end
let expected_fast = density / (4 * fast)
let expected_slow = density / (4 * slow)
echo expected_fast = $&expected_fast
echo expected_slow = $&expected_slow
.endc

.end
