* comparator input-referred noise at a held level, estimated from .noise
* ngspice has no periodic noise analysis, so the estimate adds in quadrature:
*  - the amplifier's own noise at the held operating point, integrated across the last linear
*    stage from 100 khz to 10 ghz and divided by the low-frequency gain (the auto-zero removes
*    what is slower than one conversion);
*  - the noise frozen by the second auto-zero release across the coupling capacitors of stages
*    2 to 4 (switch kt/c and the preceding stage's noise), from 100 khz, each divided by the gain
*    from the input to that stage's gates. The first release's sample on the input gates is
*    stored on the second stage's capacitors and cancelled there.
* a transient auto-zero and move to the held level sets the floating gates; noiseless 1 gohm
* ties then hold them at those levels for the small-signal analyses. The source resistors are
* noiseless: their noise belongs to the driving nodes, not to the comparator.
.include benches/sources.spice
.param vin=0.9125
.param azmode=1 heldmode=0 az2mode=0
.param vaz={azmode*vdd} vstart={vcl_v+heldmode*(vin-vcl_v)} vaz2on={az2mode*vdd}
.param tgp=1 tgn=1 tx2a=1 tx2b=1 tx3a=1 tx3b=1 tx4a=1 tx4b=1
vdd vdd 0 {vdd}

vaz1 az1 0 pwl(0 {vaz} 200n {vaz} 200.2n 0)
vaz2 az2 0 pwl(0 {max(vaz,vaz2on)} 220n {max(vaz,vaz2on)} 220.2n {vaz2on})
vp inp_s 0 dc {vstart} ac 1 pwl(0 {vstart} 300n {vstart} 400n {vin})
rp inp_s inp 1k noisy=0
vn inn_s 0 pwl(0 {vstart} 300n {vstart} 400n {vin})
rn inn_s inn 1k noisy=0
xc inp inn out az1 az2 ibias_cmp vdd 0 comparator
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
vt3a tx3a 0 {tx3a}
rt3a xc.x3a tx3a 1e9 noisy=0
vt3b tx3b 0 {tx3b}
rt3b xc.x3b tx3b 1e9 noisy=0
vt4a tx4a 0 {tx4a}
rt4a xc.x4a tx4a 1e9 noisy=0
vt4b tx4b 0 {tx4b}
rt4b xc.x4b tx4b 1e9 noisy=0

* voltages across the coupling capacitors, differential (noiseless probes)
bc2 c2d 0 v = v(xc.x2a)-v(xc.o1a)-v(xc.x2b)+v(xc.o1b)
bc3 c3d 0 v = v(xc.x3a)-v(xc.o2a)-v(xc.x3b)+v(xc.o2b)
bc4 c4d 0 v = v(xc.x4a)-v(xc.o3a)-v(xc.x4b)+v(xc.o3b)

.control
set num_threads=1
option sparse
save v(xc.gp) v(xc.gn) v(xc.x2a) v(xc.x2b) v(xc.x3a) v(xc.x3b) v(xc.x4a) v(xc.x4b)

* levels after the first release, and at the held level
tran 1n 600n
meas tran az_gp find v(xc.gp) at=210n
meas tran az_gn find v(xc.gn) at=210n
meas tran h_gp find v(xc.gp) at=595n
meas tran h_gn find v(xc.gn) at=595n
meas tran h_x2a find v(xc.x2a) at=595n
meas tran h_x2b find v(xc.x2b) at=595n
meas tran h_x3a find v(xc.x3a) at=595n
meas tran h_x3b find v(xc.x3b) at=595n
meas tran h_x4a find v(xc.x4a) at=595n
meas tran h_x4b find v(xc.x4b) at=595n
set s_az_gp = $&az_gp
set s_az_gn = $&az_gn
set s_h_gp = $&h_gp
set s_h_gn = $&h_gn
set s_h_x2a = $&h_x2a
set s_h_x2b = $&h_x2b
set s_h_x3a = $&h_x3a
set s_h_x3b = $&h_x3b
set s_h_x4a = $&h_x4a
set s_h_x4b = $&h_x4b

* amplifier at the held level, auto-zero off
alterparam azmode=0
alterparam heldmode=1
alterparam tgp=$s_h_gp
alterparam tgn=$s_h_gn
alterparam tx2a=$s_h_x2a
alterparam tx2b=$s_h_x2b
alterparam tx3a=$s_h_x3a
alterparam tx3b=$s_h_x3b
alterparam tx4a=$s_h_x4a
alterparam tx4b=$s_h_x4b
reset
op
let hold_err = abs(v(xc.gp)-$s_h_gp) + abs(v(xc.x2a)-$s_h_x2a) + abs(v(xc.x4b)-$s_h_x4b)
set s_hold_err = $&hold_err
ac lin 1 1meg 1meg
let a_x2 = abs(v(xc.x2a)-v(xc.x2b))
let a_x3 = abs(v(xc.x3a)-v(xc.x3b))
let a_x4 = abs(v(xc.x4a)-v(xc.x4b))
let a_out = abs(v(xc.o4a)-v(xc.o4b))
set s_a_x2 = $&a_x2
set s_a_x3 = $&a_x3
set s_a_x4 = $&a_x4
set s_a_out = $&a_out
noise v(xc.o4a,xc.o4b) vp dec 20 100k 10g
setplot noise2
let n_amp = onoise_total/$s_a_out
set s_n_amp = $&n_amp

* sampled at the second release: first stage held, second-stage switches on
alterparam az2mode=1
alterparam heldmode=0
alterparam tgp=$s_az_gp
alterparam tgn=$s_az_gn
reset
noise v(c2d) vp dec 20 100k 100g
setplot noise4
let n_x2 = onoise_total/$s_a_x2
set s_n_x2 = $&n_x2
noise v(c3d) vp dec 20 100k 100g
setplot noise6
let n_x3 = onoise_total/$s_a_x3
set s_n_x3 = $&n_x3
noise v(c4d) vp dec 20 100k 100g
setplot noise8
let n_x4 = onoise_total/$s_a_x4

let n_tot = 1e6*sqrt($s_n_amp^2 + $s_n_x2^2 + $s_n_x3^2 + n_x4^2)
let n_a = 1e6*$s_n_amp
let n_s = 1e6*sqrt($s_n_x2^2 + $s_n_x3^2 + n_x4^2)
if $s_hold_err < 10m
  echo "noise_uv = $&n_tot"
  echo "noise_amp_uv = $&n_a"
  echo "noise_sampled_uv = $&n_s"
else
  echo "comparator_noise: floating gates not held at their transient levels, $s_hold_err V"
end
.endc
.end
