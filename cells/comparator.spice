.subckt comparator INP INN OUT AZ1 AZ2 CLK IBIAS VDD VSS
* bias
xb0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua diode, low vov
xb1 pb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua into the pmos diode
xb2 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pmos reference at 5 ua, l of the tail

* auto-zero level: a pair replica less 0.35 v keeps about 0.3 v on the tail at the top
xb3 vb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 ua through the level chain
xb4 vbh vbh VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the pair's current density and length
xrvb vbh vb VSS sky130_fd_pr__res_high_po_0p35 l=70 $ 70 kohm; less left the tail in triode at ss_m20 and the gain moved with the level
xcvb vb VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vb through the releases

* latch input level, tracks the nmos threshold
xb5 vl pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.5 ua
xb6 vl vl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow diode, vt plus about 0.2 v
xcvl vl VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vl through the releases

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

* first stage, saturated over the whole trip range: pair wells on vdd, so that body effect
* lifts the sources at the lowest gate level. equal diode and cross-coupled nmos cancel in
* differential mode and carry most of the current in common mode, so the resistors set the
* gain while the drains stay at 0.4 to 0.5 v, and a fully steered drain rises only 0.15 v
xt1 t1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ about 30 ua tail, long for output resistance
xm1p o1a gp t1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ l=0.5 holds the gain down to the lowest gate level
xm1n o1b gn t1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ l=0.5 holds the gain down to the lowest gate level
xr1a o1a VSS VSS sky130_fd_pr__res_high_po_0p35 l=25 $ 29 kohm, sets the gain; more slows the staircase
xr1b o1b VSS VSS sky130_fd_pr__res_high_po_0p35 l=25 $ 29 kohm, sets the gain; more slows the staircase
xd1a o1a o1a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ common-mode clamp; 4 um: its gate load slows o1, which must settle by the strobe
xd1b o1b o1b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ common-mode clamp; 4 um: its gate load slows o1, which must settle by the strobe
xx1a o1a o1b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the diode: cancels it differentially
xx1b o1b o1a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the diode: cancels it differentially
xkp INP o1b sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ cancels the pair's gate charge change on vs as it leaves a steered state
xkn INN o1a sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the same on vr

* output offset stored at the latch inputs
xc2a x2a o1a sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 ff against the latch gate, az2 kt/c
xc2b x2b o1b sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 ff against the latch gate, az2 kt/c
xz2an x2a AZ2 vl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vl; l for leakage at ff_85
xz2ap x2a az2b vl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ balances the nmos charge
xz2bn x2b AZ2 vl VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ passes vl; l for leakage at ff_85
xz2bp x2b az2b vl VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ balances the nmos charge

* strobe: clk inverted and delayed by rc, so that the latch evaluates late in the step.
* az2 delayed the same way holds the latch in precharge, so that az2 releases in a precharge
* phase: the latch inputs then keep the levels that every strobe starts from
xk1p ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input buffer
xk1n ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input buffer
xrk ckb ckr VSS sky130_fd_pr__res_high_po_0p35 l=176 $ 200 kohm, strobe delay
xck ckr VSS sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ 40 ff, strobe delay
xk2p ckd ckr VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times the nmos: trip near mid-rail, equal rise and fall delays
xk2n ckd ckr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, little crowbar on the slow edge
xk3p sk ckd VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nor of ckd and azd
xk4p st azd sk VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nor of ckd and azd
xk4n st azd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor of ckd and azd
xra az2b azr VSS sky130_fd_pr__res_high_po_0p35 l=176 $ 200 kohm, as xrk
xca azr VSS sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4 $ 40 ff, as xck
xa3p azd azr VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as xk2
xa3n azd azr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xk2
xk3n st ckd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nor of ckd and azd

* strongarm latch, nmos inputs at vl
xl0 ls st VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch, regenerates within 4.5 ns at ss_m20
xl1a da x2a ls VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um for offset over the first-stage gain; l=0.5: less gate load on o1, faster latch at ss_m20
xl1b db x2b ls VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um for offset over the first-stage gain; l=0.5: less gate load on o1, faster latch at ss_m20
xl2a la lb da VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ regeneration, area for offset
xl2b lb la db VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ regeneration, area for offset
xl3a la lb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xl3b lb la VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
xl4a la st VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
xl4b lb st VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
xl5a da st VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge
xl5b db st VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ precharge

* set-reset latch holds the decision through the precharge; the inverters give the
* latch outputs equal loads whatever the held state, which would otherwise leave hysteresis
xi1p ra la VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, equal loads
xi1n ra la VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, equal loads
xi2p sa lb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, equal loads
xi2n sa lb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, equal loads
xs1p sq ra VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor, series pmos
xs2p q qb sq VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor, series pmos
xs1n q ra VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nor
xs2n q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nor
xr1p sqb sa VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor, series pmos
xr2p qb q sqb VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor, series pmos
xr1n qb sa VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nor
xr2n qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nor

* output driver, dummy on qb for equal loads
xo1p qn q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xo1n qn q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
xo2p OUT qn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic output
xo2n OUT qn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic output
xodp qbn qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy load
xodn qbn qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy load

cw_az1b az1b VSS 1f $ wire
cw_az2b az2b VSS 2f $ wire
cw_pb pb VSS 2f $ wire
cw_vb vb VSS 5f $ wire
cw_vbh vbh VSS 1f $ wire
cw_vl vl VSS 3f $ wire
cw_gp gp VSS 2f $ wire
cw_gn gn VSS 2f $ wire
cw_t1 t1 VSS 2f $ wire
cw_o1a o1a VSS 3f $ wire
cw_o1b o1b VSS 3f $ wire
cw_x2a x2a VSS 2f $ wire
cw_x2b x2b VSS 2f $ wire
cw_ckb ckb VSS 1f $ wire
cw_ckr ckr VSS 1f $ wire
cw_ckd ckd VSS 1f $ wire
cw_st st VSS 3f $ wire
cw_sk sk VSS 1f $ wire
cw_azr azr VSS 1f $ wire
cw_azd azd VSS 1f $ wire
cw_ls ls VSS 1f $ wire
cw_da da VSS 1f $ wire
cw_db db VSS 1f $ wire
cw_la la VSS 2f $ wire
cw_lb lb VSS 2f $ wire
cw_ra ra VSS 1f $ wire
cw_sa sa VSS 1f $ wire
cw_q q VSS 1f $ wire
cw_qb qb VSS 1f $ wire
cw_qn qn VSS 1f $ wire
.ends comparator
