.subckt ramp_dac_fine VFL VFH SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 SEL16 SEL17 SEL18 SEL19 SEL20 SEL21 SEL22 SEL23 SEL24 SEL25 SEL26 SEL27 SEL28 SEL29 SEL30 SEL31 SEL32 SEL33 SEL34 SEL35 SEL36 SEL37 SEL38 SEL39 SEL40 SEL41 SEL42 SEL43 SEL44 SEL45 SEL46 SEL47 SEL48 SEL49 SEL50 SEL51 SEL52 SEL53 SEL54 SEL55 SEL56 SEL57 SEL58 SEL59 SEL60 SEL61 SEL62 SEL63 TRIM0 TRIM1 TRIM2 TRIM3 OUT VDD VSS
* one resistor unit throughout, 32 below, 64 tap segments, 32 above, so the span ratio holds over corners
xrl0 VFL rl1 VSS sky130_fd_pr__res_high_po_5p73 l=0.5 $ 100 ohm unit, 11 ua string
xrl1 rl1 rl2 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl2 rl2 rl3 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl3 rl3 rl4 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl4 rl4 rl5 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl5 rl5 rl6 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl6 rl6 rl7 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl7 rl7 rl8 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl8 rl8 rl9 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl9 rl9 rl10 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl10 rl10 rl11 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl11 rl11 rl12 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl12 rl12 rl13 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl13 rl13 rl14 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl14 rl14 rl15 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl15 rl15 rl16 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl16 rl16 rl17 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl17 rl17 rl18 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl18 rl18 rl19 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl19 rl19 rl20 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl20 rl20 rl21 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl21 rl21 rl22 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl22 rl22 rl23 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl23 rl23 rl24 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl24 rl24 rl25 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl25 rl25 rl26 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl26 rl26 rl27 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl27 rl27 rl28 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl28 rl28 rl29 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl29 rl29 rl30 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl30 rl30 rl31 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrl31 rl31 f0 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf0 f0 f1 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf1 f1 f2 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf2 f2 f3 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf3 f3 f4 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf4 f4 f5 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf5 f5 f6 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf6 f6 f7 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf7 f7 f8 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf8 f8 f9 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf9 f9 f10 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf10 f10 f11 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf11 f11 f12 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf12 f12 f13 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf13 f13 f14 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf14 f14 f15 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf15 f15 f16 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf16 f16 f17 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf17 f17 f18 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf18 f18 f19 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf19 f19 f20 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf20 f20 f21 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf21 f21 f22 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf22 f22 f23 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf23 f23 f24 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf24 f24 f25 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf25 f25 f26 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf26 f26 f27 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf27 f27 f28 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf28 f28 f29 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf29 f29 f30 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf30 f30 f31 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf31 f31 f32 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf32 f32 f33 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf33 f33 f34 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf34 f34 f35 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf35 f35 f36 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf36 f36 f37 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf37 f37 f38 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf38 f38 f39 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf39 f39 f40 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf40 f40 f41 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf41 f41 f42 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf42 f42 f43 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf43 f43 f44 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf44 f44 f45 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf45 f45 f46 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf46 f46 f47 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf47 f47 f48 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf48 f48 f49 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf49 f49 f50 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf50 f50 f51 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf51 f51 f52 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf52 f52 f53 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf53 f53 f54 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf54 f54 f55 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf55 f55 f56 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf56 f56 f57 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf57 f57 f58 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf58 f58 f59 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf59 f59 f60 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf60 f60 f61 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf61 f61 f62 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf62 f62 f63 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xrf63 f63 ft VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru0 ft ru1 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru1 ru1 ru2 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru2 ru2 ru3 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru3 ru3 ru4 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru4 ru4 ru5 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru5 ru5 ru6 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru6 ru6 ru7 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru7 ru7 ru8 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru8 ru8 ru9 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru9 ru9 ru10 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru10 ru10 ru11 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru11 ru11 ru12 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru12 ru12 ru13 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru13 ru13 ru14 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru14 ru14 ru15 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru15 ru15 ru16 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru16 ru16 ru17 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru17 ru17 ru18 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru18 ru18 ru19 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru19 ru19 ru20 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru20 ru20 ru21 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru21 ru21 ru22 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru22 ru22 ru23 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru23 ru23 ru24 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru24 ru24 ru25 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru25 ru25 ru26 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru26 ru26 ru27 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru27 ru27 ru28 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru28 ru28 ru29 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru29 ru29 ru30 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru30 ru30 ru31 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
xru31 ru31 VFH VSS sky130_fd_pr__res_high_po_5p73 l=0.5

* tap switches
xs0 SEL0 f0 OUT VDD VSS ramp_dac_fine_tap
xs1 SEL1 f1 OUT VDD VSS ramp_dac_fine_tap
xs2 SEL2 f2 OUT VDD VSS ramp_dac_fine_tap
xs3 SEL3 f3 OUT VDD VSS ramp_dac_fine_tap
xs4 SEL4 f4 OUT VDD VSS ramp_dac_fine_tap
xs5 SEL5 f5 OUT VDD VSS ramp_dac_fine_tap
xs6 SEL6 f6 OUT VDD VSS ramp_dac_fine_tap
xs7 SEL7 f7 OUT VDD VSS ramp_dac_fine_tap
xs8 SEL8 f8 OUT VDD VSS ramp_dac_fine_tap
xs9 SEL9 f9 OUT VDD VSS ramp_dac_fine_tap
xs10 SEL10 f10 OUT VDD VSS ramp_dac_fine_tap
xs11 SEL11 f11 OUT VDD VSS ramp_dac_fine_tap
xs12 SEL12 f12 OUT VDD VSS ramp_dac_fine_tap
xs13 SEL13 f13 OUT VDD VSS ramp_dac_fine_tap
xs14 SEL14 f14 OUT VDD VSS ramp_dac_fine_tap
xs15 SEL15 f15 OUT VDD VSS ramp_dac_fine_tap
xs16 SEL16 f16 OUT VDD VSS ramp_dac_fine_tap
xs17 SEL17 f17 OUT VDD VSS ramp_dac_fine_tap
xs18 SEL18 f18 OUT VDD VSS ramp_dac_fine_tap
xs19 SEL19 f19 OUT VDD VSS ramp_dac_fine_tap
xs20 SEL20 f20 OUT VDD VSS ramp_dac_fine_tap
xs21 SEL21 f21 OUT VDD VSS ramp_dac_fine_tap
xs22 SEL22 f22 OUT VDD VSS ramp_dac_fine_tap
xs23 SEL23 f23 OUT VDD VSS ramp_dac_fine_tap
xs24 SEL24 f24 OUT VDD VSS ramp_dac_fine_tap
xs25 SEL25 f25 OUT VDD VSS ramp_dac_fine_tap
xs26 SEL26 f26 OUT VDD VSS ramp_dac_fine_tap
xs27 SEL27 f27 OUT VDD VSS ramp_dac_fine_tap
xs28 SEL28 f28 OUT VDD VSS ramp_dac_fine_tap
xs29 SEL29 f29 OUT VDD VSS ramp_dac_fine_tap
xs30 SEL30 f30 OUT VDD VSS ramp_dac_fine_tap
xs31 SEL31 f31 OUT VDD VSS ramp_dac_fine_tap
xs32 SEL32 f32 OUT VDD VSS ramp_dac_fine_tap
xs33 SEL33 f33 OUT VDD VSS ramp_dac_fine_tap
xs34 SEL34 f34 OUT VDD VSS ramp_dac_fine_tap
xs35 SEL35 f35 OUT VDD VSS ramp_dac_fine_tap
xs36 SEL36 f36 OUT VDD VSS ramp_dac_fine_tap
xs37 SEL37 f37 OUT VDD VSS ramp_dac_fine_tap
xs38 SEL38 f38 OUT VDD VSS ramp_dac_fine_tap
xs39 SEL39 f39 OUT VDD VSS ramp_dac_fine_tap
xs40 SEL40 f40 OUT VDD VSS ramp_dac_fine_tap
xs41 SEL41 f41 OUT VDD VSS ramp_dac_fine_tap
xs42 SEL42 f42 OUT VDD VSS ramp_dac_fine_tap
xs43 SEL43 f43 OUT VDD VSS ramp_dac_fine_tap
xs44 SEL44 f44 OUT VDD VSS ramp_dac_fine_tap
xs45 SEL45 f45 OUT VDD VSS ramp_dac_fine_tap
xs46 SEL46 f46 OUT VDD VSS ramp_dac_fine_tap
xs47 SEL47 f47 OUT VDD VSS ramp_dac_fine_tap
xs48 SEL48 f48 OUT VDD VSS ramp_dac_fine_tap
xs49 SEL49 f49 OUT VDD VSS ramp_dac_fine_tap
xs50 SEL50 f50 OUT VDD VSS ramp_dac_fine_tap
xs51 SEL51 f51 OUT VDD VSS ramp_dac_fine_tap
xs52 SEL52 f52 OUT VDD VSS ramp_dac_fine_tap
xs53 SEL53 f53 OUT VDD VSS ramp_dac_fine_tap
xs54 SEL54 f54 OUT VDD VSS ramp_dac_fine_tap
xs55 SEL55 f55 OUT VDD VSS ramp_dac_fine_tap
xs56 SEL56 f56 OUT VDD VSS ramp_dac_fine_tap
xs57 SEL57 f57 OUT VDD VSS ramp_dac_fine_tap
xs58 SEL58 f58 OUT VDD VSS ramp_dac_fine_tap
xs59 SEL59 f59 OUT VDD VSS ramp_dac_fine_tap
xs60 SEL60 f60 OUT VDD VSS ramp_dac_fine_tap
xs61 SEL61 f61 OUT VDD VSS ramp_dac_fine_tap
xs62 SEL62 f62 OUT VDD VSS ramp_dac_fine_tap
xs63 SEL63 f63 OUT VDD VSS ramp_dac_fine_tap

* trim bits and their complements
xtn0 tb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xtp0 tb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn1 tb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp1 tb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn2 tb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp2 tb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtn3 tb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtp3 tb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim by high-resistance shunts only, so that no switch carries the string current
* code 8 connects no shunt. codes 9 to 15 shunt both end ladders and codes 0 to 7 the string.
* upper ladder shunt
xwt3n VFH TRIM3 xt VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the whole shunt, ron 2 percent
xwt3p VFH tb3 xt VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrt0 xt mt0 VSS sky130_fd_pr__res_high_po_0p35 l=213.5 $ +0.75 percent
xwt0n mt0 TRIM0 ft VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in 200 kohm, ron negligible
xwt0p mt0 tb0 ft VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1 xt mt1 VSS sky130_fd_pr__res_high_po_0p35 l=105.3 $ +1.5 percent
xwt1n mt1 TRIM1 ft VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwt1p mt1 tb1 ft VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwt2n xt TRIM2 yt VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwt2p xt tb2 yt VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrt2 yt ft VSS sky130_fd_pr__res_high_po_0p35 l=53.2 $ +3 percent
xrt3 yt mt3 VSS sky130_fd_pr__res_high_po_0p35 l=69.8 $ wider steps above +3 percent
xwt4n mt3 TRIM0 ft VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwt4p mt3 tb0 ft VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt4 yt mt4 VSS sky130_fd_pr__res_high_po_0p35 l=33.1 $ wider steps above +3 percent
xwt5n mt4 TRIM1 ft VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwt5p mt4 tb1 ft VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lower ladder shunt
xwb3n f0 TRIM3 xb VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwb3p f0 tb3 xb VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrb0 xb mb0 VSS sky130_fd_pr__res_high_po_0p35 l=213.5 $ +0.75 percent
xwb0n mb0 TRIM0 VFL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwb0p mb0 tb0 VFL VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb1 xb mb1 VSS sky130_fd_pr__res_high_po_0p35 l=105.3 $ +1.5 percent
xwb1n mb1 TRIM1 VFL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwb1p mb1 tb1 VFL VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwb2n xb TRIM2 yb VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xwb2p xb tb2 yb VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrb2 yb VFL VSS sky130_fd_pr__res_high_po_0p35 l=53.2 $ +3 percent
xrb3 yb mb3 VSS sky130_fd_pr__res_high_po_0p35 l=69.8 $ wider steps above +3 percent
xwb4n mb3 TRIM0 VFL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwb4p mb3 tb0 VFL VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb4 yb mb4 VSS sky130_fd_pr__res_high_po_0p35 l=33.1 $ wider steps above +3 percent
xwb5n mb4 TRIM1 VFL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwb5p mb4 tb1 VFL VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* string shunt
xws3n ft tb3 xs VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xws3p ft TRIM3 xs VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrs0 xs f0 VSS sky130_fd_pr__res_high_po_0p35 l=443.8 $ -0.75 percent
xrs1 xs ms1 VSS sky130_fd_pr__res_high_po_0p35 l=421.8 $ -0.75 percent
xws0n ms1 tb0 f0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xws0p ms1 TRIM0 f0 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs2 xs ms2 VSS sky130_fd_pr__res_high_po_0p35 l=209.6 $ -1.5 percent
xws1n ms2 tb1 f0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xws1p ms2 TRIM1 f0 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xws2n xs tb2 ys VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xws2p xs TRIM2 ys VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrs3 ys f0 VSS sky130_fd_pr__res_high_po_0p35 l=73 $ -4 percent, wider steps below -3
xrs4 ys ms4 VSS sky130_fd_pr__res_high_po_0p35 l=234.1 $ wider steps below -3 percent
xws4n ms4 tb0 f0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xws4p ms4 TRIM0 f0 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs5 ys ms5 VSS sky130_fd_pr__res_high_po_0p35 l=115.2 $ wider steps below -3 percent
xws5n ms5 tb1 f0 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xws5p ms5 TRIM1 f0 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

cw_f1 f1 VSS 1f $ wire
cw_f2 f2 VSS 1f $ wire
cw_f3 f3 VSS 1f $ wire
cw_f4 f4 VSS 1f $ wire
cw_f5 f5 VSS 1f $ wire
cw_f6 f6 VSS 1f $ wire
cw_f7 f7 VSS 1f $ wire
cw_f8 f8 VSS 1f $ wire
cw_f9 f9 VSS 1f $ wire
cw_f10 f10 VSS 1f $ wire
cw_f11 f11 VSS 1f $ wire
cw_f12 f12 VSS 1f $ wire
cw_f13 f13 VSS 1f $ wire
cw_f14 f14 VSS 1f $ wire
cw_f15 f15 VSS 1f $ wire
cw_f16 f16 VSS 1f $ wire
cw_f17 f17 VSS 1f $ wire
cw_f18 f18 VSS 1f $ wire
cw_f19 f19 VSS 1f $ wire
cw_f20 f20 VSS 1f $ wire
cw_f21 f21 VSS 1f $ wire
cw_f22 f22 VSS 1f $ wire
cw_f23 f23 VSS 1f $ wire
cw_f24 f24 VSS 1f $ wire
cw_f25 f25 VSS 1f $ wire
cw_f26 f26 VSS 1f $ wire
cw_f27 f27 VSS 1f $ wire
cw_f28 f28 VSS 1f $ wire
cw_f29 f29 VSS 1f $ wire
cw_f30 f30 VSS 1f $ wire
cw_f31 f31 VSS 1f $ wire
cw_f32 f32 VSS 1f $ wire
cw_f33 f33 VSS 1f $ wire
cw_f34 f34 VSS 1f $ wire
cw_f35 f35 VSS 1f $ wire
cw_f36 f36 VSS 1f $ wire
cw_f37 f37 VSS 1f $ wire
cw_f38 f38 VSS 1f $ wire
cw_f39 f39 VSS 1f $ wire
cw_f40 f40 VSS 1f $ wire
cw_f41 f41 VSS 1f $ wire
cw_f42 f42 VSS 1f $ wire
cw_f43 f43 VSS 1f $ wire
cw_f44 f44 VSS 1f $ wire
cw_f45 f45 VSS 1f $ wire
cw_f46 f46 VSS 1f $ wire
cw_f47 f47 VSS 1f $ wire
cw_f48 f48 VSS 1f $ wire
cw_f49 f49 VSS 1f $ wire
cw_f50 f50 VSS 1f $ wire
cw_f51 f51 VSS 1f $ wire
cw_f52 f52 VSS 1f $ wire
cw_f53 f53 VSS 1f $ wire
cw_f54 f54 VSS 1f $ wire
cw_f55 f55 VSS 1f $ wire
cw_f56 f56 VSS 1f $ wire
cw_f57 f57 VSS 1f $ wire
cw_f58 f58 VSS 1f $ wire
cw_f59 f59 VSS 1f $ wire
cw_f60 f60 VSS 1f $ wire
cw_f61 f61 VSS 1f $ wire
cw_f62 f62 VSS 1f $ wire
cw_f63 f63 VSS 1f $ wire
cw_f0 f0 VSS 1f $ wire
cw_ft ft VSS 1f $ wire
cw_tb0 tb0 VSS 2f $ wire
cw_tb1 tb1 VSS 2f $ wire
cw_tb2 tb2 VSS 2f $ wire
cw_tb3 tb3 VSS 2f $ wire
cw_xt xt VSS 1f $ wire
cw_yt yt VSS 1f $ wire
cw_mt0 mt0 VSS 1f $ wire
cw_mt1 mt1 VSS 1f $ wire
cw_mt3 mt3 VSS 1f $ wire
cw_mt4 mt4 VSS 1f $ wire
cw_xb xb VSS 1f $ wire
cw_yb yb VSS 1f $ wire
cw_mb0 mb0 VSS 1f $ wire
cw_mb1 mb1 VSS 1f $ wire
cw_mb3 mb3 VSS 1f $ wire
cw_mb4 mb4 VSS 1f $ wire
cw_xs xs VSS 1f $ wire
cw_ys ys VSS 1f $ wire
cw_ms1 ms1 VSS 1f $ wire
cw_ms2 ms2 VSS 1f $ wire
cw_ms4 ms4 VSS 1f $ wire
cw_ms5 ms5 VSS 1f $ wire
cw_out OUT VSS 60f $ wire, tap line along 64 taps
.ends ramp_dac_fine

.subckt ramp_dac_fine_tap SEL TAP OUT VDD VSS
xrd SEL si VSS sky130_fd_pr__res_high_po_0p35 l=70 $ rc dead time, sets the hold margin
xi1n a si VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down, slow make
xi1p a si VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ high trip, early fast break
xi2n b a VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low trip, fast break
xi2p b a VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, slow make
xsn TAP b OUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt pair, 8 kohm at 0.9 v, ss_m20
xsp TAP a OUT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pairs the nmos near mid-rail
cw_si si VSS 1f $ wire
cw_a a VSS 1f $ wire
cw_b b VSS 1f $ wire
.ends ramp_dac_fine_tap
