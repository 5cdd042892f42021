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

Every figure below is from the schematic (transistor netlists with junction areas and estimated
wire loads, no layout extracted yet), from the CI run of commit 5293f3e on a clean clone
(`bash .ci/run`, `signoff run signoff/illstair.toml`, 2189 s on 8 cores), which ended
SIGNOFF OPEN. No figure comes from the model, which is not built yet. Rows in signoff/pending
are marked open.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| boundary, code error of four whole-circuit conversions | ≤ 1 LSB | 0.51 LSB (0.48, 0.48, 0.51, 0.50) | tt, 1.167 V | met |
| midscale, code error at 0.9125 V | ≤ 2 LSB | 1.00 LSB (tt 0.98, ss_m20 1.00, ss_85 1.00, ff_85 1.00) | ss_85 | met |
| fine_settling, 1 LSB into 10 pF to 0.25 LSB | ≤ 16 ns | 4.02 ns | ss_85 | met |
| fine_phase_margin, 10 pF | ≥ 55° | 62.7° | ff_85 | met |
| coarse_phase_margin at 0.400 and 1.424 V | ≥ 55° | 64.7° | ff_85, 1.424 V | met |
| comparator_noise, .noise estimate with auto-zero kT/C | ≤ 350 µV | 271 µV | ff_85, 1.39 V | met |
| column_offset, sigma of 20 mismatch samples at tt | ≤ 1 mV | 0.779 mV | tt, 0.45 V | met |
| fine_span after trim, worst of Dc = 0, 16, 31 | 63.25 to 64.75 LSB | 63.47 LSB (63.47 to 63.68) | ss_85 | met |
| power, whole conversion | ≤ 4 mW | analog part 3.45 mW; logic not built | tt | open |
| model_match, model_dnl, logic_bench, logic_reset, flow rows | | not built | | open |
| dac_timing (project), hold-off to first tap move | ≥ 0.5 ns | 0.78 ns | ff_85 | met |
| coarse_settling (project), RAMPC − RAMPF at the hold instant | ≤ 0.1 LSB | 0.21 LSB | ss_85, 1.168 V | missed, open |
| buffer_margin_joined (project), 19 pF | ≥ 45° | 49.3° | ff_85 | met |
| comparator_resolution (project), 10 ns on a staircase | ≤ 0.1 LSB | 0.074 LSB | ss_85, 0.45 V | met |
| hold_on_resistance (project), 0.912 V | ≤ 2 kΩ | 1.17 kΩ | ss_m20 | met |
| hold_droop (project), 1.5 µs | ≤ 0.1 LSB | 0.007 LSB | ff_85 | met |
| held_level (project), held VR against RAMPC with the bank opening alongside, T(1) to T(30) | ±0.4 LSB | −0.43 LSB | ff_85, T(16) | missed, open |
| hold_pedestal (project), a lone column's held step at T(1) on a stiff ramp | ±0.4 LSB | +0.90 LSB | ff_85 | missed, open |
| comparator_kick (project), VS shift | ±0.75 LSB | 1.58 LSB | ff_85 | missed, open |

The comparator in cells/ is still a chain of five stages, not the specification's two stages; three
attempts at the two-stage form missed column_offset or comparator_kick and were not adopted
(doc/design_notes.md), and the item stays in signoff/pending. The planted fault
hold_dummy_full_size (a coarse-hold NMOS dummy drawn the size of the switch) is caught by the
boundary conversions in the same run. The trim codes chosen at 27 C were 9 (tt), 8 (ss) and
10 (ff). One whole-circuit conversion, with the trim search and the placement of the held level,
took 345 to 420 s of one core.

Two conversions were run by hand at tt on commit f5e1213, the same circuit
(doc/design_notes.md): a dark pixel held VS at 1.394 V and read 993 (planned about 992, code error
0.59 LSB), and a held level of 1.420 V above dark read 1019 (code error 0.51 LSB). Not run yet:
the crossings of the specification's ranges outside the four corners for the whole circuit.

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
