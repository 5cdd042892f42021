* 4T pixel and its column load, a bench model
* the pinned photodiode gives up its charge while TX is high, as a current out of the floating
* diffusion; VPD is the level that charge takes the diffusion's 20 fF to from VDD, so VPD
* equal to VDD is a dark pixel. TTX is the length of the transfer pulse. A level above VDD gives
* charge of the other sign, so that a bench can place VS above dark, in the range kept for the
* clamp's pedestal.

.subckt pixel PIX RST TX VPD VDD VSS ttx=100n
* reset to VDD through a pmos, so that the follower swings about 0.9 V
xrstinv rstb RST VDD VSS pixel_inv
xmrst fd rstb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* transfer: an nmos gate over the diffusion's edge couples TX in and out again, and the
* photodiode's charge leaves the diffusion while TX is high
xmtx fd TX fd VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
bpd fd VSS i={20f/ttx}*(v(VDD,VSS)-v(VPD,VSS))*min(max(v(TX,VSS)/v(VDD,VSS),0),1)
* floating diffusion, large against the follower's gate so that it holds after transfer
cfd fd VSS 20f

* source follower in its own p-well (body to source), so that it swings about 1 V;
* 30 uA column load slews the 2.4 pF of line and sampler by 0.9 V within the transfer window;
* 1/gm of about 4 kohm
xmsf VDD fd PIX PIX sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmload PIX nbias VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmbias nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibias VDD nbias 10u
* column line, 2 mm of metal
ccol PIX VSS 400f
.ends

.subckt pixel_inv Y A VDD VSS
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
