ramp buffer at unity gain, offset over the held range, its change across the fine taps and that change's drift from 27 c to -20 c and 85 c
.include benches/sources.spice
* taps 0 and 63 of the fine string at its centre trim code, 32 units above vfl and 32 below vfh
.param tap_lo={vfl_v+32*(vfh_v-vfl_v)/128} tap_hi={vfl_v+95*(vfh_v-vfl_v)/128}
* a 10 uv offset on a 1.4 v level needs tolerances well under the default
.option reltol=1e-6 vntol=1e-9

vdd vdd 0 {vdd}
vtap tap 0 {tap_lo}
* the string and tap switch seen from the buffer input
xrtap tap in 0 sky130_fd_pr__res_high_po_1p41 l=35
xb in out out ibias_bf vdd 0 ramp_buf
cload out 0 10p
* levels as nodes, for the measures
vlo lo 0 {tap_lo}
vhi hi 0 {tap_hi}
vheld_lo held_lo 0 {vrl_v+0.032}
vheld_hi held_hi 0 {vrh_v}

.control
set num_threads=1

* held range, t(1) to vrh: the extremes are both printed as offset_lsb
dc vtap 0.42 1.44 2m
let offset = v(out)-v(in)
let from = v(held_lo)[0]
let to = v(held_hi)[0]
meas dc offset_max max offset from=$&from to=$&to
meas dc offset_min min offset from=$&from to=$&to
let offset_max_lsb = 1000*offset_max
let offset_min_lsb = 1000*offset_min
echo "offset_lsb = $&offset_max_lsb"
echo "offset_lsb = $&offset_min_lsb"

* fine taps, at 27 c where the trim is chosen and at both ends of the temperature range; the
* span keeps the change of OUT - IN from F(0) to F(63) at 27 c, and its drift to -20 c or 85 c is
* what the trim cannot take out; the larger of the two is printed
option temp=27
dc vtap 0.85 0.97 1m
let offset = v(out)-v(in)
let tap_lo = v(lo)[0]
let tap_hi = v(hi)[0]
meas dc offset_lo find offset at=$&tap_lo
meas dc offset_hi find offset at=$&tap_hi
let handover_lsb = 1000*(offset_hi-offset_lo)
echo "handover_lsb = $&handover_lsb"
set s_h27 = $&handover_lsb

option temp=-20
dc vtap 0.85 0.97 1m
let offset = v(out)-v(in)
let tap_lo = v(lo)[0]
let tap_hi = v(hi)[0]
meas dc offset_lo find offset at=$&tap_lo
meas dc offset_hi find offset at=$&tap_hi
let drift_cold = 1000*(offset_hi-offset_lo) - $s_h27
set s_cold = $&drift_cold

option temp=85
dc vtap 0.85 0.97 1m
let offset = v(out)-v(in)
let tap_lo = v(lo)[0]
let tap_hi = v(hi)[0]
meas dc offset_lo find offset at=$&tap_lo
meas dc offset_hi find offset at=$&tap_hi
let drift_hot = 1000*(offset_hi-offset_lo) - $s_h27
let drift = drift_hot
if abs($s_cold) > abs(drift_hot)
  let drift = $s_cold
end
echo "handover_drift_lsb = $&drift"
.endc
.end
