* comparator input-referred noise at a held level, estimated from .noise
* ngspice has no periodic noise analysis, so the estimate adds in quadrature:
*  - the first stage's noise at the held operating point, integrated at the latch inputs from
*    100 khz to 10 ghz and divided by the gain from vs to the latch inputs (the auto-zero
*    removes what is slower than one conversion); the latch samples all of it at its strobe;
*  - the noise frozen by the second auto-zero release across the output-offset capacitors
*    (switch kt/c and the first stage's noise at the auto-zero point), from 100 khz, divided by
*    the same gain; the first release's sample on the input gates is stored on those
*    capacitors and cancelled there;
*  - the latch's own input noise, 4 k t gamma / (gm t_int) of its input pair with gamma = 1,
*    gm at the middle of the integration and t_int from the strobe to the latch outputs 0.25 vdd
*    down, where the pmos pair takes over; taken from the first strobe after the second
*    auto-zero release, with the inputs still balanced, and divided by the same gain.
* a transient auto-zero and move to the held level sets the floating gates; noiseless 1 gohm
* ties then hold them at those levels for the small-signal analyses, with the clock stopped
* high so that the latch sits in its precharge. The source resistors are noiseless: their
* noise belongs to the driving nodes, not to the comparator.
.include benches/sources.spice
.param vin=0.9125
.param azmode=1 heldmode=0 az2mode=0 clkmode=1
.param vaz={azmode*vdd} vstart={vcl_v+heldmode*(vin-vcl_v)} vaz2on={az2mode*vdd}
.param tgp=1 tgn=1 tx2a=1 tx2b=1
vdd vdd 0 {vdd}

* clock running in the transient, stopped high (latch in precharge) for .noise
vclk clk_s 0 pulse({vdd*(1-clkmode)} {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_s clk 50 noisy=0

vaz1 az1 0 pwl(0 {vaz} 190.5n {vaz} 190.7n 0)
vaz2 az2 0 pwl(0 {max(vaz,vaz2on)} 210.5n {max(vaz,vaz2on)} 210.7n {vaz2on})
vp inp_s 0 dc {vstart} ac 1 pwl(0 {vstart} 300n {vstart} 400n {vin})
rp inp_s inp 10k noisy=0
cp inp 0 1p
vn inn_s 0 pwl(0 {vstart} 300n {vstart} 400n {vin})
rn inn_s inn 2k noisy=0
cn inn 0 1p
xc inp inn out az1 az2 clk ibias_cmp vdd 0 comparator
cout out 0 5f

* noiseless ties that hold the floating gates for the small-signal analyses
vtgp tgp 0 {tgp}
rtgp xc.gp tgp 1e9 noisy=0
vtgn tgn 0 {tgn}
rtgn xc.gn tgn 1e9 noisy=0
vt2a tx2a 0 {tx2a}
rt2a xc.x2a tx2a 1e9 noisy=0
vt2b tx2b 0 {tx2b}
rt2b xc.x2b tx2b 1e9 noisy=0

* voltage across the output-offset capacitors, differential, and the temperature (noiseless)
bc2 c2d 0 v = v(xc.x2a)-v(xc.o1a)-v(xc.x2b)+v(xc.o1b)
btk tk 0 v = temper + 273.15

.control
set num_threads=1
option sparse
save v(xc.gp) v(xc.gn) v(xc.x2a) v(xc.x2b) v(xc.st) v(xc.la) v(vdd) v(tk)
save @m.xc.xl1a.msky130_fd_pr__nfet_01v8_lvt[gm]

* levels after the first release and at the held level; the latch stays in precharge through
* the second auto-zero, and its first strobe after the release, at about 224 ns, has the
* inputs still balanced
tran 0.02n 600n
meas tran az_gp find v(xc.gp) at=195n
meas tran az_gn find v(xc.gn) at=195n
meas tran h_gp find v(xc.gp) at=595n
meas tran h_gn find v(xc.gn) at=595n
meas tran h_x2a find v(xc.x2a) at=595n
meas tran h_x2b find v(xc.x2b) at=595n
meas tran v_top max v(vdd)
meas tran t_k find v(tk) at=1n
let v_mid = v_top/2
let v_end = 0.75*v_top
set s_mid = $&v_mid
set s_end = $&v_end
meas tran t_st when v(xc.st)=$s_mid rise=1 from=211n
meas tran t_la when v(xc.la)=$s_end fall=1 from=211n
let t_int = t_la - t_st
let t_gm = t_st + t_int/2
meas tran gm_l find @m.xc.xl1a.msky130_fd_pr__nfet_01v8_lvt[gm] at=t_gm
let n_latch_in = sqrt(4*1.380649e-23*t_k/(gm_l*t_int))
set s_n_latch_in = $&n_latch_in
let t_int_ps = 1e12*t_int
set s_t_int = $&t_int_ps
set s_az_gp = $&az_gp
set s_az_gn = $&az_gn
set s_h_gp = $&h_gp
set s_h_gn = $&h_gn
set s_h_x2a = $&h_x2a
set s_h_x2b = $&h_x2b

* first stage at the held level, auto-zero off, clock stopped
alterparam clkmode=0
alterparam azmode=0
alterparam heldmode=1
alterparam tgp=$s_h_gp
alterparam tgn=$s_h_gn
alterparam tx2a=$s_h_x2a
alterparam tx2b=$s_h_x2b
reset
op
let hold_err = abs(v(xc.gp)-$s_h_gp) + abs(v(xc.gn)-$s_h_gn) + abs(v(xc.x2a)-$s_h_x2a)
set s_hold_err = $&hold_err
ac lin 1 1meg 1meg
let a_x2 = abs(v(xc.x2a)-v(xc.x2b))
set s_a_x2 = $&a_x2
noise v(xc.x2a,xc.x2b) vp dec 20 100k 10g
setplot noise2
let n_amp = onoise_total/$s_a_x2
set s_n_amp = $&n_amp

* sampled at the second release: first stage held at its auto-zero point, latch inputs on
alterparam az2mode=1
alterparam heldmode=0
alterparam tgp=$s_az_gp
alterparam tgn=$s_az_gn
reset
noise v(c2d) vp dec 20 100k 100g
setplot noise4
let n_x2 = onoise_total/$s_a_x2

let n_l = $s_n_latch_in/$s_a_x2
let n_tot = 1e6*sqrt($s_n_amp^2 + n_x2^2 + n_l^2)
let n_a = 1e6*$s_n_amp
let n_s = 1e6*n_x2
let n_lu = 1e6*n_l
let g_x2 = $s_a_x2
if $s_hold_err < 10m
  echo "noise_uv = $&n_tot"
  echo "noise_amp_uv = $&n_a"
  echo "noise_sampled_uv = $&n_s"
  echo "noise_latch_uv = $&n_lu"
  echo "gain_to_latch = $&g_x2"
  echo "latch_t_int_ps = $s_t_int"
else
  echo "comparator_noise: floating gates not held at their transient levels, $s_hold_err V"
end
.endc
.end
