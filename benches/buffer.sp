ramp buffers joined by the bank, tap-line drive, step and loop analyses
.include benches/sources.spice
.include benches/bank.spice
.param vcm=0.912
.param vrest=0.912
* tight tolerances resolve a 10 uv residual; the trapezoidal rule stalled at ss_m20 and vcm = 1.424, so gear
.option reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear

vdd vdd 0 {vdd}
vddc vdd vdd_c 0
vddf vdd vdd_f 0

* coarse tap line: 32 lsb step down onto vcm at 200 ns, 4 kohm into 250 ff
vcoarse_dc tapc_dc 0 {vcm}
vcoarse_step tapc tapc_dc pwl(0 0.032 199.9n 0.032 200.1n 0)
xrtapc tapc inc 0 sky130_fd_pr__res_high_po_0p69 l=7.4
xctapc inc 0 sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
xbc inc rampc rampc ibias_bc vdd_c 0 ramp_buf

* fine tap line: rests at vrest through the coarse step, moves to vcm, then 1 lsb down at 700 ns and up at 900 ns, 1 kohm into 250 ff
vfine_dc tapf_dc 0 {vcm}
vfine_move tapf_mv tapf_dc pwl(0 {vrest-vcm} 400n {vrest-vcm} 500n 0)
vfine_step tapf tapf_mv pwl(0 0 699.9n 0 700.1n -0.001 899.9n -0.001 900.1n 0)
xrtapf tapf inf 0 sky130_fd_pr__res_high_po_1p41 l=3.2
xctapf inf 0 sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
xbf inf rampf rampf ibias_bf vdd_f 0 ramp_buf

* bank joined through its closed hold switch
vhold hold 0 0
* the bank sits on avdd: a node named like the vdd parameter becomes that parameter two subcircuit levels down under the HSPICE-compatible mode, and the bank's cells would float
vbank avdd vdd 0
xbank rampc rampf hold avdd 0 bank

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
save v(tapc) v(tapc_dc) v(tapf) v(tapf_mv) v(rampc) v(rampf) v(outl) v(fbl) vddc#branch
tran 20p 1060n 0 50p
meas tran idd_avg avg vddc#branch from=100n to=190n
let idd_ua = idd_avg*1e6
echo "idd_ua = $&idd_ua"
let coarse_drive = v(tapc)-v(tapc_dc)
let coarse_diff = v(rampc)-v(rampf)
wrdata buffer_coarse.txt coarse_drive coarse_diff
let fine_drive = v(tapf)-v(tapf_mv)
let fine_out = v(rampf)
wrdata buffer_fine.txt fine_drive fine_out
ac dec 50 10k 1g
let loop = -v(outl)/v(fbl)
wrdata buffer_loop10.txt loop
alter cload 19p
ac dec 50 10k 1g
let loop = -v(outl)/v(fbl)
wrdata buffer_loop19.txt loop
.endc
.end
