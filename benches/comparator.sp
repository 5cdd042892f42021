* comparator resolution on a staircase of 1 lsb steps on inn, clocked latch
* a slow ramp with the clock running finds the static trip level; then, for each overdrive
* past it, a staircase whose last step lands that far below the trip must be decided at the
* strobe after that step, with out settled 1 ns before the next rising edge of clk
.include benches/sources.spice
.param vin=0.9125
.param od=0.1m vos=0 mode=0
.param s0={vin+vos-od+4m} s1={vin+vos-od+3m} s2={vin+vos-od+2m} s3={vin+vos-od+1m} s4={vin+vos-od}
* slow ramp: 4 mv in 3.9 us, 20.5 uv a clock period, so that at every strobe it stands a whole
* number of those steps below vin + 2 mv; it starts 49 steps down (0.995 mv above vin) at 500 ns
* and the run stops at 2470 ns, 1.03 mv below vin, seven times the largest trip offset of the
* four corners
.param r0={vin+2m-49*4m/195} r1={vin-2m}
.param b0={mode*r0+(1-mode)*s0} b1={mode*r0+(1-mode)*s1} b2={mode*r0+(1-mode)*s2}
.param b3={mode*r0+(1-mode)*s3} b4={mode*r0+(1-mode)*s4} b5={mode*r1+(1-mode)*s4}
vdd vdd 0 {vdd}

* clock: rising edges at 10 ns + 20 ns n, 200 ps edges, through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_s clk 50

* auto-zero, released 0.5 ns after a rising edge, az2 one clock after az1
vaz1 az1_s 0 pwl(0 {vdd} 90.5n {vdd} 90.7n 0)
raz1 az1_s az1 50
vaz2 az2_s 0 pwl(0 {vdd} 110.5n {vdd} 110.7n 0)
raz2 az2_s az2 50

* vs: the sampler's held node, c1 in series with ch, about 1 pf, through 10 kohm
vp inp_s 0 pwl(0 {vcl_v} 200n {vcl_v} 300n {vin})
rp inp_s inp 10k
cp inp 0 1p

* vr: each tap makes 4 ns after the rising edge, the latest make of the fine dac's drivers, and
* settles with 2.7 ns, the fine buffer's envelope, through 2.7 kohm into about 1 pf, as the fine
* ramp behind the coarse-hold capacitor
vn inn_s 0 pwl(0 {vcl_v} 200n {vcl_v} 300n {b0} 414n {b0} 414.2n {b1} 434n {b1} 434.2n {b2}
+ 454n {b2} 454.2n {b3} 474n {b3} 474.2n {b4} 500n {b4} 3420n {b5})
rn inn_s inn 2.7k
cn inn 0 1p

xc inp inn out az1 az2 clk ibias_cmp vdd 0 comparator
cout out 0 5f

.control
set num_threads=1
save v(out) v(inp_s) v(inn_s) v(inp) v(inn) v(clk) v(xc.st)

* trip level from a 1 mv/us ramp, read at the sources 1 ns before out crosses mid-rail, where
* the strobe's kick on the input nodes does not reach
alterparam mode=1
reset
tran 0.1n 2470n
meas tran v_top max v(vdd)
let vhalf = v_top/2
let vhigh = 0.9*v_top
set s_half = $&vhalf
set s_high = $&vhigh
meas tran v_idle find v(out) at=395n
meas tran t_ramp when v(out)=$s_half rise=1 from=400n
let t_read = t_ramp - 1n
meas tran vn_ramp find v(inn_s) at=t_read
meas tran vp_ramp find v(inp_s) at=t_read
let trip = vn_ramp - vp_ramp
set s_trip = $&trip
set s_ramp_ok = 1
if v_idle > $s_half
  set s_ramp_ok = 0
end

* staircases: the crossing step moves at 474 ns, its strobe follows the falling edge at
* 480 ns and the register reads out at 490 ns; a hit has out low at 469 ns, high and
* settled at 489 ns and unchanged 0.5 ns after the edge
alterparam mode=0
alterparam vos=$s_trip
set s_hit = 0
set s_miss = 0
set s_early = 0
foreach s_od 1e-5 2e-5 5e-5 1e-4 2e-4 5e-4 1e-3
  if $s_hit = 0
    alterparam od=$s_od
    reset
    tran 0.05n 500n
    meas tran v_before find v(out) at=469n
    meas tran v_read find v(out) at=489n
    meas tran v_after find v(out) at=490.5n
    if v_before > $s_half
      set s_early = 1
    end
    if v_read > $s_high
      if v_after > $s_high
        if v_before < $s_half
          set s_hit = $s_od
          meas tran t_strobe when v(xc.st)=$s_half rise=1 from=480n
          meas tran t_out when v(out)=$s_half rise=1 from=474n
          meas tran t_settle when v(out)=$s_high rise=1 from=474n
          let strobe_ns = 1e9*(t_strobe - 470n)
          let out_ns = 1e9*(t_out - 470n)
          let setup_ns = 1e9*(490n - t_settle)
          set s_strobe = $&strobe_ns
          set s_out = $&out_ns
          set s_setup = $&setup_ns
        end
      end
    end
    if $s_hit = 0
      set s_miss = $s_od
    end
  end
end

* bisect between the last miss and the first hit
if $s_hit > 0
  if $s_miss > 0
    set s_lo = $s_miss
    set s_hi = $s_hit
    foreach s_step 1 2 3 4
      let mid = sqrt($s_lo*$s_hi)
      set s_mid = $&mid
      alterparam od=$s_mid
      reset
      tran 0.05n 500n
      meas tran v_before find v(out) at=469n
      meas tran v_read find v(out) at=489n
      meas tran v_after find v(out) at=490.5n
      set s_ok = 0
      if v_before < $s_half
        if v_read > $s_high
          if v_after > $s_high
            set s_ok = 1
          end
        end
      end
      if $s_ok = 1
        set s_hi = $s_mid
      else
        set s_lo = $s_mid
      end
    end
    set s_hit = $s_hi
  end
end

let res_lsb = $s_hit/1m
let trip_uv = 1e6*$s_trip
if $s_ramp_ok = 0
  echo "comparator: output high before the ramp"
else
  if $s_early = 1
    echo "comparator: output high before the crossing step"
  else
    if $s_hit = 0
      echo "comparator: no overdrive up to 1 lsb decided at its strobe"
    else
      echo "resolution_lsb = $&res_lsb"
      echo "trip_offset_uv = $&trip_uv"
      echo "strobe_ns = $s_strobe"
      echo "out_ns = $s_out"
      echo "setup_ns = $s_setup"
    end
  end
end
.endc
.end
