ramp buffer alone, 1 lsb fine step at the fine operating level into 10 pf
.param vcm=0.912
.option reltol=1e-5 vntol=1e-8 abstol=1e-13 method=gear

vdd vdd 0 {vdd}
ibias vdd ibias 10u
rbias vdd ibias 10meg

* fine string at its mid tap: 3.2 kohm thevenin, 1 lsb down at 200 ns and back up at 400 ns, 250 ps edges
vtap_dc tap_dc 0 {vcm}
vstep tap tap_dc pwl(0 0 199.875n 0 200.125n -0.001 399.875n -0.001 400.125n 0)
xrstring tap sw 0 sky130_fd_pr__res_high_po_0p69 l=5.7

* tap line: the dac's on tap switch, its 63 off ones and 50 ff of wire
xsn sw vdd in 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp sw 0 in vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffn tap_dc 0 in 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=63
xoffp tap_dc vdd in vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=63
cline in 0 50f

xbuf in out out ibias vdd 0 ramp_buf
cload out 0 10p

.control
set num_threads=1
set wr_singlescale
save v(tap) v(tap_dc) v(out)
tran 10p 560n 0 20p
let drive = v(tap)-v(tap_dc)
wrdata ramp_buf_step.txt drive v(out)
.endc
.end
