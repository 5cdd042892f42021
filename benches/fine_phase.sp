* fine phase replayed on one column: the hold opens at the edge that reads the coarse trip, the
* fine ramp moves 47 lsb up and then steps down on the floating vr until the comparator trips
* written by benches/make_fine_phase.py; change that script, not this deck
.include benches/sources.spice
.include benches/bank.spice
.param dvs=16m co=16 trim=8 vlow=0 tedge=0.25n rsrc=100 tclkq=0.31n te=410n
.param vheld={0.4+0.032*co+dvs-vlow} vrst=1.25 gain=0.99 vadj=0 vsig={vrst-(vcl_v-vheld)/gain+vadj}

vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
vtrim0 tr0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
vtrim1 tr1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 tr2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim3 tr3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}

* clock: rising edges at 10 ns + 20 ns n, 200 ps edges, through 50 ohm
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_s clk 50

* sample phase as the logic runs it, each strobe 0.5 ns after a rising edge; the pixel's 10 kohm
* source moves to its signal level at 260 ns
vaz1 az1_s 0 pwl(0 {vdd} 190.5n {vdd} 190.7n 0)
raz1 az1_s az1 50
vaz2 az2_s 0 pwl(0 {vdd} 210.5n {vdd} 210.7n 0)
raz2 az2_s az2 50
vclp clp_s 0 pwl(0 {vdd} 230.5n {vdd} 230.7n 0)
rclp clp_s clp 50
vshs shs_s 0 pwl(0 {vdd} 390.5n {vdd} 390.7n 0)
rshs shs_s shs 50
vpix pix_s 0 pwl(0 {vrst} 260n {vrst} 280n {vsig})
rpix pix_s pix 10k
* the held level asked for, as a node for the placement below
vtarget target 0 {vheld}
* end of the run: five cycles after the fine step that should trip
vtstop tstop 0 {te+(9+62-16-floor(dvs/1m+0.5)+6)*20n}

* the logic's outputs one clock-to-output delay after its edges, bridge-like 0.25 ns ramps.
* coarse taps: 31 until edge 0, then co+1, co (the trip), and from edge 2, which reads the trip
* and opens the hold, co-1 to co-3; from edge 5 the ramp is back at tap 31
vhold hold_s 0 pwl(0 0 {te+2*20n+tclkq} 0 {te+2*20n+tclkq+tedge} {vdd})
rhold hold_s hold {rsrc}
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
* fine taps: 16 until edge 5, 63 until edge 9, then one tap lower at each edge
vsf0 sf0_s 0 pwl(0 0 {te+71*20n+tclkq} 0 {te+71*20n+tclkq+tedge} {vdd} {te+72*20n+tclkq} {vdd} {te+72*20n+tclkq+tedge} 0)
rsf0 sf0_s sf0 {rsrc}
vsf1 sf1_s 0 pwl(0 0 {te+70*20n+tclkq} 0 {te+70*20n+tclkq+tedge} {vdd} {te+71*20n+tclkq} {vdd} {te+71*20n+tclkq+tedge} 0)
rsf1 sf1_s sf1 {rsrc}
vsf2 sf2_s 0 pwl(0 0 {te+69*20n+tclkq} 0 {te+69*20n+tclkq+tedge} {vdd} {te+70*20n+tclkq} {vdd} {te+70*20n+tclkq+tedge} 0)
rsf2 sf2_s sf2 {rsrc}
vsf3 sf3_s 0 pwl(0 0 {te+68*20n+tclkq} 0 {te+68*20n+tclkq+tedge} {vdd} {te+69*20n+tclkq} {vdd} {te+69*20n+tclkq+tedge} 0)
rsf3 sf3_s sf3 {rsrc}
vsf4 sf4_s 0 pwl(0 0 {te+67*20n+tclkq} 0 {te+67*20n+tclkq+tedge} {vdd} {te+68*20n+tclkq} {vdd} {te+68*20n+tclkq+tedge} 0)
rsf4 sf4_s sf4 {rsrc}
vsf5 sf5_s 0 pwl(0 0 {te+66*20n+tclkq} 0 {te+66*20n+tclkq+tedge} {vdd} {te+67*20n+tclkq} {vdd} {te+67*20n+tclkq+tedge} 0)
rsf5 sf5_s sf5 {rsrc}
vsf6 sf6_s 0 pwl(0 0 {te+65*20n+tclkq} 0 {te+65*20n+tclkq+tedge} {vdd} {te+66*20n+tclkq} {vdd} {te+66*20n+tclkq+tedge} 0)
rsf6 sf6_s sf6 {rsrc}
vsf7 sf7_s 0 pwl(0 0 {te+64*20n+tclkq} 0 {te+64*20n+tclkq+tedge} {vdd} {te+65*20n+tclkq} {vdd} {te+65*20n+tclkq+tedge} 0)
rsf7 sf7_s sf7 {rsrc}
vsf8 sf8_s 0 pwl(0 0 {te+63*20n+tclkq} 0 {te+63*20n+tclkq+tedge} {vdd} {te+64*20n+tclkq} {vdd} {te+64*20n+tclkq+tedge} 0)
rsf8 sf8_s sf8 {rsrc}
vsf9 sf9_s 0 pwl(0 0 {te+62*20n+tclkq} 0 {te+62*20n+tclkq+tedge} {vdd} {te+63*20n+tclkq} {vdd} {te+63*20n+tclkq+tedge} 0)
rsf9 sf9_s sf9 {rsrc}
vsf10 sf10_s 0 pwl(0 0 {te+61*20n+tclkq} 0 {te+61*20n+tclkq+tedge} {vdd} {te+62*20n+tclkq} {vdd} {te+62*20n+tclkq+tedge} 0)
rsf10 sf10_s sf10 {rsrc}
vsf11 sf11_s 0 pwl(0 0 {te+60*20n+tclkq} 0 {te+60*20n+tclkq+tedge} {vdd} {te+61*20n+tclkq} {vdd} {te+61*20n+tclkq+tedge} 0)
rsf11 sf11_s sf11 {rsrc}
vsf12 sf12_s 0 pwl(0 0 {te+59*20n+tclkq} 0 {te+59*20n+tclkq+tedge} {vdd} {te+60*20n+tclkq} {vdd} {te+60*20n+tclkq+tedge} 0)
rsf12 sf12_s sf12 {rsrc}
vsf13 sf13_s 0 pwl(0 0 {te+58*20n+tclkq} 0 {te+58*20n+tclkq+tedge} {vdd} {te+59*20n+tclkq} {vdd} {te+59*20n+tclkq+tedge} 0)
rsf13 sf13_s sf13 {rsrc}
vsf14 sf14_s 0 pwl(0 0 {te+57*20n+tclkq} 0 {te+57*20n+tclkq+tedge} {vdd} {te+58*20n+tclkq} {vdd} {te+58*20n+tclkq+tedge} 0)
rsf14 sf14_s sf14 {rsrc}
vsf15 sf15_s 0 pwl(0 0 {te+56*20n+tclkq} 0 {te+56*20n+tclkq+tedge} {vdd} {te+57*20n+tclkq} {vdd} {te+57*20n+tclkq+tedge} 0)
rsf15 sf15_s sf15 {rsrc}
vsf16 sf16_s 0 pwl(0 {vdd} {te+5*20n+tclkq} {vdd} {te+5*20n+tclkq+tedge} 0 {te+55*20n+tclkq} 0 {te+55*20n+tclkq+tedge} {vdd} {te+56*20n+tclkq} {vdd} {te+56*20n+tclkq+tedge} 0)
rsf16 sf16_s sf16 {rsrc}
vsf17 sf17_s 0 pwl(0 0 {te+54*20n+tclkq} 0 {te+54*20n+tclkq+tedge} {vdd} {te+55*20n+tclkq} {vdd} {te+55*20n+tclkq+tedge} 0)
rsf17 sf17_s sf17 {rsrc}
vsf18 sf18_s 0 pwl(0 0 {te+53*20n+tclkq} 0 {te+53*20n+tclkq+tedge} {vdd} {te+54*20n+tclkq} {vdd} {te+54*20n+tclkq+tedge} 0)
rsf18 sf18_s sf18 {rsrc}
vsf19 sf19_s 0 pwl(0 0 {te+52*20n+tclkq} 0 {te+52*20n+tclkq+tedge} {vdd} {te+53*20n+tclkq} {vdd} {te+53*20n+tclkq+tedge} 0)
rsf19 sf19_s sf19 {rsrc}
vsf20 sf20_s 0 pwl(0 0 {te+51*20n+tclkq} 0 {te+51*20n+tclkq+tedge} {vdd} {te+52*20n+tclkq} {vdd} {te+52*20n+tclkq+tedge} 0)
rsf20 sf20_s sf20 {rsrc}
vsf21 sf21_s 0 pwl(0 0 {te+50*20n+tclkq} 0 {te+50*20n+tclkq+tedge} {vdd} {te+51*20n+tclkq} {vdd} {te+51*20n+tclkq+tedge} 0)
rsf21 sf21_s sf21 {rsrc}
vsf22 sf22_s 0 pwl(0 0 {te+49*20n+tclkq} 0 {te+49*20n+tclkq+tedge} {vdd} {te+50*20n+tclkq} {vdd} {te+50*20n+tclkq+tedge} 0)
rsf22 sf22_s sf22 {rsrc}
vsf23 sf23_s 0 pwl(0 0 {te+48*20n+tclkq} 0 {te+48*20n+tclkq+tedge} {vdd} {te+49*20n+tclkq} {vdd} {te+49*20n+tclkq+tedge} 0)
rsf23 sf23_s sf23 {rsrc}
vsf24 sf24_s 0 pwl(0 0 {te+47*20n+tclkq} 0 {te+47*20n+tclkq+tedge} {vdd} {te+48*20n+tclkq} {vdd} {te+48*20n+tclkq+tedge} 0)
rsf24 sf24_s sf24 {rsrc}
vsf25 sf25_s 0 pwl(0 0 {te+46*20n+tclkq} 0 {te+46*20n+tclkq+tedge} {vdd} {te+47*20n+tclkq} {vdd} {te+47*20n+tclkq+tedge} 0)
rsf25 sf25_s sf25 {rsrc}
vsf26 sf26_s 0 pwl(0 0 {te+45*20n+tclkq} 0 {te+45*20n+tclkq+tedge} {vdd} {te+46*20n+tclkq} {vdd} {te+46*20n+tclkq+tedge} 0)
rsf26 sf26_s sf26 {rsrc}
vsf27 sf27_s 0 pwl(0 0 {te+44*20n+tclkq} 0 {te+44*20n+tclkq+tedge} {vdd} {te+45*20n+tclkq} {vdd} {te+45*20n+tclkq+tedge} 0)
rsf27 sf27_s sf27 {rsrc}
vsf28 sf28_s 0 pwl(0 0 {te+43*20n+tclkq} 0 {te+43*20n+tclkq+tedge} {vdd} {te+44*20n+tclkq} {vdd} {te+44*20n+tclkq+tedge} 0)
rsf28 sf28_s sf28 {rsrc}
vsf29 sf29_s 0 pwl(0 0 {te+42*20n+tclkq} 0 {te+42*20n+tclkq+tedge} {vdd} {te+43*20n+tclkq} {vdd} {te+43*20n+tclkq+tedge} 0)
rsf29 sf29_s sf29 {rsrc}
vsf30 sf30_s 0 pwl(0 0 {te+41*20n+tclkq} 0 {te+41*20n+tclkq+tedge} {vdd} {te+42*20n+tclkq} {vdd} {te+42*20n+tclkq+tedge} 0)
rsf30 sf30_s sf30 {rsrc}
vsf31 sf31_s 0 pwl(0 0 {te+40*20n+tclkq} 0 {te+40*20n+tclkq+tedge} {vdd} {te+41*20n+tclkq} {vdd} {te+41*20n+tclkq+tedge} 0)
rsf31 sf31_s sf31 {rsrc}
vsf32 sf32_s 0 pwl(0 0 {te+39*20n+tclkq} 0 {te+39*20n+tclkq+tedge} {vdd} {te+40*20n+tclkq} {vdd} {te+40*20n+tclkq+tedge} 0)
rsf32 sf32_s sf32 {rsrc}
vsf33 sf33_s 0 pwl(0 0 {te+38*20n+tclkq} 0 {te+38*20n+tclkq+tedge} {vdd} {te+39*20n+tclkq} {vdd} {te+39*20n+tclkq+tedge} 0)
rsf33 sf33_s sf33 {rsrc}
vsf34 sf34_s 0 pwl(0 0 {te+37*20n+tclkq} 0 {te+37*20n+tclkq+tedge} {vdd} {te+38*20n+tclkq} {vdd} {te+38*20n+tclkq+tedge} 0)
rsf34 sf34_s sf34 {rsrc}
vsf35 sf35_s 0 pwl(0 0 {te+36*20n+tclkq} 0 {te+36*20n+tclkq+tedge} {vdd} {te+37*20n+tclkq} {vdd} {te+37*20n+tclkq+tedge} 0)
rsf35 sf35_s sf35 {rsrc}
vsf36 sf36_s 0 pwl(0 0 {te+35*20n+tclkq} 0 {te+35*20n+tclkq+tedge} {vdd} {te+36*20n+tclkq} {vdd} {te+36*20n+tclkq+tedge} 0)
rsf36 sf36_s sf36 {rsrc}
vsf37 sf37_s 0 pwl(0 0 {te+34*20n+tclkq} 0 {te+34*20n+tclkq+tedge} {vdd} {te+35*20n+tclkq} {vdd} {te+35*20n+tclkq+tedge} 0)
rsf37 sf37_s sf37 {rsrc}
vsf38 sf38_s 0 pwl(0 0 {te+33*20n+tclkq} 0 {te+33*20n+tclkq+tedge} {vdd} {te+34*20n+tclkq} {vdd} {te+34*20n+tclkq+tedge} 0)
rsf38 sf38_s sf38 {rsrc}
vsf39 sf39_s 0 pwl(0 0 {te+32*20n+tclkq} 0 {te+32*20n+tclkq+tedge} {vdd} {te+33*20n+tclkq} {vdd} {te+33*20n+tclkq+tedge} 0)
rsf39 sf39_s sf39 {rsrc}
vsf40 sf40_s 0 pwl(0 0 {te+31*20n+tclkq} 0 {te+31*20n+tclkq+tedge} {vdd} {te+32*20n+tclkq} {vdd} {te+32*20n+tclkq+tedge} 0)
rsf40 sf40_s sf40 {rsrc}
vsf41 sf41_s 0 pwl(0 0 {te+30*20n+tclkq} 0 {te+30*20n+tclkq+tedge} {vdd} {te+31*20n+tclkq} {vdd} {te+31*20n+tclkq+tedge} 0)
rsf41 sf41_s sf41 {rsrc}
vsf42 sf42_s 0 pwl(0 0 {te+29*20n+tclkq} 0 {te+29*20n+tclkq+tedge} {vdd} {te+30*20n+tclkq} {vdd} {te+30*20n+tclkq+tedge} 0)
rsf42 sf42_s sf42 {rsrc}
vsf43 sf43_s 0 pwl(0 0 {te+28*20n+tclkq} 0 {te+28*20n+tclkq+tedge} {vdd} {te+29*20n+tclkq} {vdd} {te+29*20n+tclkq+tedge} 0)
rsf43 sf43_s sf43 {rsrc}
vsf44 sf44_s 0 pwl(0 0 {te+27*20n+tclkq} 0 {te+27*20n+tclkq+tedge} {vdd} {te+28*20n+tclkq} {vdd} {te+28*20n+tclkq+tedge} 0)
rsf44 sf44_s sf44 {rsrc}
vsf45 sf45_s 0 pwl(0 0 {te+26*20n+tclkq} 0 {te+26*20n+tclkq+tedge} {vdd} {te+27*20n+tclkq} {vdd} {te+27*20n+tclkq+tedge} 0)
rsf45 sf45_s sf45 {rsrc}
vsf46 sf46_s 0 pwl(0 0 {te+25*20n+tclkq} 0 {te+25*20n+tclkq+tedge} {vdd} {te+26*20n+tclkq} {vdd} {te+26*20n+tclkq+tedge} 0)
rsf46 sf46_s sf46 {rsrc}
vsf47 sf47_s 0 pwl(0 0 {te+24*20n+tclkq} 0 {te+24*20n+tclkq+tedge} {vdd} {te+25*20n+tclkq} {vdd} {te+25*20n+tclkq+tedge} 0)
rsf47 sf47_s sf47 {rsrc}
vsf48 sf48_s 0 pwl(0 0 {te+23*20n+tclkq} 0 {te+23*20n+tclkq+tedge} {vdd} {te+24*20n+tclkq} {vdd} {te+24*20n+tclkq+tedge} 0)
rsf48 sf48_s sf48 {rsrc}
vsf49 sf49_s 0 pwl(0 0 {te+22*20n+tclkq} 0 {te+22*20n+tclkq+tedge} {vdd} {te+23*20n+tclkq} {vdd} {te+23*20n+tclkq+tedge} 0)
rsf49 sf49_s sf49 {rsrc}
vsf50 sf50_s 0 pwl(0 0 {te+21*20n+tclkq} 0 {te+21*20n+tclkq+tedge} {vdd} {te+22*20n+tclkq} {vdd} {te+22*20n+tclkq+tedge} 0)
rsf50 sf50_s sf50 {rsrc}
vsf51 sf51_s 0 pwl(0 0 {te+20*20n+tclkq} 0 {te+20*20n+tclkq+tedge} {vdd} {te+21*20n+tclkq} {vdd} {te+21*20n+tclkq+tedge} 0)
rsf51 sf51_s sf51 {rsrc}
vsf52 sf52_s 0 pwl(0 0 {te+19*20n+tclkq} 0 {te+19*20n+tclkq+tedge} {vdd} {te+20*20n+tclkq} {vdd} {te+20*20n+tclkq+tedge} 0)
rsf52 sf52_s sf52 {rsrc}
vsf53 sf53_s 0 pwl(0 0 {te+18*20n+tclkq} 0 {te+18*20n+tclkq+tedge} {vdd} {te+19*20n+tclkq} {vdd} {te+19*20n+tclkq+tedge} 0)
rsf53 sf53_s sf53 {rsrc}
vsf54 sf54_s 0 pwl(0 0 {te+17*20n+tclkq} 0 {te+17*20n+tclkq+tedge} {vdd} {te+18*20n+tclkq} {vdd} {te+18*20n+tclkq+tedge} 0)
rsf54 sf54_s sf54 {rsrc}
vsf55 sf55_s 0 pwl(0 0 {te+16*20n+tclkq} 0 {te+16*20n+tclkq+tedge} {vdd} {te+17*20n+tclkq} {vdd} {te+17*20n+tclkq+tedge} 0)
rsf55 sf55_s sf55 {rsrc}
vsf56 sf56_s 0 pwl(0 0 {te+15*20n+tclkq} 0 {te+15*20n+tclkq+tedge} {vdd} {te+16*20n+tclkq} {vdd} {te+16*20n+tclkq+tedge} 0)
rsf56 sf56_s sf56 {rsrc}
vsf57 sf57_s 0 pwl(0 0 {te+14*20n+tclkq} 0 {te+14*20n+tclkq+tedge} {vdd} {te+15*20n+tclkq} {vdd} {te+15*20n+tclkq+tedge} 0)
rsf57 sf57_s sf57 {rsrc}
vsf58 sf58_s 0 pwl(0 0 {te+13*20n+tclkq} 0 {te+13*20n+tclkq+tedge} {vdd} {te+14*20n+tclkq} {vdd} {te+14*20n+tclkq+tedge} 0)
rsf58 sf58_s sf58 {rsrc}
vsf59 sf59_s 0 pwl(0 0 {te+12*20n+tclkq} 0 {te+12*20n+tclkq+tedge} {vdd} {te+13*20n+tclkq} {vdd} {te+13*20n+tclkq+tedge} 0)
rsf59 sf59_s sf59 {rsrc}
vsf60 sf60_s 0 pwl(0 0 {te+11*20n+tclkq} 0 {te+11*20n+tclkq+tedge} {vdd} {te+12*20n+tclkq} {vdd} {te+12*20n+tclkq+tedge} 0)
rsf60 sf60_s sf60 {rsrc}
vsf61 sf61_s 0 pwl(0 0 {te+10*20n+tclkq} 0 {te+10*20n+tclkq+tedge} {vdd} {te+11*20n+tclkq} {vdd} {te+11*20n+tclkq+tedge} 0)
rsf61 sf61_s sf61 {rsrc}
vsf62 sf62_s 0 pwl(0 0 {te+9*20n+tclkq} 0 {te+9*20n+tclkq+tedge} {vdd} {te+10*20n+tclkq} {vdd} {te+10*20n+tclkq+tedge} 0)
rsf62 sf62_s sf62 {rsrc}
vsf63 sf63_s 0 pwl(0 0 {te+5*20n+tclkq} 0 {te+5*20n+tclkq+tedge} {vdd} {te+9*20n+tclkq} {vdd} {te+9*20n+tclkq+tedge} 0)
rsf63 sf63_s sf63 {rsrc}

* both dacs into their buffers, the bank, and one column
xdc vrl vrh sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7 sc8 sc9 sc10 sc11 sc12 sc13 sc14 sc15 sc16 sc17 sc18 sc19 sc20 sc21 sc22 sc23 sc24 sc25 sc26 sc27 sc28 sc29 sc30 sc31 tapc vdd 0 ramp_dac_coarse
xdf vfl vfh sf0 sf1 sf2 sf3 sf4 sf5 sf6 sf7 sf8 sf9 sf10 sf11 sf12 sf13 sf14 sf15 sf16 sf17 sf18 sf19 sf20 sf21 sf22 sf23 sf24 sf25 sf26 sf27 sf28 sf29 sf30 sf31 sf32 sf33 sf34 sf35 sf36 sf37 sf38 sf39 sf40 sf41 sf42 sf43 sf44 sf45 sf46 sf47 sf48 sf49 sf50 sf51 sf52 sf53 sf54 sf55 sf56 sf57 sf58 sf59 sf60 sf61 sf62 sf63 tr0 tr1 tr2 tr3 tapf vdd 0 ramp_dac_fine
xbc tapc rampc rampc ibias_bc vdd 0 ramp_buf
xbf tapf rampf rampf ibias_bf vdd 0 ramp_buf
* the bank sits on avdd: a node named like the vdd parameter becomes that parameter two subcircuit
* levels down under the HSPICE-compatible mode, and the bank's cells would float
vbank avdd vdd 0
xbank rampc rampf hold avdd 0 bank
xs pix vs vcl shs clp vdd 0 sampler
xh rampc vr rampf hold vdd 0 coarse_hold
xc vs vr out az1 az2 clk ibias_cmp vdd 0 comparator
cout out 0 5f

.control
set num_threads=1
option klu
save v(vs) v(vr) v(rampf) v(out) v(hold) v(target) v(tstop) v(vdd)

* a short run of the sample phase corrects the pixel level, so that vs lands at T(co) + dvs
tran 0.5n 400n
meas tran vs_p find v(vs) at=395n
meas tran v_target find v(target) at=395n
meas tran t_stop find v(tstop) at=395n
set s_target = $&v_target
let adj = (v_target - vs_p)/0.99
set s_adj = $&adj
set s_stop = $&t_stop
alterparam vadj = $s_adj
reset
tran 0.2n $s_stop

* reads fall 2.5 ns after a falling edge of clk, before that cycle's strobe: once in the cycle
* after the hold opens, and in the cycle whose strobe trips the comparator in the fine phase
meas tran v_top max v(vdd)
meas tran t_edge when v(hold)=0.9 rise=1
let t_h = 20n*floor(t_edge/20n) + 22.5n
let t_fine = 20n*floor(t_edge/20n) + 150n
meas tran vs_h find v(vs) at=t_h
meas tran vr_h find v(vr) at=t_h
meas tran rf_h find v(rampf) at=t_h
let v_half = v_top/2
set s_half = $&v_half
meas tran t_trip when v(out)=$s_half rise=1 from=t_fine
let t_t = 20n*floor(t_trip/20n) + 2.5n
meas tran vs_t find v(vs) at=t_t
meas tran vr_t find v(vr) at=t_t
meas tran rf_t find v(rampf) at=t_t
let df = 63 - floor((t_t - t_fine + 10n)/20n)
set s_vs_h = $&vs_h
set s_vs_t = $&vs_t
set s_vr_h = $&vr_h
set s_vr_t = $&vr_t
set s_rf_h = $&rf_h
set s_rf_t = $&rf_t
set s_t_h = $&t_h
set s_t_t = $&t_t
set s_t_fine = $&t_fine
set s_df = $&df
set s_trip = $&t_trip
let placed = 1000*(vs_h - $s_target)
set s_placed = $&placed

* the same replay with vs 0.2 v lower, so that the comparator stays steered and never trips;
* its vr then follows rampf with the reference gain of the hold capacitor
alterparam vlow = 0.2
reset
tran 0.2n $s_stop
meas tran vr2_h find v(vr) at=$s_t_h
meas tran rf2_h find v(rampf) at=$s_t_h
meas tran vr2_t find v(vr) at=$s_t_t
meas tran rf2_t find v(rampf) at=$s_t_t
meas tran out2 max v(out) from=$s_t_fine
let alpha = (vr2_t - vr2_h)/(rf2_t - rf2_h)

* vs - vr moved by the comparator between the hold and the fine trip, against the steered run:
* the fine code reads that many lsb high
let err = 1000*(($s_vs_t - $s_vs_h) - (($s_vr_t - $s_vr_h) - alpha*($s_rf_t - $s_rf_h)))
let vs_move = 1000*($s_vs_t - $s_vs_h)
if $s_trip > $s_t_fine
  if out2 < $s_half
    echo "fine_error_lsb = $&err"
    echo "vs_move_lsb = $&vs_move"
    echo "df = $s_df"
    echo "alpha = $&alpha"
    echo "placed_lsb = $s_placed"
  else
    echo "fine_phase: the steered reference run tripped"
  end
else
  echo "fine_phase: no trip in the fine phase"
end
.endc
.end
