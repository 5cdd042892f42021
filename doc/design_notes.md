# Design notes

Each entry is a failure met while the design was built, with its cause and the fix.

## Logic co-simulation

**Codes and strobes stuck at zero in the first whole-circuit run.** The controller's outputs
left Icarus through one 125-bit port, and every select and strobe but the top bit stayed low.
Cause: ngspice's Icarus bridge (d_cosim with ivlng) mishandles ports wider than 32 bits. A
33-bit port stalled the run and a 64-bit port returned a wrong low bit, while ports of up to
32 bits, and several ports in a row, map correctly, most significant bit first. Fix: the
co-simulation wrapper (benches/illstair_cosim.sv) keeps one input vector and sends the outputs
in four words of at most 32 bits.

## Pixel bench model

**The pixel could not reach the low boundary codes.** With the follower's body at ground, its
gate-source voltage grew to about 0.77 V at the low end, and the column load left saturation,
so the column line swung less than the 0.78 V that a held level of 0.655 V needs. Fix: the bench
follower sits in its own p-well (body to source), as a pixel follower on an isolated well would.

**The floating diffusion followed the column line down after transfer.** A large follower
(8 um by 0.5 um) had about 40 fF of gate capacitance on a 3 fF diffusion, so while the column
line slewed its source dragged the diffusion with it and the line never settled. Fix: a 1 um by
0.35 um follower on a 10 fF diffusion and a 10 uA column load.

**The reset level still moved when the auto-zero released, and dark read 1019.** In the
conversions of commit 471a6fd the first auto-zero released 80 ns after the pixel's reset, while
the column line was still settling from the reset switch's feedthrough (+32 mV on the diffusion)
and the minimum-size clamp was pulling VS back with a time constant of about 40 ns: VS − VR was
+4.8 mV at the first release at tt (run by hand on that commit with the waveforms of VS, the
line and the diffusion saved). The transfer gate, both polarities, then pulled a dark diffusion
from 1.83 V to the photodiode's 1.80 V and threw +61 mV back as it opened. Fix, in three parts:
- the photodiode is a charge that leaves the diffusion while TX is high, and the transfer gate
  is a gate over the diffusion's edge whose feedthrough returns as it closes, as in a pinned 4T
  pixel, so that dark transfers nothing;
- the clamp is a PMOS LVT of 4/0.35 um (about 2 kohm), and the sample switch 3 and 6 um wide,
  under 3 kohm into CH;
- the sample phase is 40 cycles, and the auto-zero releases 18 cycles (360 ns) after the reset.
With a minimum clamp VS still sat 0.18 mV (regular PMOS) to 0.47 mV (LVT, 0.42 um) below VCL at
the first release at ss_m20, because the diffusion droops slowly after its reset and the line
follows; the 4/0.35 um clamp leaves 0.05 mV (sample-phase runs by hand of the working tree). The
VS − VR left at the release is then the coarse buffer's own offset at T(31), which enters every
held level as well, so that only its change over the held range reaches the code.

**Column offset moved with the sampler's devices.** A half-size clamp dummy, and a clamp of 1 or
0.42 um, each changed column_offset's worst sigma of 20 samples between 0.98 and 1.22 mV, while
the comparator was unchanged (column_offset at every corner and level, runs by hand). No
mechanism was found: the offset is read as VR − VS at the trip and a VS step after the
auto-zero does not enter it, and the figure moves even with devices that carry no signal,
because each device added or removed changes the mismatch draws of the fixed seed. The
comparator's own sigma is therefore near 0.8 to 1.0 mV rather than the 0.63 mV of the first
run. The clamp has no dummy (its pedestal falls on VS after the auto-zero and only shifts dark);
the row is met at every point with it (0.98 mV worst, ff_85, 0.45 V). The margin is small, and the
comparator's offset belongs with the two-stage redesign.

## Whole-circuit bench

**Every block inside the ADC sat unpowered in the first whole-circuit run.** The ramp buffers'
outputs stayed at 0 V and the supply drew only the bias currents. Cause: the top-level supply
node was named vdd, like the corner's parameter, and ngspice's HSPICE-compatible parsing, which
the kit's models need, turned that node into the parameter {vdd}, a new floating node, two
subcircuit levels down. Fix: the ADC and the bank hang on node avdd, fed from vdd through a 0 V
source; the expanded netlist (listing expand) was checked for `{vdd}` nodes.

## Ramp buffer

**Loop gain of 55 dB, then the top cascodes in triode at ff_85.** Short SKY130 devices have little
output resistance, and an LVT output PMOS at L = 0.35 um put its gate only 0.23 V below VDD at
ff_85. Fix: longer cascodes and mirror, and the output PMOS at L = 0.5 um, which keeps its gate
0.4 V below VDD.

**Output quiescent current moved 2 to 2.4 times with common mode.** The NMOS pair drew its
current out of the class-AB branch. Fix: the top current sources also carry half of the
current-switch current (xmtop_track), so the branch current stays put.

**A 0.2 LSB tail with a 10 ns time constant after coarse steps (ss_m20, 1.168 V).** Each step
kicked the 100 kohm reference of the input current switch through the switch's gate. Fix: a
low-impedance reference, an NMOS diode with 12 kohm fed by 20 uA.

**The buffer bench stalled at ss_m20 with vcm = 1.424 V.** Trapezoidal integration under the
HSPICE-compatible mode stopped advancing. Fix: the deck integrates with gear.

**Coarse settling with the two buffers joined (open).** Both buffers ring through the 9 pF CJ
array, which kicks the fine buffer by about 2 mV, and the RAMPC - RAMPF residual at the hold
instant reaches 0.107 LSB at ss_85 (1.424 V) and ff_85 (0.912 V) against the row's 0.1 LSB.
Attempts recorded: a larger compensation capacitor, and a wider NMOS input pair; both made the
residual larger. The row stays in signoff/pending with its figure.

## Column

**Regular PMOS mirrors far off their design point.** Regular PMOS at L >= 0.5 um has a threshold
of 1.0 to 1.2 V in this kit. Fix: bias and mirror PMOS devices are LVT.

**Auto-zero switches that never turned on.** NMOS LVT switches to a 1.1 to 1.4 V bias hardly
conducted because of body effect. Fix: PMOS LVT switches for the first stage and transmission
gates for the later stages.

**Offset storage lost at ff_85.** With the comparator saturated, the inputs of stages 2 to 4
swung up to about 1.83 V and their auto-zero switches leaked, so the output stuck high. Fix: those
stages auto-zero to a bias 0.3 V lower.

**4 mV kick on VS.** The first-stage tail moves as the pair steers, and the pair's gate charge
carried that onto the floating VS. Fix: C1 and CH of 2 pF with CH on the pixel side, so that VS
stays stiff once the sampler opens without lowering the sampler gain, and two 9 fF capacitors
from the first-stage outputs to the opposite inputs that cancel the pair's kick.

**Decisions of 11 to 15 ns at 0.1 LSB.** A large, Miller-loaded mirror node. Fix: small mirror and
output devices, narrower stage 3 and 4 pairs and a fourth resistor-loaded stage.

**0.56 mV back-end offset at ff_85.** DIBL in the L = 0.15 um mirror and output NMOS. Fix:
L = 0.25 um.

**First-stage noise too high (380 uV at ff_85).** A first-stage gain of about 2 let the load
resistors and stage 2 dominate. Fix: pair width 16 um, and C2, C3, C4 of 400, 200 and 200 fF;
271 uV at ff_85.

**Held-level step of +3 mV at 1.392 V.** The PMOS dummy turned on before its switch was off.
Fix: a third inverter delays the PMOS dummy's gate.

**Droop of 1.07 LSB at ff, 85 C, 1.7 V.** The L = 0.35 um hold PMOS leaked. Fix: L = 0.5 um.

**Fine span changed by 2.3 LSB between T(0) and T(31).** With the hold open, the two dummies sit
on VR as gate capacitance that depends on the held level: the NMOS dummy (0.6 um^2) is on at low
levels, the PMOS dummy (2.9 um^2) at high ones, so alpha moved from 0.937 to 0.904 at tt and
fine_span missed at every corner. Fix: NMOS and PMOS switches of equal gate area (13/0.15 and
4/0.5 um), so that the dummies trade places as VR moves; the spans at Dc = 0, 16 and 31 now agree
within 0.4 LSB. The dummies were then sized from runs at five held levels to 6.4/0.15 and
1.84/0.5 um (just under half), which keeps the held step within 0.4 LSB at every corner.

**Two stages, three attempts (open, not adopted).** The specification names a two-stage
comparator, and the cell in cells/ is still the earlier chain of a first stage, three
resistor-loaded stages and a differential-to-single-ended stage. A two-stage version was
built and run by hand at every corner (comparator, comparator_noise, column_offset and column
benches with the clock added): the auto-zeroed PMOS LVT first stage as here, output offset
stored on 400 fF at the inputs of a StrongARM latch (NMOS LVT 8/1 um inputs, 4/0.5 um
cross-coupled NMOS) strobed from CLK through 200 kohm into 40 fF, so that it regenerates from
about 4 ns after the falling edge to about 4 ns after the next rising edge, and a NOR set-reset
latch behind equal inverters (a NAND latch gave 3.8 mV of hysteresis through its state-dependent
load). It decided 0.010 to 0.018 LSB on the staircase with 3.0 ns or more of setup and drew
about 130 uW at tt. The first two attempts were not adopted because locked rows that the chain meets missed:
- column_offset at tt: sigma 1.28, 0.84 and 0.77 mV at 0.45, 0.9125 and 1.39 V. The latch's own
  offset (sigma 2.4 mV alone) is divided only by the first stage's gain, 3.1 to 4.5. With
  resistor loads that gain is bounded by the pair's gm/Id (11 to 14) times the drop the loads may
  take while the drains stay below the pair's source at the lowest gate level; NMOS diode loads
  with an equal cross-coupled pair beside 29 kohm freed 0.1 V but not the gain, because larger
  loads slowed the staircase (0.25 LSB at ss_85 with 46 kohm).
- comparator_noise: 370 to 400 uV at ss_85 and ff_85 with resistor loads alone, 139 to 284 uV with
  the diode and cross-coupled load.
- comparator_kick: the latch's precharge lifts its tail node, and its inputs and the first
  stage's outputs move by about 0.26 V every cycle; through the pair's gate-drain capacitance and
  the kick-cancelling capacitors this reaches VS and VR as 1 to 5 mV, depending on the state.
A third attempt traced the offset's growth at the low level to the first stage's gain, which fell
10.5 % from the auto-zero level to the 0.45 V trip level (the short pair's output conductance
doubled as its drop fell from 1.13 to 0.44 V), so that the pair's threshold mismatch was stored
at one gain and read at another. A 20/0.5 um pair on a 96/2 um tail, with the auto-zero level at
1.04 V, keeps the gain within 4.5 % over the held range, and column_offset at tt read 0.83, 0.87 and
0.85 mV. comparator_kick still missed at 11 of 12 points (up to 2.68 LSB at ss_85, 0.45 V), read
in the same clock phase; the sampler's own opening step (−5.5 to +2.3 LSB over the corners and
levels) dominates it, and xkp and xkn can only hide part of it at one level. The next attempt
needs the sampler's charge split made level-independent first, then xkp and xkn resized to the
pair's own kick.

## Ramp DACs

**No dead time between hold and taps.** A plain inverter moves a tap gate about 0.1 ns after the
select edge, before the hold switch is off. Fix: 70 kohm of poly into each tap driver's first
gate, about 1 ns of delay, at least 0.73 ns after hold-off at ff_85.

**PMOS-only top taps lost break-before-make at ss_m20.** Cold and slow, the first inverter's
trip point fell to about VDD/2, so one output broke and made together. Fix: a third inverter, so
that the PMOS gate takes the two-stage skew.

**Span drifting with temperature.** Short and long resistors mixed in the fine string and its end
ladders drift by about 1.1 % from 27 to 85 C, because the kit's head resistance has no
temperature coefficient. Fix: one resistor unit for the string and both ladders; only the
high-resistance trim shunts are long.

**Trim step too coarse at ss.** The central step measured 0.77 to 0.79 %. Fix: branch resistors
solved for 0.73 % steps.

## Whole circuit, first signoff run

**Codes 4 to 12 LSB low at mid-scale and above.** The first run of every row converted the low
boundary (0.655 and 0.657 V) within 0.5 LSB, but read 508 for 0.9125 V at tt and 500 at ss_m20.
Waveforms of the tt conversion showed two causes.
- The bank model's lumped hold switch (an NMOS of 9.6 um^2 against a PMOS of 45 um^2, no dummies)
  opened with the column's and threw +29 mV onto RAMPC and +19 mV onto RAMPF, and the column's own
  switch, still half on, kept 2.6 mV of it on VR. Fix: the bank model is now nine more copies of
  the column's coarse_hold cell, so that it kicks RAMPC as a real bank of columns does, with
  balanced NMOS and PMOS charge and the same dummies.
- In the fine phase the comparator needed about 2 mV of overdrive. With the hold open, VR floats
  on 0.65 pF while VS floats on about 1 pF, so the first stage's common-mode kick as it
  rebalances moved VR more than VS. Fix: CJ of 1 pF, which matches VR's capacitance to VS's;
  alpha rises to about 0.956 and the fine references were re-centred on it (0.8451 and 0.9789 V),
  the held step falls to within 0.25 LSB at tt and ff_85.

**Boundary codes 1.5 LSB low at 1.167 and 1.169 V (fixed since).** After the bank model and CJ changes
the tt conversions read 254, 256, 511, 765 and 767 for 0.655, 0.657, 0.9125, 1.167 and 1.169 V
(code errors 0.5, 0.5, 1.0, 1.5 and 1.5 LSB). At 1.167 V the held level was within 0.4 mV of
T(23) and VS within 0.5 mV of where it was sampled, but in the fine phase the comparator let
VS − VR reach 2.4 mV for 12 ns without deciding and took 17 ns to decide 3.4 mV, while a slow
ramp through the same level with the hold open trips at 0.09 mV. The comparator is therefore too
slow in the fine phase at the high common-mode levels, after the 47 LSB excursion at the start of
the fine ramp, which its staircase bench does not reproduce. Attempts recorded: the first run
(4.5 LSB), the bank model and CJ change (1.5 LSB). The next step is a comparator bench that
replays the fine phase with VR floating on CJ, and more first-stage current or headroom at the
top of the range. The boundary row stays in signoff/pending with its figure; midscale is met at
tt (1.0 LSB) and missed at ss_m20 (11), ss_85 (6) and ff_85 (17 LSB) in the CI run of commit 471a6fd.
The later reading of those waveforms found the main cause elsewhere: the comparator's zero was
VS − VR at the auto-zero release, taken while VS was still moving, and the comparator's lag was
only 1 to 2 mV of it. The third attempt repaired the sample phase (pixel bench model above) and
then the held level (below).

**Held level 1.0 mV low when the bank opened on the same step.** With the sample phase repaired,
the tt conversions read one code high (256 for 0.655 V, 768 for 1.167 V). Waveforms of the
0.655 V conversion showed VR held at T(7) − 1.36 mV: RAMPC sat 0.39 mV below its tap, and VR fell
a further 1.0 mV as the hold opened, against a step of +0.12 mV when the bank's holds stayed
closed (benches/held_level.sp, run by hand at tt). Cause: the nine bank cells and the column's
own switch open together, and their NMOS gate and channel charge, about 11 fC a column, lands
on a ramp pair whose common mode has only about 2 pF to ground, because the 9 pF CJ array floats
between RAMPC and RAMPF. Both ramps and VR swung by up to 69 mV within 0.3 ns, while the column's
switch was still closing, so the switch's charge split unevenly. Attempts: a slower first hold
inverter (L = 0.6 um) made it worse (−1.27 mV); a half-width NMOS switch halved it (−0.55 mV)
but costs on-resistance; a ramp-side NMOS dummy gated by HOLD itself, which takes up charge as
the switch turns off, cancels it. At 6.4 um it overshot to +2.06 mV, and 2 um left +0.05 mV at
T(7) and T(23). At ss the held level above 1.0 V then lagged RAMPC by 2.6 to 3.6 mV at the hold
instant, because the 4/0.5 um PMOS is the only conducting device there at 1.7 V; an 8/0.5 um
PMOS brings that within 0.3 mV, and its dummy was set to 3.84 um from runs of 3.68 and 4 um at
T(23) and T(30) (+0.29 and −0.20 LSB at T(23)). The held-level row (held_level, five levels,
every corner) keeps this in view.

**A column opening alone now steps high (open).** The ramp-side dummy is sized for the bank
opening together, the case the whole-circuit rows run. A column whose hold opens alone, with the
bank's holds kept closed, steps +0.15 to +0.2 LSB at T(7) and T(30) (held_level bench run by hand
at tt), and the column bench's hold_pedestal, whose RAMPC is a stiff 100 ohm source with none of
the bank's capacitance, reads +0.64 LSB at tt and +0.90 LSB at ff_85. The held level therefore
depends on how many columns trip on the same step, by about 0.2 LSB on the real ramps.

**Sample switch dummies turned on before their switches were off.** The NMOS dummy was gated by
shsb, one inverter from SHS, and turned on while its switch, two inverters away, still
conducted. Fix: a third inverter gates the NMOS dummy, so that each dummy turns on a stage after
its own switch turns off, as in coarse_hold.

## CPU time and CI

One whole conversion at tt (about 950 devices with the bank model, 2.9 us at reltol = 1e-4 with
the 40-cycle sample phase, one ngspice thread) takes about 200 to 250 s; the conversion bench adds
the trim search (about 45 s) and two or three sample-phase runs of 60 to 80 s each that place the
held level, 345 to 420 s in all, and it prints each step with its elapsed time as it starts. CI
runs nine such benches (four boundary, four midscale, one power) beside the block benches, and
the planted hold-dummy fault reruns the four boundary conversions, because the column bench's
hold_pedestal and held_level are open. A clean-clone CI run of commit f5e1213 took 1556 s on
8 cores before its fault patch was brought up to date, and the run of commit 5293f3e, with the fault's
four conversions (582 s), took 2189 s. On a machine of 2 cores the run would take about three times as long, inside
CI's limit.

## Recorded conversions outside CI

Run by hand on commit f5e1213 (`python3 benches/conversion.py --corner tt --dark` and
`--vin 1.42`): a dark pixel held VS at 1.3941 V and converted to 993 (Dc = 31, Df = 17), code error
0.59 LSB, against the planned 992; a held level of 1.420 V, above dark, was placed within
0.01 LSB and converted to 1019, code error 0.51 LSB.

The runs below are from commit 471a6fd, before the sample phase was repaired.

A dark pixel at tt (`python3 benches/conversion.py --corner tt --dark`, run by hand on commit
471a6fd plus the documentation changes) held VS at 1.4232 V and converted to 1019 (Dc = 31,
Df = 43, trim code 8), a code error of 3.7 LSB near the top of the range. The bench pixel's
column line was still rising after the clamp released, so dark sat 31 mV above the clamp level
rather than at about 992; the code is not clipped, but the black level has only 4 LSB of room
against the 32 LSB the plan meant to leave. The pixel model's settling before the clamp opens is
the next thing to correct.

A Dc = 0 conversion at tt (`python3 benches/conversion.py --corner tt --vin 0.41`, same circuit)
held VS at 0.4100 V and converted to 10 (Dc = 0, Df = 26), a code error of 0.49 LSB: with Dc = 0
the hold opens on the edge where both ramps would jump, and the held level was kept.
