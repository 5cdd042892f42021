whole column ADC, one conversion, each block on its own supply branch
* the deck of benches/conversion.sp, with the ADC's blocks placed here in place of netlists/illstair.spice,
* so that the ramp buffers, the DACs' tap drivers, the column and the bank each draw from a
* 0 V branch of their own off the bench supply; benches/power.py adds the parameters, the logic's
* model card and the analysis as benches/conversion.py does

.include benches/sources.spice
.include benches/pixel.spice
.include benches/bank.spice
.include netlists/column.spice

.include benches/drive.spice

* supply branches
vbuf_dd vdd_buf vdd 0
vdac_dd vdd_dac vdd 0
vcol_dd vdd_col vdd 0
vbank_dd vdd_bank vdd 0

* ramps
xdac_coarse vrl vrh
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 sel_c8 sel_c9 sel_c10 sel_c11 sel_c12
+ sel_c13 sel_c14 sel_c15 sel_c16 sel_c17 sel_c18 sel_c19 sel_c20 sel_c21 sel_c22 sel_c23 sel_c24
+ sel_c25 sel_c26 sel_c27 sel_c28 sel_c29 sel_c30 sel_c31
+ tapc vdd_dac 0 ramp_dac_coarse
xdac_fine vfl vfh
+ sel_f0 sel_f1 sel_f2 sel_f3 sel_f4 sel_f5 sel_f6 sel_f7 sel_f8 sel_f9 sel_f10 sel_f11 sel_f12
+ sel_f13 sel_f14 sel_f15 sel_f16 sel_f17 sel_f18 sel_f19 sel_f20 sel_f21 sel_f22 sel_f23 sel_f24
+ sel_f25 sel_f26 sel_f27 sel_f28 sel_f29 sel_f30 sel_f31 sel_f32 sel_f33 sel_f34 sel_f35 sel_f36
+ sel_f37 sel_f38 sel_f39 sel_f40 sel_f41 sel_f42 sel_f43 sel_f44 sel_f45 sel_f46 sel_f47 sel_f48
+ sel_f49 sel_f50 sel_f51 sel_f52 sel_f53 sel_f54 sel_f55 sel_f56 sel_f57 sel_f58 sel_f59 sel_f60
+ sel_f61 sel_f62 sel_f63
+ trim0 trim1 trim2 trim3
+ tapf vdd_dac 0 ramp_dac_fine
xbuf_coarse tapc rampc rampc ibias_bc vdd_buf 0 ramp_buf
xbuf_fine tapf rampf rampf ibias_bf vdd_buf 0 ramp_buf

* one column
xcolumn pix vs vr rampc rampf vcl shs clp az1 az2 hold clk out ibias_cmp vdd_col 0 column

* the bank's holds on their own line, opening on the column's own step
abank [dhold] [bank_hold] logic_out
xbank rampc rampf bank_hold vdd_bank 0 bank

.end
