ramp dac tap timing against the column hold switch
.include benches/sources.spice
.include benches/bank.spice
.param co=16 ton=2n tedge=0.25n rsrc=100

vdd vdd 0 {vdd}
vlo lo 0 0

* one clock edge at ton: hold rises, coarse tap co -> co-1, fine tap 16 -> 15, bridge-like 0.25 ns ramps
vhold hold_s 0 pwl(0 0 {ton} 0 {ton+tedge} {vdd})
rhold hold_s hold {rsrc}
* the bank's holds on their own line, opening with the column's: the case of the most charge
vbank_hold bank_hold_s 0 pwl(0 0 {ton} 0 {ton+tedge} {vdd})
rbank_hold bank_hold_s bank_hold {rsrc}
vsc0 sc0_s 0 pwl(0 {vdd*(co==0)} {ton} {vdd*(co==0)} {ton+tedge} {vdd*(co==1)})
rsc0 sc0_s sc0 {rsrc}
vsc1 sc1_s 0 pwl(0 {vdd*(co==1)} {ton} {vdd*(co==1)} {ton+tedge} {vdd*(co==2)})
rsc1 sc1_s sc1 {rsrc}
vsc2 sc2_s 0 pwl(0 {vdd*(co==2)} {ton} {vdd*(co==2)} {ton+tedge} {vdd*(co==3)})
rsc2 sc2_s sc2 {rsrc}
vsc3 sc3_s 0 pwl(0 {vdd*(co==3)} {ton} {vdd*(co==3)} {ton+tedge} {vdd*(co==4)})
rsc3 sc3_s sc3 {rsrc}
vsc4 sc4_s 0 pwl(0 {vdd*(co==4)} {ton} {vdd*(co==4)} {ton+tedge} {vdd*(co==5)})
rsc4 sc4_s sc4 {rsrc}
vsc5 sc5_s 0 pwl(0 {vdd*(co==5)} {ton} {vdd*(co==5)} {ton+tedge} {vdd*(co==6)})
rsc5 sc5_s sc5 {rsrc}
vsc6 sc6_s 0 pwl(0 {vdd*(co==6)} {ton} {vdd*(co==6)} {ton+tedge} {vdd*(co==7)})
rsc6 sc6_s sc6 {rsrc}
vsc7 sc7_s 0 pwl(0 {vdd*(co==7)} {ton} {vdd*(co==7)} {ton+tedge} {vdd*(co==8)})
rsc7 sc7_s sc7 {rsrc}
vsc8 sc8_s 0 pwl(0 {vdd*(co==8)} {ton} {vdd*(co==8)} {ton+tedge} {vdd*(co==9)})
rsc8 sc8_s sc8 {rsrc}
vsc9 sc9_s 0 pwl(0 {vdd*(co==9)} {ton} {vdd*(co==9)} {ton+tedge} {vdd*(co==10)})
rsc9 sc9_s sc9 {rsrc}
vsc10 sc10_s 0 pwl(0 {vdd*(co==10)} {ton} {vdd*(co==10)} {ton+tedge} {vdd*(co==11)})
rsc10 sc10_s sc10 {rsrc}
vsc11 sc11_s 0 pwl(0 {vdd*(co==11)} {ton} {vdd*(co==11)} {ton+tedge} {vdd*(co==12)})
rsc11 sc11_s sc11 {rsrc}
vsc12 sc12_s 0 pwl(0 {vdd*(co==12)} {ton} {vdd*(co==12)} {ton+tedge} {vdd*(co==13)})
rsc12 sc12_s sc12 {rsrc}
vsc13 sc13_s 0 pwl(0 {vdd*(co==13)} {ton} {vdd*(co==13)} {ton+tedge} {vdd*(co==14)})
rsc13 sc13_s sc13 {rsrc}
vsc14 sc14_s 0 pwl(0 {vdd*(co==14)} {ton} {vdd*(co==14)} {ton+tedge} {vdd*(co==15)})
rsc14 sc14_s sc14 {rsrc}
vsc15 sc15_s 0 pwl(0 {vdd*(co==15)} {ton} {vdd*(co==15)} {ton+tedge} {vdd*(co==16)})
rsc15 sc15_s sc15 {rsrc}
vsc16 sc16_s 0 pwl(0 {vdd*(co==16)} {ton} {vdd*(co==16)} {ton+tedge} {vdd*(co==17)})
rsc16 sc16_s sc16 {rsrc}
vsc17 sc17_s 0 pwl(0 {vdd*(co==17)} {ton} {vdd*(co==17)} {ton+tedge} {vdd*(co==18)})
rsc17 sc17_s sc17 {rsrc}
vsc18 sc18_s 0 pwl(0 {vdd*(co==18)} {ton} {vdd*(co==18)} {ton+tedge} {vdd*(co==19)})
rsc18 sc18_s sc18 {rsrc}
vsc19 sc19_s 0 pwl(0 {vdd*(co==19)} {ton} {vdd*(co==19)} {ton+tedge} {vdd*(co==20)})
rsc19 sc19_s sc19 {rsrc}
vsc20 sc20_s 0 pwl(0 {vdd*(co==20)} {ton} {vdd*(co==20)} {ton+tedge} {vdd*(co==21)})
rsc20 sc20_s sc20 {rsrc}
vsc21 sc21_s 0 pwl(0 {vdd*(co==21)} {ton} {vdd*(co==21)} {ton+tedge} {vdd*(co==22)})
rsc21 sc21_s sc21 {rsrc}
vsc22 sc22_s 0 pwl(0 {vdd*(co==22)} {ton} {vdd*(co==22)} {ton+tedge} {vdd*(co==23)})
rsc22 sc22_s sc22 {rsrc}
vsc23 sc23_s 0 pwl(0 {vdd*(co==23)} {ton} {vdd*(co==23)} {ton+tedge} {vdd*(co==24)})
rsc23 sc23_s sc23 {rsrc}
vsc24 sc24_s 0 pwl(0 {vdd*(co==24)} {ton} {vdd*(co==24)} {ton+tedge} {vdd*(co==25)})
rsc24 sc24_s sc24 {rsrc}
vsc25 sc25_s 0 pwl(0 {vdd*(co==25)} {ton} {vdd*(co==25)} {ton+tedge} {vdd*(co==26)})
rsc25 sc25_s sc25 {rsrc}
vsc26 sc26_s 0 pwl(0 {vdd*(co==26)} {ton} {vdd*(co==26)} {ton+tedge} {vdd*(co==27)})
rsc26 sc26_s sc26 {rsrc}
vsc27 sc27_s 0 pwl(0 {vdd*(co==27)} {ton} {vdd*(co==27)} {ton+tedge} {vdd*(co==28)})
rsc27 sc27_s sc27 {rsrc}
vsc28 sc28_s 0 pwl(0 {vdd*(co==28)} {ton} {vdd*(co==28)} {ton+tedge} {vdd*(co==29)})
rsc28 sc28_s sc28 {rsrc}
vsc29 sc29_s 0 pwl(0 {vdd*(co==29)} {ton} {vdd*(co==29)} {ton+tedge} {vdd*(co==30)})
rsc29 sc29_s sc29 {rsrc}
vsc30 sc30_s 0 pwl(0 {vdd*(co==30)} {ton} {vdd*(co==30)} {ton+tedge} {vdd*(co==31)})
rsc30 sc30_s sc30 {rsrc}
vsc31 sc31_s 0 pwl(0 {vdd*(co==31)} {ton} {vdd*(co==31)} {ton+tedge} {vdd*(co==32)})
rsc31 sc31_s sc31 {rsrc}
vsf16 sf16_s 0 pwl(0 {vdd} {ton} {vdd} {ton+tedge} 0)
rsf16 sf16_s sf16 {rsrc}
vsf15 sf15_s 0 pwl(0 0 {ton} 0 {ton+tedge} {vdd})
rsf15 sf15_s sf15 {rsrc}
vtrim3 tr3 0 {vdd}

* both dacs into their buffers, the bank, one column's hold switch and comparator
xdc vrl vrh sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7 sc8 sc9 sc10 sc11 sc12 sc13 sc14 sc15 sc16 sc17 sc18 sc19 sc20 sc21 sc22 sc23 sc24 sc25 sc26 sc27 sc28 sc29 sc30 sc31 tapc vdd 0 ramp_dac_coarse
xdf vfl vfh lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo sf15 sf16 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo tr3 tapf vdd 0 ramp_dac_fine
xbc tapc rampc rampc ibias_bc vdd 0 ramp_buf
xbf tapf rampf rampf ibias_bf vdd 0 ramp_buf
* the bank sits on avdd: a node named like the vdd parameter becomes that parameter two subcircuit levels down under the HSPICE-compatible mode, and the bank's cells would float
vbank avdd vdd 0
xbank rampc rampf bank_hold avdd 0 bank
xh rampc vr rampf hold vdd 0 coarse_hold
vvs vs 0 {0.416+0.032*co}
vclk clk_s 0 pwl(0 0 {ton} 0 {ton+tedge} {vdd})
rclk clk_s clk 50
xcmp vs vr out lo lo clk ibias_cmp vdd 0 comparator

.control
set num_threads=1
save v(vdd) v(vr) v(tapc) v(tapf) v(xh.hb) v(xh.h)
+ v(xdc.xs1.a) v(xdc.xs1.b) v(xdc.xs0.a) v(xdc.xs0.b) v(xdc.xs11.a) v(xdc.xs11.b) v(xdc.xs10.a) v(xdc.xs10.b)
+ v(xdc.xs16.a) v(xdc.xs16.b) v(xdc.xs15.a) v(xdc.xs15.b) v(xdc.xs21.a) v(xdc.xs20.a) v(xdc.xs20.b)
+ v(xdc.xs21.c) v(xdc.xs31.a) v(xdc.xs31.c) v(xdc.xs30.a) v(xdc.xs30.c) v(xdf.xs16.a) v(xdf.xs16.b) v(xdf.xs15.a) v(xdf.xs15.b)
let margin_min = 1e3
let make_min = 1e3
let hold_max = 0
let done_max = 0
let start_max = 0
let failures = 0
let tmid = 2.125e-9
* a tap switch device counts as conducting while its gate is more than von past its channel
let von = 0.2

* tap cases: nmos, transmission gate and pmos taps, and the two boundaries between them
foreach co 1 11 16 21 31
  alterparam co=$co
  reset
  * a 10 ps ceiling in place of the 2 ps print step: the edges' times agree within 1 ps in a third of the time
  tran 2p 7n 0 10p
  let cn = $co - 1
  set cn = "$&cn"
  set pg_o = a
  if $co > 20
    set pg_o = c
  end
  set pg_n = a
  if $cn > 20
    set pg_n = c
  end
  let v10 = 0.1*v(vdd)[0]
  let v90 = 0.9*v(vdd)[0]
  let vold = v(tapc)[0]
  let vnew = vold - 0.032
  let vfold = v(tapf)[0]
  let vfnew = vfold - 0.0011
  let vhold = v(vr)[0]
  let co_lo = vold - von
  let co_hi = vold + von
  let cn_lo = vnew - von
  let cn_hi = vnew + von
  let fo_lo = vfold - von
  let fo_hi = vfold + von
  let fn_lo = vfnew - von
  let fn_hi = vfnew + von

* hold switch off: both gates past the channel level
  let t_hn = -1
  let t_hp = -1
  meas tran t_hn when v(xh.hb)=vhold fall=1
  meas tran t_hp when v(xh.h)=vhold rise=1
  let hold_off = t_hn
  if t_hp > hold_off
    let hold_off = t_hp
  end

* first movement of any tap driver: 10 % of vdd on its first stage
  let t_co = -1
  let t_cn = -1
  let t_fo = -1
  let t_fn = -1
  meas tran t_co when v(xdc.xs{$co}.a)=v10 rise=1
  meas tran t_cn when v(xdc.xs{$cn}.a)=v90 fall=1
  meas tran t_fo when v(xdf.xs16.a)=v10 rise=1
  meas tran t_fn when v(xdf.xs15.a)=v90 fall=1
  let first = t_co
  if t_cn < first
    let first = t_cn
  end
  if t_fo < first
    let first = t_fo
  end
  if t_fn < first
    let first = t_fn
  end

* coarse break and make: nmos taps below 11, pmos taps above 20 (gate c), both between
  let off_c = 0
  let on_c = 1
  let done_c = 0
  if $co < 21
    let t_x = -1
    meas tran t_x when v(xdc.xs{$co}.b)=co_hi fall=1
    let off_c = t_x
  end
  if $co > 10
    let t_x = -1
    meas tran t_x when v(xdc.xs{$co}.{$pg_o})=co_lo rise=1
    if t_x < 0
      let failures = failures + 1
    end
    if t_x > off_c
      let off_c = t_x
    end
  end
  if $cn < 21
    let t_x = -1
    let t_y = -1
    meas tran t_x when v(xdc.xs{$cn}.b)=cn_hi rise=1
    meas tran t_y when v(xdc.xs{$cn}.b)=v90 rise=1
    let on_c = t_x
    let done_c = t_y
  end
  if $cn > 10
    let t_x = -1
    let t_y = -1
    meas tran t_x when v(xdc.xs{$cn}.{$pg_n})=cn_lo fall=1
    meas tran t_y when v(xdc.xs{$cn}.{$pg_n})=v10 fall=1
    if t_x < 0 | t_y < 0
      let failures = failures + 1
    end
    if t_x < on_c
      let on_c = t_x
    end
    if t_y > done_c
      let done_c = t_y
    end
  end

* fine break and make, transmission gates
  let t_a = -1
  let t_b = -1
  meas tran t_a when v(xdf.xs16.a)=fo_lo rise=1
  meas tran t_b when v(xdf.xs16.b)=fo_hi fall=1
  if t_a < 0 | t_b < 0
    let failures = failures + 1
  end
  let off_f = t_a
  if t_b > off_f
    let off_f = t_b
  end
  let t_a = -1
  let t_b = -1
  meas tran t_a when v(xdf.xs15.a)=fn_lo fall=1
  meas tran t_b when v(xdf.xs15.b)=fn_hi rise=1
  if t_a < 0 | t_b < 0
    let failures = failures + 1
  end
  let on_f = t_a
  if t_b < on_f
    let on_f = t_b
  end
  let t_a = -1
  let t_b = -1
  meas tran t_a when v(xdf.xs15.a)=v10 fall=1
  meas tran t_b when v(xdf.xs15.b)=v90 rise=1
  let done_f = t_a
  if t_b > done_f
    let done_f = t_b
  end

* a measure that did not cross keeps its -1, and no figure is printed then
  if t_hn < 0 | t_hp < 0 | t_co < 0 | t_cn < 0 | t_fo < 0 | t_fn < 0 | off_c < 0 | on_c < 0 | done_c < 0 | off_f < 0 | on_f < 0 | done_f < 0 | t_a < 0 | t_b < 0
    let failures = failures + 1
    echo "dac_timing: a crossing is missing at coarse tap $co"
  end

  let margin = (first - hold_off)*1e9
  let gap_c = (on_c - off_c)*1e9
  let gap_f = (on_f - off_f)*1e9
  let hold_ns = (hold_off - tmid)*1e9
  let done_ns = (done_c - tmid)*1e9
  let start_ns = (on_c - tmid)*1e9
  if on_f > on_c
    let start_ns = (on_f - tmid)*1e9
  end
  if done_f > done_c
    let done_ns = (done_f - tmid)*1e9
  end
  echo "tap $co: hold off $&hold_ns ns, margin $&margin ns, coarse gap $&gap_c ns, fine gap $&gap_f ns, make start $&start_ns ns, make done $&done_ns ns"
  if margin < margin_min
    let margin_min = margin
  end
  if gap_c < make_min
    let make_min = gap_c
  end
  if gap_f < make_min
    let make_min = gap_f
  end
  if hold_ns > hold_max
    let hold_max = hold_ns
  end
  if done_ns > done_max
    let done_max = done_ns
  end
  if start_ns > start_max
    let start_max = start_ns
  end
end

if failures = 0
  echo "margin_ns = $&margin_min"
  echo "make_ns = $&make_min"
  echo "hold_off_ns = $&hold_max"
  echo "make_start_ns = $&start_max"
  echo "make_done_ns = $&done_max"
end
.endc
.end
