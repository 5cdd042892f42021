.subckt bank RAMPC RAMPF HOLD VDD VSS
* cj of the whole bank, nine groups of about 1 pf
xcj0 RAMPF VRB sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
xcj1 RAMPF VRB sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
xcj2 RAMPF VRB sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
xcj3 RAMPF VRB sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
xcj4 RAMPF VRB sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
xcj5 RAMPF VRB sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
xcj6 RAMPF VRB sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
xcj7 RAMPF VRB sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25
xcj8 RAMPF VRB sky130_fd_pr__cap_mim_m3_1 w=22.25 l=22.25

* comparator inputs and switch junctions of the bank, 0.1 of cj
xcvr VRB VSS sky130_fd_pr__cap_mim_m3_1 w=21.1 l=21.1

* lumped bank hold switch, about 50 ohm at mid-rail so the 9 pf settle within 0.5 ns
xmsn RAMPC holdb VRB VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=68.64 ps=85.8
xmsp RAMPC HOLD VRB VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2

* gate drive of the switch, edges about 0.3 ns into its 0.1 pf gate
xmin holdb HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmip holdb HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

cw_rampc RAMPC VSS 0.5p $ wire
cw_rampf RAMPF VSS 1p $ wire
cw_holdb holdb VSS 5f $ wire
.ends bank
