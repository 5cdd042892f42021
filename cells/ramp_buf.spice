.subckt ramp_buf IN FB OUT IBIAS VDD VSS
xmb IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbs1 pb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbs2 pt IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcs3 pt cs VSS VSS sky130_fd_pr__nfet_01v8 w=1.333 l=0.5 ad=0.3866 as=0.3866 pd=3.246 ps=3.246
xmptd pt pt VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmbs7 vbpc IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc vbpc vbpc xpc VDD sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpc VDD xpc VSS sky130_fd_pr__res_high_po_0p35 l=26
xmbs3 vbnc pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnc vbnc vbnc xnc VSS sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xrnc xnc VSS VSS sky130_fd_pr__res_high_po_0p35 l=31
xmbs4 vref pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrref vref VSS VSS sky130_fd_pr__res_high_po_0p35 l=100
xmdp1 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
xmdp2 vabp vabp d1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbs5 vabp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn1 e1 e1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmdn2 vabn vabn e1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbs6 vabn pb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpt tp pb VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=1 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
xmpi1 r2 IN tp tp sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmpi2 r1 FB tp tp sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmsw cs vref tp tp sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
xmcs1 cs cs VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmcs2 tn cs VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmni1 s2 IN tn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmni2 s1 FB tn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5 s1 pt VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
xm6 s2 pt VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
xm7 l1 vbpc s1 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.3 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
xm8 A vbpc s2 VDD sky130_fd_pr__pfet_01v8 w=96 l=0.3 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1
xmfp l2 vabp l1 VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmfn l1 vabn l2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmabp B vabp A VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmabn A vabn B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11 l2 vbnc r1 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xm12 B vbnc r2 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.3 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xm9 r1 l2 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xm10 r2 l2 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xmop OUT A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=0.5 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
xmon OUT B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=0.25 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9
xcc1 OUT s2 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xcc2 OUT r2 sky130_fd_pr__cap_mim_m3_1 w=21 l=21
cw_s1 s1 VSS 1f
cw_s2 s2 VSS 1f
cw_l1 l1 VSS 1f
cw_l2 l2 VSS 1f
cw_r1 r1 VSS 1f
cw_r2 r2 VSS 1f
cw_A A VSS 1f
cw_B B VSS 1f
cw_tp tp VSS 1f
cw_tn tn VSS 1f
cw_cs cs VSS 1f
cw_pt pt VSS 1f
.ends ramp_buf
