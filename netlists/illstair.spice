.subckt illstair VRL VRH VFL VFH VCL PIX RAMPC RAMPF VS VR OUT
+ SEL_C0 SEL_C1 SEL_C2 SEL_C3 SEL_C4 SEL_C5 SEL_C6 SEL_C7 SEL_C8 SEL_C9 SEL_C10 SEL_C11 SEL_C12
+ SEL_C13 SEL_C14 SEL_C15 SEL_C16 SEL_C17 SEL_C18 SEL_C19 SEL_C20 SEL_C21 SEL_C22 SEL_C23 SEL_C24
+ SEL_C25 SEL_C26 SEL_C27 SEL_C28 SEL_C29 SEL_C30 SEL_C31
+ SEL_F0 SEL_F1 SEL_F2 SEL_F3 SEL_F4 SEL_F5 SEL_F6 SEL_F7 SEL_F8 SEL_F9 SEL_F10 SEL_F11 SEL_F12
+ SEL_F13 SEL_F14 SEL_F15 SEL_F16 SEL_F17 SEL_F18 SEL_F19 SEL_F20 SEL_F21 SEL_F22 SEL_F23 SEL_F24
+ SEL_F25 SEL_F26 SEL_F27 SEL_F28 SEL_F29 SEL_F30 SEL_F31 SEL_F32 SEL_F33 SEL_F34 SEL_F35 SEL_F36
+ SEL_F37 SEL_F38 SEL_F39 SEL_F40 SEL_F41 SEL_F42 SEL_F43 SEL_F44 SEL_F45 SEL_F46 SEL_F47 SEL_F48
+ SEL_F49 SEL_F50 SEL_F51 SEL_F52 SEL_F53 SEL_F54 SEL_F55 SEL_F56 SEL_F57 SEL_F58 SEL_F59 SEL_F60
+ SEL_F61 SEL_F62 SEL_F63
+ TRIM0 TRIM1 TRIM2 TRIM3 SHS CLP AZ1 AZ2 HOLD CLK IBIAS_C IBIAS_F IBIAS_CMP VDD VSS

* ramps
xdac_coarse VRL VRH
+ SEL_C0 SEL_C1 SEL_C2 SEL_C3 SEL_C4 SEL_C5 SEL_C6 SEL_C7 SEL_C8 SEL_C9 SEL_C10 SEL_C11 SEL_C12
+ SEL_C13 SEL_C14 SEL_C15 SEL_C16 SEL_C17 SEL_C18 SEL_C19 SEL_C20 SEL_C21 SEL_C22 SEL_C23 SEL_C24
+ SEL_C25 SEL_C26 SEL_C27 SEL_C28 SEL_C29 SEL_C30 SEL_C31
+ TAPC VDD VSS ramp_dac_coarse
xdac_fine VFL VFH
+ SEL_F0 SEL_F1 SEL_F2 SEL_F3 SEL_F4 SEL_F5 SEL_F6 SEL_F7 SEL_F8 SEL_F9 SEL_F10 SEL_F11 SEL_F12
+ SEL_F13 SEL_F14 SEL_F15 SEL_F16 SEL_F17 SEL_F18 SEL_F19 SEL_F20 SEL_F21 SEL_F22 SEL_F23 SEL_F24
+ SEL_F25 SEL_F26 SEL_F27 SEL_F28 SEL_F29 SEL_F30 SEL_F31 SEL_F32 SEL_F33 SEL_F34 SEL_F35 SEL_F36
+ SEL_F37 SEL_F38 SEL_F39 SEL_F40 SEL_F41 SEL_F42 SEL_F43 SEL_F44 SEL_F45 SEL_F46 SEL_F47 SEL_F48
+ SEL_F49 SEL_F50 SEL_F51 SEL_F52 SEL_F53 SEL_F54 SEL_F55 SEL_F56 SEL_F57 SEL_F58 SEL_F59 SEL_F60
+ SEL_F61 SEL_F62 SEL_F63
+ TRIM0 TRIM1 TRIM2 TRIM3
+ TAPF VDD VSS ramp_dac_fine
xbuf_coarse TAPC RAMPC RAMPC IBIAS_C VDD VSS ramp_buf
xbuf_fine TAPF RAMPF RAMPF IBIAS_F VDD VSS ramp_buf

* one column
xcolumn PIX VS VR RAMPC RAMPF VCL SHS CLP AZ1 AZ2 HOLD CLK OUT IBIAS_CMP VDD VSS column
.ends illstair
