ramp buffer at unity gain, offset over the held range, its change across the fine taps and that change's drift from 27 c to -20 c and 85 c
.include benches/sources.spice
* taps 0 and 63 of the fine string at its centre trim code, 32 units above vfl and 32 below vfh
.param tap_lo={vfl_v+32*(vfh_v-vfl_v)/128} tap_hi={vfl_v+95*(vfh_v-vfl_v)/128}
* a 10 uv offset on a 1.4 v level needs tolerances well under the default
.option reltol=1e-6 vntol=1e-9
* held_sweep=0 leaves out the sweep over the held range, which the mismatch samples of the
* handover drift do not need
.param held_sweep=1
.csparam held_sweep={held_sweep}
.csparam tap_lo_v={tap_lo}
.csparam tap_hi_v={tap_hi}

vdd vdd 0 {vdd}
vtap tap 0 {tap_lo}
* the string and tap switch seen from the buffer input
xrtap tap in 0 sky130_fd_pr__res_high_po_1p41 l=35
xb in out out ibias_bf vdd 0 ramp_buf
cload out 0 10p
* levels as nodes, for the measures
vheld_lo held_lo 0 {vrl_v+0.032}
vheld_hi held_hi 0 {vrh_v}

.control
set num_threads=1

* held range, t(1) to vrh, in 4 mv steps (the offset moves by a few uv between them): the
* extremes are both printed as offset_lsb
if held_sweep > 0.5
  dc vtap 0.42 1.44 4m
  let offset = v(out)-v(in)
  let from = v(held_lo)[0]
  let to = v(held_hi)[0]
  meas dc offset_max max offset from=$&from to=$&to
  meas dc offset_min min offset from=$&from to=$&to
  let offset_max_lsb = 1000*offset_max
  let offset_min_lsb = 1000*offset_min
  echo "offset_lsb = $&offset_max_lsb"
  echo "offset_lsb = $&offset_min_lsb"
end

* fine taps f(0) and f(63), at 27 c where the trim is chosen and at both ends of the temperature
* range; the span keeps the change of OUT - IN from F(0) to F(63) at 27 c, and its drift to
* -20 c or 85 c is what the trim cannot take out; the larger of the two is printed
let f0_v = tap_lo_v
let f63_v = tap_hi_v
let span_v = f63_v - f0_v
* kept as strings: each dc below makes a new plot, where these vectors are not seen
set s_f0 = $&f0_v
set s_f63 = $&f63_v
set s_span = $&span_v
set s_drift = 0
foreach s_temp 27 -20 85
  option temp=$s_temp
  dc vtap $s_f0 $s_f63 $s_span
  let offset = v(out)-v(in)
  let change = 1000*(offset[1]-offset[0])
  if $s_temp = 27
    set s_h27 = $&change
    echo "handover_lsb = $s_h27"
  else
    let drift = change - $s_h27
    if abs(drift) > abs($s_drift)
      set s_drift = $&drift
    end
  end
end
echo "handover_drift_lsb = $s_drift"
.endc
.end
