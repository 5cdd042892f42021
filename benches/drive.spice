* supplies, trim pins, clock, reset and start, the control logic co-simulated in Icarus and the
* pixel: the drive that the whole-circuit deck (conversion.sp) and the sample-phase placement
* deck (placement.sp) share. Their parents include benches/sources.spice and benches/pixel.spice
* and set vpd, trim, ttx and the model card illstair_logic.

vdd vdd 0 {vdd}
* the ADC's supply node must not be named vdd: ngspice's hsa mode turns a node of a parameter's
* name into that parameter two subcircuit levels down, and the blocks inside would float
vadc avdd vdd 0
vpix vpix 0 {vdd}
vpd_src vpd 0 {vpd}

* trim pins, tied off
vtrim0 trim0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
vtrim1 trim1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim2 trim2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vtrim3 trim3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}

* clock, reset and start through 50 ohm with 200 ps edges
vclk clk_s 0 pulse(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 25n 0 25.2n {vdd})
rrst rst_s rst_n 50
vstart start_s 0 pwl(0 0 35n 0 35.2n {vdd} 55n {vdd} 55.2n 0)
rstart start_s start 50

* control logic
ain [clk rst_n start out] [dclk drst_n dstart dcmp] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
alogic [dclk drst_n dstart dcmp]
+ [ dsel_c31 dsel_c30 dsel_c29 dsel_c28 dsel_c27 dsel_c26 dsel_c25 dsel_c24 dsel_c23 dsel_c22
+ dsel_c21 dsel_c20 dsel_c19 dsel_c18 dsel_c17 dsel_c16 dsel_c15 dsel_c14 dsel_c13 dsel_c12
+ dsel_c11 dsel_c10 dsel_c9 dsel_c8 dsel_c7 dsel_c6 dsel_c5 dsel_c4 dsel_c3 dsel_c2 dsel_c1 dsel_c0
+ dsel_f63 dsel_f62 dsel_f61 dsel_f60 dsel_f59 dsel_f58 dsel_f57 dsel_f56 dsel_f55 dsel_f54
+ dsel_f53 dsel_f52 dsel_f51 dsel_f50 dsel_f49 dsel_f48 dsel_f47 dsel_f46 dsel_f45 dsel_f44
+ dsel_f43 dsel_f42 dsel_f41 dsel_f40 dsel_f39 dsel_f38 dsel_f37 dsel_f36 dsel_f35 dsel_f34
+ dsel_f33 dsel_f32 dsel_f31 dsel_f30 dsel_f29 dsel_f28 dsel_f27 dsel_f26 dsel_f25 dsel_f24
+ dsel_f23 dsel_f22 dsel_f21 dsel_f20 dsel_f19 dsel_f18 dsel_f17 dsel_f16 dsel_f15 dsel_f14
+ dsel_f13 dsel_f12 dsel_f11 dsel_f10 dsel_f9 dsel_f8 dsel_f7 dsel_f6 dsel_f5 dsel_f4 dsel_f3
+ dsel_f2 dsel_f1 dsel_f0 drst_pix dtx_pix dshs dclp daz1 daz2 dhold ddc4 ddc3 ddc2 ddc1 ddc0 ddf5
+ ddf4 ddf3 ddf2 ddf1 ddf0 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dvalid ]
+ illstair_logic
adrive
+ [ dsel_c31 dsel_c30 dsel_c29 dsel_c28 dsel_c27 dsel_c26 dsel_c25 dsel_c24 dsel_c23 dsel_c22
+ dsel_c21 dsel_c20 dsel_c19 dsel_c18 dsel_c17 dsel_c16 dsel_c15 dsel_c14 dsel_c13 dsel_c12
+ dsel_c11 dsel_c10 dsel_c9 dsel_c8 dsel_c7 dsel_c6 dsel_c5 dsel_c4 dsel_c3 dsel_c2 dsel_c1 dsel_c0
+ dsel_f63 dsel_f62 dsel_f61 dsel_f60 dsel_f59 dsel_f58 dsel_f57 dsel_f56 dsel_f55 dsel_f54
+ dsel_f53 dsel_f52 dsel_f51 dsel_f50 dsel_f49 dsel_f48 dsel_f47 dsel_f46 dsel_f45 dsel_f44
+ dsel_f43 dsel_f42 dsel_f41 dsel_f40 dsel_f39 dsel_f38 dsel_f37 dsel_f36 dsel_f35 dsel_f34
+ dsel_f33 dsel_f32 dsel_f31 dsel_f30 dsel_f29 dsel_f28 dsel_f27 dsel_f26 dsel_f25 dsel_f24
+ dsel_f23 dsel_f22 dsel_f21 dsel_f20 dsel_f19 dsel_f18 dsel_f17 dsel_f16 dsel_f15 dsel_f14
+ dsel_f13 dsel_f12 dsel_f11 dsel_f10 dsel_f9 dsel_f8 dsel_f7 dsel_f6 dsel_f5 dsel_f4 dsel_f3
+ dsel_f2 dsel_f1 dsel_f0 drst_pix dtx_pix dshs dclp daz1 daz2 dhold ]
+ [ sel_c31 sel_c30 sel_c29 sel_c28 sel_c27 sel_c26 sel_c25 sel_c24 sel_c23 sel_c22 sel_c21 sel_c20
+ sel_c19 sel_c18 sel_c17 sel_c16 sel_c15 sel_c14 sel_c13 sel_c12 sel_c11 sel_c10 sel_c9 sel_c8
+ sel_c7 sel_c6 sel_c5 sel_c4 sel_c3 sel_c2 sel_c1 sel_c0 sel_f63 sel_f62 sel_f61 sel_f60 sel_f59
+ sel_f58 sel_f57 sel_f56 sel_f55 sel_f54 sel_f53 sel_f52 sel_f51 sel_f50 sel_f49 sel_f48 sel_f47
+ sel_f46 sel_f45 sel_f44 sel_f43 sel_f42 sel_f41 sel_f40 sel_f39 sel_f38 sel_f37 sel_f36 sel_f35
+ sel_f34 sel_f33 sel_f32 sel_f31 sel_f30 sel_f29 sel_f28 sel_f27 sel_f26 sel_f25 sel_f24 sel_f23
+ sel_f22 sel_f21 sel_f20 sel_f19 sel_f18 sel_f17 sel_f16 sel_f15 sel_f14 sel_f13 sel_f12 sel_f11
+ sel_f10 sel_f9 sel_f8 sel_f7 sel_f6 sel_f5 sel_f4 sel_f3 sel_f2 sel_f1 sel_f0 rst_pix tx_pix shs
+ clp az1 az2 hold ]
+ logic_out
acode
+ [ ddc4 ddc3 ddc2 ddc1 ddc0 ddf5 ddf4 ddf3 ddf2 ddf1 ddf0 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+ dvalid ]
+ [ dc4 dc3 dc2 dc1 dc0 df5 df4 df3 df2 df1 df0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid ]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* pixel, on its own supply so that the ADC's power is read alone
xpixel pix rst_pix tx_pix vpd vpix 0 pixel ttx={ttx}
