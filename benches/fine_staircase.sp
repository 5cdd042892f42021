* ten columns on the fine chain: the fine dac cell and buffer, each column's hold open on its cj,
* vs and vr floating, the taps stepped once a cycle through the read step, then held while the
* fine references ramp slowly through it
* written by benches/make_fine_staircase.py; change that script, not this deck
.include benches/sources.spice
* 10 fs at every node and a looser charge tolerance take a quarter off the run and move
* resolution_lsb by less than 0.002 lsb at tt and ss_m20
.options chgtol=3e-14 rshunt=1e14
.param co=16 trim=8 tedge=0.25n rsrc=100 tclkq=0.31n te=410n
.param vrst=1.25 gain=0.99
.param vheld0={0.4+0.032*co+15.6400m} vsig0={vrst-(vcl_v-vheld0)/gain}
.param vheld1={0.4+0.032*co+15.7200m} vsig1={vrst-(vcl_v-vheld1)/gain}
.param vheld2={0.4+0.032*co+15.8000m} vsig2={vrst-(vcl_v-vheld2)/gain}
.param vheld3={0.4+0.032*co+15.8800m} vsig3={vrst-(vcl_v-vheld3)/gain}
.param vheld4={0.4+0.032*co+15.9600m} vsig4={vrst-(vcl_v-vheld4)/gain}
.param vheld5={0.4+0.032*co+16.0400m} vsig5={vrst-(vcl_v-vheld5)/gain}
.param vheld6={0.4+0.032*co+16.1200m} vsig6={vrst-(vcl_v-vheld6)/gain}
.param vheld7={0.4+0.032*co+16.2000m} vsig7={vrst-(vcl_v-vheld7)/gain}
.param vheld8={0.4+0.032*co+16.2800m} vsig8={vrst-(vcl_v-vheld8)/gain}
.param vheld9={0.4+0.032*co+16.3600m} vsig9={vrst-(vcl_v-vheld9)/gain}

vdd vdd 0 {vdd}
vlo lo 0 0
vtrim0 tr0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
vtrim1 tr1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 tr2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim3 tr3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
* one bias line a column, as ibias_cmp
icmp1 vdd ibias_cmp1 10u
rcmp1 vdd ibias_cmp1 10meg
icmp2 vdd ibias_cmp2 10u
rcmp2 vdd ibias_cmp2 10meg
icmp3 vdd ibias_cmp3 10u
rcmp3 vdd ibias_cmp3 10meg
icmp4 vdd ibias_cmp4 10u
rcmp4 vdd ibias_cmp4 10meg
icmp5 vdd ibias_cmp5 10u
rcmp5 vdd ibias_cmp5 10meg
icmp6 vdd ibias_cmp6 10u
rcmp6 vdd ibias_cmp6 10meg
icmp7 vdd ibias_cmp7 10u
rcmp7 vdd ibias_cmp7 10meg
icmp8 vdd ibias_cmp8 10u
rcmp8 vdd ibias_cmp8 10meg
icmp9 vdd ibias_cmp9 10u
rcmp9 vdd ibias_cmp9 10meg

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
vpix0 pix0_s 0 pwl(0 {vrst} 260n {vrst} 280n {vsig0})
rpix0 pix0_s pix0 10k
vpix1 pix1_s 0 pwl(0 {vrst} 260n {vrst} 280n {vsig1})
rpix1 pix1_s pix1 10k
vpix2 pix2_s 0 pwl(0 {vrst} 260n {vrst} 280n {vsig2})
rpix2 pix2_s pix2 10k
vpix3 pix3_s 0 pwl(0 {vrst} 260n {vrst} 280n {vsig3})
rpix3 pix3_s pix3 10k
vpix4 pix4_s 0 pwl(0 {vrst} 260n {vrst} 280n {vsig4})
rpix4 pix4_s pix4 10k
vpix5 pix5_s 0 pwl(0 {vrst} 260n {vrst} 280n {vsig5})
rpix5 pix5_s pix5 10k
vpix6 pix6_s 0 pwl(0 {vrst} 260n {vrst} 280n {vsig6})
rpix6 pix6_s pix6 10k
vpix7 pix7_s 0 pwl(0 {vrst} 260n {vrst} 280n {vsig7})
rpix7 pix7_s pix7 10k
vpix8 pix8_s 0 pwl(0 {vrst} 260n {vrst} 280n {vsig8})
rpix8 pix8_s pix8 10k
vpix9 pix9_s 0 pwl(0 {vrst} 260n {vrst} 280n {vsig9})
rpix9 pix9_s pix9 10k
* the middle of the held levels asked for, as a node for the placement below
vtarget target 0 {0.4+0.032*co+16m}

* the logic's outputs one clock-to-output delay after its edges, bridge-like 0.25 ns ramps.
* coarse taps: 31 until edge 0, then co+1, co (the trip), and from edge 2, which reads the trip
* and opens every column's hold, co-1 to co-3; from edge 5 the ramp is back at tap 31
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
* fine taps: 16 until edge 5, 63 until edge 9, then 35 down to 29 one tap a cycle; 3 times
* a cycle on 63 and 35 down to 32; a cycle on 63 at edge 31, then tap 32 to the end
vsf16 sf16_s 0 pwl(0 {vdd*1} {te+5*20n+tclkq} {vdd*1} {te+5*20n+tclkq+tedge} {vdd*0})
rsf16 sf16_s sf16 {rsrc}
vsf29 sf29_s 0 pwl(0 {vdd*0} {te+15*20n+tclkq} {vdd*0} {te+15*20n+tclkq+tedge} {vdd*1} {te+16*20n+tclkq} {vdd*1} {te+16*20n+tclkq+tedge} {vdd*0})
rsf29 sf29_s sf29 {rsrc}
vsf30 sf30_s 0 pwl(0 {vdd*0} {te+14*20n+tclkq} {vdd*0} {te+14*20n+tclkq+tedge} {vdd*1} {te+15*20n+tclkq} {vdd*1} {te+15*20n+tclkq+tedge} {vdd*0})
rsf30 sf30_s sf30 {rsrc}
vsf31 sf31_s 0 pwl(0 {vdd*0} {te+13*20n+tclkq} {vdd*0} {te+13*20n+tclkq+tedge} {vdd*1} {te+14*20n+tclkq} {vdd*1} {te+14*20n+tclkq+tedge} {vdd*0})
rsf31 sf31_s sf31 {rsrc}
vsf32 sf32_s 0 pwl(0 {vdd*0} {te+12*20n+tclkq} {vdd*0} {te+12*20n+tclkq+tedge} {vdd*1} {te+13*20n+tclkq} {vdd*1} {te+13*20n+tclkq+tedge} {vdd*0} {te+20*20n+tclkq} {vdd*0} {te+20*20n+tclkq+tedge} {vdd*1} {te+21*20n+tclkq} {vdd*1} {te+21*20n+tclkq+tedge} {vdd*0} {te+25*20n+tclkq} {vdd*0} {te+25*20n+tclkq+tedge} {vdd*1} {te+26*20n+tclkq} {vdd*1} {te+26*20n+tclkq+tedge} {vdd*0} {te+30*20n+tclkq} {vdd*0} {te+30*20n+tclkq+tedge} {vdd*1} {te+31*20n+tclkq} {vdd*1} {te+31*20n+tclkq+tedge} {vdd*0} {te+32*20n+tclkq} {vdd*0} {te+32*20n+tclkq+tedge} {vdd*1})
rsf32 sf32_s sf32 {rsrc}
vsf33 sf33_s 0 pwl(0 {vdd*0} {te+11*20n+tclkq} {vdd*0} {te+11*20n+tclkq+tedge} {vdd*1} {te+12*20n+tclkq} {vdd*1} {te+12*20n+tclkq+tedge} {vdd*0} {te+19*20n+tclkq} {vdd*0} {te+19*20n+tclkq+tedge} {vdd*1} {te+20*20n+tclkq} {vdd*1} {te+20*20n+tclkq+tedge} {vdd*0} {te+24*20n+tclkq} {vdd*0} {te+24*20n+tclkq+tedge} {vdd*1} {te+25*20n+tclkq} {vdd*1} {te+25*20n+tclkq+tedge} {vdd*0} {te+29*20n+tclkq} {vdd*0} {te+29*20n+tclkq+tedge} {vdd*1} {te+30*20n+tclkq} {vdd*1} {te+30*20n+tclkq+tedge} {vdd*0})
rsf33 sf33_s sf33 {rsrc}
vsf34 sf34_s 0 pwl(0 {vdd*0} {te+10*20n+tclkq} {vdd*0} {te+10*20n+tclkq+tedge} {vdd*1} {te+11*20n+tclkq} {vdd*1} {te+11*20n+tclkq+tedge} {vdd*0} {te+18*20n+tclkq} {vdd*0} {te+18*20n+tclkq+tedge} {vdd*1} {te+19*20n+tclkq} {vdd*1} {te+19*20n+tclkq+tedge} {vdd*0} {te+23*20n+tclkq} {vdd*0} {te+23*20n+tclkq+tedge} {vdd*1} {te+24*20n+tclkq} {vdd*1} {te+24*20n+tclkq+tedge} {vdd*0} {te+28*20n+tclkq} {vdd*0} {te+28*20n+tclkq+tedge} {vdd*1} {te+29*20n+tclkq} {vdd*1} {te+29*20n+tclkq+tedge} {vdd*0})
rsf34 sf34_s sf34 {rsrc}
vsf35 sf35_s 0 pwl(0 {vdd*0} {te+9*20n+tclkq} {vdd*0} {te+9*20n+tclkq+tedge} {vdd*1} {te+10*20n+tclkq} {vdd*1} {te+10*20n+tclkq+tedge} {vdd*0} {te+17*20n+tclkq} {vdd*0} {te+17*20n+tclkq+tedge} {vdd*1} {te+18*20n+tclkq} {vdd*1} {te+18*20n+tclkq+tedge} {vdd*0} {te+22*20n+tclkq} {vdd*0} {te+22*20n+tclkq+tedge} {vdd*1} {te+23*20n+tclkq} {vdd*1} {te+23*20n+tclkq+tedge} {vdd*0} {te+27*20n+tclkq} {vdd*0} {te+27*20n+tclkq+tedge} {vdd*1} {te+28*20n+tclkq} {vdd*1} {te+28*20n+tclkq+tedge} {vdd*0})
rsf35 sf35_s sf35 {rsrc}
vsf63 sf63_s 0 pwl(0 {vdd*0} {te+5*20n+tclkq} {vdd*0} {te+5*20n+tclkq+tedge} {vdd*1} {te+9*20n+tclkq} {vdd*1} {te+9*20n+tclkq+tedge} {vdd*0} {te+16*20n+tclkq} {vdd*0} {te+16*20n+tclkq+tedge} {vdd*1} {te+17*20n+tclkq} {vdd*1} {te+17*20n+tclkq+tedge} {vdd*0} {te+21*20n+tclkq} {vdd*0} {te+21*20n+tclkq+tedge} {vdd*1} {te+22*20n+tclkq} {vdd*1} {te+22*20n+tclkq+tedge} {vdd*0} {te+26*20n+tclkq} {vdd*0} {te+26*20n+tclkq+tedge} {vdd*1} {te+27*20n+tclkq} {vdd*1} {te+27*20n+tclkq+tedge} {vdd*0} {te+31*20n+tclkq} {vdd*0} {te+31*20n+tclkq+tedge} {vdd*1} {te+32*20n+tclkq} {vdd*1} {te+32*20n+tclkq+tedge} {vdd*0})
rsf63 sf63_s sf63 {rsrc}
* record markers: the selected fine tap in units of 10 mv, and the phase
vmark_tap mark_tap 0 pwl(0 0.16 {te+5*20n+tclkq} 0.16 {te+5*20n+tclkq+tedge} 0.63 {te+9*20n+tclkq} 0.63 {te+9*20n+tclkq+tedge} 0.35 {te+10*20n+tclkq} 0.35 {te+10*20n+tclkq+tedge} 0.34 {te+11*20n+tclkq} 0.34 {te+11*20n+tclkq+tedge} 0.33 {te+12*20n+tclkq} 0.33 {te+12*20n+tclkq+tedge} 0.32 {te+13*20n+tclkq} 0.32 {te+13*20n+tclkq+tedge} 0.31 {te+14*20n+tclkq} 0.31 {te+14*20n+tclkq+tedge} 0.3 {te+15*20n+tclkq} 0.3 {te+15*20n+tclkq+tedge} 0.29 {te+16*20n+tclkq} 0.29 {te+16*20n+tclkq+tedge} 0.63 {te+17*20n+tclkq} 0.63 {te+17*20n+tclkq+tedge} 0.35 {te+18*20n+tclkq} 0.35 {te+18*20n+tclkq+tedge} 0.34 {te+19*20n+tclkq} 0.34 {te+19*20n+tclkq+tedge} 0.33 {te+20*20n+tclkq} 0.33 {te+20*20n+tclkq+tedge} 0.32 {te+21*20n+tclkq} 0.32 {te+21*20n+tclkq+tedge} 0.63 {te+22*20n+tclkq} 0.63 {te+22*20n+tclkq+tedge} 0.35 {te+23*20n+tclkq} 0.35 {te+23*20n+tclkq+tedge} 0.34 {te+24*20n+tclkq} 0.34 {te+24*20n+tclkq+tedge} 0.33 {te+25*20n+tclkq} 0.33 {te+25*20n+tclkq+tedge} 0.32 {te+26*20n+tclkq} 0.32 {te+26*20n+tclkq+tedge} 0.63 {te+27*20n+tclkq} 0.63 {te+27*20n+tclkq+tedge} 0.35 {te+28*20n+tclkq} 0.35 {te+28*20n+tclkq+tedge} 0.34 {te+29*20n+tclkq} 0.34 {te+29*20n+tclkq+tedge} 0.33 {te+30*20n+tclkq} 0.33 {te+30*20n+tclkq+tedge} 0.32 {te+31*20n+tclkq} 0.32 {te+31*20n+tclkq+tedge} 0.63 {te+32*20n+tclkq} 0.63 {te+32*20n+tclkq+tedge} 0.32)
rmark_tap mark_tap 0 1k
vmark_phase mark_phase 0 pwl(0 0 {te+9*20n+tclkq} 0 {te+9*20n+tclkq+tedge} 1 {te+31*20n+tclkq} 1 {te+31*20n+tclkq+tedge} 2)
rmark_phase mark_phase 0 1k

* fine references: each of the 3 staircases starts with the references a little lower,
* which moves every column's overdrive at tap 32 up by 0.0267 lsb more; on the
* settled pass they start higher and ramp down over 8 cycles, about 3.5 mv/us
vfl_offset vfl_dac vfl pwl(0 0m {te+21*20n+tclkq} 0m {te+21*20n+tclkq+tedge} -0.0283688m {te+26*20n+tclkq} -0.0283688m {te+26*20n+tclkq+tedge} -0.0567376m {te+31*20n+tclkq} -0.0567376m {te+31*20n+tclkq+tedge} 0.425532m {te+34*20n+tclkq} 0.425532m {te+42*20n+tclkq} -0.12766m)
vfh_offset vfh_dac vfh pwl(0 0m {te+21*20n+tclkq} 0m {te+21*20n+tclkq+tedge} -0.0283688m {te+26*20n+tclkq} -0.0283688m {te+26*20n+tclkq+tedge} -0.0567376m {te+31*20n+tclkq} -0.0567376m {te+31*20n+tclkq+tedge} 0.425532m {te+34*20n+tclkq} 0.425532m {te+42*20n+tclkq} -0.12766m)

* both dacs into their buffers and ten columns on one hold line: the column and the bank's nine,
* each a whole column here with its own pixel level, all tripping on coarse step co
xdc vrl vrh sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7 sc8 sc9 sc10 sc11 sc12 sc13 sc14 sc15 sc16 sc17 sc18 sc19 sc20 sc21 sc22 sc23 sc24 sc25 sc26 sc27 sc28 sc29 sc30 sc31 tapc vdd 0 ramp_dac_coarse
xdf vfl_dac vfh_dac lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo sf16 lo lo lo lo lo lo lo lo lo lo lo lo sf29 sf30 sf31 sf32 sf33 sf34 sf35 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo sf63 tr0 tr1 tr2 tr3 tapf vdd 0 ramp_dac_fine
xbc tapc rampc rampc ibias_bc vdd 0 ramp_buf
xbf tapf rampf rampf ibias_bf vdd 0 ramp_buf
* the bank's wiring, as in benches/bank.spice
cw_rampc rampc 0 0.5p
cw_rampf rampf 0 1p
xs0 pix0 vs0 vcl shs clp vdd 0 sampler
xh0 rampc vr0 rampf hold vdd 0 coarse_hold
xc0 vs0 vr0 out0 az1 az2 clk ibias_cmp vdd 0 comparator
cout0 out0 0 5f
xs1 pix1 vs1 vcl shs clp vdd 0 sampler
xh1 rampc vr1 rampf hold vdd 0 coarse_hold
xc1 vs1 vr1 out1 az1 az2 clk ibias_cmp1 vdd 0 comparator
cout1 out1 0 5f
xs2 pix2 vs2 vcl shs clp vdd 0 sampler
xh2 rampc vr2 rampf hold vdd 0 coarse_hold
xc2 vs2 vr2 out2 az1 az2 clk ibias_cmp2 vdd 0 comparator
cout2 out2 0 5f
xs3 pix3 vs3 vcl shs clp vdd 0 sampler
xh3 rampc vr3 rampf hold vdd 0 coarse_hold
xc3 vs3 vr3 out3 az1 az2 clk ibias_cmp3 vdd 0 comparator
cout3 out3 0 5f
xs4 pix4 vs4 vcl shs clp vdd 0 sampler
xh4 rampc vr4 rampf hold vdd 0 coarse_hold
xc4 vs4 vr4 out4 az1 az2 clk ibias_cmp4 vdd 0 comparator
cout4 out4 0 5f
xs5 pix5 vs5 vcl shs clp vdd 0 sampler
xh5 rampc vr5 rampf hold vdd 0 coarse_hold
xc5 vs5 vr5 out5 az1 az2 clk ibias_cmp5 vdd 0 comparator
cout5 out5 0 5f
xs6 pix6 vs6 vcl shs clp vdd 0 sampler
xh6 rampc vr6 rampf hold vdd 0 coarse_hold
xc6 vs6 vr6 out6 az1 az2 clk ibias_cmp6 vdd 0 comparator
cout6 out6 0 5f
xs7 pix7 vs7 vcl shs clp vdd 0 sampler
xh7 rampc vr7 rampf hold vdd 0 coarse_hold
xc7 vs7 vr7 out7 az1 az2 clk ibias_cmp7 vdd 0 comparator
cout7 out7 0 5f
xs8 pix8 vs8 vcl shs clp vdd 0 sampler
xh8 rampc vr8 rampf hold vdd 0 coarse_hold
xc8 vs8 vr8 out8 az1 az2 clk ibias_cmp8 vdd 0 comparator
cout8 out8 0 5f
xs9 pix9 vs9 vcl shs clp vdd 0 sampler
xh9 rampc vr9 rampf hold vdd 0 coarse_hold
xc9 vs9 vr9 out9 az1 az2 clk ibias_cmp9 vdd 0 comparator
cout9 out9 0 5f

.control
set num_threads=1
set wr_singlescale
option klu
save v(clk) v(mark_tap) v(mark_phase) v(vfl_dac) v(target) v(rampf) v(vrl_s) v(vrh_s) v(vfl_s) v(vfh_s) v(vs0) v(vr0)
save v(out0) v(vs1) v(vr1) v(out1) v(vs2) v(vr2) v(out2) v(vs3) v(vr3) v(out3) v(vs4) v(vr4)
save v(out4) v(vs5) v(vr5) v(out5) v(vs6) v(vr6) v(out6) v(vs7) v(vr7) v(out7) v(vs8) v(vr8)
save v(out8) v(vs9) v(vr9) v(out9)

* the pixel's gain and the sampler's step are not known ahead, so the held levels land a few mv
* off. Both coarse references move by the middle's error once the samplers have opened, before
* the coarse ramp starts, which puts the held levels where corrected pixel levels would.
stop when time > 395n
tran 0.5n 1250n
meas tran vs_p0 find v(vs0) at=395n
meas tran vs_p1 find v(vs1) at=395n
meas tran vs_p2 find v(vs2) at=395n
meas tran vs_p3 find v(vs3) at=395n
meas tran vs_p4 find v(vs4) at=395n
meas tran vs_p5 find v(vs5) at=395n
meas tran vs_p6 find v(vs6) at=395n
meas tran vs_p7 find v(vs7) at=395n
meas tran vs_p8 find v(vs8) at=395n
meas tran vs_p9 find v(vs9) at=395n
meas tran v_target find v(target) at=395n
meas tran v_rl find v(vrl_s) at=0
meas tran v_rh find v(vrh_s) at=0
let shift = (vs_p0 + vs_p1 + vs_p2 + vs_p3 + vs_p4 + vs_p5 + vs_p6 + vs_p7 + vs_p8 + vs_p9)/10 - v_target
let rl_new = v_rl + shift
let rh_new = v_rh + shift
alter vrl_src = $&rl_new
alter vrh_src = $&rh_new
delete all

* the held level and the fine step are known once rampf sits on tap 63: both fine references
* move so that the middle column's settled overdrive at tap 32 is zero
stop when time > 565n
resume
meas tran rf_16 find v(rampf) at=502.5n
meas tran rf_63 find v(rampf) at=562.5n
let rf_tap = rf_16 + (rf_63 - rf_16)*16/47
let predicted = 0
let gain = 0
meas tran vr_16_0 find v(vr0) at=502.5n
meas tran vr_63_0 find v(vr0) at=562.5n
meas tran vs_63_0 find v(vs0) at=562.5n
let gain_0 = (vr_63_0 - vr_16_0)/(rf_63 - rf_16)
let predicted = predicted + (vs_63_0 - vr_63_0 + gain_0*(rf_63 - rf_tap))/10
let gain = gain + gain_0/10
meas tran vr_16_1 find v(vr1) at=502.5n
meas tran vr_63_1 find v(vr1) at=562.5n
meas tran vs_63_1 find v(vs1) at=562.5n
let gain_1 = (vr_63_1 - vr_16_1)/(rf_63 - rf_16)
let predicted = predicted + (vs_63_1 - vr_63_1 + gain_1*(rf_63 - rf_tap))/10
let gain = gain + gain_1/10
meas tran vr_16_2 find v(vr2) at=502.5n
meas tran vr_63_2 find v(vr2) at=562.5n
meas tran vs_63_2 find v(vs2) at=562.5n
let gain_2 = (vr_63_2 - vr_16_2)/(rf_63 - rf_16)
let predicted = predicted + (vs_63_2 - vr_63_2 + gain_2*(rf_63 - rf_tap))/10
let gain = gain + gain_2/10
meas tran vr_16_3 find v(vr3) at=502.5n
meas tran vr_63_3 find v(vr3) at=562.5n
meas tran vs_63_3 find v(vs3) at=562.5n
let gain_3 = (vr_63_3 - vr_16_3)/(rf_63 - rf_16)
let predicted = predicted + (vs_63_3 - vr_63_3 + gain_3*(rf_63 - rf_tap))/10
let gain = gain + gain_3/10
meas tran vr_16_4 find v(vr4) at=502.5n
meas tran vr_63_4 find v(vr4) at=562.5n
meas tran vs_63_4 find v(vs4) at=562.5n
let gain_4 = (vr_63_4 - vr_16_4)/(rf_63 - rf_16)
let predicted = predicted + (vs_63_4 - vr_63_4 + gain_4*(rf_63 - rf_tap))/10
let gain = gain + gain_4/10
meas tran vr_16_5 find v(vr5) at=502.5n
meas tran vr_63_5 find v(vr5) at=562.5n
meas tran vs_63_5 find v(vs5) at=562.5n
let gain_5 = (vr_63_5 - vr_16_5)/(rf_63 - rf_16)
let predicted = predicted + (vs_63_5 - vr_63_5 + gain_5*(rf_63 - rf_tap))/10
let gain = gain + gain_5/10
meas tran vr_16_6 find v(vr6) at=502.5n
meas tran vr_63_6 find v(vr6) at=562.5n
meas tran vs_63_6 find v(vs6) at=562.5n
let gain_6 = (vr_63_6 - vr_16_6)/(rf_63 - rf_16)
let predicted = predicted + (vs_63_6 - vr_63_6 + gain_6*(rf_63 - rf_tap))/10
let gain = gain + gain_6/10
meas tran vr_16_7 find v(vr7) at=502.5n
meas tran vr_63_7 find v(vr7) at=562.5n
meas tran vs_63_7 find v(vs7) at=562.5n
let gain_7 = (vr_63_7 - vr_16_7)/(rf_63 - rf_16)
let predicted = predicted + (vs_63_7 - vr_63_7 + gain_7*(rf_63 - rf_tap))/10
let gain = gain + gain_7/10
meas tran vr_16_8 find v(vr8) at=502.5n
meas tran vr_63_8 find v(vr8) at=562.5n
meas tran vs_63_8 find v(vs8) at=562.5n
let gain_8 = (vr_63_8 - vr_16_8)/(rf_63 - rf_16)
let predicted = predicted + (vs_63_8 - vr_63_8 + gain_8*(rf_63 - rf_tap))/10
let gain = gain + gain_8/10
meas tran vr_16_9 find v(vr9) at=502.5n
meas tran vr_63_9 find v(vr9) at=562.5n
meas tran vs_63_9 find v(vs9) at=562.5n
let gain_9 = (vr_63_9 - vr_16_9)/(rf_63 - rf_16)
let predicted = predicted + (vs_63_9 - vr_63_9 + gain_9*(rf_63 - rf_tap))/10
let gain = gain + gain_9/10
let centring = predicted/gain
meas tran v_fl find v(vfl_s) at=0
meas tran v_fh find v(vfh_s) at=0
let fl_new = v_fl + centring
let fh_new = v_fh + centring
alter vfl_src = $&fl_new
alter vfh_src = $&fh_new
delete all

* the first staircase trips every column somewhere between its first and last tap. A column trips
* at an overdrive less than a step above the threshold, so the threshold lies between the largest
* overdrive at a trip less a step and the smallest. The fine references move once more to put the
* middle column's overdrive on tap 32 there; both are read on the staircase, so its lag cancels
stop when time > 729n
resume
meas tran v_top max v(clk)
let v_half = v_top/2
set s_half = $&v_half
meas tran t_trip0 when v(out0)=$s_half rise=1 from=590n
let t_read0 = 20n*floor((t_trip0 - 10n)/20n) + 22.5n
meas tran vs_t0 find v(vs0) at=t_read0
meas tran vr_t0 find v(vr0) at=t_read0
let o_trip0 = vs_t0 - vr_t0
let highest = o_trip0
let lowest = o_trip0
meas tran t_trip1 when v(out1)=$s_half rise=1 from=590n
let t_read1 = 20n*floor((t_trip1 - 10n)/20n) + 22.5n
meas tran vs_t1 find v(vs1) at=t_read1
meas tran vr_t1 find v(vr1) at=t_read1
let o_trip1 = vs_t1 - vr_t1
if o_trip1 > highest
  let highest = o_trip1
end
if o_trip1 < lowest
  let lowest = o_trip1
end
meas tran t_trip2 when v(out2)=$s_half rise=1 from=590n
let t_read2 = 20n*floor((t_trip2 - 10n)/20n) + 22.5n
meas tran vs_t2 find v(vs2) at=t_read2
meas tran vr_t2 find v(vr2) at=t_read2
let o_trip2 = vs_t2 - vr_t2
if o_trip2 > highest
  let highest = o_trip2
end
if o_trip2 < lowest
  let lowest = o_trip2
end
meas tran t_trip3 when v(out3)=$s_half rise=1 from=590n
let t_read3 = 20n*floor((t_trip3 - 10n)/20n) + 22.5n
meas tran vs_t3 find v(vs3) at=t_read3
meas tran vr_t3 find v(vr3) at=t_read3
let o_trip3 = vs_t3 - vr_t3
if o_trip3 > highest
  let highest = o_trip3
end
if o_trip3 < lowest
  let lowest = o_trip3
end
meas tran t_trip4 when v(out4)=$s_half rise=1 from=590n
let t_read4 = 20n*floor((t_trip4 - 10n)/20n) + 22.5n
meas tran vs_t4 find v(vs4) at=t_read4
meas tran vr_t4 find v(vr4) at=t_read4
let o_trip4 = vs_t4 - vr_t4
if o_trip4 > highest
  let highest = o_trip4
end
if o_trip4 < lowest
  let lowest = o_trip4
end
meas tran t_trip5 when v(out5)=$s_half rise=1 from=590n
let t_read5 = 20n*floor((t_trip5 - 10n)/20n) + 22.5n
meas tran vs_t5 find v(vs5) at=t_read5
meas tran vr_t5 find v(vr5) at=t_read5
let o_trip5 = vs_t5 - vr_t5
if o_trip5 > highest
  let highest = o_trip5
end
if o_trip5 < lowest
  let lowest = o_trip5
end
meas tran t_trip6 when v(out6)=$s_half rise=1 from=590n
let t_read6 = 20n*floor((t_trip6 - 10n)/20n) + 22.5n
meas tran vs_t6 find v(vs6) at=t_read6
meas tran vr_t6 find v(vr6) at=t_read6
let o_trip6 = vs_t6 - vr_t6
if o_trip6 > highest
  let highest = o_trip6
end
if o_trip6 < lowest
  let lowest = o_trip6
end
meas tran t_trip7 when v(out7)=$s_half rise=1 from=590n
let t_read7 = 20n*floor((t_trip7 - 10n)/20n) + 22.5n
meas tran vs_t7 find v(vs7) at=t_read7
meas tran vr_t7 find v(vr7) at=t_read7
let o_trip7 = vs_t7 - vr_t7
if o_trip7 > highest
  let highest = o_trip7
end
if o_trip7 < lowest
  let lowest = o_trip7
end
meas tran t_trip8 when v(out8)=$s_half rise=1 from=590n
let t_read8 = 20n*floor((t_trip8 - 10n)/20n) + 22.5n
meas tran vs_t8 find v(vs8) at=t_read8
meas tran vr_t8 find v(vr8) at=t_read8
let o_trip8 = vs_t8 - vr_t8
if o_trip8 > highest
  let highest = o_trip8
end
if o_trip8 < lowest
  let lowest = o_trip8
end
meas tran t_trip9 when v(out9)=$s_half rise=1 from=590n
let t_read9 = 20n*floor((t_trip9 - 10n)/20n) + 22.5n
meas tran vs_t9 find v(vs9) at=t_read9
meas tran vr_t9 find v(vr9) at=t_read9
let o_trip9 = vs_t9 - vr_t9
if o_trip9 > highest
  let highest = o_trip9
end
if o_trip9 < lowest
  let lowest = o_trip9
end
let threshold = (highest - gain*(rf_63 - rf_16)/47 + lowest)/2
let middle = 0
meas tran vs_k0 find v(vs0) at=662.5n
meas tran vr_k0 find v(vr0) at=662.5n
let middle = middle + (vs_k0 - vr_k0)/10
meas tran vs_k1 find v(vs1) at=662.5n
meas tran vr_k1 find v(vr1) at=662.5n
let middle = middle + (vs_k1 - vr_k1)/10
meas tran vs_k2 find v(vs2) at=662.5n
meas tran vr_k2 find v(vr2) at=662.5n
let middle = middle + (vs_k2 - vr_k2)/10
meas tran vs_k3 find v(vs3) at=662.5n
meas tran vr_k3 find v(vr3) at=662.5n
let middle = middle + (vs_k3 - vr_k3)/10
meas tran vs_k4 find v(vs4) at=662.5n
meas tran vr_k4 find v(vr4) at=662.5n
let middle = middle + (vs_k4 - vr_k4)/10
meas tran vs_k5 find v(vs5) at=662.5n
meas tran vr_k5 find v(vr5) at=662.5n
let middle = middle + (vs_k5 - vr_k5)/10
meas tran vs_k6 find v(vs6) at=662.5n
meas tran vr_k6 find v(vr6) at=662.5n
let middle = middle + (vs_k6 - vr_k6)/10
meas tran vs_k7 find v(vs7) at=662.5n
meas tran vr_k7 find v(vr7) at=662.5n
let middle = middle + (vs_k7 - vr_k7)/10
meas tran vs_k8 find v(vs8) at=662.5n
meas tran vr_k8 find v(vr8) at=662.5n
let middle = middle + (vs_k8 - vr_k8)/10
meas tran vs_k9 find v(vs9) at=662.5n
meas tran vr_k9 find v(vr9) at=662.5n
let middle = middle + (vs_k9 - vr_k9)/10
let recentring = (middle - threshold)/gain
let fl_new = fl_new + recentring
let fh_new = fh_new + recentring
alter vfl_src = $&fl_new
alter vfh_src = $&fh_new
delete all
resume

let t_end = time[length(time)-1]
if t_end < 1249n
  echo "fine_staircase: the run ended at $&t_end"
else
  let shift_lsb = 1000*shift
  let centring_lsb = 1000*(centring + recentring)
  let located_lsb = 1000*threshold
  echo "reference_shift_lsb = $&shift_lsb"
  echo "fine_centring_lsb = $&centring_lsb"
  echo "located_threshold_lsb = $&located_lsb"
  wrdata fine_staircase.txt v(clk) v(mark_tap) v(mark_phase) v(vfl_dac) v(vs0) v(vr0) v(out0) v(vs1) v(vr1) v(out1) v(vs2) v(vr2) v(out2) v(vs3) v(vr3) v(out3) v(vs4) v(vr4) v(out4) v(vs5) v(vr5) v(out5) v(vs6) v(vr6) v(out6) v(vs7) v(vr7) v(out7) v(vs8) v(vr8) v(out8) v(vs9) v(vr9) v(out9)
end
.endc
.end
