.subckt coarse_hold RAMPC VR RAMPF HOLD VDD VSS
* hold drive: hb turns the nmos off, h the pmos; each dummy turns on after its switch is off
xi1p hb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast first stage, light input
xi1n hb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast first stage, light input
xi2p h hb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to first stage
xi2n h hb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to first stage
xi3p hbb h VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy pmos drive, light load
xi3n hbb h VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy pmos drive, light load

* lvt transmission gate: the nmos sized for ron at ss_m20 and 0.91 v, the pmos for the held levels
* above mid-rail at 1.7 v, where the nmos is off
xsn RAMPC hb VR VSS sky130_fd_pr__nfet_01v8_lvt w=13 l=0.15 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ 1.3 kohm at 0.91 v, ss_m20
xsp RAMPC h VR VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries 1.0 to 1.4 v at ss; l=0.5 for leakage at ff_85

* half-size dummies on the held side
xdn VR h VR VSS sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ just under half of xsn, held step within 0.4 lsb
xdp VR hbb VR VDD sky130_fd_pr__pfet_01v8_lvt w=3.84 l=0.5 ad=1.11 as=1.11 pd=8.26 ps=8.26 $ just under half of xsp; held step within 0.1 lsb at t(23), tt

* ramp-side dummy on hold itself, turning on as the nmos switch turns off. Every column of the
* bank that trips on this step opens with this one, and their charge would otherwise swing the
* ramps' common mode by tens of mv while this switch is still closing.
xdc RAMPC HOLD RAMPC VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ held step within 0.1 lsb at t(7) and t(23), tt

* hold capacitor, bottom plate driven by the fine buffer
xcj VR RAMPF sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 $ 1 pf, matches vs so that the comparator's common-mode kick cancels

cw_hb hb VSS 2f $ wire
cw_h h VSS 2f $ wire
cw_hbb hbb VSS 1f $ wire
cw_vr VR VSS 3f $ wire
.ends coarse_hold
