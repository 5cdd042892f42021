# Illstair

Illstair is a 10-bit two-step single-slope column ADC for a CMOS image sensor, on SKY130 at
1.8 V, designed at transistor level. A clamp sampler holds the pixel's correlated double sample,
a 5-bit coarse ramp finds the coarse interval, a coarse-hold capacitor keeps that ramp level, and
a 6-bit fine ramp driven onto the capacitor's bottom plate resolves the remainder over two coarse
steps. The code is D = 32·Dc + Df − 16, clamped to 0..1023, so a coarse decision that lands up to
16 LSB early or late is corrected by the fine range. One conversion takes 112 cycles of a 50 MHz
clock (2.24 µs) after a 24-cycle sample phase. The input range is 0.400 to 1.424 V at the sampler
output, 1 LSB = 1.0 mV.

```
 pixel model ──PIX──► sampler ──VS──────────────────────────► comparator INP
 (bench)               ▲ VCL = T(31)                               │
                                                                   │ OUT ─► logic ─► Dc, Df, D
 VRL,VRH ─► ramp_dac_coarse ─► ramp_buf ─RAMPC─► coarse_hold ─VR──► comparator INN
 VFL,VFH ─► ramp_dac_fine   ─► ramp_buf ─RAMPF─► coarse_hold bottom plate (CJ)
              ▲ TRIM[3:0]                ▲ bank: CJ array RAMPF─(bank hold)─RAMPC, 10 pF on each
```

## Results

RESULTS_TABLE

## Use

The tools the project needs are ngspice 45 with XSPICE and Icarus Verilog's ngspice bridge,
Icarus Verilog, GNU make, Python 3.11 with the packages in requirements.txt, the SKY130 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in
signoff/pending.

Set up and convert the pixel model's dark sample and one signal at the typical corner:

    python3 -m pip install -r requirements.txt && make sim CORNER=tt

Run the tests and every sign-off configuration, as CI does:

    make test

Other targets:

| Command | What it does |
|---|---|
| `make convert VIN=0.731 CORNER=ss_m20` | converts one held input at one corner and prints Dc, Df and D |
| `make trim CORNER=tt` | searches the fine-ramp gain trim code for the corner's process and measures the span |
| `make rtl` | compiles the control logic for co-simulation |

CORNER is one of tt, ss_m20, ss_85 and ff_85 (signoff/illstair.limits.toml).

## Layout of the project

| Folder | Content |
|---|---|
| cells/ | the six leaf blocks, one SPICE subcircuit a file |
| netlists/ | column.spice and illstair.spice, the levels above |
| rtl/ | the control and correction logic |
| benches/ | ngspice decks, the pixel and bank bench models, and the Python benches and measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurements, their cases and the planted faults |
| doc/ | design review, design notes |
