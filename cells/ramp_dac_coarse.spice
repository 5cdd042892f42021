.subckt ramp_dac_coarse VRL VRH SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 OUT VDD VSS
* string, 32 equal segments of about 500 ohm, 64 ua
xr0 VRL t1 VSS sky130_fd_pr__res_high_po_2p85 l=3.1 $ equal units, taps by ratio
xr1 t1 t2 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr2 t2 t3 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr3 t3 t4 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr4 t4 t5 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr5 t5 t6 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr6 t6 t7 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr7 t7 t8 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr8 t8 t9 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr9 t9 t10 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr10 t10 t11 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr11 t11 t12 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr12 t12 t13 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr13 t13 t14 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr14 t14 t15 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr15 t15 t16 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr16 t16 t17 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr17 t17 t18 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr18 t18 t19 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr19 t19 t20 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr20 t20 t21 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr21 t21 t22 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr22 t22 t23 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr23 t23 t24 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr24 t24 t25 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr25 t25 t26 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr26 t26 t27 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr27 t27 t28 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr28 t28 t29 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr29 t29 t30 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr30 t30 t31 VSS sky130_fd_pr__res_high_po_2p85 l=3.1
xr31 t31 VRH VSS sky130_fd_pr__res_high_po_2p85 l=3.1

* tap switches: nmos low, transmission gate mid-rail, pmos high
* each driver waits on an rc so that no tap moves before the column's hold switch is off, and breaks before it makes
xs0 SEL0 VRL OUT VDD VSS ramp_dac_coarse_tapn
xs1 SEL1 t1 OUT VDD VSS ramp_dac_coarse_tapn
xs2 SEL2 t2 OUT VDD VSS ramp_dac_coarse_tapn
xs3 SEL3 t3 OUT VDD VSS ramp_dac_coarse_tapn
xs4 SEL4 t4 OUT VDD VSS ramp_dac_coarse_tapn
xs5 SEL5 t5 OUT VDD VSS ramp_dac_coarse_tapn
xs6 SEL6 t6 OUT VDD VSS ramp_dac_coarse_tapn
xs7 SEL7 t7 OUT VDD VSS ramp_dac_coarse_tapn
xs8 SEL8 t8 OUT VDD VSS ramp_dac_coarse_tapn
xs9 SEL9 t9 OUT VDD VSS ramp_dac_coarse_tapn
xs10 SEL10 t10 OUT VDD VSS ramp_dac_coarse_tapn
xs11 SEL11 t11 OUT VDD VSS ramp_dac_coarse_tapg
xs12 SEL12 t12 OUT VDD VSS ramp_dac_coarse_tapg
xs13 SEL13 t13 OUT VDD VSS ramp_dac_coarse_tapg
xs14 SEL14 t14 OUT VDD VSS ramp_dac_coarse_tapg
xs15 SEL15 t15 OUT VDD VSS ramp_dac_coarse_tapg
xs16 SEL16 t16 OUT VDD VSS ramp_dac_coarse_tapg
xs17 SEL17 t17 OUT VDD VSS ramp_dac_coarse_tapg
xs18 SEL18 t18 OUT VDD VSS ramp_dac_coarse_tapg
xs19 SEL19 t19 OUT VDD VSS ramp_dac_coarse_tapg
xs20 SEL20 t20 OUT VDD VSS ramp_dac_coarse_tapg
xs21 SEL21 t21 OUT VDD VSS ramp_dac_coarse_tapp
xs22 SEL22 t22 OUT VDD VSS ramp_dac_coarse_tapp
xs23 SEL23 t23 OUT VDD VSS ramp_dac_coarse_tapp
xs24 SEL24 t24 OUT VDD VSS ramp_dac_coarse_tapp
xs25 SEL25 t25 OUT VDD VSS ramp_dac_coarse_tapp
xs26 SEL26 t26 OUT VDD VSS ramp_dac_coarse_tapp
xs27 SEL27 t27 OUT VDD VSS ramp_dac_coarse_tapp
xs28 SEL28 t28 OUT VDD VSS ramp_dac_coarse_tapp
xs29 SEL29 t29 OUT VDD VSS ramp_dac_coarse_tapp
xs30 SEL30 t30 OUT VDD VSS ramp_dac_coarse_tapp
xs31 SEL31 t31 OUT VDD VSS ramp_dac_coarse_tapp

cw_t1 t1 VSS 1f $ wire
cw_t2 t2 VSS 1f $ wire
cw_t3 t3 VSS 1f $ wire
cw_t4 t4 VSS 1f $ wire
cw_t5 t5 VSS 1f $ wire
cw_t6 t6 VSS 1f $ wire
cw_t7 t7 VSS 1f $ wire
cw_t8 t8 VSS 1f $ wire
cw_t9 t9 VSS 1f $ wire
cw_t10 t10 VSS 1f $ wire
cw_t11 t11 VSS 1f $ wire
cw_t12 t12 VSS 1f $ wire
cw_t13 t13 VSS 1f $ wire
cw_t14 t14 VSS 1f $ wire
cw_t15 t15 VSS 1f $ wire
cw_t16 t16 VSS 1f $ wire
cw_t17 t17 VSS 1f $ wire
cw_t18 t18 VSS 1f $ wire
cw_t19 t19 VSS 1f $ wire
cw_t20 t20 VSS 1f $ wire
cw_t21 t21 VSS 1f $ wire
cw_t22 t22 VSS 1f $ wire
cw_t23 t23 VSS 1f $ wire
cw_t24 t24 VSS 1f $ wire
cw_t25 t25 VSS 1f $ wire
cw_t26 t26 VSS 1f $ wire
cw_t27 t27 VSS 1f $ wire
cw_t28 t28 VSS 1f $ wire
cw_t29 t29 VSS 1f $ wire
cw_t30 t30 VSS 1f $ wire
cw_t31 t31 VSS 1f $ wire
cw_out OUT VSS 40f $ wire, tap line along the string
.ends ramp_dac_coarse

.subckt ramp_dac_coarse_tapn SEL TAP OUT VDD VSS
xrd SEL si VSS sky130_fd_pr__res_high_po_0p35 l=70 $ rc dead time, sets the hold margin
xi1n a si VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, slow make
xi1p a si VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ high trip, early fast break
xi2n b a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low trip, fast break
xi2p b a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, slow make
xsn TAP b OUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.7 kohm at 0.72 v, ss_m20
cw_si si VSS 1f $ wire
cw_a a VSS 1f $ wire
cw_b b VSS 1f $ wire
.ends ramp_dac_coarse_tapn

.subckt ramp_dac_coarse_tapg SEL TAP OUT VDD VSS
xrd SEL si VSS sky130_fd_pr__res_high_po_0p35 l=70 $ rc dead time, sets the hold margin
xi1n a si VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, slow make
xi1p a si VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ high trip, early fast break
xi2n b a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low trip, fast break
xi2p b a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, slow make
xsn TAP b OUT VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt, mid-rail at ss_m20
xsp TAP a OUT VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pairs the nmos, 4 kohm together
cw_si si VSS 1f $ wire
cw_a a VSS 1f $ wire
cw_b b VSS 1f $ wire
.ends ramp_dac_coarse_tapg

.subckt ramp_dac_coarse_tapp SEL TAP OUT VDD VSS
xrd SEL si VSS sky130_fd_pr__res_high_po_0p35 l=70 $ rc dead time, sets the hold margin
xi1n a si VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, slow make
xi1p a si VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ high trip, early fast break
xi2n b a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low trip, fast break
xi2p b a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, slow make
xi3n c b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, slow make
xi3p c b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast break
xsp TAP c OUT VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 kohm at 1.07 v, ss_m20
cw_si si VSS 1f $ wire
cw_a a VSS 1f $ wire
cw_b b VSS 1f $ wire
cw_c c VSS 1f $ wire
.ends ramp_dac_coarse_tapp

