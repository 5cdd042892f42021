.subckt sampler PIX VS VCL SHS CLP VDD VSS
* switch drive
xs1p shsb SHS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum driver
xs1n shsb SHS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum driver
xs2p shsd shsb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum driver
xs2n shsd shsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum driver
xc1p clpb CLP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum driver
xc1n clpb CLP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum driver

* sample switch, lvt for the mid-rail pixel levels at ss_m20
xsn PIX shsd pa VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron well below the pixel's
xsp PIX shsb pa VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ covers the reset level

* half-size dummies on the held side, driven oppositely
xdn pa shsb pa VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of xsn channel charge
xdp pa shsd pa VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of xsp channel charge

* hold on the pixel side: stiffens vs without lowering the gain
xch pa VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pf, stiffens vs against the kick
xc1 VS pa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pf, gain near 0.99 against the vs load

* clamp, pmos only: vcl sits 0.3 v below the lowest vdd
xcl VS clpb VCL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small pedestal

cw_shsb shsb VSS 1f $ wire
cw_shsd shsd VSS 1f $ wire
cw_clpb clpb VSS 1f $ wire
cw_pa pa VSS 3f $ wire
cw_vs VS VSS 3f $ wire
.ends sampler
