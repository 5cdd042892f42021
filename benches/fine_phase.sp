* fine phase replayed on three columns: the hold opens at the edge that reads the coarse trip, the
* fine ramp moves 47 lsb up and then steps down on the floating vr, jumping to four taps above
* each column's expected trip in turn
* written by benches/make_fine_phase.py; change that script, not this deck
.include benches/sources.spice
* 10 fs at every node and a charge tolerance of 0.1 pc, as in the whole-circuit deck: a quarter
* to a third off the run against 30 fc, which was itself a fifth to a quarter faster than the
* default 10 fc. Each figure is a difference against the steered column on the same ramps;
* 0.1 pc moves them by at most 0.002 lsb from 30 fc at tt and ss_m20, and 30 fc moved them by
* less than 0.003 lsb from 10 fc
.options chgtol=1e-13 rshunt=1e14
.param co=16 trim=8 tedge=0.25n rsrc=100 tclkq=0.31n te=410n
.param vrst=1.25 gain=0.99
.param vheld31={0.4+0.032*co+31m} vsig31={vrst-(vcl_v-vheld31)/gain}
.param vheld16={0.4+0.032*co+16m} vsig16={vrst-(vcl_v-vheld16)/gain}
.param vheld1={0.4+0.032*co+1m} vsig1={vrst-(vcl_v-vheld1)/gain}
.param vsig_ref={vrst-(vcl_v-vheld16+0.2)/gain}

vdd vdd 0 {vdd}
vlo lo 0 0
vtrim0 tr0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
vtrim1 tr1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 tr2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim3 tr3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
* one bias line a column, as ibias_cmp
icmp31 vdd ibias31 10u
rcmp31 vdd ibias31 10meg
icmp16 vdd ibias16 10u
rcmp16 vdd ibias16 10meg
icmp1 vdd ibias1 10u
rcmp1 vdd ibias1 10meg
icmp_ref vdd ibias_ref 10u
rcmp_ref vdd ibias_ref 10meg

* clock: rising edges at 10 ns + 20 ns n, 200 ps edges, through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_s clk 50

* sample phase as the logic runs it, each strobe 0.5 ns after a rising edge; each pixel's 10 kohm
* source moves to its signal level at 260 ns
vaz1 az1_s 0 pwl(0 {vdd} 190.5n {vdd} 190.7n 0)
raz1 az1_s az1 50
vaz2 az2_s 0 pwl(0 {vdd} 210.5n {vdd} 210.7n 0)
raz2 az2_s az2 50
vclp clp_s 0 pwl(0 {vdd} 230.5n {vdd} 230.7n 0)
rclp clp_s clp 50
vshs shs_s 0 pwl(0 {vdd} 390.5n {vdd} 390.7n 0)
rshs shs_s shs 50
vpix31 pix31_s 0 pwl(0 {vrst} 260n {vrst} 280n {vsig31})
rpix31 pix31_s pix31 10k
vpix16 pix16_s 0 pwl(0 {vrst} 260n {vrst} 280n {vsig16})
rpix16 pix16_s pix16 10k
vpix1 pix1_s 0 pwl(0 {vrst} 260n {vrst} 280n {vsig1})
rpix1 pix1_s pix1 10k
vpix_ref pix_ref_s 0 pwl(0 {vrst} 260n {vrst} 280n {vsig_ref})
rpix_ref pix_ref_s pix_ref 10k
* the held levels asked for, as nodes for the placement below
vtarget31 target31 0 {vheld31}
vtarget16 target16 0 {vheld16}
vtarget1 target1 0 {vheld1}

* the logic's outputs one clock-to-output delay after its edges, bridge-like 0.25 ns ramps.
* coarse taps: 31 until edge 0, then co+1, co (the trip), and from edge 2, which reads the trip
* and opens the hold, co-1 to co-3; from edge 5 the ramp is back at tap 31
vhold hold_s 0 pwl(0 0 {te+2*20n+tclkq} 0 {te+2*20n+tclkq+tedge} {vdd})
rhold hold_s hold {rsrc}
* the bank's own hold line opens with the columns', as when every column trips on this step
vhold_bank hold_bank_s 0 pwl(0 0 {te+2*20n+tclkq} 0 {te+2*20n+tclkq+tedge} {vdd})
rhold_bank hold_bank_s hold_bank {rsrc}
vsc0 sc0_s 0 pwl(0 {vdd*(0==31)} {te+0*20n+tclkq} {vdd*(0==31)} {te+0*20n+tclkq+tedge} {vdd*(0==co+1)} {te+1*20n+tclkq} {vdd*(0==co+1)} {te+1*20n+tclkq+tedge} {vdd*(0==co)} {te+2*20n+tclkq} {vdd*(0==co)} {te+2*20n+tclkq+tedge} {vdd*(0==co-1)} {te+3*20n+tclkq} {vdd*(0==co-1)} {te+3*20n+tclkq+tedge} {vdd*(0==co-2)} {te+4*20n+tclkq} {vdd*(0==co-2)} {te+4*20n+tclkq+tedge} {vdd*(0==co-3)} {te+5*20n+tclkq} {vdd*(0==co-3)} {te+5*20n+tclkq+tedge} {vdd*(0==31)})
rsc0 sc0_s sc0 {rsrc}
vsc1 sc1_s 0 pwl(0 {vdd*(1==31)} {te+0*20n+tclkq} {vdd*(1==31)} {te+0*20n+tclkq+tedge} {vdd*(1==co+1)} {te+1*20n+tclkq} {vdd*(1==co+1)} {te+1*20n+tclkq+tedge} {vdd*(1==co)} {te+2*20n+tclkq} {vdd*(1==co)} {te+2*20n+tclkq+tedge} {vdd*(1==co-1)} {te+3*20n+tclkq} {vdd*(1==co-1)} {te+3*20n+tclkq+tedge} {vdd*(1==co-2)} {te+4*20n+tclkq} {vdd*(1==co-2)} {te+4*20n+tclkq+tedge} {vdd*(1==co-3)} {te+5*20n+tclkq} {vdd*(1==co-3)} {te+5*20n+tclkq+tedge} {vdd*(1==31)})
rsc1 sc1_s sc1 {rsrc}
vsc2 sc2_s 0 pwl(0 {vdd*(2==31)} {te+0*20n+tclkq} {vdd*(2==31)} {te+0*20n+tclkq+tedge} {vdd*(2==co+1)} {te+1*20n+tclkq} {vdd*(2==co+1)} {te+1*20n+tclkq+tedge} {vdd*(2==co)} {te+2*20n+tclkq} {vdd*(2==co)} {te+2*20n+tclkq+tedge} {vdd*(2==co-1)} {te+3*20n+tclkq} {vdd*(2==co-1)} {te+3*20n+tclkq+tedge} {vdd*(2==co-2)} {te+4*20n+tclkq} {vdd*(2==co-2)} {te+4*20n+tclkq+tedge} {vdd*(2==co-3)} {te+5*20n+tclkq} {vdd*(2==co-3)} {te+5*20n+tclkq+tedge} {vdd*(2==31)})
rsc2 sc2_s sc2 {rsrc}
vsc3 sc3_s 0 pwl(0 {vdd*(3==31)} {te+0*20n+tclkq} {vdd*(3==31)} {te+0*20n+tclkq+tedge} {vdd*(3==co+1)} {te+1*20n+tclkq} {vdd*(3==co+1)} {te+1*20n+tclkq+tedge} {vdd*(3==co)} {te+2*20n+tclkq} {vdd*(3==co)} {te+2*20n+tclkq+tedge} {vdd*(3==co-1)} {te+3*20n+tclkq} {vdd*(3==co-1)} {te+3*20n+tclkq+tedge} {vdd*(3==co-2)} {te+4*20n+tclkq} {vdd*(3==co-2)} {te+4*20n+tclkq+tedge} {vdd*(3==co-3)} {te+5*20n+tclkq} {vdd*(3==co-3)} {te+5*20n+tclkq+tedge} {vdd*(3==31)})
rsc3 sc3_s sc3 {rsrc}
vsc4 sc4_s 0 pwl(0 {vdd*(4==31)} {te+0*20n+tclkq} {vdd*(4==31)} {te+0*20n+tclkq+tedge} {vdd*(4==co+1)} {te+1*20n+tclkq} {vdd*(4==co+1)} {te+1*20n+tclkq+tedge} {vdd*(4==co)} {te+2*20n+tclkq} {vdd*(4==co)} {te+2*20n+tclkq+tedge} {vdd*(4==co-1)} {te+3*20n+tclkq} {vdd*(4==co-1)} {te+3*20n+tclkq+tedge} {vdd*(4==co-2)} {te+4*20n+tclkq} {vdd*(4==co-2)} {te+4*20n+tclkq+tedge} {vdd*(4==co-3)} {te+5*20n+tclkq} {vdd*(4==co-3)} {te+5*20n+tclkq+tedge} {vdd*(4==31)})
rsc4 sc4_s sc4 {rsrc}
vsc5 sc5_s 0 pwl(0 {vdd*(5==31)} {te+0*20n+tclkq} {vdd*(5==31)} {te+0*20n+tclkq+tedge} {vdd*(5==co+1)} {te+1*20n+tclkq} {vdd*(5==co+1)} {te+1*20n+tclkq+tedge} {vdd*(5==co)} {te+2*20n+tclkq} {vdd*(5==co)} {te+2*20n+tclkq+tedge} {vdd*(5==co-1)} {te+3*20n+tclkq} {vdd*(5==co-1)} {te+3*20n+tclkq+tedge} {vdd*(5==co-2)} {te+4*20n+tclkq} {vdd*(5==co-2)} {te+4*20n+tclkq+tedge} {vdd*(5==co-3)} {te+5*20n+tclkq} {vdd*(5==co-3)} {te+5*20n+tclkq+tedge} {vdd*(5==31)})
rsc5 sc5_s sc5 {rsrc}
vsc6 sc6_s 0 pwl(0 {vdd*(6==31)} {te+0*20n+tclkq} {vdd*(6==31)} {te+0*20n+tclkq+tedge} {vdd*(6==co+1)} {te+1*20n+tclkq} {vdd*(6==co+1)} {te+1*20n+tclkq+tedge} {vdd*(6==co)} {te+2*20n+tclkq} {vdd*(6==co)} {te+2*20n+tclkq+tedge} {vdd*(6==co-1)} {te+3*20n+tclkq} {vdd*(6==co-1)} {te+3*20n+tclkq+tedge} {vdd*(6==co-2)} {te+4*20n+tclkq} {vdd*(6==co-2)} {te+4*20n+tclkq+tedge} {vdd*(6==co-3)} {te+5*20n+tclkq} {vdd*(6==co-3)} {te+5*20n+tclkq+tedge} {vdd*(6==31)})
rsc6 sc6_s sc6 {rsrc}
vsc7 sc7_s 0 pwl(0 {vdd*(7==31)} {te+0*20n+tclkq} {vdd*(7==31)} {te+0*20n+tclkq+tedge} {vdd*(7==co+1)} {te+1*20n+tclkq} {vdd*(7==co+1)} {te+1*20n+tclkq+tedge} {vdd*(7==co)} {te+2*20n+tclkq} {vdd*(7==co)} {te+2*20n+tclkq+tedge} {vdd*(7==co-1)} {te+3*20n+tclkq} {vdd*(7==co-1)} {te+3*20n+tclkq+tedge} {vdd*(7==co-2)} {te+4*20n+tclkq} {vdd*(7==co-2)} {te+4*20n+tclkq+tedge} {vdd*(7==co-3)} {te+5*20n+tclkq} {vdd*(7==co-3)} {te+5*20n+tclkq+tedge} {vdd*(7==31)})
rsc7 sc7_s sc7 {rsrc}
vsc8 sc8_s 0 pwl(0 {vdd*(8==31)} {te+0*20n+tclkq} {vdd*(8==31)} {te+0*20n+tclkq+tedge} {vdd*(8==co+1)} {te+1*20n+tclkq} {vdd*(8==co+1)} {te+1*20n+tclkq+tedge} {vdd*(8==co)} {te+2*20n+tclkq} {vdd*(8==co)} {te+2*20n+tclkq+tedge} {vdd*(8==co-1)} {te+3*20n+tclkq} {vdd*(8==co-1)} {te+3*20n+tclkq+tedge} {vdd*(8==co-2)} {te+4*20n+tclkq} {vdd*(8==co-2)} {te+4*20n+tclkq+tedge} {vdd*(8==co-3)} {te+5*20n+tclkq} {vdd*(8==co-3)} {te+5*20n+tclkq+tedge} {vdd*(8==31)})
rsc8 sc8_s sc8 {rsrc}
vsc9 sc9_s 0 pwl(0 {vdd*(9==31)} {te+0*20n+tclkq} {vdd*(9==31)} {te+0*20n+tclkq+tedge} {vdd*(9==co+1)} {te+1*20n+tclkq} {vdd*(9==co+1)} {te+1*20n+tclkq+tedge} {vdd*(9==co)} {te+2*20n+tclkq} {vdd*(9==co)} {te+2*20n+tclkq+tedge} {vdd*(9==co-1)} {te+3*20n+tclkq} {vdd*(9==co-1)} {te+3*20n+tclkq+tedge} {vdd*(9==co-2)} {te+4*20n+tclkq} {vdd*(9==co-2)} {te+4*20n+tclkq+tedge} {vdd*(9==co-3)} {te+5*20n+tclkq} {vdd*(9==co-3)} {te+5*20n+tclkq+tedge} {vdd*(9==31)})
rsc9 sc9_s sc9 {rsrc}
vsc10 sc10_s 0 pwl(0 {vdd*(10==31)} {te+0*20n+tclkq} {vdd*(10==31)} {te+0*20n+tclkq+tedge} {vdd*(10==co+1)} {te+1*20n+tclkq} {vdd*(10==co+1)} {te+1*20n+tclkq+tedge} {vdd*(10==co)} {te+2*20n+tclkq} {vdd*(10==co)} {te+2*20n+tclkq+tedge} {vdd*(10==co-1)} {te+3*20n+tclkq} {vdd*(10==co-1)} {te+3*20n+tclkq+tedge} {vdd*(10==co-2)} {te+4*20n+tclkq} {vdd*(10==co-2)} {te+4*20n+tclkq+tedge} {vdd*(10==co-3)} {te+5*20n+tclkq} {vdd*(10==co-3)} {te+5*20n+tclkq+tedge} {vdd*(10==31)})
rsc10 sc10_s sc10 {rsrc}
vsc11 sc11_s 0 pwl(0 {vdd*(11==31)} {te+0*20n+tclkq} {vdd*(11==31)} {te+0*20n+tclkq+tedge} {vdd*(11==co+1)} {te+1*20n+tclkq} {vdd*(11==co+1)} {te+1*20n+tclkq+tedge} {vdd*(11==co)} {te+2*20n+tclkq} {vdd*(11==co)} {te+2*20n+tclkq+tedge} {vdd*(11==co-1)} {te+3*20n+tclkq} {vdd*(11==co-1)} {te+3*20n+tclkq+tedge} {vdd*(11==co-2)} {te+4*20n+tclkq} {vdd*(11==co-2)} {te+4*20n+tclkq+tedge} {vdd*(11==co-3)} {te+5*20n+tclkq} {vdd*(11==co-3)} {te+5*20n+tclkq+tedge} {vdd*(11==31)})
rsc11 sc11_s sc11 {rsrc}
vsc12 sc12_s 0 pwl(0 {vdd*(12==31)} {te+0*20n+tclkq} {vdd*(12==31)} {te+0*20n+tclkq+tedge} {vdd*(12==co+1)} {te+1*20n+tclkq} {vdd*(12==co+1)} {te+1*20n+tclkq+tedge} {vdd*(12==co)} {te+2*20n+tclkq} {vdd*(12==co)} {te+2*20n+tclkq+tedge} {vdd*(12==co-1)} {te+3*20n+tclkq} {vdd*(12==co-1)} {te+3*20n+tclkq+tedge} {vdd*(12==co-2)} {te+4*20n+tclkq} {vdd*(12==co-2)} {te+4*20n+tclkq+tedge} {vdd*(12==co-3)} {te+5*20n+tclkq} {vdd*(12==co-3)} {te+5*20n+tclkq+tedge} {vdd*(12==31)})
rsc12 sc12_s sc12 {rsrc}
vsc13 sc13_s 0 pwl(0 {vdd*(13==31)} {te+0*20n+tclkq} {vdd*(13==31)} {te+0*20n+tclkq+tedge} {vdd*(13==co+1)} {te+1*20n+tclkq} {vdd*(13==co+1)} {te+1*20n+tclkq+tedge} {vdd*(13==co)} {te+2*20n+tclkq} {vdd*(13==co)} {te+2*20n+tclkq+tedge} {vdd*(13==co-1)} {te+3*20n+tclkq} {vdd*(13==co-1)} {te+3*20n+tclkq+tedge} {vdd*(13==co-2)} {te+4*20n+tclkq} {vdd*(13==co-2)} {te+4*20n+tclkq+tedge} {vdd*(13==co-3)} {te+5*20n+tclkq} {vdd*(13==co-3)} {te+5*20n+tclkq+tedge} {vdd*(13==31)})
rsc13 sc13_s sc13 {rsrc}
vsc14 sc14_s 0 pwl(0 {vdd*(14==31)} {te+0*20n+tclkq} {vdd*(14==31)} {te+0*20n+tclkq+tedge} {vdd*(14==co+1)} {te+1*20n+tclkq} {vdd*(14==co+1)} {te+1*20n+tclkq+tedge} {vdd*(14==co)} {te+2*20n+tclkq} {vdd*(14==co)} {te+2*20n+tclkq+tedge} {vdd*(14==co-1)} {te+3*20n+tclkq} {vdd*(14==co-1)} {te+3*20n+tclkq+tedge} {vdd*(14==co-2)} {te+4*20n+tclkq} {vdd*(14==co-2)} {te+4*20n+tclkq+tedge} {vdd*(14==co-3)} {te+5*20n+tclkq} {vdd*(14==co-3)} {te+5*20n+tclkq+tedge} {vdd*(14==31)})
rsc14 sc14_s sc14 {rsrc}
vsc15 sc15_s 0 pwl(0 {vdd*(15==31)} {te+0*20n+tclkq} {vdd*(15==31)} {te+0*20n+tclkq+tedge} {vdd*(15==co+1)} {te+1*20n+tclkq} {vdd*(15==co+1)} {te+1*20n+tclkq+tedge} {vdd*(15==co)} {te+2*20n+tclkq} {vdd*(15==co)} {te+2*20n+tclkq+tedge} {vdd*(15==co-1)} {te+3*20n+tclkq} {vdd*(15==co-1)} {te+3*20n+tclkq+tedge} {vdd*(15==co-2)} {te+4*20n+tclkq} {vdd*(15==co-2)} {te+4*20n+tclkq+tedge} {vdd*(15==co-3)} {te+5*20n+tclkq} {vdd*(15==co-3)} {te+5*20n+tclkq+tedge} {vdd*(15==31)})
rsc15 sc15_s sc15 {rsrc}
vsc16 sc16_s 0 pwl(0 {vdd*(16==31)} {te+0*20n+tclkq} {vdd*(16==31)} {te+0*20n+tclkq+tedge} {vdd*(16==co+1)} {te+1*20n+tclkq} {vdd*(16==co+1)} {te+1*20n+tclkq+tedge} {vdd*(16==co)} {te+2*20n+tclkq} {vdd*(16==co)} {te+2*20n+tclkq+tedge} {vdd*(16==co-1)} {te+3*20n+tclkq} {vdd*(16==co-1)} {te+3*20n+tclkq+tedge} {vdd*(16==co-2)} {te+4*20n+tclkq} {vdd*(16==co-2)} {te+4*20n+tclkq+tedge} {vdd*(16==co-3)} {te+5*20n+tclkq} {vdd*(16==co-3)} {te+5*20n+tclkq+tedge} {vdd*(16==31)})
rsc16 sc16_s sc16 {rsrc}
vsc17 sc17_s 0 pwl(0 {vdd*(17==31)} {te+0*20n+tclkq} {vdd*(17==31)} {te+0*20n+tclkq+tedge} {vdd*(17==co+1)} {te+1*20n+tclkq} {vdd*(17==co+1)} {te+1*20n+tclkq+tedge} {vdd*(17==co)} {te+2*20n+tclkq} {vdd*(17==co)} {te+2*20n+tclkq+tedge} {vdd*(17==co-1)} {te+3*20n+tclkq} {vdd*(17==co-1)} {te+3*20n+tclkq+tedge} {vdd*(17==co-2)} {te+4*20n+tclkq} {vdd*(17==co-2)} {te+4*20n+tclkq+tedge} {vdd*(17==co-3)} {te+5*20n+tclkq} {vdd*(17==co-3)} {te+5*20n+tclkq+tedge} {vdd*(17==31)})
rsc17 sc17_s sc17 {rsrc}
vsc18 sc18_s 0 pwl(0 {vdd*(18==31)} {te+0*20n+tclkq} {vdd*(18==31)} {te+0*20n+tclkq+tedge} {vdd*(18==co+1)} {te+1*20n+tclkq} {vdd*(18==co+1)} {te+1*20n+tclkq+tedge} {vdd*(18==co)} {te+2*20n+tclkq} {vdd*(18==co)} {te+2*20n+tclkq+tedge} {vdd*(18==co-1)} {te+3*20n+tclkq} {vdd*(18==co-1)} {te+3*20n+tclkq+tedge} {vdd*(18==co-2)} {te+4*20n+tclkq} {vdd*(18==co-2)} {te+4*20n+tclkq+tedge} {vdd*(18==co-3)} {te+5*20n+tclkq} {vdd*(18==co-3)} {te+5*20n+tclkq+tedge} {vdd*(18==31)})
rsc18 sc18_s sc18 {rsrc}
vsc19 sc19_s 0 pwl(0 {vdd*(19==31)} {te+0*20n+tclkq} {vdd*(19==31)} {te+0*20n+tclkq+tedge} {vdd*(19==co+1)} {te+1*20n+tclkq} {vdd*(19==co+1)} {te+1*20n+tclkq+tedge} {vdd*(19==co)} {te+2*20n+tclkq} {vdd*(19==co)} {te+2*20n+tclkq+tedge} {vdd*(19==co-1)} {te+3*20n+tclkq} {vdd*(19==co-1)} {te+3*20n+tclkq+tedge} {vdd*(19==co-2)} {te+4*20n+tclkq} {vdd*(19==co-2)} {te+4*20n+tclkq+tedge} {vdd*(19==co-3)} {te+5*20n+tclkq} {vdd*(19==co-3)} {te+5*20n+tclkq+tedge} {vdd*(19==31)})
rsc19 sc19_s sc19 {rsrc}
vsc20 sc20_s 0 pwl(0 {vdd*(20==31)} {te+0*20n+tclkq} {vdd*(20==31)} {te+0*20n+tclkq+tedge} {vdd*(20==co+1)} {te+1*20n+tclkq} {vdd*(20==co+1)} {te+1*20n+tclkq+tedge} {vdd*(20==co)} {te+2*20n+tclkq} {vdd*(20==co)} {te+2*20n+tclkq+tedge} {vdd*(20==co-1)} {te+3*20n+tclkq} {vdd*(20==co-1)} {te+3*20n+tclkq+tedge} {vdd*(20==co-2)} {te+4*20n+tclkq} {vdd*(20==co-2)} {te+4*20n+tclkq+tedge} {vdd*(20==co-3)} {te+5*20n+tclkq} {vdd*(20==co-3)} {te+5*20n+tclkq+tedge} {vdd*(20==31)})
rsc20 sc20_s sc20 {rsrc}
vsc21 sc21_s 0 pwl(0 {vdd*(21==31)} {te+0*20n+tclkq} {vdd*(21==31)} {te+0*20n+tclkq+tedge} {vdd*(21==co+1)} {te+1*20n+tclkq} {vdd*(21==co+1)} {te+1*20n+tclkq+tedge} {vdd*(21==co)} {te+2*20n+tclkq} {vdd*(21==co)} {te+2*20n+tclkq+tedge} {vdd*(21==co-1)} {te+3*20n+tclkq} {vdd*(21==co-1)} {te+3*20n+tclkq+tedge} {vdd*(21==co-2)} {te+4*20n+tclkq} {vdd*(21==co-2)} {te+4*20n+tclkq+tedge} {vdd*(21==co-3)} {te+5*20n+tclkq} {vdd*(21==co-3)} {te+5*20n+tclkq+tedge} {vdd*(21==31)})
rsc21 sc21_s sc21 {rsrc}
vsc22 sc22_s 0 pwl(0 {vdd*(22==31)} {te+0*20n+tclkq} {vdd*(22==31)} {te+0*20n+tclkq+tedge} {vdd*(22==co+1)} {te+1*20n+tclkq} {vdd*(22==co+1)} {te+1*20n+tclkq+tedge} {vdd*(22==co)} {te+2*20n+tclkq} {vdd*(22==co)} {te+2*20n+tclkq+tedge} {vdd*(22==co-1)} {te+3*20n+tclkq} {vdd*(22==co-1)} {te+3*20n+tclkq+tedge} {vdd*(22==co-2)} {te+4*20n+tclkq} {vdd*(22==co-2)} {te+4*20n+tclkq+tedge} {vdd*(22==co-3)} {te+5*20n+tclkq} {vdd*(22==co-3)} {te+5*20n+tclkq+tedge} {vdd*(22==31)})
rsc22 sc22_s sc22 {rsrc}
vsc23 sc23_s 0 pwl(0 {vdd*(23==31)} {te+0*20n+tclkq} {vdd*(23==31)} {te+0*20n+tclkq+tedge} {vdd*(23==co+1)} {te+1*20n+tclkq} {vdd*(23==co+1)} {te+1*20n+tclkq+tedge} {vdd*(23==co)} {te+2*20n+tclkq} {vdd*(23==co)} {te+2*20n+tclkq+tedge} {vdd*(23==co-1)} {te+3*20n+tclkq} {vdd*(23==co-1)} {te+3*20n+tclkq+tedge} {vdd*(23==co-2)} {te+4*20n+tclkq} {vdd*(23==co-2)} {te+4*20n+tclkq+tedge} {vdd*(23==co-3)} {te+5*20n+tclkq} {vdd*(23==co-3)} {te+5*20n+tclkq+tedge} {vdd*(23==31)})
rsc23 sc23_s sc23 {rsrc}
vsc24 sc24_s 0 pwl(0 {vdd*(24==31)} {te+0*20n+tclkq} {vdd*(24==31)} {te+0*20n+tclkq+tedge} {vdd*(24==co+1)} {te+1*20n+tclkq} {vdd*(24==co+1)} {te+1*20n+tclkq+tedge} {vdd*(24==co)} {te+2*20n+tclkq} {vdd*(24==co)} {te+2*20n+tclkq+tedge} {vdd*(24==co-1)} {te+3*20n+tclkq} {vdd*(24==co-1)} {te+3*20n+tclkq+tedge} {vdd*(24==co-2)} {te+4*20n+tclkq} {vdd*(24==co-2)} {te+4*20n+tclkq+tedge} {vdd*(24==co-3)} {te+5*20n+tclkq} {vdd*(24==co-3)} {te+5*20n+tclkq+tedge} {vdd*(24==31)})
rsc24 sc24_s sc24 {rsrc}
vsc25 sc25_s 0 pwl(0 {vdd*(25==31)} {te+0*20n+tclkq} {vdd*(25==31)} {te+0*20n+tclkq+tedge} {vdd*(25==co+1)} {te+1*20n+tclkq} {vdd*(25==co+1)} {te+1*20n+tclkq+tedge} {vdd*(25==co)} {te+2*20n+tclkq} {vdd*(25==co)} {te+2*20n+tclkq+tedge} {vdd*(25==co-1)} {te+3*20n+tclkq} {vdd*(25==co-1)} {te+3*20n+tclkq+tedge} {vdd*(25==co-2)} {te+4*20n+tclkq} {vdd*(25==co-2)} {te+4*20n+tclkq+tedge} {vdd*(25==co-3)} {te+5*20n+tclkq} {vdd*(25==co-3)} {te+5*20n+tclkq+tedge} {vdd*(25==31)})
rsc25 sc25_s sc25 {rsrc}
vsc26 sc26_s 0 pwl(0 {vdd*(26==31)} {te+0*20n+tclkq} {vdd*(26==31)} {te+0*20n+tclkq+tedge} {vdd*(26==co+1)} {te+1*20n+tclkq} {vdd*(26==co+1)} {te+1*20n+tclkq+tedge} {vdd*(26==co)} {te+2*20n+tclkq} {vdd*(26==co)} {te+2*20n+tclkq+tedge} {vdd*(26==co-1)} {te+3*20n+tclkq} {vdd*(26==co-1)} {te+3*20n+tclkq+tedge} {vdd*(26==co-2)} {te+4*20n+tclkq} {vdd*(26==co-2)} {te+4*20n+tclkq+tedge} {vdd*(26==co-3)} {te+5*20n+tclkq} {vdd*(26==co-3)} {te+5*20n+tclkq+tedge} {vdd*(26==31)})
rsc26 sc26_s sc26 {rsrc}
vsc27 sc27_s 0 pwl(0 {vdd*(27==31)} {te+0*20n+tclkq} {vdd*(27==31)} {te+0*20n+tclkq+tedge} {vdd*(27==co+1)} {te+1*20n+tclkq} {vdd*(27==co+1)} {te+1*20n+tclkq+tedge} {vdd*(27==co)} {te+2*20n+tclkq} {vdd*(27==co)} {te+2*20n+tclkq+tedge} {vdd*(27==co-1)} {te+3*20n+tclkq} {vdd*(27==co-1)} {te+3*20n+tclkq+tedge} {vdd*(27==co-2)} {te+4*20n+tclkq} {vdd*(27==co-2)} {te+4*20n+tclkq+tedge} {vdd*(27==co-3)} {te+5*20n+tclkq} {vdd*(27==co-3)} {te+5*20n+tclkq+tedge} {vdd*(27==31)})
rsc27 sc27_s sc27 {rsrc}
vsc28 sc28_s 0 pwl(0 {vdd*(28==31)} {te+0*20n+tclkq} {vdd*(28==31)} {te+0*20n+tclkq+tedge} {vdd*(28==co+1)} {te+1*20n+tclkq} {vdd*(28==co+1)} {te+1*20n+tclkq+tedge} {vdd*(28==co)} {te+2*20n+tclkq} {vdd*(28==co)} {te+2*20n+tclkq+tedge} {vdd*(28==co-1)} {te+3*20n+tclkq} {vdd*(28==co-1)} {te+3*20n+tclkq+tedge} {vdd*(28==co-2)} {te+4*20n+tclkq} {vdd*(28==co-2)} {te+4*20n+tclkq+tedge} {vdd*(28==co-3)} {te+5*20n+tclkq} {vdd*(28==co-3)} {te+5*20n+tclkq+tedge} {vdd*(28==31)})
rsc28 sc28_s sc28 {rsrc}
vsc29 sc29_s 0 pwl(0 {vdd*(29==31)} {te+0*20n+tclkq} {vdd*(29==31)} {te+0*20n+tclkq+tedge} {vdd*(29==co+1)} {te+1*20n+tclkq} {vdd*(29==co+1)} {te+1*20n+tclkq+tedge} {vdd*(29==co)} {te+2*20n+tclkq} {vdd*(29==co)} {te+2*20n+tclkq+tedge} {vdd*(29==co-1)} {te+3*20n+tclkq} {vdd*(29==co-1)} {te+3*20n+tclkq+tedge} {vdd*(29==co-2)} {te+4*20n+tclkq} {vdd*(29==co-2)} {te+4*20n+tclkq+tedge} {vdd*(29==co-3)} {te+5*20n+tclkq} {vdd*(29==co-3)} {te+5*20n+tclkq+tedge} {vdd*(29==31)})
rsc29 sc29_s sc29 {rsrc}
vsc30 sc30_s 0 pwl(0 {vdd*(30==31)} {te+0*20n+tclkq} {vdd*(30==31)} {te+0*20n+tclkq+tedge} {vdd*(30==co+1)} {te+1*20n+tclkq} {vdd*(30==co+1)} {te+1*20n+tclkq+tedge} {vdd*(30==co)} {te+2*20n+tclkq} {vdd*(30==co)} {te+2*20n+tclkq+tedge} {vdd*(30==co-1)} {te+3*20n+tclkq} {vdd*(30==co-1)} {te+3*20n+tclkq+tedge} {vdd*(30==co-2)} {te+4*20n+tclkq} {vdd*(30==co-2)} {te+4*20n+tclkq+tedge} {vdd*(30==co-3)} {te+5*20n+tclkq} {vdd*(30==co-3)} {te+5*20n+tclkq+tedge} {vdd*(30==31)})
rsc30 sc30_s sc30 {rsrc}
vsc31 sc31_s 0 pwl(0 {vdd*(31==31)} {te+0*20n+tclkq} {vdd*(31==31)} {te+0*20n+tclkq+tedge} {vdd*(31==co+1)} {te+1*20n+tclkq} {vdd*(31==co+1)} {te+1*20n+tclkq+tedge} {vdd*(31==co)} {te+2*20n+tclkq} {vdd*(31==co)} {te+2*20n+tclkq+tedge} {vdd*(31==co-1)} {te+3*20n+tclkq} {vdd*(31==co-1)} {te+3*20n+tclkq+tedge} {vdd*(31==co-2)} {te+4*20n+tclkq} {vdd*(31==co-2)} {te+4*20n+tclkq+tedge} {vdd*(31==co-3)} {te+5*20n+tclkq} {vdd*(31==co-3)} {te+5*20n+tclkq+tedge} {vdd*(31==31)})
rsc31 sc31_s sc31 {rsrc}
* fine taps: 16 until edge 5, 63 until edge 9, then at edges 9, 16, 23 a jump to 51, 36, 21
* and one tap lower at each edge; the taps never reached stay off
vsf13 sf13_s 0 pwl(0 {vdd*0} {te+31*20n+tclkq} {vdd*0} {te+31*20n+tclkq+tedge} {vdd*1})
rsf13 sf13_s sf13 {rsrc}
vsf14 sf14_s 0 pwl(0 {vdd*0} {te+30*20n+tclkq} {vdd*0} {te+30*20n+tclkq+tedge} {vdd*1} {te+31*20n+tclkq} {vdd*1} {te+31*20n+tclkq+tedge} {vdd*0})
rsf14 sf14_s sf14 {rsrc}
vsf15 sf15_s 0 pwl(0 {vdd*0} {te+29*20n+tclkq} {vdd*0} {te+29*20n+tclkq+tedge} {vdd*1} {te+30*20n+tclkq} {vdd*1} {te+30*20n+tclkq+tedge} {vdd*0})
rsf15 sf15_s sf15 {rsrc}
vsf16 sf16_s 0 pwl(0 {vdd*1} {te+5*20n+tclkq} {vdd*1} {te+5*20n+tclkq+tedge} {vdd*0} {te+28*20n+tclkq} {vdd*0} {te+28*20n+tclkq+tedge} {vdd*1} {te+29*20n+tclkq} {vdd*1} {te+29*20n+tclkq+tedge} {vdd*0})
rsf16 sf16_s sf16 {rsrc}
vsf17 sf17_s 0 pwl(0 {vdd*0} {te+27*20n+tclkq} {vdd*0} {te+27*20n+tclkq+tedge} {vdd*1} {te+28*20n+tclkq} {vdd*1} {te+28*20n+tclkq+tedge} {vdd*0})
rsf17 sf17_s sf17 {rsrc}
vsf18 sf18_s 0 pwl(0 {vdd*0} {te+26*20n+tclkq} {vdd*0} {te+26*20n+tclkq+tedge} {vdd*1} {te+27*20n+tclkq} {vdd*1} {te+27*20n+tclkq+tedge} {vdd*0})
rsf18 sf18_s sf18 {rsrc}
vsf19 sf19_s 0 pwl(0 {vdd*0} {te+25*20n+tclkq} {vdd*0} {te+25*20n+tclkq+tedge} {vdd*1} {te+26*20n+tclkq} {vdd*1} {te+26*20n+tclkq+tedge} {vdd*0})
rsf19 sf19_s sf19 {rsrc}
vsf20 sf20_s 0 pwl(0 {vdd*0} {te+24*20n+tclkq} {vdd*0} {te+24*20n+tclkq+tedge} {vdd*1} {te+25*20n+tclkq} {vdd*1} {te+25*20n+tclkq+tedge} {vdd*0})
rsf20 sf20_s sf20 {rsrc}
vsf21 sf21_s 0 pwl(0 {vdd*0} {te+23*20n+tclkq} {vdd*0} {te+23*20n+tclkq+tedge} {vdd*1} {te+24*20n+tclkq} {vdd*1} {te+24*20n+tclkq+tedge} {vdd*0})
rsf21 sf21_s sf21 {rsrc}
vsf30 sf30_s 0 pwl(0 {vdd*0} {te+22*20n+tclkq} {vdd*0} {te+22*20n+tclkq+tedge} {vdd*1} {te+23*20n+tclkq} {vdd*1} {te+23*20n+tclkq+tedge} {vdd*0})
rsf30 sf30_s sf30 {rsrc}
vsf31 sf31_s 0 pwl(0 {vdd*0} {te+21*20n+tclkq} {vdd*0} {te+21*20n+tclkq+tedge} {vdd*1} {te+22*20n+tclkq} {vdd*1} {te+22*20n+tclkq+tedge} {vdd*0})
rsf31 sf31_s sf31 {rsrc}
vsf32 sf32_s 0 pwl(0 {vdd*0} {te+20*20n+tclkq} {vdd*0} {te+20*20n+tclkq+tedge} {vdd*1} {te+21*20n+tclkq} {vdd*1} {te+21*20n+tclkq+tedge} {vdd*0})
rsf32 sf32_s sf32 {rsrc}
vsf33 sf33_s 0 pwl(0 {vdd*0} {te+19*20n+tclkq} {vdd*0} {te+19*20n+tclkq+tedge} {vdd*1} {te+20*20n+tclkq} {vdd*1} {te+20*20n+tclkq+tedge} {vdd*0})
rsf33 sf33_s sf33 {rsrc}
vsf34 sf34_s 0 pwl(0 {vdd*0} {te+18*20n+tclkq} {vdd*0} {te+18*20n+tclkq+tedge} {vdd*1} {te+19*20n+tclkq} {vdd*1} {te+19*20n+tclkq+tedge} {vdd*0})
rsf34 sf34_s sf34 {rsrc}
vsf35 sf35_s 0 pwl(0 {vdd*0} {te+17*20n+tclkq} {vdd*0} {te+17*20n+tclkq+tedge} {vdd*1} {te+18*20n+tclkq} {vdd*1} {te+18*20n+tclkq+tedge} {vdd*0})
rsf35 sf35_s sf35 {rsrc}
vsf36 sf36_s 0 pwl(0 {vdd*0} {te+16*20n+tclkq} {vdd*0} {te+16*20n+tclkq+tedge} {vdd*1} {te+17*20n+tclkq} {vdd*1} {te+17*20n+tclkq+tedge} {vdd*0})
rsf36 sf36_s sf36 {rsrc}
vsf45 sf45_s 0 pwl(0 {vdd*0} {te+15*20n+tclkq} {vdd*0} {te+15*20n+tclkq+tedge} {vdd*1} {te+16*20n+tclkq} {vdd*1} {te+16*20n+tclkq+tedge} {vdd*0})
rsf45 sf45_s sf45 {rsrc}
vsf46 sf46_s 0 pwl(0 {vdd*0} {te+14*20n+tclkq} {vdd*0} {te+14*20n+tclkq+tedge} {vdd*1} {te+15*20n+tclkq} {vdd*1} {te+15*20n+tclkq+tedge} {vdd*0})
rsf46 sf46_s sf46 {rsrc}
vsf47 sf47_s 0 pwl(0 {vdd*0} {te+13*20n+tclkq} {vdd*0} {te+13*20n+tclkq+tedge} {vdd*1} {te+14*20n+tclkq} {vdd*1} {te+14*20n+tclkq+tedge} {vdd*0})
rsf47 sf47_s sf47 {rsrc}
vsf48 sf48_s 0 pwl(0 {vdd*0} {te+12*20n+tclkq} {vdd*0} {te+12*20n+tclkq+tedge} {vdd*1} {te+13*20n+tclkq} {vdd*1} {te+13*20n+tclkq+tedge} {vdd*0})
rsf48 sf48_s sf48 {rsrc}
vsf49 sf49_s 0 pwl(0 {vdd*0} {te+11*20n+tclkq} {vdd*0} {te+11*20n+tclkq+tedge} {vdd*1} {te+12*20n+tclkq} {vdd*1} {te+12*20n+tclkq+tedge} {vdd*0})
rsf49 sf49_s sf49 {rsrc}
vsf50 sf50_s 0 pwl(0 {vdd*0} {te+10*20n+tclkq} {vdd*0} {te+10*20n+tclkq+tedge} {vdd*1} {te+11*20n+tclkq} {vdd*1} {te+11*20n+tclkq+tedge} {vdd*0})
rsf50 sf50_s sf50 {rsrc}
vsf51 sf51_s 0 pwl(0 {vdd*0} {te+9*20n+tclkq} {vdd*0} {te+9*20n+tclkq+tedge} {vdd*1} {te+10*20n+tclkq} {vdd*1} {te+10*20n+tclkq+tedge} {vdd*0})
rsf51 sf51_s sf51 {rsrc}
vsf63 sf63_s 0 pwl(0 {vdd*0} {te+5*20n+tclkq} {vdd*0} {te+5*20n+tclkq+tedge} {vdd*1} {te+9*20n+tclkq} {vdd*1} {te+9*20n+tclkq+tedge} {vdd*0})
rsf63 sf63_s sf63 {rsrc}

* both dacs into their buffers, three columns, the bank's other hold cells and a reference column
* whose vs sits 0.2 v lower, so that its comparator stays steered and its vr follows rampf with
* the hold capacitor's gain
xdc vrl vrh sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7 sc8 sc9 sc10 sc11 sc12 sc13 sc14 sc15 sc16 sc17 sc18 sc19 sc20 sc21 sc22 sc23 sc24 sc25 sc26 sc27 sc28 sc29 sc30 sc31 tapc vdd 0 ramp_dac_coarse
xdf vfl vfh lo lo lo lo lo lo lo lo lo lo lo lo lo sf13 sf14 sf15 sf16 sf17 sf18 sf19 sf20 sf21 lo lo lo lo lo lo lo lo sf30 sf31 sf32 sf33 sf34 sf35 sf36 lo lo lo lo lo lo lo lo sf45 sf46 sf47 sf48 sf49 sf50 sf51 lo lo lo lo lo lo lo lo lo lo lo sf63 tr0 tr1 tr2 tr3 tapf vdd 0 ramp_dac_fine
xbc tapc rampc rampc ibias_bc vdd 0 ramp_buf
xbf tapf rampf rampf ibias_bf vdd 0 ramp_buf
* the rest of the bank as in benches/bank.spice, 7 hold cells and their comparators' inputs
xhb0 rampc vrb rampf hold_bank vdd 0 coarse_hold
xhb1 rampc vrb rampf hold_bank vdd 0 coarse_hold
xhb2 rampc vrb rampf hold_bank vdd 0 coarse_hold
xhb3 rampc vrb rampf hold_bank vdd 0 coarse_hold
xhb4 rampc vrb rampf hold_bank vdd 0 coarse_hold
xhb5 rampc vrb rampf hold_bank vdd 0 coarse_hold
xhb6 rampc vrb rampf hold_bank vdd 0 coarse_hold
xcvrb vrb 0 sky130_fd_pr__cap_mim_m3_1 w=10.58 l=10.58
cw_rampc rampc 0 0.5p
cw_rampf rampf 0 1p
xs31 pix31 vs31 vcl shs clp vdd 0 sampler
xh31 rampc vr31 rampf hold vdd 0 coarse_hold
xc31 vs31 vr31 out31 az1 az2 clk ibias31 vdd 0 comparator
cout31 out31 0 5f
xs16 pix16 vs16 vcl shs clp vdd 0 sampler
xh16 rampc vr16 rampf hold vdd 0 coarse_hold
xc16 vs16 vr16 out16 az1 az2 clk ibias16 vdd 0 comparator
cout16 out16 0 5f
xs1 pix1 vs1 vcl shs clp vdd 0 sampler
xh1 rampc vr1 rampf hold vdd 0 coarse_hold
xc1 vs1 vr1 out1 az1 az2 clk ibias1 vdd 0 comparator
cout1 out1 0 5f
xs_ref pix_ref vs_ref vcl shs clp vdd 0 sampler
xh_ref rampc vr_ref rampf hold vdd 0 coarse_hold
xc_ref vs_ref vr_ref out_ref az1 az2 clk ibias_ref vdd 0 comparator
cout_ref out_ref 0 5f

.control
set num_threads=1
option klu
save v(rampf) v(hold) v(vdd) v(vr_ref) v(out_ref) v(vrl_s) v(vrh_s) v(vs31) v(vr31) v(out31) v(target31) v(vs16)
save v(vr16) v(out16) v(target16) v(vs1) v(vr1) v(out1) v(target1)

* the pixel's gain and the sampler's step are not known ahead, so vs lands a few mv off its
* target. Both coarse references move by the middle column's error once the sampler has opened,
* before the coarse ramp starts, which puts vs - T(co) where corrected pixel levels would.
stop when time > 395n
* a 0.5 ns ceiling, as in the whole-circuit deck; the events set the step
tran 0.5n 1050n
meas tran vs_p find v(vs16) at=395n
meas tran v_target find v(target16) at=395n
meas tran v_rl find v(vrl_s) at=0
meas tran v_rh find v(vrh_s) at=0
let shift = vs_p - v_target
let rl_new = v_rl + shift
let rh_new = v_rh + shift
alter vrl_src = $&rl_new
alter vrh_src = $&rh_new
delete all

* the last column's trip ends the run 3 ns later
stop when time > 870n when v(out1) > 0.8
resume
let t_stop = time[length(time)-1] + 3n
if t_stop < 1050n
  delete all
  stop when time > $&t_stop
  resume
else
  let t_stop = 1050n
end

* reads fall 2.5 ns after a falling edge of clk, before that cycle's strobe: once in the cycle
* after the hold opens, and for each column in the cycle whose strobe trips its comparator
meas tran v_top max v(vdd)
let v_half = v_top/2
set s_half = $&v_half
meas tran t_edge when v(hold)=0.9 rise=1
let t_h = 20n*floor(t_edge/20n) + 22.5n
let t_fine = 20n*floor(t_edge/20n) + 150n
meas tran rf_h find v(rampf) at=t_h
meas tran vref_h find v(vr_ref) at=t_h
meas tran out2 max v(out_ref) from=t_fine
let t_end = time[length(time)-1]
let failures = 0
if t_end < t_stop - 0.1n
  echo "fine_phase: the run ended at $&t_end"
  let failures = failures + 1
end
if out2 > v_half
  echo "fine_phase: the steered reference column tripped"
  let failures = failures + 1
end

* column 31 mv: its trip must fall in its own stretch of the staircase
let t_seg31 = t_fine + 0n
let t_next31 = t_seg31 + 140n
meas tran o_fine31 find v(out31) at=t_fine
meas tran t_trip31 when v(out31)=$s_half rise=1 from=t_fine
let t_t31 = 20n*floor(t_trip31/20n) + 2.5n
meas tran vs31_h find v(vs31) at=t_h
meas tran vs31_t find v(vs31) at=t_t31
meas tran vr31_h find v(vr31) at=t_h
meas tran vr31_t find v(vr31) at=t_t31
meas tran rf31_t find v(rampf) at=t_t31
meas tran vref31_t find v(vr_ref) at=t_t31
meas tran target31 find v(target31) at=395n
let df31 = 52 - floor((t_t31 - t_seg31 + 10n)/20n)
let alpha31 = (vref31_t - vref_h)/(rf31_t - rf_h)
let placed31 = 1000*(vs31_h - target31 - shift)
* vs - vr moved by the comparator between the hold and the fine trip, against the steered
* column: the fine code reads that many lsb high
let err31 = 1000*((vs31_t - vs31_h) - ((vr31_t - vr31_h) - alpha31*(rf31_t - rf_h)))
let vs_move31 = 1000*(vs31_t - vs31_h)
if o_fine31 > v_half
  echo "fine_phase: column 31 mv was tripped at the first jump"
  let failures = failures + 1
else
  if t_trip31 < t_seg31
    echo "fine_phase: column 31 mv tripped before its stretch of the staircase"
    let failures = failures + 1
  end
  if t_trip31 > t_next31
    echo "fine_phase: column 31 mv tripped after its stretch of the staircase"
    let failures = failures + 1
  end
  if df31 > 49
    echo "fine_phase: column 31 mv tripped within two taps of its jump"
    let failures = failures + 1
  end
end

* column 16 mv: its trip must fall in its own stretch of the staircase
let t_seg16 = t_fine + 140n
let t_next16 = t_seg16 + 140n
meas tran o_fine16 find v(out16) at=t_fine
meas tran t_trip16 when v(out16)=$s_half rise=1 from=t_fine
let t_t16 = 20n*floor(t_trip16/20n) + 2.5n
meas tran vs16_h find v(vs16) at=t_h
meas tran vs16_t find v(vs16) at=t_t16
meas tran vr16_h find v(vr16) at=t_h
meas tran vr16_t find v(vr16) at=t_t16
meas tran rf16_t find v(rampf) at=t_t16
meas tran vref16_t find v(vr_ref) at=t_t16
meas tran target16 find v(target16) at=395n
let df16 = 37 - floor((t_t16 - t_seg16 + 10n)/20n)
let alpha16 = (vref16_t - vref_h)/(rf16_t - rf_h)
let placed16 = 1000*(vs16_h - target16 - shift)
* vs - vr moved by the comparator between the hold and the fine trip, against the steered
* column: the fine code reads that many lsb high
let err16 = 1000*((vs16_t - vs16_h) - ((vr16_t - vr16_h) - alpha16*(rf16_t - rf_h)))
let vs_move16 = 1000*(vs16_t - vs16_h)
if o_fine16 > v_half
  echo "fine_phase: column 16 mv was tripped at the first jump"
  let failures = failures + 1
else
  if t_trip16 < t_seg16
    echo "fine_phase: column 16 mv tripped before its stretch of the staircase"
    let failures = failures + 1
  end
  if t_trip16 > t_next16
    echo "fine_phase: column 16 mv tripped after its stretch of the staircase"
    let failures = failures + 1
  end
  if df16 > 34
    echo "fine_phase: column 16 mv tripped within two taps of its jump"
    let failures = failures + 1
  end
end

* column 1 mv: its trip must fall in its own stretch of the staircase
let t_seg1 = t_fine + 280n
let t_next1 = t_seg1 + 180n
meas tran o_fine1 find v(out1) at=t_fine
meas tran t_trip1 when v(out1)=$s_half rise=1 from=t_fine
let t_t1 = 20n*floor(t_trip1/20n) + 2.5n
meas tran vs1_h find v(vs1) at=t_h
meas tran vs1_t find v(vs1) at=t_t1
meas tran vr1_h find v(vr1) at=t_h
meas tran vr1_t find v(vr1) at=t_t1
meas tran rf1_t find v(rampf) at=t_t1
meas tran vref1_t find v(vr_ref) at=t_t1
meas tran target1 find v(target1) at=395n
let df1 = 22 - floor((t_t1 - t_seg1 + 10n)/20n)
let alpha1 = (vref1_t - vref_h)/(rf1_t - rf_h)
let placed1 = 1000*(vs1_h - target1 - shift)
* vs - vr moved by the comparator between the hold and the fine trip, against the steered
* column: the fine code reads that many lsb high
let err1 = 1000*((vs1_t - vs1_h) - ((vr1_t - vr1_h) - alpha1*(rf1_t - rf_h)))
let vs_move1 = 1000*(vs1_t - vs1_h)
if o_fine1 > v_half
  echo "fine_phase: column 1 mv was tripped at the first jump"
  let failures = failures + 1
else
  if t_trip1 < t_seg1
    echo "fine_phase: column 1 mv tripped before its stretch of the staircase"
    let failures = failures + 1
  end
  if t_trip1 > t_next1
    echo "fine_phase: column 1 mv tripped after its stretch of the staircase"
    let failures = failures + 1
  end
  if df1 > 19
    echo "fine_phase: column 1 mv tripped within two taps of its jump"
    let failures = failures + 1
  end
end

if failures = 0
  echo "fine_error_lsb = $&err31"
  echo "fine_error_lsb = $&err16"
  echo "fine_error_lsb = $&err1"
  echo "vs_move_31mv = $&vs_move31"
  echo "vs_move_16mv = $&vs_move16"
  echo "vs_move_1mv = $&vs_move1"
  echo "df_31mv = $&df31"
  echo "df_16mv = $&df16"
  echo "df_1mv = $&df1"
  echo "alpha_31mv = $&alpha31"
  echo "alpha_16mv = $&alpha16"
  echo "alpha_1mv = $&alpha1"
  echo "placed_31mv = $&placed31"
  echo "placed_16mv = $&placed16"
  echo "placed_1mv = $&placed1"
  let shift_lsb = 1000*shift
  echo "reference_shift_lsb = $&shift_lsb"
end
.endc
.end
