.subckt sampler PIX VS VCL SHS CLP VDD VSS
xs1 PIX pa VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xch pa VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 ff
xc1 VS pa sky130_fd_pr__cap_mim_m3_1 w=20 l=5 mf=2
* a comment that names cap_mim_m3_1
.ends sampler
