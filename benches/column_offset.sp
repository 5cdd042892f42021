* column offset after auto-zero: trip level of vr less vs at a held level
.include benches/sources.spice
.param vin=0.9125
.param vrst=1.25 gain=0.99 vheld={vin}
.param vsig={vrst-(vcl_v-vin)/gain}
vdd vdd 0 {vdd}

* pixel source follower: 10 kohm output, transfer edge at 260 ns
vpix pix_s 0 pwl(0 {vrst} 260n {vrst} 280n {vsig})
rpix pix_s pix 10k

* clock: rising edges at 10 ns + 20 ns n, 200 ps edges, through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_s clk 50

* control, 200 ps edges 0.5 ns after a rising edge: az1, az2, clp released one clock apart,
* shs opens after the transfer
vaz1 az1_s 0 pwl(0 {vdd} 190.5n {vdd} 190.7n 0)
raz1 az1_s az1 50
vaz2 az2_s 0 pwl(0 {vdd} 210.5n {vdd} 210.7n 0)
raz2 az2_s az2 50
vclp clp_s 0 pwl(0 {vdd} 230.5n {vdd} 230.7n 0)
rclp clp_s clp 50
vshs shs_s 0 pwl(0 {vdd} 390.5n {vdd} 390.7n 0)
rshs shs_s shs 50
vhold hold 0 0

* coarse ramp: from T(31) to 5 mV above the held level, then 10 mV over 1 us through it;
* a first short run finds the held level, so the ramp is centred on it
vrc rampc_s 0 pwl(0 {vcl_v} 420n {vcl_v} 500n {vheld+5m} 520n {vheld+5m} 1520n {vheld-5m})
rrc rampc_s rampc 100
vrf rampf_s 0 0.912
rrf rampf_s rampf 100

xs pix vs vcl shs clp vdd 0 sampler
xh rampc vr rampf hold vdd 0 coarse_hold
xc vs vr out az1 az2 clk ibias_cmp vdd 0 comparator
cout out 0 5f

.control
set num_threads=1
save v(out) v(vs) v(vr)
tran 0.5n 420n
meas tran vs_held find v(vs) at=415n
alterparam vheld = $&vs_held
reset
tran 0.5n 1540n
* the decision is taken at the strobe 3.6 to 5 ns after a falling edge of clk and out rises 1 to
* 2 ns later; both inputs are read 2.5 ns after that falling edge, before the latch kicks them
meas tran t_trip when v(out)=0.9 rise=1 from=520n
let t_read = 20n*floor(t_trip/20n) + 2.5n
meas tran vr_trip find v(vr) at=t_read
meas tran vs_trip find v(vs) at=t_read
if t_trip > 520n
  let offset = 1000*(vr_trip - vs_trip)
  echo "offset_mv = $&offset"
else
  echo "column_offset: no trip in the ramp window"
end
.endc
.end
