.subckt column PIX VS VR RAMPC RAMPF VCL SHS CLP AZ1 AZ2 HOLD CLK OUT IBIAS VDD VSS
xsampler PIX VS VCL SHS CLP VDD VSS sampler
xhold RAMPC VR RAMPF HOLD VDD VSS coarse_hold
xcomparator VS VR OUT AZ1 AZ2 CLK IBIAS VDD VSS comparator
.ends column
