.subckt ramp_buf IN FB OUT IBIAS VDD VSS
* bias
xmbias IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua reference, long for matching
xmbias_p bias_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua into the pmos reference
xmref_p bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua unit of every pmos source
xmcasc_p_sink casc_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua
xmcasc_p casc_p casc_p casc_p_low VDD sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ top cascode density at 10 ua
xrcasc_p VDD casc_p_low VSS sky130_fd_pr__res_high_po_0p35 l=26 $ 0.25 v drain room for the top sources
xmcasc_n_src casc_n bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua
xmcasc_n casc_n casc_n casc_n_low VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ bottom cascode density at 10 ua
xrcasc_n casc_n_low VSS VSS sky130_fd_pr__res_high_po_0p35 l=31 $ 0.3 v drain room for the mirror

* class-ab bias: translinear loops set about 340 ua in the output pair
xmab_p_src1 ab_p_mid ab_p_mid VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ output pmos over 32, same length so the ratio holds over corners
xmab_p_src2 ab_p ab_p ab_p_mid VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ class-ab pmos over 4.5
xmab_p_sink ab_p IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua
xmab_n_src1 ab_n_mid ab_n_mid VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output nmos over 37
xmab_n_src2 ab_n ab_n ab_n_mid VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ class-ab nmos over 4
xmab_n_feed ab_n bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua

* switch level: the handover sits at 0.64 to 0.72 v over corners, at least 0.15 v below the fine taps,
* so the fine ramp sees one pair's offset; the node stays near 5 kohm because every ramp step kicks it
xmswitch_feed switch_ref bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 20 ua for a low impedance
xrswitch switch_ref switch_low VSS sky130_fd_pr__res_high_po_0p35 l=3 $ 0.07 v above the diode
xmswitch_diode switch_low switch_low VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ lvt like the nmos pair, tracks its threshold

* rail-to-rail input with a current switch: the tail goes to the pmos pair below switch_ref
* and through the switch and a 1:1 mirror to the nmos pair above it, so gm stays near constant
xmtail_p tail_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ 100 ua tail, sets the loop bandwidth against the bank
xmin_p_pos mirror_r IN tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ moderate inversion, own well
xmin_p_neg mirror_l FB tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ moderate inversion, own well
xmswitch switch switch_ref tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 $ matches the pair for a sharp handover
xmswitch_mirror switch switch VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 1:1 with the nmos tail
xmtail_n tail_n switch VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ wide for drain room at the handover
xmin_n_pos fold_r IN tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm near the pmos pair
xmin_n_neg fold_l FB tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm near the pmos pair

* top sources carry 120 ua plus what the nmos pair draws, so the class-ab branch current
* does not follow the input common mode
xmtop_sink top IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 20 ua
xmtop_track top switch VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ about 0.6 of the switch current into the top reference
xmtop_ref top top VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 1:6 with the top sources

* folded summing stage
xmtop_l fold_l top VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 $ 0.15 v saturation at 120 ua
xmtop_r fold_r top VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 $ 0.15 v saturation at 120 ua
xmcasc_l sum_l casc_p fold_l VDD sky130_fd_pr__pfet_01v8 w=96 l=0.3 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 $ gain, fast compensation node
xmcasc_r gate_p casc_p fold_r VDD sky130_fd_pr__pfet_01v8 w=96 l=0.3 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1 $ gain, fast compensation node
xmfloat_p mirror_gate ab_p sum_l VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ copy of the class-ab pair
xmfloat_n sum_l ab_n mirror_gate VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the class-ab pair
xmab_p gate_n ab_p gate_p VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ about 45 ua, 4.5 units
xmab_n gate_p ab_n gate_n VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 45 ua, 4 units
xmcasc_bl mirror_gate casc_n mirror_l VSS sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ gain, fast compensation node
xmcasc_br gate_n casc_n mirror_r VSS sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ gain, fast compensation node
xmmirror_l mirror_l mirror_gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=34 l=1 nf=4 ad=4.93 as=7.395 pd=35.16 ps=52.74 $ lvt, so mirror_gate sits at gate_n and both sides see one drain level
xmmirror_r mirror_r mirror_gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=34 l=1 nf=4 ad=4.93 as=7.395 pd=35.16 ps=52.74 $ lvt, so mirror_gate sits at gate_n and both sides see one drain level

* class-ab output and cascoded miller compensation
xmout_p OUT gate_p VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 $ short for a light gate; narrow so gate_p stays 0.4 v below vdd at ff
xmout_n OUT gate_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=0.25 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9 $ 5.4 ms at 340 ua, gain
xcomp_p OUT fold_r sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.9 pf, about 55 mhz with the pair gm
xcomp_n OUT mirror_r sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.9 pf, about 55 mhz with the pair gm
.ends ramp_buf
