# Illstair

Illstair is a 10-bit two-step single-slope column ADC for a CMOS image sensor, on SKY130 at
1.8 V, designed at transistor level. A clamp sampler holds the pixel's correlated double sample,
a 5-bit coarse ramp finds the coarse interval, a coarse-hold capacitor keeps that ramp level, and
a 6-bit fine ramp driven onto the capacitor's bottom plate resolves the remainder over two coarse
steps. The code is D = 32·Dc + Df − 16, clamped to 0..1023, so a coarse decision that lands up to
16 LSB early or late is corrected by the fine range. One conversion takes 112 cycles of a 50 MHz
clock with a 50 % duty cycle (2.24 µs) after a 40-cycle sample phase. The input range is 0.400 to
1.424 V at the sampler output, 1 LSB = 1.0 mV.

```
 pixel model ──PIX──► sampler ──VS──────────────────────────► comparator INP
 (bench)               ▲ VCL = T(31)                               │
                                                                   │ OUT ─► logic ─► Dc, Df, D
 VRL,VRH ─► ramp_dac_coarse ─► ramp_buf ─RAMPC─► coarse_hold ─VR──► comparator INN
 VFL,VFH ─► ramp_dac_fine   ─► ramp_buf ─RAMPF─► coarse_hold bottom plate (CJ)
              ▲ TRIM[3:0]                ▲ bank: CJ array RAMPF─(bank hold)─RAMPC, 10 pF on each
```

## Results

The figures below are from the CI run of commit f2234b8 on a clean clone (`bash .ci/run`, which
runs `signoff run` on signoff/illstair.toml and signoff/ramp_buf.toml, 2485 s on 8 cores, exit 0);
the CI run of commit b4314a7, which differs only in how the model's two DAC modules and the logic
bench's line readers were written and in that its model bench ran its two conversions side by side, gave every figure equal, in 2441 s.
The CI run of commit e8734bc, which changed documents only, also gave every figure equal, in 2125 s.
signoff/illstair.toml ended SIGNOFF OPEN (every failing row is in signoff/pending, and the three
planted faults were caught) and signoff/ramp_buf.toml SIGNOFF PASS. The fine-ramp buffer is drawn
(layout/ramp_buf.tcl), and every figure of a bench that uses either ramp buffer, both being this
one cell, comes from its capacitance-only extraction; the other blocks are schematics with
junction areas and estimated wire loads. The model's figures come from the real-number model
(model/) with its parameters from block simulations at the same corner. Rows in signoff/pending
are marked open. The datasheet (doc/datasheet.md, `make datasheet`) gives the same rows from the
recorded run with plots of the main curves.

Every whole-circuit conversion (boundary, midscale, dark and power) opens the bank's nine hold
cells, which have a line of their own, on the column's own step, as when the whole bank trips
together; benches/held_level.sp judges that case (held_level_low, held_level) and a column
opening alone while the rest of the bank tracks (hold_pedestal), on ramps driven from the DAC
cells.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| boundary, code error of four whole-circuit conversions | ≤ 1 LSB | 0.504 LSB (0.504, 0.504, 0.500, 0.500) | tt, 0.655 V | extracted buffer, schematic rest | met |
| midscale, code error at 0.9125 V | ≤ 2 LSB | 1.027 LSB (tt 0.002, ss_m20 1.027, ss_85 0.994, ff_85 0.004) | ss_m20 | extracted buffer, schematic rest | met |
| fine_settling, 1 LSB into 10 pF to 0.25 LSB | ≤ 16 ns | 12.6 ns | ss_m20 | extracted buffer, schematic rest | met |
| fine_phase_margin, 10 pF | ≥ 55° | 70.2° | ff_85 | extracted buffer, schematic rest | met |
| coarse_phase_margin at 0.400 and 1.424 V | ≥ 55° | 68.6° | ff_85, 1.424 V | extracted buffer, schematic rest | met |
| comparator_noise, .noise estimate | ≤ 350 µV | 287 µV | ss_85, 0.45 V | schematic | met |
| column_offset, sigma of 20 mismatch samples at tt | ≤ 1 mV | 0.76 mV (three levels 0.69 to 0.76) | tt, 0.45 V | schematic | met |
| fine_span after trim, worst of Dc = 0, 16, 31 | 63.25 to 64.75 LSB | 63.28 LSB (63.28 to 64.32) | ff_85 | extracted buffer, schematic rest | met |
| power, whole conversion | ≤ 4 mW | 3.963 mW: buffers 3.138, strings 0.069, column 0.126, logic 0.629 | tt | extracted buffer, schematic rest; logic from OpenSTA on the routed netlist with one conversion's activity | met |
| model_match, model against two transistor conversions at 0.911 and 0.913 V | ≤ 1 LSB | 1 LSB (tt: 511/511 and 512/513 model/transistors; ff_85: 511/510 and 512/512; 0 at ss_m20 and ss_85) | tt, ff_85 | model and extracted buffer, schematic rest | met |
| model_dnl (stretch), model DNL over 1024 codes | ≤ 0.6 LSB | 0.314 LSB (ss_m20 0.063); endpoint INL 0.697 and 0.343 LSB | ss_85 | model | met |
| logic_bench, self-checking bench around the model | 0 failures | 0 of 4235 checks | tt (no analog corner) | model with ideal parameters, rtl/illstair_ctrl.sv | met |
| logic_reset, Icarus reset test | 0 unknown outputs | 0 | tt (no analog corner) | rtl/illstair_ctrl.sv | met |
| flow_violations, routed logic (DRC, KLayout DRC, antenna, unrouted) | 0 | 0 | slow and fast Liberty | stock OpenROAD flow, sky130_fd_sc_hd | met |
| flow_setup_slack, 50 MHz, 5 % derate | ≥ 0 ns | 0.209 ns (the SDC's check that a select leaves at most 0.25 ns before hold; routed lead 0.041 ns) | slow | routed netlist | met |
| flow_hold_slack, 5 % derate | ≥ 0 ns | 0.267 ns | fast | routed netlist | met |
| model_dnl_typical (project), model DNL on block parameters alone | ≤ 0.5 LSB | 0.251 LSB (INL 0.281) | tt | model | met |
| dark_code (project), dark pixel conversion | 968 to 1016 | 980 (tt 992, ss_m20 992, ss_85 991) | ff_85 | extracted buffer, schematic rest | met |
| fine_resolution (project), least overdrive decided at the strobe on the real fine chain, T(16) | ±0.1 LSB | +0.281 LSB (tt +0.075, ss_85 +0.187, ff_85 +0.028) | ss_m20 | extracted buffer, schematic rest | missed, open |
| fine_kick (project), fine-phase replay, 31, 16 and 1 mV above T(16) | ±0.25 LSB | −0.191 LSB (ff_85 +0.106) | ss_m20, 31 mV | extracted buffer, schematic rest | met |
| coarse_settling (project), VR − RAMPF behind the hold | ≤ 0.1 LSB | 0.73 LSB | ss_85, 0.912 V | extracted buffer, schematic rest | missed, open |
| comparator_resolution (project), 1 LSB staircase from a source, decided at the strobe | ≤ 0.1 LSB | 0.062 LSB | ss_m20, 0.9125 V | schematic | met |
| comparator_kick (project), VS shift, three levels | ±0.75 LSB | 1.32 LSB | ss_m20, 0.9125 V | schematic | missed, open |
| dac_timing (project), hold-off to first tap move | ≥ 0.5 ns | 0.78 ns | ff_85 | extracted buffer, schematic rest | met |
| held_level_low (project), held VR at T(1) and T(7), the bank opening alongside | ±0.4 LSB | +0.31 LSB | ff_85, T(1) | extracted buffer, schematic rest | met |
| held_level (project), held VR at T(16) to T(30), the bank opening alongside | ±0.4 LSB | −0.71 LSB | ss_85, T(16) | extracted buffer, schematic rest | missed, open |
| hold_pedestal (project), held VR of a lone column, T(1) to T(30) | ±0.4 LSB | +1.16 LSB (tt +0.62 at T(1); ss_85 −0.89 at T(16)) | ff_85, T(1) | extracted buffer, schematic rest | missed, open |
| buffer_margin_joined (project), 19 pF | ≥ 45° | 61.1° | ff_85 | extracted buffer, schematic rest | met |
| buffer_offset (project), OUT − IN over T(1) to VRH | ±0.1 LSB | +0.116 LSB (−0.112 at ss_85) | ff_85 | extracted buffer | missed, open |
| buffer_handover_drift (project), 20 samples at tt | ≤ 0.1 LSB | 0.019 LSB | tt | extracted buffer | met |
| az_residual (project), VS − VR at the first auto-zero release, in the dark conversion | ±0.1 LSB | 0.095 LSB | ss_85 | extracted buffer, schematic rest | met |
| hold_on_resistance (project), 0.912 V | ≤ 2 kΩ | 1.17 kΩ | ss_m20 | schematic | met |
| hold_droop (project), 1.5 µs | ≤ 0.1 LSB | 0.012 LSB | ff_85 | schematic | met |
| ramp_buf.toml: DRC, LVS, extraction, fine_step_settling | 0 errors, match, ≤ 16 ns | 0 and 0 errors, match, 1.0 pF wiring; settling in signoff/ramp_buf.toml | every corner | extracted | met (SIGNOFF PASS) |

The planted fault pair_finger_swapped (one input-pair finger of the drawn buffer on the wrong
net) is caught by the buffer's LVS in that run; hold_dummy_full_size (a coarse-hold NMOS dummy
drawn the size of its switch) by held_level_low, whose eight runs it reruns: with it the held
level reads +7.47 to +14.61 LSB at T(1) and T(7); coarse_segment_long (the coarse-string segment
between T(15) and T(16) drawn 10 % long) by model_dnl_typical, 1.001 LSB against 0.251 without
it; and logic_dc_late_step (Dc taken from the coarse step after the trip, a patch to rtl/) by
logic_bench, 1387 failed checks. The model's codes at every coarse boundary, 1 LSB either side
at every corner (`make boundary`), are in doc/boundary.md: no miss in 248 conversions. The trim codes, chosen at
27 C by the trim bench's search at every corner and read by every whole conversion from
benches/trim_codes.toml, are 10 (tt), 9 (ss) and 11 (ff). A whole-conversion bench (its placement
runs on one column and the conversion) took 303 to 407 s of one core with all cores loaded, and
the rows and faults of both configurations 17269 s (doc/design_notes.md, CPU time by bench); CI
needs 21 whole conversions (boundary 4, midscale 4, the model's 8, power 1, dark 4), and its wall
time is above the 30-minute aim.

Not run yet: the crossings of the specification's ranges outside the four corners for the whole
circuit. dac_timing was run at four crossings (fast and hot at 1.7 V, slow and cold at 1.9 V, and
both processes with the opposite passives) by hand on the schematic of the working tree, and met there (0.86 ns worst, ff at 85 C and 1.7 V).

## Use

The tools the project needs are ngspice 45 with XSPICE and Icarus Verilog's ngspice bridge,
Icarus Verilog, Verilator (the model's fast sweeps; Icarus runs the same model), Yosys with its
built-in slang reader, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (the logic's flow and
its power), Magic 8.3, Netgen 1.5 and KLayout 0.30 (for the drawn buffer and the flow's DRC), GNU make, Python 3.11 with the packages in requirements.txt, the SKY130 kit under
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
| `make model CORNER=ss_85` | runs the model bench at one corner: block parameters from simulations at that corner, two whole conversions 1 LSB either side of the mid-scale boundary against the model's codes, and the model's DNL and INL over all 1024 codes (run folder build/runs/model_CORNER) |
| `make boundary` | runs the model, with its parameters from block simulations at each corner, 1 LSB either side of each of the 31 coarse boundaries at every corner, prints each code and every miss, and writes doc/boundary.md |
| `make logic` | the logic's self-checking bench around the model and its reset test, in Icarus |
| `make flow` | the stock OpenROAD flow of rtl/illstair_ctrl.sv under build/flow, and the routed design's violations and slacks |
| `make record RUN=build/signoff/illstair NAME=ci-<commit>` | keeps in doc/records/NAME what the datasheet needs from a sign-off run |
| `make datasheet` | writes doc/datasheet.md and its plots from the newest record in doc/records/ (or NAME=...), running the model from the recorded parameters |

CORNER is one of tt, ss_m20, ss_85 and ff_85 (signoff/illstair.limits.toml).

## Layout of the project

| Folder | Content |
|---|---|
| cells/ | the six leaf blocks, one SPICE subcircuit a file |
| netlists/ | column.spice and illstair.spice, the levels above |
| rtl/ | the control and correction logic |
| model/ | the real-number SystemVerilog model, one module a block, around the same logic |
| flow/ | the script, configuration and SDC that run the stock OpenROAD flow on the logic |
| benches/ | ngspice decks, the pixel and bank bench models, and the Python benches and measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the Magic script that draws the fine-ramp buffer, and the script that plots it |
| tests/ | pytest tests of the measurements, their cases and the planted faults |
| doc/ | the datasheet and its generator, recorded runs, the model's boundary codes, design review, design notes |
