.subckt coarse_hold RAMPC VR RAMPF HOLD VDD VSS
* hold drive: hb turns the nmos off, h the pmos; each dummy turns on after its switch is off
xi1p hb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast first stage, light input
xi1n hb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast first stage, light input
xi2p h hb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to first stage
xi2n h hb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to first stage
xi3p hbb h VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy pmos drive, light load
xi3n hbb h VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy pmos drive, light load

* lvt transmission gate, sized for ron at ss_m20 and 0.91 v
xsn RAMPC hb VR VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 1.5 kohm at 0.91 v, ss_m20
xsp RAMPC h VR VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ l=0.5 keeps it off at 1.7 v, ff_85

* half-size dummies on the held side
xdn VR h VR VSS sky130_fd_pr__nfet_01v8_lvt w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ near half of xsn, least held step
xdp VR hbb VR VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=0.5 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ near half of xsp, least held step

* hold capacitor, bottom plate driven by the fine buffer
xcj VR RAMPF sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2 $ about 600 ff, alpha near 0.95

cw_hb hb VSS 2f $ wire
cw_h h VSS 2f $ wire
cw_hbb hbb VSS 1f $ wire
cw_vr VR VSS 3f $ wire
.ends coarse_hold
