sample phase of one column for placing the held level, the ramps ideal at their rest levels
* benches/conversion.py adds vpd, trim, ttx, the logic's model card and the analysis, as for
* conversion.sp. In the sample phase the logic holds the coarse DAC on T(31) and the fine DAC on
* F(16) and nothing on the ramp side moves, so the buffers, the strings and the bank are left
* out and the two ramps are sources at those levels: a run takes seconds instead of minutes.
* The whole circuit's held level differs a little (design notes, CPU time and CI), so
* conversion.py reads it in the conversion itself and converts once more where it lands more
* than 0.25 LSB from vin.

.include benches/sources.spice
.include benches/pixel.spice
.include netlists/column.spice

.include benches/drive.spice

vrampc rampc 0 {vrl_v+31*(vrh_v-vrl_v)/32}
vrampf rampf 0 {vfl_v+48*(vfh_v-vfl_v)/128}
xcolumn pix vs vr rampc rampf vcl shs clp az1 az2 hold clk out ibias_cmp avdd 0 column

.end
