.subckt comparator INP INN OUT AZ1 AZ2 IBIAS VDD VSS
* bias
xb0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua diode, low vov
xb1 pb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua into the pmos diode
xb2 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pmos reference at 5 ua

* auto-zero levels: a pair replica less 0.25 v keeps 0.25 v on the tail at the top;
* stages 2 to 4 sit 0.3 v lower so that their switches stay off at full swing
xb3 vb2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua through the level chain
xb4 vbh vbh VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ near the pair's current density
xrvb vbh vb VSS sky130_fd_pr__res_high_po_0p35 l=44 $ 50 kohm, 0.25 v at 5 ua
xrvb2 vb vb2 VSS sky130_fd_pr__res_high_po_0p35 l=52 $ later stages 0.3 v lower, off switches
xcvb vb VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vb through the releases
xcvb2 vb2 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vb2 through the releases

* auto-zero drive
xa1p az1b AZ1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xa1n az1b AZ1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xa2p az2b AZ2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xa2n az2b AZ2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter

* input coupling, gates auto-zeroed to vb
xcp gp INP sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 300 ff, kt/c and coupling gain match
xcn gn INN sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 300 ff, kt/c and coupling gain match
xz1p gp az1b vb VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pmos: passes vb, off below ground
xz1n gn az1b vb VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pmos: passes vb, off below ground

* first stage, saturated over the whole trip range
xt1 t1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ about 30 ua tail, gm for noise
xm1p o1a gp t1 t1 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ own well, weak inversion gm
xm1n o1b gn t1 t1 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ own well, weak inversion gm
xr1a o1a VSS VSS sky130_fd_pr__res_high_po_0p35 l=11 $ 13.4 kohm, drain near 0.25 v
xr1b o1b VSS VSS sky130_fd_pr__res_high_po_0p35 l=11 $ 13.4 kohm, drain near 0.25 v
xkp INP o1b sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 $ cancels the pair's kick on vs
xkn INN o1a sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9 $ cancels the pair's kick on vr

* output offset storage
xc2a x2a o1a sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 ff, az2 kt/c over stage gain
xc2b x2b o1b sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 ff, az2 kt/c over stage gain
xz2an x2a AZ2 vb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vb2 at ss_m20
xz2ap x2a az2b vb2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vb2 at ff_85
xz2bn x2b AZ2 vb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vb2 at ss_m20
xz2bp x2b az2b vb2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vb2 at ff_85
xc3a x3a o2a sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff, stored with the second
xc3b x3b o2b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff, stored with the second
xz3an x3a AZ2 vb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vb2 at ss_m20
xz3ap x3a az2b vb2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vb2 at ff_85
xz3bn x3b AZ2 vb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vb2 at ss_m20
xz3bp x3b az2b vb2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vb2 at ff_85

* stages 2 to 4, low gain for speed
xt2 t2 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua tail
xm2a o2a x2a t2 t2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well, offset stored
xm2b o2b x2b t2 t2 sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ own well, offset stored
xr2a o2a VSS VSS sky130_fd_pr__res_high_po_0p35 l=88 $ 100 kohm, gain near 4
xr2b o2b VSS VSS sky130_fd_pr__res_high_po_0p35 l=88 $ 100 kohm, gain near 4
xt3 t3 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua tail
xm3a o3a x3a t3 t3 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ own well, offset stored
xm3b o3b x3b t3 t3 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ own well, offset stored
xr3a o3a VSS VSS sky130_fd_pr__res_high_po_0p35 l=88 $ 100 kohm, gain near 4
xr3b o3b VSS VSS sky130_fd_pr__res_high_po_0p35 l=88 $ 100 kohm, gain near 4
xc4a x4a o3a sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff, stored with the second
xc4b x4b o3b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff, stored with the second
xz4an x4a AZ2 vb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vb2 at ss_m20
xz4ap x4a az2b vb2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vb2 at ff_85
xz4bn x4b AZ2 vb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vb2 at ss_m20
xz4bp x4b az2b vb2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vb2 at ff_85
xt4 t4 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua tail
xm4a o4a x4a t4 t4 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ own well, offset stored
xm4b o4b x4b t4 t4 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ own well, offset stored
xr4a o4a VSS VSS sky130_fd_pr__res_high_po_0p35 l=88 $ 100 kohm, 0.4 v for the next pair
xr4b o4b VSS VSS sky130_fd_pr__res_high_po_0p35 l=88 $ 100 kohm, 0.4 v for the next pair

* to single-ended
xt5 t5 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua tail
xm5a o5 o4b t5 t5 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switched by a limited input
xm5b d5 o4a t5 t5 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switched by a limited input
xn5b d5 d5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short for speed, long for balance
xn5a o5 d5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short for speed, long for balance

* rail-to-rail stage, balanced where the mirror is
xn6 o6 o5 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the mirror, balanced at 10 ua
xp6 o6 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua load, fast output edge
xo_p OUT o6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic output
xo_n OUT o6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic output

cw_az1b az1b VSS 1f $ wire
cw_az2b az2b VSS 2f $ wire
cw_pb pb VSS 2f $ wire
cw_vb vb VSS 5f $ wire
cw_vbh vbh VSS 1f $ wire
cw_vb2 vb2 VSS 3f $ wire
cw_gp gp VSS 2f $ wire
cw_gn gn VSS 2f $ wire
cw_t1 t1 VSS 2f $ wire
cw_o1a o1a VSS 3f $ wire
cw_o1b o1b VSS 3f $ wire
cw_x2a x2a VSS 2f $ wire
cw_x2b x2b VSS 2f $ wire
cw_t2 t2 VSS 1f $ wire
cw_o2a o2a VSS 3f $ wire
cw_o2b o2b VSS 3f $ wire
cw_x3a x3a VSS 2f $ wire
cw_x3b x3b VSS 2f $ wire
cw_t3 t3 VSS 1f $ wire
cw_o3a o3a VSS 2f $ wire
cw_o3b o3b VSS 2f $ wire
cw_x4a x4a VSS 2f $ wire
cw_x4b x4b VSS 2f $ wire
cw_t4 t4 VSS 1f $ wire
cw_o4a o4a VSS 2f $ wire
cw_o4b o4b VSS 2f $ wire
cw_t5 t5 VSS 1f $ wire
cw_o5 o5 VSS 2f $ wire
cw_d5 d5 VSS 1f $ wire
cw_o6 o6 VSS 2f $ wire
.ends comparator
