* coarse held level: the column's hold opens on the edge after its trip while the coarse ramp
* moves on to the next tap, with the bank's nine hold cells opening alongside or still tracking
.include benches/sources.spice
.include benches/bank.spice
.param co=16 together=1 t1=40n t2=60n tedge=0.25n rsrc=100 tclkq=0.31n

vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* the logic's outputs one clock-to-output delay after its edges at t1 and t2:
* tap co+1 -> co at t1, then hold rises and tap co -> co-1 at t2
* the hold edge and the next 0.55 ns in 25 ps pieces, each a breakpoint: the switches' charge
* split needs steps that short, and the rest of the run takes steps of up to 0.5 ns
vhold hold_s 0 pwl(0 0 {t2+tclkq} 0
+ {t2+tclkq+0.1*tedge} {0.1*vdd} {t2+tclkq+0.2*tedge} {0.2*vdd} {t2+tclkq+0.3*tedge} {0.3*vdd} {t2+tclkq+0.4*tedge} {0.4*vdd} {t2+tclkq+0.5*tedge} {0.5*vdd} {t2+tclkq+0.6*tedge} {0.6*vdd} {t2+tclkq+0.7*tedge} {0.7*vdd} {t2+tclkq+0.8*tedge} {0.8*vdd} {t2+tclkq+0.9*tedge} {0.9*vdd}
+ {t2+tclkq+tedge} {vdd} {t2+tclkq+tedge+25p} {vdd} {t2+tclkq+tedge+50p} {vdd} {t2+tclkq+tedge+75p} {vdd} {t2+tclkq+tedge+100p} {vdd} {t2+tclkq+tedge+125p} {vdd}
+ {t2+tclkq+tedge+150p} {vdd} {t2+tclkq+tedge+175p} {vdd} {t2+tclkq+tedge+200p} {vdd} {t2+tclkq+tedge+225p} {vdd} {t2+tclkq+tedge+250p} {vdd} {t2+tclkq+tedge+275p} {vdd}
+ {t2+tclkq+tedge+300p} {vdd} {t2+tclkq+tedge+325p} {vdd} {t2+tclkq+tedge+350p} {vdd} {t2+tclkq+tedge+375p} {vdd} {t2+tclkq+tedge+400p} {vdd} {t2+tclkq+tedge+425p} {vdd}
+ {t2+tclkq+tedge+450p} {vdd} {t2+tclkq+tedge+475p} {vdd} {t2+tclkq+tedge+500p} {vdd} {t2+tclkq+tedge+525p} {vdd} {t2+tclkq+tedge+550p} {vdd})
rhold hold_s hold {rsrc}
* together=0: a lone column opens while the rest of the bank still tracks
vbank_hold bank_hold_s 0 pwl(0 0 {t2+tclkq} 0 {t2+tclkq+tedge} {vdd*together})
rbank_hold bank_hold_s bank_hold {rsrc}
vsc0 sc0_s 0 pwl(0 {vdd*(0==min(co+1,31))} {t1+tclkq} {vdd*(0==min(co+1,31))} {t1+tclkq+tedge} {vdd*(0==co)} {t2+tclkq} {vdd*(0==co)} {t2+tclkq+tedge} {vdd*(0==co-1)})
rsc0 sc0_s sc0 {rsrc}
vsc1 sc1_s 0 pwl(0 {vdd*(1==min(co+1,31))} {t1+tclkq} {vdd*(1==min(co+1,31))} {t1+tclkq+tedge} {vdd*(1==co)} {t2+tclkq} {vdd*(1==co)} {t2+tclkq+tedge} {vdd*(1==co-1)})
rsc1 sc1_s sc1 {rsrc}
vsc2 sc2_s 0 pwl(0 {vdd*(2==min(co+1,31))} {t1+tclkq} {vdd*(2==min(co+1,31))} {t1+tclkq+tedge} {vdd*(2==co)} {t2+tclkq} {vdd*(2==co)} {t2+tclkq+tedge} {vdd*(2==co-1)})
rsc2 sc2_s sc2 {rsrc}
vsc3 sc3_s 0 pwl(0 {vdd*(3==min(co+1,31))} {t1+tclkq} {vdd*(3==min(co+1,31))} {t1+tclkq+tedge} {vdd*(3==co)} {t2+tclkq} {vdd*(3==co)} {t2+tclkq+tedge} {vdd*(3==co-1)})
rsc3 sc3_s sc3 {rsrc}
vsc4 sc4_s 0 pwl(0 {vdd*(4==min(co+1,31))} {t1+tclkq} {vdd*(4==min(co+1,31))} {t1+tclkq+tedge} {vdd*(4==co)} {t2+tclkq} {vdd*(4==co)} {t2+tclkq+tedge} {vdd*(4==co-1)})
rsc4 sc4_s sc4 {rsrc}
vsc5 sc5_s 0 pwl(0 {vdd*(5==min(co+1,31))} {t1+tclkq} {vdd*(5==min(co+1,31))} {t1+tclkq+tedge} {vdd*(5==co)} {t2+tclkq} {vdd*(5==co)} {t2+tclkq+tedge} {vdd*(5==co-1)})
rsc5 sc5_s sc5 {rsrc}
vsc6 sc6_s 0 pwl(0 {vdd*(6==min(co+1,31))} {t1+tclkq} {vdd*(6==min(co+1,31))} {t1+tclkq+tedge} {vdd*(6==co)} {t2+tclkq} {vdd*(6==co)} {t2+tclkq+tedge} {vdd*(6==co-1)})
rsc6 sc6_s sc6 {rsrc}
vsc7 sc7_s 0 pwl(0 {vdd*(7==min(co+1,31))} {t1+tclkq} {vdd*(7==min(co+1,31))} {t1+tclkq+tedge} {vdd*(7==co)} {t2+tclkq} {vdd*(7==co)} {t2+tclkq+tedge} {vdd*(7==co-1)})
rsc7 sc7_s sc7 {rsrc}
vsc8 sc8_s 0 pwl(0 {vdd*(8==min(co+1,31))} {t1+tclkq} {vdd*(8==min(co+1,31))} {t1+tclkq+tedge} {vdd*(8==co)} {t2+tclkq} {vdd*(8==co)} {t2+tclkq+tedge} {vdd*(8==co-1)})
rsc8 sc8_s sc8 {rsrc}
vsc9 sc9_s 0 pwl(0 {vdd*(9==min(co+1,31))} {t1+tclkq} {vdd*(9==min(co+1,31))} {t1+tclkq+tedge} {vdd*(9==co)} {t2+tclkq} {vdd*(9==co)} {t2+tclkq+tedge} {vdd*(9==co-1)})
rsc9 sc9_s sc9 {rsrc}
vsc10 sc10_s 0 pwl(0 {vdd*(10==min(co+1,31))} {t1+tclkq} {vdd*(10==min(co+1,31))} {t1+tclkq+tedge} {vdd*(10==co)} {t2+tclkq} {vdd*(10==co)} {t2+tclkq+tedge} {vdd*(10==co-1)})
rsc10 sc10_s sc10 {rsrc}
vsc11 sc11_s 0 pwl(0 {vdd*(11==min(co+1,31))} {t1+tclkq} {vdd*(11==min(co+1,31))} {t1+tclkq+tedge} {vdd*(11==co)} {t2+tclkq} {vdd*(11==co)} {t2+tclkq+tedge} {vdd*(11==co-1)})
rsc11 sc11_s sc11 {rsrc}
vsc12 sc12_s 0 pwl(0 {vdd*(12==min(co+1,31))} {t1+tclkq} {vdd*(12==min(co+1,31))} {t1+tclkq+tedge} {vdd*(12==co)} {t2+tclkq} {vdd*(12==co)} {t2+tclkq+tedge} {vdd*(12==co-1)})
rsc12 sc12_s sc12 {rsrc}
vsc13 sc13_s 0 pwl(0 {vdd*(13==min(co+1,31))} {t1+tclkq} {vdd*(13==min(co+1,31))} {t1+tclkq+tedge} {vdd*(13==co)} {t2+tclkq} {vdd*(13==co)} {t2+tclkq+tedge} {vdd*(13==co-1)})
rsc13 sc13_s sc13 {rsrc}
vsc14 sc14_s 0 pwl(0 {vdd*(14==min(co+1,31))} {t1+tclkq} {vdd*(14==min(co+1,31))} {t1+tclkq+tedge} {vdd*(14==co)} {t2+tclkq} {vdd*(14==co)} {t2+tclkq+tedge} {vdd*(14==co-1)})
rsc14 sc14_s sc14 {rsrc}
vsc15 sc15_s 0 pwl(0 {vdd*(15==min(co+1,31))} {t1+tclkq} {vdd*(15==min(co+1,31))} {t1+tclkq+tedge} {vdd*(15==co)} {t2+tclkq} {vdd*(15==co)} {t2+tclkq+tedge} {vdd*(15==co-1)})
rsc15 sc15_s sc15 {rsrc}
vsc16 sc16_s 0 pwl(0 {vdd*(16==min(co+1,31))} {t1+tclkq} {vdd*(16==min(co+1,31))} {t1+tclkq+tedge} {vdd*(16==co)} {t2+tclkq} {vdd*(16==co)} {t2+tclkq+tedge} {vdd*(16==co-1)})
rsc16 sc16_s sc16 {rsrc}
vsc17 sc17_s 0 pwl(0 {vdd*(17==min(co+1,31))} {t1+tclkq} {vdd*(17==min(co+1,31))} {t1+tclkq+tedge} {vdd*(17==co)} {t2+tclkq} {vdd*(17==co)} {t2+tclkq+tedge} {vdd*(17==co-1)})
rsc17 sc17_s sc17 {rsrc}
vsc18 sc18_s 0 pwl(0 {vdd*(18==min(co+1,31))} {t1+tclkq} {vdd*(18==min(co+1,31))} {t1+tclkq+tedge} {vdd*(18==co)} {t2+tclkq} {vdd*(18==co)} {t2+tclkq+tedge} {vdd*(18==co-1)})
rsc18 sc18_s sc18 {rsrc}
vsc19 sc19_s 0 pwl(0 {vdd*(19==min(co+1,31))} {t1+tclkq} {vdd*(19==min(co+1,31))} {t1+tclkq+tedge} {vdd*(19==co)} {t2+tclkq} {vdd*(19==co)} {t2+tclkq+tedge} {vdd*(19==co-1)})
rsc19 sc19_s sc19 {rsrc}
vsc20 sc20_s 0 pwl(0 {vdd*(20==min(co+1,31))} {t1+tclkq} {vdd*(20==min(co+1,31))} {t1+tclkq+tedge} {vdd*(20==co)} {t2+tclkq} {vdd*(20==co)} {t2+tclkq+tedge} {vdd*(20==co-1)})
rsc20 sc20_s sc20 {rsrc}
vsc21 sc21_s 0 pwl(0 {vdd*(21==min(co+1,31))} {t1+tclkq} {vdd*(21==min(co+1,31))} {t1+tclkq+tedge} {vdd*(21==co)} {t2+tclkq} {vdd*(21==co)} {t2+tclkq+tedge} {vdd*(21==co-1)})
rsc21 sc21_s sc21 {rsrc}
vsc22 sc22_s 0 pwl(0 {vdd*(22==min(co+1,31))} {t1+tclkq} {vdd*(22==min(co+1,31))} {t1+tclkq+tedge} {vdd*(22==co)} {t2+tclkq} {vdd*(22==co)} {t2+tclkq+tedge} {vdd*(22==co-1)})
rsc22 sc22_s sc22 {rsrc}
vsc23 sc23_s 0 pwl(0 {vdd*(23==min(co+1,31))} {t1+tclkq} {vdd*(23==min(co+1,31))} {t1+tclkq+tedge} {vdd*(23==co)} {t2+tclkq} {vdd*(23==co)} {t2+tclkq+tedge} {vdd*(23==co-1)})
rsc23 sc23_s sc23 {rsrc}
vsc24 sc24_s 0 pwl(0 {vdd*(24==min(co+1,31))} {t1+tclkq} {vdd*(24==min(co+1,31))} {t1+tclkq+tedge} {vdd*(24==co)} {t2+tclkq} {vdd*(24==co)} {t2+tclkq+tedge} {vdd*(24==co-1)})
rsc24 sc24_s sc24 {rsrc}
vsc25 sc25_s 0 pwl(0 {vdd*(25==min(co+1,31))} {t1+tclkq} {vdd*(25==min(co+1,31))} {t1+tclkq+tedge} {vdd*(25==co)} {t2+tclkq} {vdd*(25==co)} {t2+tclkq+tedge} {vdd*(25==co-1)})
rsc25 sc25_s sc25 {rsrc}
vsc26 sc26_s 0 pwl(0 {vdd*(26==min(co+1,31))} {t1+tclkq} {vdd*(26==min(co+1,31))} {t1+tclkq+tedge} {vdd*(26==co)} {t2+tclkq} {vdd*(26==co)} {t2+tclkq+tedge} {vdd*(26==co-1)})
rsc26 sc26_s sc26 {rsrc}
vsc27 sc27_s 0 pwl(0 {vdd*(27==min(co+1,31))} {t1+tclkq} {vdd*(27==min(co+1,31))} {t1+tclkq+tedge} {vdd*(27==co)} {t2+tclkq} {vdd*(27==co)} {t2+tclkq+tedge} {vdd*(27==co-1)})
rsc27 sc27_s sc27 {rsrc}
vsc28 sc28_s 0 pwl(0 {vdd*(28==min(co+1,31))} {t1+tclkq} {vdd*(28==min(co+1,31))} {t1+tclkq+tedge} {vdd*(28==co)} {t2+tclkq} {vdd*(28==co)} {t2+tclkq+tedge} {vdd*(28==co-1)})
rsc28 sc28_s sc28 {rsrc}
vsc29 sc29_s 0 pwl(0 {vdd*(29==min(co+1,31))} {t1+tclkq} {vdd*(29==min(co+1,31))} {t1+tclkq+tedge} {vdd*(29==co)} {t2+tclkq} {vdd*(29==co)} {t2+tclkq+tedge} {vdd*(29==co-1)})
rsc29 sc29_s sc29 {rsrc}
vsc30 sc30_s 0 pwl(0 {vdd*(30==min(co+1,31))} {t1+tclkq} {vdd*(30==min(co+1,31))} {t1+tclkq+tedge} {vdd*(30==co)} {t2+tclkq} {vdd*(30==co)} {t2+tclkq+tedge} {vdd*(30==co-1)})
rsc30 sc30_s sc30 {rsrc}
vsc31 sc31_s 0 pwl(0 {vdd*(31==min(co+1,31))} {t1+tclkq} {vdd*(31==min(co+1,31))} {t1+tclkq+tedge} {vdd*(31==co)} {t2+tclkq} {vdd*(31==co)} {t2+tclkq+tedge} {vdd*(31==co-1)})
rsc31 sc31_s sc31 {rsrc}
vtrim3 tr3 0 {vdd}

* both dacs into their buffers, the bank, one column's hold switch and comparator
xdc vrl vrh sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7 sc8 sc9 sc10 sc11 sc12 sc13 sc14 sc15 sc16 sc17 sc18 sc19 sc20 sc21 sc22 sc23 sc24 sc25 sc26 sc27 sc28 sc29 sc30 sc31 tapc vdd 0 ramp_dac_coarse
xdf vfl vfh lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo tr3 tapf vdd 0 ramp_dac_fine
xbc tapc rampc rampc ibias_bc vdd 0 ramp_buf
xbf tapf rampf rampf ibias_bf vdd 0 ramp_buf
* the bank sits on avdd: a node named like the vdd parameter becomes that parameter two subcircuit
* levels down under the HSPICE-compatible mode, and the bank's cells would float
vbank avdd vdd 0
xbank rampc rampf bank_hold avdd 0 bank
xh rampc vr rampf hold vdd 0 coarse_hold
* the logic's clock, rising at t1 and t2; both reads of vr fall 0.5 ns before a rising edge
vclk clk_s 0 pulse(0 {vdd} 0 0.2n 0.2n 9.8n 20n)
rclk clk_s clk 50
* the comparator auto-zeroes with vs at the ramp's level, az2 a clock after az1 as the logic
* releases them, and vs then falls to 16 mv above t(co), so that the column trips on the step at
* t1. its strobe delay starts from the operating point, and at ss_m20 the first strobe of the
* steady clock comes at about 54 ns, which sets t1
vvs vs 0 pwl(0 {0.432+0.032*co} 25n {0.432+0.032*co} 26n {0.416+0.032*co})
vaz1 az1_s 0 pwl(0 {vdd} {tclkq} {vdd} {tclkq+tedge} 0)
raz1 az1_s az1 {rsrc}
vaz2 az2_s 0 pwl(0 {vdd} {20n+tclkq} {vdd} {20n+tclkq+tedge} 0)
raz2 az2_s az2 {rsrc}
xcmp vs vr out az1 az2 clk ibias_cmp vdd 0 comparator

.control
set num_threads=1
save v(vr) v(rampc) v(rampf) v(tapc)
tran 0.05n 100n 0 0.5n
* vr is read once rampf is back from the step at t2, whose kick through the cj array takes
* about 30 ns to settle at ss_85
meas tran tap_pre find v(tapc) at=59.5n
meas tran rampc_pre find v(rampc) at=59.5n
meas tran vr_pre find v(vr) at=59.5n
meas tran rampf_pre find v(rampf) at=59.5n
meas tran vr_post find v(vr) at=99.5n
meas tran rampf_post find v(rampf) at=99.5n
* the held level against the ramp just before the edge: settling of the switch and its step; the
* buffer's offset against the tap is printed beside it
let held_lsb = 1000*(vr_post - rampc_pre)
let settle_lsb = 1000*(vr_pre - rampc_pre)
let step_lsb = 1000*(vr_post - vr_pre)
let buffer_lsb = 1000*(rampc_pre - tap_pre)
let rampf_lsb = 1000*(rampf_post - rampf_pre)
echo "held_lsb = $&held_lsb"
echo "settle_lsb = $&settle_lsb"
echo "step_lsb = $&step_lsb"
echo "buffer_lsb = $&buffer_lsb"
echo "rampf_lsb = $&rampf_lsb"
.endc
.end
