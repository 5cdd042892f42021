ramp buffers joined by the bank, driven from the dac cells, step and loop analyses
.include benches/sources.spice
.include benches/bank.spice
.param vcm=0.912 fine=1
* which step record the run makes: the fine step down and back up (fine=1), or the coarse step
* (fine=0), each from the operating point at its level, or none. Only coarse_phase_margin asks
* for the ends of the input range (0.400 and 1.424 V, outside the held range T(1) to T(31)), and
* it needs the loop alone
.csparam held_range={(vcm > 0.416) && (vcm < 1.408)}
.csparam fine_steps={fine}
* the coarse step lands on the tap nearest vcm, from the tap above it, or from t(30) onto t(31);
* in the fine run the coarse tap stays on the nearest
.param co={min(floor((vcm-vrl_v)/0.032+0.5),31)}
.param cfrom={ternary_fcn(fine > 0.5, co, ternary_fcn(co<31, co+1, 30))}
* select edges one clock-to-output delay after the logic's edges, bridge-like ramps: the step at
* t1, the fine step's return at t2, each followed by the 150 ns window that benches/buffer.py reads
.param t1=20.31n t2={t1+150n} tedge=0.25n rsrc=100
* tight tolerances resolve a 10 uv residual; the trapezoidal rule stalled at ss_m20 and vcm = 1.424, so gear
.option reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear

vdd vdd 0 {vdd}
vddc vdd vdd_c 0
vddf vdd vdd_f 0
vlo lo 0 0

* coarse taps: cfrom -> co at t1
vsc0 sc0_s 0 pwl(0 {vdd*(0==cfrom)} {t1} {vdd*(0==cfrom)} {t1+tedge} {vdd*(0==co)})
rsc0 sc0_s sc0 {rsrc}
vsc1 sc1_s 0 pwl(0 {vdd*(1==cfrom)} {t1} {vdd*(1==cfrom)} {t1+tedge} {vdd*(1==co)})
rsc1 sc1_s sc1 {rsrc}
vsc2 sc2_s 0 pwl(0 {vdd*(2==cfrom)} {t1} {vdd*(2==cfrom)} {t1+tedge} {vdd*(2==co)})
rsc2 sc2_s sc2 {rsrc}
vsc3 sc3_s 0 pwl(0 {vdd*(3==cfrom)} {t1} {vdd*(3==cfrom)} {t1+tedge} {vdd*(3==co)})
rsc3 sc3_s sc3 {rsrc}
vsc4 sc4_s 0 pwl(0 {vdd*(4==cfrom)} {t1} {vdd*(4==cfrom)} {t1+tedge} {vdd*(4==co)})
rsc4 sc4_s sc4 {rsrc}
vsc5 sc5_s 0 pwl(0 {vdd*(5==cfrom)} {t1} {vdd*(5==cfrom)} {t1+tedge} {vdd*(5==co)})
rsc5 sc5_s sc5 {rsrc}
vsc6 sc6_s 0 pwl(0 {vdd*(6==cfrom)} {t1} {vdd*(6==cfrom)} {t1+tedge} {vdd*(6==co)})
rsc6 sc6_s sc6 {rsrc}
vsc7 sc7_s 0 pwl(0 {vdd*(7==cfrom)} {t1} {vdd*(7==cfrom)} {t1+tedge} {vdd*(7==co)})
rsc7 sc7_s sc7 {rsrc}
vsc8 sc8_s 0 pwl(0 {vdd*(8==cfrom)} {t1} {vdd*(8==cfrom)} {t1+tedge} {vdd*(8==co)})
rsc8 sc8_s sc8 {rsrc}
vsc9 sc9_s 0 pwl(0 {vdd*(9==cfrom)} {t1} {vdd*(9==cfrom)} {t1+tedge} {vdd*(9==co)})
rsc9 sc9_s sc9 {rsrc}
vsc10 sc10_s 0 pwl(0 {vdd*(10==cfrom)} {t1} {vdd*(10==cfrom)} {t1+tedge} {vdd*(10==co)})
rsc10 sc10_s sc10 {rsrc}
vsc11 sc11_s 0 pwl(0 {vdd*(11==cfrom)} {t1} {vdd*(11==cfrom)} {t1+tedge} {vdd*(11==co)})
rsc11 sc11_s sc11 {rsrc}
vsc12 sc12_s 0 pwl(0 {vdd*(12==cfrom)} {t1} {vdd*(12==cfrom)} {t1+tedge} {vdd*(12==co)})
rsc12 sc12_s sc12 {rsrc}
vsc13 sc13_s 0 pwl(0 {vdd*(13==cfrom)} {t1} {vdd*(13==cfrom)} {t1+tedge} {vdd*(13==co)})
rsc13 sc13_s sc13 {rsrc}
vsc14 sc14_s 0 pwl(0 {vdd*(14==cfrom)} {t1} {vdd*(14==cfrom)} {t1+tedge} {vdd*(14==co)})
rsc14 sc14_s sc14 {rsrc}
vsc15 sc15_s 0 pwl(0 {vdd*(15==cfrom)} {t1} {vdd*(15==cfrom)} {t1+tedge} {vdd*(15==co)})
rsc15 sc15_s sc15 {rsrc}
vsc16 sc16_s 0 pwl(0 {vdd*(16==cfrom)} {t1} {vdd*(16==cfrom)} {t1+tedge} {vdd*(16==co)})
rsc16 sc16_s sc16 {rsrc}
vsc17 sc17_s 0 pwl(0 {vdd*(17==cfrom)} {t1} {vdd*(17==cfrom)} {t1+tedge} {vdd*(17==co)})
rsc17 sc17_s sc17 {rsrc}
vsc18 sc18_s 0 pwl(0 {vdd*(18==cfrom)} {t1} {vdd*(18==cfrom)} {t1+tedge} {vdd*(18==co)})
rsc18 sc18_s sc18 {rsrc}
vsc19 sc19_s 0 pwl(0 {vdd*(19==cfrom)} {t1} {vdd*(19==cfrom)} {t1+tedge} {vdd*(19==co)})
rsc19 sc19_s sc19 {rsrc}
vsc20 sc20_s 0 pwl(0 {vdd*(20==cfrom)} {t1} {vdd*(20==cfrom)} {t1+tedge} {vdd*(20==co)})
rsc20 sc20_s sc20 {rsrc}
vsc21 sc21_s 0 pwl(0 {vdd*(21==cfrom)} {t1} {vdd*(21==cfrom)} {t1+tedge} {vdd*(21==co)})
rsc21 sc21_s sc21 {rsrc}
vsc22 sc22_s 0 pwl(0 {vdd*(22==cfrom)} {t1} {vdd*(22==cfrom)} {t1+tedge} {vdd*(22==co)})
rsc22 sc22_s sc22 {rsrc}
vsc23 sc23_s 0 pwl(0 {vdd*(23==cfrom)} {t1} {vdd*(23==cfrom)} {t1+tedge} {vdd*(23==co)})
rsc23 sc23_s sc23 {rsrc}
vsc24 sc24_s 0 pwl(0 {vdd*(24==cfrom)} {t1} {vdd*(24==cfrom)} {t1+tedge} {vdd*(24==co)})
rsc24 sc24_s sc24 {rsrc}
vsc25 sc25_s 0 pwl(0 {vdd*(25==cfrom)} {t1} {vdd*(25==cfrom)} {t1+tedge} {vdd*(25==co)})
rsc25 sc25_s sc25 {rsrc}
vsc26 sc26_s 0 pwl(0 {vdd*(26==cfrom)} {t1} {vdd*(26==cfrom)} {t1+tedge} {vdd*(26==co)})
rsc26 sc26_s sc26 {rsrc}
vsc27 sc27_s 0 pwl(0 {vdd*(27==cfrom)} {t1} {vdd*(27==cfrom)} {t1+tedge} {vdd*(27==co)})
rsc27 sc27_s sc27 {rsrc}
vsc28 sc28_s 0 pwl(0 {vdd*(28==cfrom)} {t1} {vdd*(28==cfrom)} {t1+tedge} {vdd*(28==co)})
rsc28 sc28_s sc28 {rsrc}
vsc29 sc29_s 0 pwl(0 {vdd*(29==cfrom)} {t1} {vdd*(29==cfrom)} {t1+tedge} {vdd*(29==co)})
rsc29 sc29_s sc29 {rsrc}
vsc30 sc30_s 0 pwl(0 {vdd*(30==cfrom)} {t1} {vdd*(30==cfrom)} {t1+tedge} {vdd*(30==co)})
rsc30 sc30_s sc30 {rsrc}
vsc31 sc31_s 0 pwl(0 {vdd*(31==cfrom)} {t1} {vdd*(31==cfrom)} {t1+tedge} {vdd*(31==co)})
rsc31 sc31_s sc31 {rsrc}

* fine taps: 16 -> 15 at t1 and back at t2 in the fine run, on 16 in the coarse run; trim at its
* centre code
vsf16 sf16_s 0 pwl(0 {vdd} {t1} {vdd} {t1+tedge} {vdd*(1-fine)} {t2} {vdd*(1-fine)} {t2+tedge} {vdd})
rsf16 sf16_s sf16 {rsrc}
vsf15 sf15_s 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd*fine} {t2} {vdd*fine} {t2+tedge} 0)
rsf15 sf15_s sf15 {rsrc}
vtrim3 tr3 0 {vdd}

* edge markers for the measurement, not connected to the circuit
vmark_c mark_c 0 pwl(0 1 {t1} 1 {t1+tedge} {fine})
rmark_c mark_c 0 1k
vmark_f mark_f 0 pwl(0 1 {t1} 1 {t1+tedge} {1-fine} {t2} {1-fine} {t2+tedge} 1)
rmark_f mark_f 0 1k

* both dacs into their buffers, the bank, one column's hold switch closed and its comparator input
xdc vrl vrh sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7 sc8 sc9 sc10 sc11 sc12 sc13 sc14 sc15 sc16 sc17 sc18 sc19 sc20 sc21 sc22 sc23 sc24 sc25 sc26 sc27 sc28 sc29 sc30 sc31 tapc vdd 0 ramp_dac_coarse
xdf vfl vfh lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo sf15 sf16 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo tr3 tapf vdd 0 ramp_dac_fine
xbc tapc rampc rampc ibias_bc vdd_c 0 ramp_buf
xbf tapf rampf rampf ibias_bf vdd_f 0 ramp_buf
vhold hold 0 0
* the bank's holds on their own line, closed with the column's
vbank_hold bank_hold 0 0
* the bank sits on avdd: a node named like the vdd parameter becomes that parameter two subcircuit levels down under the HSPICE-compatible mode, and the bank's cells would float
vbank avdd vdd 0
xbank rampc rampf bank_hold avdd 0 bank
xh rampc vr rampf hold vdd 0 coarse_hold
xcvr vr 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ comparator input, as in the bank

* third buffer for the loop: broken at fb, 10 pf (19 pf in the second run) to ground
iloop_bias vdd ibias_loop 10u
rloop_bias vdd ibias_loop 10meg
vloop_dc tapl 0 {vcm}
xrtapl tapl inl 0 sky130_fd_pr__res_high_po_0p69 l=7.4
xctapl inl 0 sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
xbl inl fbl outl ibias_loop vdd 0 ramp_buf
lbreak outl fbl 1meg
cbreak fbl probe 1
vprobe probe 0 dc 0 ac 1
cload outl 0 10p

.control
set num_threads=1
set wr_singlescale
save v(mark_c) v(mark_f) v(vr) v(rampf) v(outl) v(fbl) vddc#branch
* the loop buffer only serves the ac runs. In the transient its 1 f probe would hold fb at the
* operating point with the loop open, an amplifier of some 80 db balanced on a knife edge whose
* first move stops the run; there it is closed as a follower instead
if held_range > 0.5
  alter lbreak = 1e-9
  alter cbreak = 1e-15
  * a 100 ps ceiling: against 50 ps the residual at the hold moves by 0.001 lsb and the
  * settling time by 0.02 ns, in half the time
  if fine_steps > 0.5
    echo "step record: fine"
    tran 20p 321n 0 100p
    wrdata buffer_fine.txt v(mark_f) v(rampf)
  else
    echo "step record: coarse"
    tran 20p 175n 0 100p
    let held = v(vr)-v(rampf)
    wrdata buffer_coarse.txt v(mark_c) held
  end
  meas tran idd_avg avg vddc#branch from=5n to=20n
  let idd_ua = idd_avg*1e6
  echo "idd_ua = $&idd_ua"
else
  echo "step record: none"
end
alter lbreak = 1e6
alter cbreak = 1
ac dec 50 10k 1g
let loop = -v(outl)/v(fbl)
wrdata buffer_loop10.txt loop
alter cload 19p
ac dec 50 10k 1g
let loop = -v(outl)/v(fbl)
wrdata buffer_loop19.txt loop
.endc
.end
