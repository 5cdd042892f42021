* column: coarse-hold on-resistance, held-level droop, alpha and c_vr, kick and leakage on vs
.include benches/sources.spice
.param vin=0.45 droop=1
* droop=1 runs all 2.55 us: on-resistance, the droop over the 1.5 us fine phase, alpha, c_vr and
* the held-vs leakage beside the kick; droop=0 stops at 1.3 us, once the kick's ramp has tripped
* (the comparator_kick runs, which read the kick alone)
.csparam whole_run={droop}
.param vrst=1.25 gain=0.99 vsig={vrst-(vcl_v-vin)/gain}
vdd vdd 0 {vdd}

* comparator clock: rising edges at 10 ns + 20 ns n, 200 ps edges, through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_s clk 50

* on-resistance about 0.912 v, hold switch closed, 10 mv across
vhold_on hold_on 0 0
vrc_dc rc_dc 0 0.917
vvr_dc vr_dc 0 0.907
vrf_dc rf_dc 0 0.912
xh_dc rc_dc vr_dc rf_dc hold_on vdd 0 coarse_hold

* droop and alpha: hold opens at 100 ns with vr at T(1) = 0.432 v, then rampc returns to T(31)
* (the widest voltage across the open switch); rampf steps 20 mv at 1700 ns
vhold hold 0 pwl(0 0 100n 0 100.2n {vdd})
vrc rampc_s 0 pwl(0 0.432 120n 0.432 140n {vcl_v})
rrc rampc_s rampc 100
vrf rampf_s 0 pwl(0 0.912 1700n 0.912 1701n 0.932)
rrf rampf_s rampf 100
xh rampc vr rampf hold vdd 0 coarse_hold
icmp2 vdd ib2 10u
vaz_off az_off 0 0
vs2 vs2 0 0.432
xc2 vs2 vr out2 az_off az_off clk ib2 vdd 0 comparator

* cj reference: the same capacitor charged by 1 ua
xcj_ref cj_ref 0 sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
* dc path for the operating point, 0.01 % of the charge over the 100 ns
rcj_ref cj_ref 0 1g
icj 0 cj_ref pwl(0 0 10n 0 10.1n 1u 110n 1u 110.1n 0)

* held-vs leakage: vs near 0.44 v, the pixel back at reset after the sampler opens
vpix2 pix2_s 0 pwl(0 {vrst} 100n {vrst} 120n {vrst-0.96} 300n {vrst-0.96} 320n {vrst})
rpix2 pix2_s pix2 10k
vclp2 clp2 0 pwl(0 {vdd} 60n {vdd} 60.2n 0)
vshs2 shs2 0 pwl(0 {vdd} 250n {vdd} 250.2n 0)
xs2 pix2 vs2h vcl shs2 clp2 vdd 0 sampler
icmp3 vdd ib3 10u
xc3 vs2h vr_dc out3 az_off az_off clk ib3 vdd 0 comparator
cout3 out3 0 5f

* kick: column from the sampler opening through a trip at vin, on a slow coarse ramp
vpix pix_s 0 pwl(0 {vrst} 260n {vrst} 280n {vsig})
rpix pix_s pix 10k
vaz1 az1 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
vaz2 az2 0 pwl(0 {vdd} 220n {vdd} 220.2n 0)
vclp clp 0 pwl(0 {vdd} 240n {vdd} 240.2n 0)
* shs opens 0.5 ns after vs is read, 1 ns before a strobe, so that the pixel's settling tail
* stays out of the switch step
vshs shs 0 pwl(0 {vdd} 383.5n {vdd} 383.7n 0)
vhold_k hold_k 0 0
vrck rck_s 0 pwl(0 {vcl_v} 420n {vcl_v} 500n {vin+20m} 520n {vin+20m} 1520n {vin-20m})
rrck rck_s rck 100
vrfk rfk_s 0 0.912
rrfk rfk_s rfk 100
xs pix vs vcl shs clp vdd 0 sampler
xhk rck vrk rfk hold_k vdd 0 coarse_hold
xc vs vrk out az1 az2 clk ibias_cmp vdd 0 comparator
cout out 0 5f
cout2 out2 0 5f

.control
set num_threads=1
save v(vs2h) v(vr) v(rampf) v(cj_ref) v(vs) v(out) i(vvr_dc) v(hold) v(xh.hb) v(xh.h) i(vdd)
if whole_run > 0.5
  tran 0.5n 2550n
else
  tran 0.5n 1300n
end
* hold drive delay: hold edge to the later switch gate, each at mid-swing
meas tran v_top max v(hold)
let v_half = v_top/2
set s_half = $&v_half
meas tran t_hold when v(hold)=$s_half rise=1
meas tran t_hb when v(xh.hb)=$s_half fall=1
meas tran t_h when v(xh.h)=$s_half rise=1
meas tran i_on find i(vvr_dc) at=50n
meas tran vs_open find v(vs) at=383n
meas tran vs_shut find v(vs) at=403n
meas tran t_trip when v(out)=0.9 rise=1 from=520n
* vs as the strobe that trips sees it, 2.5 ns after the falling edge before out rises
let t_end = 20n*floor(t_trip/20n) + 2.5n
meas tran vs_end find v(vs) at=t_end
let ron = 10m/abs(i_on)
let t_off = 1e9*(max(t_hb, t_h) - t_hold)
let kick = 1000*abs(vs_end - vs_open)
let kick_sw = 1000*(vs_shut - vs_open)
let kick_cmp = 1000*(vs_end - vs_shut)
if t_trip > 520n
  echo "hold_ron_ohm = $&ron"
  echo "kick_lsb = $&kick"
  echo "kick_switch_lsb = $&kick_sw"
  echo "kick_comparator_lsb = $&kick_cmp"
  echo "hold_off_ns = $&t_off"
else
  echo "column: no trip in the ramp window"
end
if whole_run > 0.5
  * the comparator on vr and vs kicks them every clock, so each pair of reads falls at the same
  * phase of clk, 1 ns before a strobe, a whole number of periods apart
  meas tran vr_a find v(vr) at=163n
  meas tran vr_b find v(vr) at=1663n
  meas tran vr_c find v(vr) at=1690n
  meas tran vr_d find v(vr) at=1790n
  meas tran rf_c find v(rampf) at=1690n
  meas tran rf_d find v(rampf) at=1790n
  meas tran cj_a find v(cj_ref) at=10n
  meas tran cj_b find v(cj_ref) at=110n
  meas tran vsl_a find v(vs2h) at=270n
  meas tran vsl_b find v(vs2h) at=2510n
  let droop = 1000*abs(vr_b - vr_a)
  let alpha = (vr_d - vr_c)/(rf_d - rf_c)
  let cj = 1u*100n/(cj_b - cj_a)
  let cvr = 1e15*cj*(1 - alpha)/alpha
  let vs_leak = 1000*abs(vsl_b - vsl_a)
  echo "droop_lsb = $&droop"
  echo "vs_leak_lsb = $&vs_leak"
  echo "c_vr_ff = $&cvr"
  echo "alpha = $&alpha"
end
.endc
.end
