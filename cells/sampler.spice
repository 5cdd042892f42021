.subckt sampler PIX VS VCL SHS CLP VDD VSS
* sample drive: shsb turns the pmos off, shsd the nmos one stage later, shsdb the nmos dummy on
* a stage after that, so that each dummy turns on only once its switch is off
xs1p shsb SHS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum driver
xs1n shsb SHS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum driver
xs2p shsd shsb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum driver
xs2n shsd shsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum driver
xs3p shsdb shsd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nmos dummy drive
xs3n shsdb shsd VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ nmos dummy drive

* clamp drive
xc1p clpb CLP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum driver
xc1n clpb CLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum driver

* sample switch, lvt for the mid-rail pixel levels at ss_m20
xsn PIX shsd pa VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carries the low pixel levels
xsp PIX shsb pa VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ carries the reset level; under 3 kohm into ch

* dummies on the held side, each turned on after its switch is off. The pixel side is the
* weaker one while a switch closes, so 0.8 to 0.9 of each switch's charge lands on pa, not half
xdn pa shsdb pa VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ most of xsn's charge reaches the held side
xdp pa shsd pa VDD sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.35 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ most of xsp's charge reaches the held side

* hold on the pixel side: stiffens vs without lowering the gain
xch pa VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pf, stiffens vs against the kick
xc1 VS pa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pf, gain near 0.99 against the vs load

* clamp, pmos lvt: vcl sits 0.3 v below the lowest vdd, where a regular pmos hardly conducts;
* about 2 kohm on the 2.3 pf of vs, so that vs follows the pixel line's slow tail within
* 0.1 lsb when the auto-zero releases
xcl VS clpb VCL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 ns on vs at ss_m20

cw_shsb shsb VSS 1f $ wire
cw_shsd shsd VSS 1f $ wire
cw_shsdb shsdb VSS 1f $ wire
cw_clpb clpb VSS 1f $ wire
cw_pa pa VSS 3f $ wire
cw_vs VS VSS 3f $ wire
.ends sampler
