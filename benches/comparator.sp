* comparator resolution on a staircase of 1 lsb steps on inn
* a slow ramp first finds the trip level; then, for each overdrive past it, a staircase
* whose last step lands that far below the trip; the decision must come within 10 ns
.include benches/sources.spice
.param vin=0.9125
.param od=0.1m vos=0 mode=0
.param a4={vin+vos-od} a3={a4+1m} a2={a4+2m} a1={a4+3m} a0={a4+4m}
.param b0={mode*(vin+2m)+(1-mode)*a0} b1={mode*(vin+2m)+(1-mode)*a1} b2={mode*(vin+2m)+(1-mode)*a2}
.param b3={mode*(vin+2m)+(1-mode)*a3} b4={mode*(vin+2m)+(1-mode)*a4} b5={mode*(vin-2m)+(1-mode)*a4}
vdd vdd 0 {vdd}
vaz1 az1 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
vaz2 az2 0 pwl(0 {vdd} 220n {vdd} 220.2n 0)

* vs: held node of about 2 pf; vr: 1 ns steps through 1 kohm
vp inp_s 0 pwl(0 {vcl_v} 300n {vcl_v} 400n {vin})
rp inp_s inp 1k
cp inp 0 2p
vn inn_s 0 pwl(0 {vcl_v} 300n {vcl_v} 400n {b0} 499n {b0} 500n {b1} 519n {b1} 520n {b2} 539n {b2} 540n {b3} 559n {b3} 560n {b4} 580n {b4} 2580n {b5})
rn inn_s inn 1k
xc inp inn out az1 az2 ibias_cmp vdd 0 comparator
cout out 0 5f

.control
set num_threads=1
save v(out) v(inp) v(inn)

* trip level from a 2 mv/us ramp
alterparam mode=1
reset
tran 0.2n 2600n
meas tran t_ramp when v(out)=0.9 rise=1 from=580n
meas tran vn_ramp find v(inn) at=t_ramp
meas tran vp_ramp find v(inp) at=t_ramp
let trip = vn_ramp - vp_ramp
set s_trip = $&trip

* staircases, overdrive past the trip level, rising until one decides in 10 ns;
* the least overdrive is interpolated in log between the last miss and the first hit
alterparam mode=0
alterparam vos=$s_trip
set s_ok = 1
set s_res = 2
set s_prev_od = 0
set s_prev_d = 1
foreach s_od 2e-5 3e-5 5e-5 1e-4 2e-4 4e-4 7e-4 1e-3
  if $s_res > 1.5
    alterparam od=$s_od
    reset
    tran 0.1n 600n
    meas tran v_before find v(out) at=559n
    meas tran v_late max v(out) from=560n to=600n
    if v_before > 0.9
      set s_ok = 0
    end
    let dly = 1
    if v_late > 0.9
      meas tran t_dec when v(out)=0.9 rise=1 from=560n
      let dly = t_dec - 560n
    end
    if dly <= 10n
      if $s_prev_od = 0
        set s_res = $s_od
      else
        let f = ($s_prev_d - 10n)/($s_prev_d - dly)
        let r = exp(ln($s_prev_od) + f*(ln($s_od) - ln($s_prev_od)))
        set s_res = $&r
      end
    else
      set s_prev_od = $s_od
      set s_prev_d = $&dly
    end
  end
end

let res_lsb = $s_res/1m
let trip_uv = 1e6*$s_trip
if $s_ok = 0
  echo "comparator: output high before the crossing step"
else
  if $s_res > 1.5
    echo "comparator: no overdrive up to 1 lsb decided in 10 ns"
  else
    echo "resolution_lsb = $&res_lsb"
    echo "trip_offset_uv = $&trip_uv"
  end
end
.endc
.end
