# Illstair

Illstair is a 10-bit two-step single-slope column ADC for a CMOS image sensor, on SKY130 at
1.8 V, designed at transistor level. A clamp sampler holds the pixel's correlated double sample,
a 5-bit coarse ramp finds the coarse interval, a coarse-hold capacitor keeps that ramp level, and
a 6-bit fine ramp driven onto the capacitor's bottom plate resolves the remainder over two coarse
steps. The code is D = 32·Dc + Df − 16, clamped to 0..1023, so a coarse decision that lands up to
16 LSB early or late is corrected by the fine range. One conversion takes 112 cycles of a 50 MHz
clock (2.24 µs) after a 40-cycle sample phase. The input range is 0.400 to 1.424 V at the sampler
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

The figures below are from the CI run of commit 9d6e022 on a clean clone (`bash .ci/run`, which runs
`signoff run` on signoff/illstair.toml and signoff/ramp_buf.toml, 3888 s on 8 cores, exit 0); the
CI run of commit 000ab56, the same circuit and benches, gave the same figures.
signoff/illstair.toml ended SIGNOFF OPEN (every failing row is in signoff/pending, and the planted
hold fault was caught by boundary) and signoff/ramp_buf.toml SIGNOFF PASS. The fine-ramp buffer is
drawn (layout/ramp_buf.tcl), and every figure of a bench that uses either ramp buffer, both being
this one cell, comes from its capacitance-only extraction; the other blocks are schematics with
junction areas and estimated wire loads. No figure comes from the model, which is not built yet.
Rows in signoff/pending are marked open. Every whole-circuit conversion opens the bank's nine
hold cells with the column's own hold, as when the whole bank trips on one step; benches/held_level.sp
judges that case (held_level) and a column opening alone while the bank tracks (hold_pedestal).

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| boundary, code error of four whole-circuit conversions | ≤ 1 LSB | 0.52 LSB (0.47, 0.52, 0.52, 0.50) | tt, 0.657 V | extracted buffer, schematic rest | met |
| midscale, code error at 0.9125 V | ≤ 2 LSB | 1.02 LSB (tt 0.04, ss_m20 1.02, ss_85 0.99, ff_85 0.03) | ss_m20 | extracted buffer, schematic rest | met |
| fine_settling, 1 LSB into 10 pF to 0.25 LSB | ≤ 16 ns | 12.6 ns | ss_m20 | extracted buffer, schematic rest | met |
| fine_phase_margin, 10 pF | ≥ 55° | 70.2° | ff_85 | extracted buffer, schematic rest | met |
| coarse_phase_margin at 0.400 and 1.424 V | ≥ 55° | 68.6° | ff_85, 1.424 V | extracted buffer, schematic rest | met |
| comparator_noise, .noise estimate | ≤ 350 µV | 287 µV | ss_85, 0.45 V | schematic | met |
| column_offset, sigma of 20 mismatch samples at tt | ≤ 1 mV | 0.76 mV (three levels 0.69 to 0.76) | tt, 0.45 V | schematic | met |
| fine_span after trim, worst of Dc = 0, 16, 31 | 63.25 to 64.75 LSB | 63.28 LSB (63.28 to 64.32) | ff_85 | extracted buffer, schematic rest | met |
| power, whole conversion | ≤ 4 mW | analog part 3.33 mW; logic not built | tt | extracted buffer, schematic rest | open |
| model_match, model_dnl, logic_bench, logic_reset, flow rows |  | not built |  |  | open |
| dac_timing (project), hold-off to first tap move | ≥ 0.5 ns | 0.78 ns | ff_85 | extracted buffer, schematic rest | met |
| dark_code (project), dark pixel conversion | 968 to 1016 | 980 (tt 992, ss_m20 992, ss_85 991) | ff_85 | extracted buffer, schematic rest | met |
| az_residual (project), VS − VR at the first auto-zero release | ±0.1 LSB | 0.097 LSB | ss_85 | extracted buffer, schematic rest | met |
| coarse_settling (project), VR − RAMPF behind the hold | ≤ 0.1 LSB | 0.73 LSB | ss_85, 0.912 V | extracted buffer, schematic rest | missed, open |
| buffer_offset (project), OUT − IN over T(1) to VRH | ±0.1 LSB | +0.116 LSB (−0.112 at ss_85) | ff_85 | extracted buffer | missed, open |
| buffer_handover_drift (project), 20 samples at tt | ≤ 0.1 LSB | 0.019 LSB | tt | extracted buffer | met |
| held_level (project), held VR with the bank opening alongside | ±0.4 LSB | −0.70 LSB | ss_85, T(16) | extracted buffer, schematic rest | missed, open |
| buffer_margin_joined (project), 19 pF | ≥ 45° | 61.1° | ff_85 | extracted buffer, schematic rest | met |
| comparator_resolution (project), decided at the strobe | ≤ 0.1 LSB | 0.062 LSB | ss_m20, 0.9125 V | schematic | met |
| hold_on_resistance (project), 0.912 V | ≤ 2 kΩ | 1.17 kΩ | ss_m20 | schematic | met |
| hold_droop (project), 1.5 µs | ≤ 0.1 LSB | 0.011 LSB | ff_85 | schematic | met |
| hold_pedestal (project), a lone column at T(1), stiff ramp | ±0.4 LSB | +1.19 LSB (+0.89 at ff_85) | ss_m20 | schematic | missed, open |
| comparator_kick (project), VS shift, three levels | ±0.75 LSB | 1.32 LSB | ss_m20, 0.9125 V | schematic | missed, open |
| fine_kick (project), fine-phase replay | ±0.25 LSB | −0.045 LSB | tt, 31 mV | extracted buffer, schematic rest | met |
| ramp_buf.toml: DRC, LVS, extraction, fine_step_settling | 0 errors, match, ≤ 16 ns | 0 and 0 errors, match, 1.0 pF wiring; settling in signoff/ramp_buf.toml | every corner | extracted | met (SIGNOFF PASS) |

The planted fault pair_finger_swapped (one input-pair finger of the drawn buffer on the wrong
net) is caught by the buffer's LVS in that run, and hold_dummy_full_size (a coarse-hold NMOS dummy
drawn the size of its switch, a held step of +9.7 LSB at T(7) in held_level run by hand on the circuit of commit 3b9f348) by
boundary, whose four conversions it reruns (733 s). The trim codes chosen at 27 C were 10 (tt),
9 (ss) and 11 (ff). One whole-circuit conversion with the clocked comparator, its trim search and
placement runs on one column takes 12 to 13 minutes of one core.

Not run yet: the crossings of the specification's ranges outside the four corners for the whole
circuit. dac_timing was run at four crossings (fast and hot at 1.7 V, slow and cold at 1.9 V, and
both processes with the opposite passives) by hand on the schematic of the working tree, and met there (0.86 ns worst, ff at 85 C and 1.7 V).

## Use

The tools the project needs are ngspice 45 with XSPICE and Icarus Verilog's ngspice bridge,
Icarus Verilog, Magic 8.3, Netgen 1.5 and KLayout 0.30 (for the drawn buffer), GNU make, Python 3.11 with the packages in requirements.txt, the SKY130 kit under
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
| `make trim-codes` | writes benches/trim_codes.toml, the trim code of each process that the whole conversions use, from the trim bench's search through signoff (the trim bench fails at any corner whose search disagrees with it) |
| `make rtl` | compiles the control logic for co-simulation |
| `make layout` | draws the fine-ramp buffer into build/layout/ from layout/ramp_buf.tcl (Magic, the kit's device generators) |
| `make extract` | runs `signoff extract signoff/ramp_buf.toml`, the capacitance-only extraction of the drawn buffer |
| `make layout-png` | writes doc/ramp_buf_layout.png from the built layout |

CORNER is one of tt, ss_m20, ss_85 and ff_85 (signoff/illstair.limits.toml).

## Layout of the project

| Folder | Content |
|---|---|
| cells/ | the six leaf blocks, one SPICE subcircuit a file |
| netlists/ | column.spice and illstair.spice, the levels above |
| rtl/ | the control and correction logic |
| benches/ | ngspice decks, the pixel and bank bench models, and the Python benches and measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the Magic script that draws the fine-ramp buffer, and the script that plots it |
| tests/ | pytest tests of the measurements, their cases and the planted faults |
| doc/ | design review, design notes |
