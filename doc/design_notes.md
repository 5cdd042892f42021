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
array, which kicks the fine buffer by about 2 mV. On the first bench, which stepped the tap line
in 0.2 ns through about 4 kohm, the RAMPC − RAMPF residual at the hold instant reached 0.107 LSB
(attempts: a larger compensation capacitor, a wider NMOS input pair, both worse), and 0.21 LSB at
ss_85 and 1.168 V once the bank was built from hold cells. The bench now drives both buffers from
the DAC cells with bridge-like select edges, as the circuit does, and reads VR − RAMPF behind one
column's closed hold switch at the next clock edge: with the earlier cell that read 0.54 LSB at
ss_85 and 1.168 V. In the waveforms the tap makes 3 to 5 ns after the select edge, RAMPC then
undershoots by 0.4 to 0.5 mV and recovers in about 3 ns, RAMPF is kicked by −2.4 mV through the
CJ array and overshoots, and VR lags RAMPC by about 2 ns through the hold switch; the joined
buffers settle as a differential mode loaded by about 20 pF each, whose second pole the output
PMOS's gate (128/0.5 um) set. Attempts: a twice wider output NMOS (no change); a narrower and a
wider NMOS pair (both worse); the output PMOS at 56/0.35 um with its bias copy at the same length
and the PMOS tail at 100 uA, which moved the joined loop to 64 to 73 degrees and the worst residual
to 0.29 LSB (ss_85, 1.392 V) and 0.22 LSB at the slow corners at 0.912 V. What remains is the
DAC's slow make, the hold switch's time constant and the output current that the power row
allows. The row stays in signoff/pending with its figure. The figures of this entry and the two
below are from buffer benches run by hand on the schematic, before the extraction was in place.

**The input pairs handed over inside the fine taps.** The PMOS switch took half the tail at
0.868 V (tt), 0.914 V (ss_m20), 0.894 V (ss_85) and 0.820 V (ff_85), inside the fine taps
(0.879 to 0.944 V), and the handover is about 300 mV wide, so the PMOS pair's share changed by 30
to 40 % across the fine ramp. With 20 mismatch samples the change of OUT − IN from F(0) to F(63)
had a sigma of 0.79 mV at tt and 0.92 mV at ss_m20, and its change from 27 C to −20 C 0.107 mV.
Cause: switch_ref sat 0.24 V above its NMOS diode, where the NMOS pair first has headroom. Fix: a
diode three times wider (30/0.5 um) and a 3 um resistor (about 0.07 V), which put the handover
at 0.675, 0.720, 0.670 and 0.640 V, 159 mV or more below F(0); the NMOS tail and its mirror are
twice as wide (32 um) for drain room there, and xmtop_track (3.4 um) keeps the fold current
across the handover. The PMOS share now changes by 2 to 4 % across the fine taps, the sigma of the
F(0) to F(63) change is 0.20 mV (tt) and 0.31 mV (ss_m20), and its drift from 27 C 0.035 mV
(ss_m20). The buffer's own random offset rose from 3.1 to 4.7 mV sigma at tt with the smaller
mirror below; it is common to every column and shifts the conversion, not one column.

**The coarse buffer's systematic offset entered every held level.** OUT − IN over the held range
was −0.31 to −0.16 mV (tt), −0.23 to −0.12 (ss_m20), −0.39 to −0.18 (ss_85) and −0.84 to
−0.42 mV (ff_85) against 0.1 LSB budgeted, and at T(31) it became VS − VR at the auto-zero
(0.17 to 0.41 LSB in the conversions). Cause: not the loop gain (73 to 77 dB) nor the handover.
The bottom mirror was a regular device at L = 1 um, so its gate sat 60 to 100 mV above the output
NMOS's gate; the floating pair copy then split its current unlike the class-AB pair, sum_l sat
100 to 130 mV above gate_p, and the short cascodes passed these differences down to the fold and
mirror nodes. Fix: an LVT mirror of 34/1 um, whose gate tracks the output NMOS's over corners.
OUT − IN is now −0.05 to +0.04 mV (tt), −0.05 to +0.01 (ss_m20), −0.11 to −0.01 (ss_85) and −0.06
to +0.12 mV (ff_85); the mirror current's step across the handover and the output stage's finite
gain leave the last 0.01 to 0.02 mV outside the buffer_offset row at ss_85 and ff_85 (attempts: LVT
mirrors of 48, 40, 36, 34 and 32 um; longer cascodes, which took ff_85 to +0.29 mV). The wire-load
capacitors left the schematic with the drawn buffer; on the schematic the buffer bench moved by
under 1 % without them.

**Where the buffer_offset extremes sit.** On the extraction, OUT − IN over T(1) to VRH is
−111.6 to −15.3 uV at ss_85 and −68.3 to +115.7 uV at ff_85 (−50.4 to +37.1 at tt, −51.6 to +10.2
at ss_m20). The extremes sit at the low end on the PMOS side of the handover (minimum at 0.508 V
at ss_85, 0.504 V at ff_85) and just above the handover on the NMOS side (maximum at 0.90 V at
ff_85). Above 0.95 V the offset falls again, by 55 uV at ss_85 up to 1.41 V. In the DC operating
points the summing stage holds its floating-pair current at 120 to 126 uA over the whole range,
but the bottom mirror carries that current plus half the PMOS pair's, 168 uA at 0.42 V and 124 uA
at 0.93 V (ss_85). Its gate therefore falls by 36 mV across the handover, while the output NMOS's
gate, set by the quiescent current, falls by 15 mV. mirror_gate − gate_n is +20 mV at the low end
and +2.5 mV at 0.93 V (ss_85), and +5 to −9 mV at ff_85. The floating copy then splits its current
unlike the class-AB pair (64:55 against 48:74 uA at ss_85), so sum_l − gate_p is +38 mV at the low
end. The cascodes pass 1/39 and 1/45 of these differences to fold_l − fold_r (0.97 mV) and
mirror_l − mirror_r (0.44 mV). The top sources turn 0.97 mV into −27 nA and the mirror turns
0.44 mV into +13 nA, and the 40 nA total against the pairs' gm is the −107 uV. At ff_85 the top
sources have 0.233 V across them against a 0.175 V saturation voltage (the output PMOS leaves only
0.41 V below VDD for the top sources and cascodes), so their output conductance is 76 uS against
29 uS at ss_85. The same gate difference costs about three times the offset there, which is why
ff_85 spans 184 uV and ss_85 96 uV. Above the handover the output devices' gates follow OUT (gate_p
by −40 mV, gate_n by −11 mV from 0.93 to 1.38 V at ss_85) while the mirror side stays, which gives
the slope at the top end. The step of the mirror current across the handover is therefore the
main term, not a 0.01 to 0.02 mV remainder.

**Attempt on the offset: longer top sources, wider cascodes, a wider mirror (not kept).** Top
sources and their reference at L = 0.8 um with 1.6 times the width (153.6/0.8 um), the top
cascodes at 144/0.3 um with their bias diode unchanged, so that the cascodes take less of the
headroom, and the LVT mirror at 36.8/1 um to centre the curve. Swept first on the extracted
netlist with the sizes edited: top L alone took the ff_85 span from 184 to 141 uV, and each 0.1
of mirror width moved the curve by about +40 uV at ss_85 and +55 uV at ff_85. Drawn, extracted and
run with signoff sim, buffer_offset met at every corner: −36.1 to +16.6 uV (tt), −40.9 to −0.6
(ss_m20), −78.5 to −12.5 (ss_85) and −39.7 to +69.1 uV (ff_85), and signoff/ramp_buf.toml passed.
It was not kept. The buffer bench's transient stopped within the first picosecond at tt, ss_85
and ff_85 ("Timestep too small" at ibias_loop or vhold), so its rows gave no figure; the cause was
the bench's (below). And held_level at ss_85 and co = 30 went from −0.316 to −0.463 LSB, with RAMPF 0.80
mV from its settled level at the read before the hold. The larger cascode gates load casc_p,
whose recovery carries part of that tail (below). held_level at co = 30 was −0.235 (ss_m20), +0.081 (tt) and
+0.278 LSB (ff_85). buffer_offset stays missed at −0.112 LSB (ss_85) and +0.116 LSB (ff_85) with
the cell as it is. With the two earlier attempts in the entry above (the mirror's width, longer
cascodes), three attempts are recorded.

**held_level at ss_85 and T(16): RAMPF is unsettled at the hold, not at the read.** The waveforms
of the bench (extracted buffers, schematic rest) show RAMPF back within 0.011 mV of its tap by
99.5 ns, where VR is read. RAMPF is off at 59.5 ns, where RAMPC is read. The coarse
tap makes 41 to 45 ns, RAMPC settles with a 2 to 3 ns time constant and is within 0.01 mV of its
final level by 59.5 ns, and RAMPF is kicked by −2.06 mV through the CJ array at 48 ns, crosses
zero at 52 ns, and stands at +1.05 mV at 55 to 57 ns, +0.66 mV at 59.5 ns and +0.53 mV at the hold
edge (60.3 ns), a tail of about 6 ns. After the hold opens the CJ carries RAMPF's return to F(16)
onto VR, about 0.9 × 0.53 mV, and the switch adds −0.19 mV: step_lsb −0.79 and held_lsb −0.71.
The same error reaches a conversion, since the fine ramp is referred to the settled F(16), so the
bench reads at the right instants. Before the hold RAMPF drives the 9 pF array against the stiff
RAMPC as well as its 10 pF, and the tail follows the fine buffer's top cascode bias: casc_p is
kicked by −0.68 mV through the cascodes' gates at 50 ns and still sits +0.27 mV high at the hold,
and +0.09 mV at 70 ns (casc_n +0.20 mV at the hold). Once the hold opens RAMPF recovers from a
larger kick within 3 ns. T(16) alone misses because the middle tap of the coarse string has the
highest source resistance, so its make is the slowest and the kick the latest. At ss_85 (high
resistors, slow devices, 85 C) that leaves the least time. ss_m20 at T(16) reads −0.37 LSB by the
same mechanism. Three attempts, each on the extracted netlist of the drawn cell with the change
added to it (held_level at ss_85, T(16), the bank opening together, signoff sim run by hand):
- 2 pF capacitors from casc_p to VDD and from casc_n to ground: −0.58 LSB (rampf_lsb −0.67 to
  −0.51).
- 2 pF across each bias resistor instead (casc_p_low to VDD, casc_n_low to ground), which leaves
  the diodes' 1/gm, not the resistors' 25 to 30 kohm, at the bias nodes: −0.57 LSB; with 1 pF on
  the bias nodes as well, −0.59 LSB.
- The two Miller capacitors at 0.65 pF and at 1.15 pF in place of 0.9 pF: −0.55 LSB, with RAMPC
  itself 0.57 mV short of its tap at the read; and −0.66 LSB with RAMPC 1.3 mV past it.
The cascode bias carries about a quarter of the tail; the rest is the fine buffer's own closed-loop
recovery from the CJ kick, which overshoots to +1.05 mV and is not back by the hold edge. No
attempt met the row, none was kept, and held_level stays open at −0.71 LSB (ss_85, T(16)).

**The buffer bench stopped at its first time step with a changed cell.** The third buffer, which
serves only the loop analyses, sat open-loop in the transient: its 1 F probe held FB at the
operating point, so an amplifier of some 80 dB was balanced on a knife edge, and with the cell of
the offset attempt above the run stopped within 0.5 ps ("Timestep too small" at ibias_loop). Fix:
the deck closes that buffer as a follower for the transient (1 nH break, 1 fF probe) and opens it
again for the ac runs. The rows came back with the attempt's cell (coarse_settling 0.177 LSB at
tt and 0.912 V against 0.073 with the cell in cells/, a third reason not to keep it), and with the
cell in cells/ the figures at tt and 0.912 V are equal to the CI run of commit 3b9f348 to every
printed digit.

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

**Two stages (adopted after four attempts).** The specification names a two-stage comparator;
the cell was for a long time a chain of a first stage, three resistor-loaded stages and a
differential-to-single-ended stage. The cell now in cells/ has two stages: the auto-zeroed PMOS
LVT first stage (20/0.5 um pair on a 96/2 um tail, diode and cross-coupled NMOS LVT loads beside
29 kohm) and a StrongARM latch strobed from CLK through 200 kohm into 40 fF, whose output offset
is stored on 400 fF at its inputs, with a NOR set-reset latch behind equal inverters. The attempts:
- Attempts 1 and 2 (resistor loads, then diode and cross-coupled loads) met resolution and, the
  second, noise, but column_offset reached 1.28 mV at tt and 0.45 V. The latch's own offset
  (sigma 2.4 mV alone) is divided only by the first stage's gain of 3.1 to 4.5.
- Attempt 3 traced the growth at the low level to the first stage's gain, which fell 10.5 % from
  the auto-zero level to the 0.45 V trip level (the short pair's output conductance doubled as its
  drop fell from 1.13 to 0.44 V). A 20/0.5 um pair on a 96/2 um tail keeps the gain within 4.5 %
  over the held range; column_offset at tt read 0.83 to 0.87 mV, and comparator_kick missed at 11 of
  12 points.
- Attempt 4 is the cell in cells/. Its failures, causes and fixes follow; their figures are from
  benches run by hand (signoff sim, one corner and level at a time) on the working tree of the
  commit that adopts the cell, before the buffer's extraction was in place.

**Latch offset stored in the wrong phase.** column_offset at tt read 1.04, 1.00 and 0.88 mV. With
the latch inputs saved for 20 samples at 1.39 V, their difference at the trip had a sigma of
3.2 mV and correlated 0.90 with the offset, and it differed by up to 4 mV between the latch's
evaluate and precharge phases. AZ2 released 0.5 ns after a rising edge, while the latch still
held the previous decision, so its inputs were stored with the evaluate phase's kick and read at
the strobe from the precharge phase. Fix: AZ2, delayed by the strobe's own RC and inverter, holds
the latch in precharge through a NOR, so that the release falls in a precharge phase and the
first strobe comes a whole phase later (sigma at 1.39 V from 0.90 to 0.67 mV).

**Latch offset over the first-stage gain.** Latch inputs of 16/1 um, cross-coupled NMOS of
8/0.5 um and PMOS of 2/0.3 um took column_offset at tt to 0.71, 0.71 and 0.50 mV. A 40 kohm load
took it to 0.61 to 0.64 mV but resolution at ss_m20 to 0.104 to 0.114 LSB, so the load stays at
29 kohm. The larger latch regenerated late at ss_m20 (18.9 ns after the rising edge); a 4/0.15 um
tail switch brought resolution there back to 0.077 to 0.081 LSB on the earlier staircase.

**Column offset at ss_m20 grew with the level.** 1.05, 1.13 and 0.87 mV at ss_m20 against 0.83,
0.79 and 0.56 mV at tt. At ss_m20 the tail had 0.2 V across it at the auto-zero level, and the
first-stage outputs sat at 0.56 V instead of 0.38 V at the low levels, so the gain that stored the
first stage's output offset (sigma 18 mV) was not the gain that read it. Fix: a 70 kohm vb
resistor, 0.1 V more room for the tail; 0.86, 0.75 and 0.66 mV at ss_m20 in one run. The
specification holds column_offset at typical, where it is met (0.66, 0.69 and 0.55 mV); at ss_m20,
outside the row, the fixed seed's draws of the final cell read 0.94, 1.01 and 0.89 mV, and another
draw order read 0.75 mV at 0.9125 V, so the margin there is small. The next step is more
first-stage gain without a slower first stage (less capacitance on its outputs, where the 400 fF
storage and the latch gates are most of it).

**Comparator kick over-cancelled.** With kick-cancelling capacitors xkp and xkn of 1.9 x 1.9 um
(about 9 fF) the comparator's part of the kick was +2.5 LSB at 0.45 and 0.9125 V at tt, and without
them −1.1 LSB: the opposite first-stage output rises 0.38 V as the pair leaves the steered state,
and 9 fF put 3.6 mV on VS against the pair's own −1.1 mV. 1 x 1 um gives −0.02 to +0.06 LSB at tt.
The pair's own kick grows towards ff (−0.83 LSB at ss_m20, −1.85 LSB at ff_85 at 0.45 V without
xkp and xkn) while the cancelling swing shrinks (the opposite output's balanced level is 0.56 V at
ss_m20 and 0.39 V at ff_85), so one capacitor cannot cancel both corners. comparator_kick, now at
the three levels, stays open at ss_m20 and ff_85 (attempts: the five-stage cell, 1.58 LSB; the
two-stage cell with 9 fF, up to 1.56 LSB at tt; sampler dummies resized with 3.5 fF, up to
1.18 LSB at ss_m20; the cell in cells/, up to 1.31 LSB at ss_m20 and 0.9125 V).

**Sampler step read inside the pixel's settling tail.** With the clocked comparator the column
bench read VS a whole clock before the sample switch opened, while VS still fell by 0.16 mV/ns
with the 10 kohm pixel source settling into CH, and read a step of −3.4 LSB at 0.45 V where the
switch's own step was −0.6 mV; the five-stage cell in the same deck read the same. Fix: SHS opens
0.5 ns after the read and 1 ns before a strobe, and the kick is read before the strobe that trips,
2.5 ns after the falling edge, as column_offset reads its trip.

**Sampler charge split.** With the pixel side a 10 kohm source, nearly all of each switch's
channel charge lands on the held side, so the half-size dummies cancelled half of it: −0.86 LSB at
0.45 V (NMOS), +1.49 LSB at 1.39 V (PMOS). Full-size dummies gave +0.46, +0.61 and −0.34 LSB.
Fix: dummies of 2.5 um (NMOS, 0.83 of its switch) and 5.4 um (PMOS, 0.9), +0.02, +0.37 and −0.07 LSB
at tt. Each still turns on one inverter after its own switch turns off.

**Whole-circuit conversion time doubled.** A tt conversion with the clocked comparator took 612
to 646 s of ngspice against 200 to 250 s with the five-stage cell, and each placement run 125 to
160 s against 60 to 80 s: the latch's edges every 20 ns set the time step. A conversion bench with
its trim search and two placement runs now takes about 17 minutes of one core.

**Fine phase on a floating VR.** benches/fine_phase.sp (written by benches/make_fine_phase.py)
replays the fine phase of three columns, whose VS sit 31, 16 and 1 mV above T(16), from the DAC
cells, both buffers and the bank: the sample phase as the logic runs it, two coarse steps to
T(co) with the hold opening on the edge that reads the trip (seven more hold cells of the bank on
a line of their own that opens on the same edge), and the fine ramp from tap 16 to 63 with RAMPC
back at T(31). From tap 63 the ramp jumps to four taps above the 31 mV column's expected trip and
steps down one tap a cycle for seven cycles, then does the same for the 16 mV column and for the
1 mV column, whose trip ends the run 3 ns later; the staircase only falls, as in a conversion. A
fourth column on the same ramps, whose VS sits 0.2 V below the middle one so that its
comparator stays steered, gives VR's gain from RAMPF. With the seven hold cells the ramps carry
the ten columns of the bank and the steered one. The figure is how far VS − VR moved between the
hold and each column's fine trip beyond what RAMPF's move explains, printed once for each column;
none is printed when a column trips outside its own stretch of the staircase or within two taps
of its jump, or when the steered column trips. VS lands 5.9 mV (tt) to 8.0 mV (ss) above its
target, because the pixel's gain through the sampler is not known ahead, so both coarse
references move by the middle column's error once the sampler has opened and before the coarse
ramp starts (ngspice stop, alter and resume), in place of a separate placement run; the outer
columns then land up to 0.13 LSB (tt) and 0.25 LSB (ff_85) further from their targets than the
middle one. Figures (fine_kick, signoff sim of fine_phase at each corner, working tree with the
three-column deck; CPU is user time of one core with the machine loaded to 2 to 6 of its 8 cores):

| Corner | 31 mV | 16 mV | 1 mV | Df | placed | CPU |
|---|---|---|---|---|---|---|
| tt | −0.041 | −0.023 | −0.003 | 47, 32, 17 | −0.04 to +0.13 LSB | 134 s |
| ss_m20 | −0.190 | −0.072 | −0.010 | 47, 32, 17 | +1.14 to +1.17 LSB | 128 s |
| ss_85 | −0.122 | −0.067 | −0.006 | 47, 32, 17 | +0.10 to +0.31 LSB | 160 s |
| ff_85 | +0.106 | +0.052 | +0.001 | 46, 31, 16 | −0.95 to −0.70 LSB | 141 s |

The earlier deck replayed one column a run, one run for each level (1674 s for the row's twelve
runs). Its figures were −0.046, −0.023 and −0.002 LSB at tt, −0.193, −0.074 and −0.011 at ss_m20,
−0.131, −0.068 and −0.007 at ss_85 and +0.099, +0.052 and −0.003 at ff_85 (31, 16 and 1 mV), so the
two decks agree within 0.009 LSB at every point. At ss_85 the 31 mV trip came one tap later than
before (Df = 47 against 48), with the column placed 0.08 LSB lower. The deck runs with
chgtol = 3e-14 and rshunt = 1e14: without them the same deck read −0.0407, −0.0229 and −0.0028
LSB at tt (180 s) and −0.1920, −0.0733 and −0.0096 LSB at ss_m20 (158 s), within 0.003 LSB of the
figures above (1367 against 2219 rejected time points at tt, by rusage). A second run of the deck
at tt and at ss_m20 gave the same figures to the last digit and took 231 s each: CPU time on this
machine, a virtual one, varies by up to 1.8 times with the host's load. By time points the row
costs 43 % of the one-column deck's (6618 against three runs of 5128 at tt).

The comparator returns to balance at the fine trip from the tripped state of the hold instant,
and the return moves VS − VR by up to −0.19 LSB at ss_m20, 31 mV, against the ±0.25 LSB row.
placed is VS against its target at the hold read: the coarse trip's kick moves VS after the
sampler opens, most at ss_m20 and ff_85 (comparator_kick), so the trips fall a tap from the
expected one there. At ff_85 and 1 mV the one-column deck saw a trip two taps late, so each
stretch keeps two cycles after the expected trip, and the last one, which ends the run at the
trip, keeps four.

**The comparator's threshold on the real fine staircase.** benches/fine_staircase.sp (written by
benches/make_fine_staircase.py, measured by benches/fine_staircase.py) puts ten whole columns,
the column and the bank's nine each with its own pixel level 0.08 LSB apart, on the fine DAC
cell and the drawn buffer, with the sample phase, the hold and the move to tap 63 as in the
fine-phase replay. A first staircase from tap 35 to 29 trips every column and shows roughly
where the threshold lies, and the fine references (bench sources) move so that the columns'
overdrives at tap 32 straddle it. Three staircases then run from tap 35 to 32 one tap a cycle,
each after a cycle on tap 63 and with the references 0.027 LSB of overdrive lower than the one
before. A settled pass follows: a cycle on tap 63, so that every column arrives untripped, then
tap 32 held while the references ramp down by 0.52 LSB over 8 cycles. The overdrive is VS − VR
with the taps settled, taken from straight lines through each column's untripped readings on the
ramp; only decisions reached from an untripped cycle count. resolution_lsb is the staircase's
threshold less the settled one. Figures (fine_resolution, signoff sim of fine_staircase at each
corner, buffer extracted and the rest schematic, working tree of this deck):

| Corner | resolution_lsb | decision bounds | settled threshold | CPU |
|---|---|---|---|---|
| tt | +0.075 | +0.053 to +0.096 | −0.12 LSB | 313 s |
| ss_m20 | +0.281 | +0.259 to +0.302 | +0.80 LSB | 283 s |
| ss_85 | +0.187 | +0.167 to +0.208 | −0.13 LSB | 257 s |
| ff_85 | +0.028 | +0.019 to +0.037 | −0.10 LSB | 269 s |

fine_resolution misses at both slow corners. The deck before this one ran four staircases 0.02
LSB apart and a 12-cycle ramp with no cycle on 63 before it, 406 to 466 s a corner (1752 s for the
row), and read +0.083, +0.250, +0.205 and +0.032 LSB (bounds 0.070 to 0.096, 0.235 to 0.265,
0.190 to 0.220 and 0.019 to 0.045). Three staircases and an 8-cycle ramp alone, on the same
circuit, read +0.0755, +0.2486, +0.1878 and +0.0283 LSB in 248, 231, 241 and 242 s, but their
bounds at ss_m20 widened to 0.215 to 0.283: columns that reach the settled pass tripped hold
their state 0.16 LSB or more below the threshold there (below), so only four columns took part in
the ramp, and the settled lines of the two columns whose staircase decisions bracket the
threshold came from tripped readings less the mean step that tripping makes. The cycle on 63
gives those two columns untripped readings; their staircase decisions, identical in the two
runs, then map 0.022 and 0.026 LSB higher, which is the +0.031 LSB between the two figures at
ss_m20. The 12-cycle ramp of the earlier deck had bracketed the settled threshold closely at
ss_m20 by chance of where the four columns fell. chgtol = 3e-14 and rshunt = 1e14 moved
resolution_lsb by 0.0000 at tt and −0.0015 LSB at ss_m20 (three-staircase deck without the cycle
on 63: 0.07548 against 0.07550 in 328 against 248 s, 0.2502 against 0.2486 in 305 against 231 s),
although they moved both thresholds together by about 0.1 LSB at ss_m20. The CPU figures vary by
about a fifth with the machine's load: the cycle on 63 adds 1.5 % of time points at tt (6608
against 6512 accepted), while the tt run took 313 s against 248 s.

**VR lags at the strobe; it does not overshoot.** Waveforms of the replay at ss_m20, 16 mV, on a
steady step: the old tap's break kicks the floating tap line by −1.1 mV and the new tap's make
leaves it 1.9 steps above its final level 3.5 ns after the edge, from where it settles with
3.2 ns (about 11 kohm of tap switch and string, so about 0.3 pF of tap line). RAMPF trails the tap
line by up to 0.36 mV at 8 ns and 0.11 mV at the strobe (14.6 ns), so it is 15 % of its step
short there, and VR, which follows it with the hold capacitor's gain of 0.94, sits 0.14 LSB
above its settled level while still falling at about 0.06 LSB/ns; the first stage's 1.7 ns and
the latch's integration turn that into the 0.25 LSB above. At tt RAMPF is 5 % short at the
strobe (14.2 ns). The buffer bench alone (benches/ramp_buf_step.sp, an ideal step through the
same tap line into 10 pF) leaves 12.5 % at ss_m20 and 2.4 % at tt 10.6 ns after the step, so
most of the lag is the linear response of the tap line's RC and the buffer's loop, and the make's
kick adds about two points; the CJ array in series with the floating VR nodes changes little.
The latch's precharge, from 11.1 ns at ss_m20, kicks VS and VR alike (about +0.65 mV each within
1 ns, decaying towards the strobe) and the strobe kicks them back (−0.64 and −0.80 mV); read on
VR alone this looks like VR standing a whole step past its final value at 12 ns and 0.4 of one
at the strobe, but the comparator sees it as common mode.

**What would mend the staircase's lag (first estimate).** The lag at the strobe falls as
exp(−t/3.1 ns) with the time t from the make to the strobe at ss_m20, so halving resolution_lsb
there needs about 2 ns more of it or a 30 % faster chain. The make comes about 2 ns after the break,
held back by the weak first-stage pull-down and second-stage pull-up of each tap driver (0.42/2
and 0.42/0.15 um), which only the break-before-make needs; stronger ones that make 1.5 ns earlier
would take ss_m20 to about 0.16 LSB, a change to the fine DAC cell's drivers with dac_timing and
fine_span rerun, and no layout. Fewer junctions on the tap line (a
two-level select of eight groups of eight) would take its 3.2 ns to about 2 ns at the cost of a
second switch in series and eight more drivers. A faster fine buffer at the slow corners costs
tail current against the power row (analog part 3.33 mW of 4 mW) and phase margin, and the
buffer is drawn, so its layout, LVS and extraction are redone. A later strobe is not available
(above). The lag repeats at every fine step, so at one corner it acts as an offset of the fine
range; it eats into the code-error budget of the boundary rows rather than into linearity.

**The tap switches' kicks set the lag (three attempts, none adopted).** A probe deck run by hand
(the fine DAC cell stepping from tap 35 to 32 one tap a cycle into the extracted fine buffer,
ten coarse-hold cells open on RAMPF, signoff sim at ss_m20 on this working tree, not kept) leaves
RAMPF 17.7 % of its step short 14.6 ns after the edge, at the strobe, and the tap line 4.7 %.
The same buffer driven from a 100 ohm source that steps 2.3 ns after the edge is 1.5 % short
there. The tap line's tail after the make does not start from the old level: around the break
and the make the switches' gate edges throw the line up to 2.25 steps (attempt 1) or 3.5 steps
(attempt 2) above its final level, and RAMPF follows that tail through the buffer. With the
make-side devices of attempt 1 the line falls to 0.6 of a step above its final level 1 ns after
the edge and stands 2.25 steps above it 1 ns later; RAMPF leaves its old level only 4 ns after
the edge. The kicks weigh far more than the two points estimated above.
Three attempts at the tap cell (ramp_dac_fine_tap), each run as copies of the cells through a copy
of the configuration: fine_resolution by signoff sim of fine_staircase (the deck with three
staircases and the cycle on 63), dac_timing by signoff sim of benches/dac_timing.sp at every
corner, for attempts 2 and 3 with the fine break and make read on the PMOS gate alone; the probe
column is RAMPF short at the strobe at ss_m20.

| | Tap cell | fine_resolution tt, ss_m20, ss_85, ff_85 (LSB) | dac_timing margin tt, ss_m20, ss_85, ff_85 (ns) | Least break-before-make gap | Probe |
|---|---|---|---|---|---|
| Cell | as in cells/ | +0.075, +0.281, +0.187, +0.028 | 1.074, 1.427, 1.156, 0.784 | 0.384 ns, ss_m20 (fine taps 0.389 ns) | 17.7 % |
| 1 | xi1n 0.42/1 (from 0.42/2), xi2p 0.84/0.15 (from 0.42/0.15) | +0.048, +0.164, +0.144, +0.041 | 0.884, 1.160, 0.945, 0.649 | 0.068 ns, ss_m20 | 11.7 % |
| 2 | xi1n 0.42/1, PMOS-only switch 4/0.35, no second inverter | +0.021, +0.109, +0.055, −0.038 | 0.905, 1.128, 0.969, 0.669 | 0.101 ns, ss_m20 | 6.6 % |
| 3 | xi1n 0.42/0.8, PMOS-only switch 6/0.35, no second inverter | −0.005, +0.105, +0.028, −0.093 | 0.894, 1.097, 0.957, 0.667 | 0.092 ns, ss_m20 | 5.7 % |

Decision bounds at ss_m20: 0.259 to 0.302 (cell), 0.144 to 0.185, 0.089 to 0.129 and 0.076 to
0.135 LSB; at ff_85 for attempt 3, −0.113 to −0.072. Attempt 1 is the mend proposed above: the
make moves 0.73 ns earlier at ss_m20 (PMOS gate 0.5 V past the line at 2.00 against 2.73 ns after
the select edge); the smaller xi1n gate also loads si less, which brings the break 0.33 ns
earlier, and the gap at ss_m20 is nearly used up. Attempt 2 drops the NMOS half of each switch and
the second inverter that drove it, to take the NMOS gate's edge off the line: the fine taps
(0.85 to 0.98 V) leave the LVT PMOS 0.85 V or more of gate drive at 1.7 V, and at taps 3 to 0, the
lowest, the probe leaves 6.1 % against 11.8 % for the cell. The line now dips 1.3 steps just
before the break and stands 3.5 steps above its final level 2 ns after the edge, and at ss_m20
RAMPF overshoots to 1.3 steps 3 ns after the edge before it settles. At ff_85 RAMPF is 2.9 %
past its final level at the strobe in the probe, and the staircase trips early: −0.038 LSB, and
−0.093 LSB with the 6 um switch of attempt 3, whose 0.004 LSB gain at ss_m20 lies inside the
decision bounds. A half-size PMOS dummy on the line, gated by the second inverter, made the probe
worse (24 %) and was not run further. No attempt meets the row at ss_m20, so the cell stays as it
was, and fine_span and fine_settling were not run on the attempts. What is left at ss_m20 is the
line's excursion around the break and the make, which the break-before-make order keeps: the next
steps are switches whose break and make put equal and opposite charge on the line at nearly the
same instant, or a faster fine buffer.

**Hysteresis after a trip at ss_m20.** On the settled pass at ss_m20, columns that arrive at tap
32 tripped stay tripped for all 14 cycles down to +0.54 LSB of settled overdrive, while columns
that arrive untripped trip only from +0.72 LSB, so a trip leaves at least 0.17 LSB of hysteresis
there; the settled threshold also moved by about 0.03 LSB between two placements of the columns,
whose staircases before the settled pass differ. At tt and ss_85 the columns that arrive tripped
sit above the settled threshold, so no hysteresis shows. In the conversion the comparator reaches
every fine trip untripped, which is the case the bench counts; the cause in the latch or the
first stage was not traced.

**The column bench's operating point converged only through ngspice's transient fallback.**
Gmin and source stepping failed at every corner, with the comparators, samplers and hold cells each
removed in turn. Cause: the reference capacitor that measures CJ is charged by a current source
that is zero at the start, so its node had no DC path. Fix: 1 Gohm from that node to ground,
which takes 0.01 % of its charge over the 100 ns; the operating point then converges directly
(column bench run by hand at tt with an operating point only).

**Resolution missed once the staircase's taps made 4 ns after the edge.** comparator_resolution
read 0.13 LSB at ss_m20 and 0.10 to 0.12 LSB at ff_85 (6 of 12 points). The last tap makes at
574.2 ns and the strobe rises 14.6 ns after the edge at ss_m20 (4.5 ns after the falling edge:
3.7 ns in the 200 kohm/40 fF delay and its inverter, 0.8 ns in the NOR) and 13.7 ns at ff_85, so
the front end has 10.4 ns (9.5 ns at ff_85) to settle and the latch 4.4 ns (5.3 ns) until out must
be high at 589 ns. Waveforms of a copy of the bench (first-stage outputs, latch inputs and nodes)
at ss_m20, 0.45 V (0.127 mV needed) and ff_85, 1.39 V (0.124 mV) split the overdrive so:
- Settling at the strobe instant, latch held in precharge: 5.25 % of the 1 mV step is still
  missing at ss_m20 (2.0 % the input's 2.7 kohm into 1 pF, 3.25 % the first stage, whose
  differential output settles with about 1.7 ns), 8.5 % at ff_85 (3.3 % and 5.2 %), because the
  strobe comes 0.9 ns earlier there. The earlier steps of the staircase leave less than 1 uV.
- Regeneration, ss_m20 only: at the threshold out reached 90 % 4.35 ns after the strobe, of which
  1.4 ns discharge da, db, la and lb, 2.6 ns regenerate with la and lb hanging at 0.66 V (the
  regular PMOS of about 1 V threshold and the NMOS near its own at 1.7 V and -20 C, a time constant
  of about 0.5 ns) and 0.36 ns pass the set-reset latch and output. With the last tap 8 ns
  earlier (input settled) 0.025 mV decides right and 0.05 mV decides in time, so regeneration
  costs about 25 uV. At ff_85 out is high 2.0 ns after the strobe, 4.2 ns before the read.
- The staircase's own zero: with settled taps both corners decide right only from 0.025 mV past the
  ramp's trip reading. At equal input the latch inputs differ by 136 uV (about 40 uV at the input)
  between the slow ramp near its trip and the staircase; the same staircase moved to 2454 ns reads
  as at 574 ns, so it follows the input's recent history, not time. Its mechanism was not traced
  further.
- Strobe timing: the 200 kohm/40 fF node swings only 0.56 to 1.13 V in a 10 ns half period at
  ss_m20, so a later strobe from a larger resistor is not available (250 kohm left the latch in
  evaluation for good), and an earlier one costs settling at ff_85, where the margin was least.

The fix is in the loads of the first-stage outputs and the latch's speed. Probes in the copy of
the bench, one point each, ruled out LVT devices in the latch: LVT cross-coupled PMOS gave about 0.08
LSB at ss_m20 but 0.17 LSB at ff_85, and LVT cross-coupled NMOS (over attempt 1) 0.02 and 0.12 LSB,
the staircase's zero moving away from the ramp's at ff_85 (these two, at 0.45 and 1.39 V, read the trip within one
strobe step, 0.02 LSB, of the bench's); over attempt 1, a 4/0.3 um PMOS pair gave 0.087 and
0.091 LSB and an 8/0.15 um tail switch 0.096 and 0.014 LSB (ss_m20 at 0.9125 V, ff_85 at 1.39 V). The attempts, each run as the row at all corners and
levels:
- Attempt 1: diode and cross-coupled NMOS loads of 4/0.5 um instead of 8/0.5 um. The first stage's
  residual at the strobe fell from 5.25 to 3.87 % at ss_m20 and from 8.5 to 6.3 % at ff_85, its
  output level moved from 0.425 to 0.428 V and 0.370 to 0.387 V. Row: ss_m20 0.071, 0.119 and
  0.100 LSB, ff_85 0.062, 0.065 and 0.100 LSB, the rest at most 0.042; one point outside, ss_m20 at
  0.9125 V, decided late (out part-way at 589 ns). Its other rows: column_offset at tt 0.57, 0.58
  and 0.51 mV, comparator_noise at most 270 uV, comparator_kick 1.40 LSB at ss_m20 and 0.18 LSB at
  ff_85 at 0.9125 V.
- Attempt 2, the cell in cells/: latch inputs of 16/0.5 um instead of 16/1 um, less gate load on
  the storage capacitors and first-stage outputs and a faster discharge of da and db. Row: 0.024,
  0.032, 0.019 LSB at tt; 0.059, 0.062, 0.062 at ss_m20; 0.019, 0.042, 0.047 at ss_85; 0.035,
  0.038, 0.025 at ff_85 (0.45, 0.9125 and 1.39 V), all met; out is high 1.8 ns before the edge at
  ss_m20. The cell's other rows, run after it: column_offset at tt 0.76, 0.75 and 0.69 mV (from
  0.66, 0.69 and 0.55); comparator_noise at most 287 uV (ss_85, 0.45 V; ff_85 285 to 287 uV, from
  249); comparator_kick 1.32 LSB at ss_m20 and 0.19 LSB at ff_85 at 0.9125 V (from 1.32 and 0.18).
  The whole-circuit conversion benches were not run on this cell.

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

## Drawn fine-ramp buffer

**Magic's own commands were replaced.** A script procedure named snap took the place of Magic's,
and the kit's generator then failed with "wrong # args". The script's helpers now have names that
Magic does not use.

**First-metal notches at the guard rings.** Via pads on the bottom guard ring, a few tenths of a
micron apart, left 0.045 um notches (m1.2, 186 markers). Fix: a 0.32 um first-metal strip along
each bottom ring, so that the pads do not stand out of it.

**Four extra devices in LVS on the output NMOS.** The kit's generator staggers the gate contacts
top and bottom when L < 0.26 um and there is more than one finger, and the L = 0.25 um output
NMOS lost every other gate. Fix: eight one-finger copies, each with its contact on top.

**MIM via stack too close to the bottom plate.** The output capacitors' via stack sat 1.06 um from
the plate (capm.2b_a wants 1.2 um, Magic's capm.11 1.34 um). Fix: it sits 1.9 um below the plate.

**The step bench's source was the old tap-line model.** The first step bench fed the buffer from
1 kohm into 250 fF. The fine string's mid tap is 3.2 kohm and its LVT tap switch adds 1.5 kohm at
tt. Fix: a 3.2 kohm kit resistor, the DAC's own tap switch (one on, 63 off) and 50 fF of wire;
settling at tt went from 3.19 to 4.35 ns, and ss_m20 became the worst corner.

Supply resistance is not extracted with parasitics "c", so no check sees it: the VDD and VSS spines
are 1.2 um of metal3 and the row rails 0.6 um of metal2, against 0.32 to 0.34 um for signal wires,
to keep the drop of the 0.7 mA supply current to a few millivolts (estimated, not simulated).
The extraction adds about 1.0 pF of wiring in all.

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

**The lone column's step follows the held level (five attempts, open).** held_level gained a
parameter, together, that keeps the bank's holds closed (0) or opens them with the column's (1).
On the cell as committed, with the two-stage comparator on VR (runs by hand of held_level on the
working tree of the commit that adds together), a lone column stepped +0.65,
+0.13, −0.37, −0.11 and +0.14 LSB at T(1), T(7), T(16), T(23) and T(30) at tt and +1.19 to
−0.25 LSB at ff_85, and the bank opening together +0.28 to −0.22 (tt) and +0.36 to −0.34 LSB
(ff_85). The lone column's spread over the held range, 1.0 LSB at tt and 1.4 LSB at ff_85, is wider
than the 0.8 LSB window, so no dummy size meets both ends: the held side takes less than half of
the NMOS switch's charge at the low levels, where the switch turns off late in its gate's edge,
and the PMOS dummy's share dominates near T(16). Attempts, each run at tt and ff_85 at the five
levels, both cases:
- Hold drivers twice as wide, for a faster gate edge: the low end came down (+0.33 LSB lone at
  T(1), tt; +0.79 at ff_85), and T(16) fell to −0.50 (tt) and −0.45 LSB (ff_85, bank).
- Both switch gates on the second stage (the NMOS gate through a pass gate that matches the
  inverter), every dummy on the third, and half-size ramp-side dummies on the switches' own edges:
  the bank case fell to −0.4 to −1.1 LSB at tt and −1.45 LSB at ff_85. Its waveforms at T(1)
  showed why: RAMPC swings −40 mV and then +25 mV within 0.2 ns and RAMPF follows (−33 and
  +18 mV), because each switch couples its whole channel to the ramp while its gate falls from
  VDD to RAMPC + Vt, before any dummy's channel forms. Aligning the edges (23 ps apart) cannot
  remove a swing of that order, and the column's switch is still closing during it.
- 0.5 pF from RAMPC to ground in every cell, to give the ramp pair's common mode more
  capacitance: the lone case did not change (+0.76 LSB at T(1)) and the bank case rose to +1.94.
- A 9/0.15 um NMOS switch with its dummies scaled (4.4 um held side, 1.4 um ramp side), so that
  less charge splits: the low end came to within 0.1 LSB and hold_pedestal was met on the column
  bench (+0.10 to +0.13 LSB, ss_m20, tt, ff_85; on-resistance 1.56 kohm at ss_m20), but the dip
  at T(16) deepened to −0.51 LSB (tt, lone) and −0.67 LSB (ff_85, bank).
- The same with a 4.6 um NMOS dummy and a 4 um PMOS dummy, to lift the middle: T(1) rose to
  +0.47 LSB (ff_85, lone) while T(16) stayed at −0.55 to −0.59 LSB at ff_85.
The dip near T(16), where both devices conduct and the NMOS turns off a stage before the PMOS,
is the part that no dummy size moves alone. The cell stays as committed, which meets held_level
with the bank opening together at tt and ff_85 in these runs (−0.34 to +0.36 LSB) and leaves
hold_pedestal (the lone case at T(1) on a stiff ramp) open in signoff/pending.

**The held-level bench's comparator was cut off.** held_level tied the comparator's auto-zero
inputs low from the start, so its first-stage gates floated where the operating point left them
(1.64 V at ss_m20), the input pair was off, and each strobe pulled the first-stage outputs 0.18 V
below ground through the storage capacitors. Its kick on VR then followed the run's history rather
than a trip: with the trip step 20 ns earlier the held level at ss_m20 and T(23) moved from −0.23
to −0.35 LSB (copies of the deck run by hand, the comparator's nodes saved). Fix: the comparator
auto-zeroes at the operating point with VS at the ramp's level T(co+1), AZ1 and AZ2 release a clock
apart as the logic releases them, and VS then falls to 16 mV above T(co), so that the column trips
on the step at t1 with its pair in its working range. With the earlier deck's 50 ps steps this
moved the held levels by up to 0.06 LSB (ss_m20, T(1), lone column, 0.261 to 0.202 LSB).

**The comparator's strobe delay starts from the operating point.** Its 200 kohm and 40 fF delay
node starts at a rail and needs a few clocks to reach its steady swing, so at ss_m20 the first
strobe of the steady clock comes at 54 ns. With the trip step at 20 ns that strobe fell after the
hold edge, the trip was decided with VR already floating, and the held level at ss_m20 and T(16)
moved from −0.36 to −0.47 LSB. The trip step therefore stays at 40 ns.

**The held step at T(1) needs steps of a few tens of picoseconds through the hold edge.** At T(1)
only the NMOS switch conducts, and on a copy of the deck with the comparator auto-zeroed a lone
column at ff_85 read 1.152, 1.162, 1.139, 1.101 and 1.031 LSB with time-step ceilings of 12.5, 25,
50, 100 and 200 ps (tt: 0.624, 0.648, 0.621, 0.589 and 0.586 LSB). VR differs between these runs
only in the 0.2 ns in which the switch turns off, and the difference then stays. Fix: breakpoints
every 25 ps through the hold edge and the 0.55 ns after it, and a 0.5 ns ceiling elsewhere. Where
the bench as it now stands and the same bench with the earlier 50 ps ceiling differ by more than
0.02 LSB (tt and ff_85 at T(1) and ff_85 at T(16), lone; ff_85 at T(1), together; ss_m20 and ss_85
at T(7), lone), a 12.5 ps run agrees with the former within 0.006 LSB and with the latter only
within 0.053 LSB; at the other 34 points the two agree within 0.02 LSB. A run now takes about 3800
Newton iterations against 7100.

**The held level is read 40 ns after the hold.** The coarse step at t2 kicks RAMPF through the CJ
array once more, and at ss_85 RAMPF is still 0.5 mV high 19.5 ns later; the floating VR follows it
through CJ. Read one clock after the hold, the lone column at ss_85 and T(16) gave −0.41 LSB
against −0.87 LSB 40 ns after it (copies of the earlier deck). The read stays 39.5 ns after the
hold, where RAMPF at ss_85 is back within 0.01 mV of its level before the steps.

**Held level with the bank together and with a lone column (lone column open).** held_level.sp
runs both cases on the DAC cells, the extracted buffers and the bank: together = 1 for the row
held_level and together = 0 for hold_pedestal, which no longer reads a step on the column bench's
stiff 100 ohm ramp. Figures in LSB, `signoff sim signoff/illstair.toml held_level -j 2 --corner
tt,ss_m20,ss_85,ff_85` on the working tree of this change:

| Corner | Case | T(1) | T(7) | T(16) | T(23) | T(30) |
|---|---|---|---|---|---|---|
| tt | together | +0.276 | +0.128 | −0.092 | −0.279 | +0.091 |
| tt | lone | +0.622 | +0.079 | −0.291 | −0.258 | +0.026 |
| ss_m20 | together | +0.229 | +0.186 | −0.353 | −0.262 | −0.148 |
| ss_m20 | lone | +0.192 | −0.102 | −0.560 | −0.250 | −0.170 |
| ss_85 | together | +0.243 | +0.114 | −0.709 | −0.049 | −0.310 |
| ss_85 | lone | +0.082 | −0.204 | −0.887 | −0.083 | −0.460 |
| ff_85 | together | +0.305 | +0.007 | −0.079 | +0.089 | +0.268 |
| ff_85 | lone | +1.156 | +0.324 | −0.077 | +0.075 | +0.182 |

With the bank opening together only ss_85 at T(16) misses, by the cause in the ramp buffer's entry
above (RAMPF 0.67 mV above F(16) just before the hold edge). A lone column misses at five points,
for two causes. At T(1) (tt, ff_85) the waveforms at ff_85 show that when the bank opens
alongside, RAMPC swings by −62 and then +25 mV within 0.5 ns of the hold edge and VR follows it
while the column's switch closes, whereas alone RAMPC moves by −5 and +1 mV, VR falls 13.6 mV as
hb falls, and the dummies, sized in runs with the bank opening together, then return more charge
than the switch left on VR: +1.2 mV once RAMPF is back. At T(16) (ss_m20, ss_85) and T(30)
(ss_85) RAMPF is 0.43 to 0.68 mV from F(16) just before the hold edge, which brings about 0.4 to
0.65 LSB; the rest at T(16), −0.15 LSB (ss_m20) and −0.25 LSB (ss_85), is the lone switch's own
dip near mid-rail (entry above). The cell was not changed here, and hold_pedestal stays in
signoff/pending with 1.16 LSB (ff_85, T(1)).

**Sample switch dummies turned on before their switches were off.** The NMOS dummy was gated by
shsb, one inverter from SHS, and turned on while its switch, two inverters away, still
conducted. Fix: a third inverter gates the NMOS dummy, so that each dummy turns on a stage after
its own switch turns off, as in coarse_hold.

## CPU time and CI

With the five-stage comparator one whole conversion at tt (about 950 devices with the bank model,
2.9 us at reltol = 1e-4, one ngspice thread) took 200 to 250 s, and a conversion bench with its
trim search (about 45 s) and two or three sample-phase runs that place the held level 345 to
420 s. The clocked comparator's latch edges every 20 ns set the time step and doubled that: 612 to
646 s a conversion and 125 to 160 s a placement run at tt. Two changes to the whole-circuit deck
took a third off each: KLU (134 s against 214 s for the sample phase at tt, figures equal to seven
digits) and a 0.5 ns ceiling on the time step (47 s against 70 s for the same run, figures equal
to seven digits; both runs by hand of the deck that benches/sample_phase.py wrote, a bench since
folded into the dark conversion, which reads the auto-zero residual itself). Aimed at held_level, 20 short runs in place of the four boundary conversions, the planted hold
fault could catch nothing in the CI run of commit 3b9f348, because held_level is open at ss_85;
it is aimed at boundary again.

**What sets the whole conversion's time step.** The conversion deck at tt (0.9125 V, the CI deck
of commit ca05b15 run alone with rusage) took 51534 time points, 14347 of them rejected. After the
sample phase its accepted points fall, a 20 ns cycle from the clock's rising edge, about 34 at the
rising edge, 16 on the select bridges' ramps 0.3 ns later, 41 on the tap drivers' break and make
2 to 3.6 ns after the edge, 54 on the latch's precharge 7 to 10 ns after it (the strobe delay's
slow RC into a long-channel inverter), 36 at the falling edge and 64 on the strobe and the latch's
regeneration 13.5 to 16.5 ns after it: 284 a cycle, all on real edges, and 10 to 20 in between.
trtol = 1, 15 or 30 and itl4 = 40 gave the same time points, iterations and figures to every
digit, because ngspice replaces trtol with 1 in any deck with XSPICE devices ("Reducing trtol to 1
for xspice 'A' devices" in the log), 7 times tighter than every other bench of the project.
`set xtrtol=7` gives the default back; the bridges and the co-simulated logic integrate nothing.
The charge tolerance chgtol (default 10 fC) floors the charge that reltol is taken of, so it
sets how closely the few-fF nodes of the drivers and the latch are followed and leaves every node
of more than 0.1 pC as it was (CJ, the coupling capacitors, CH, the bank). The same deck, one run
each:

| Setting | Time points (rejected) | vin_held | Dc, Df, D |
|---|---|---|---|
| as in CI | 51534 (14347) | 0.912464 V | 15, 48, 512 |
| chgtol 30 fC | 37616 (9946) | 0.912490 V | 15, 48, 512 |
| chgtol 0.1 pC | 25166 (6075) | 0.912471 V | 15, 48, 512 |
| chgtol 0.3 pC | 17083 (3372) | 0.912468 V | 15, 48, 512 |
| chgtol 1 pC | 11149 (1107) | 0.912484 V | 15, 49, 513 |
| xtrtol 7 | 27265 (6693) | 0.912475 V | 15, 48, 512 |
| xtrtol 7, chgtol 30 fC | 18963 (3899) | 0.912470 V | 15, 48, 512 |
| xtrtol 7, chgtol 0.1 pC | 12709 (1809) | 0.912481 V | 15, 48, 512 |
| xtrtol 7, chgtol 0.3 pC | 9345 (145) | 0.912325 V | 16, 17, 513 |

At ss_m20 (the conversion bench's deck at 0.9125 V) the settings as in CI, rshunt alone, rshunt
with xtrtol 7, and these with chgtol 30 fC or 0.1 pC took 45432, 45395, 25905, 18507 and 12488
time points, every one converting to Dc = 15, Df = 49, D = 513 with vin_held 0.912477 to
0.912497 V. 0.9125 V lies 0.5 mV above T(16), so its coarse decision is marginal and shows a
numerical error first: 1 pC alone and 0.3 pC with xtrtol 7 moved it, 0.1 pC with xtrtol 7 left
both corners' codes and VS, VR, RAMPC and RAMPF at every decision within 0.02 mV of the deck as it
was. The whole-circuit deck runs with xtrtol 7 and chgtol 0.1 pC. The trim search's deck, which
has no XSPICE devices, runs at chgtol 30 fC; its chain gains agreed with the default to 1e-5 at
tt, ss and ff, with 80 ns dwells in place of 150 ns.

**The placement runs at ss_m20.** A placement run (one column on ideal ramps, 850 ns) took 9 s at
tt but 230 s at ss_m20: 988781 Newton iterations for 36885 time points, 27 a point, and steps of
about 9 ps through most of the sample phase. A resistor of 1 Tohm from the latch input x2a to
ground alone took the first 230 ns from 285402 iterations to 5569; at 1, 10 and 100 Tohm on every
node (rshunt) the same, so any path of its own for that node, held at vl by its auto-zero switches
with no current through them, ends the search. rshunt = 1e14 puts 10 fS on every node, a
hundredth of gmin and about 0.01 uV of droop on VS over a conversion. At tt it moved no time point.

**A conversion bench before and after.** The four benches run side by side on one machine
(signoff sim of the conversion bench at 0.9125 V on the tree of commit ca05b15 and on the tree
that adds these settings, the machine otherwise loaded to about 2):

| Corner | Bench before | Bench after | Trim search | Placement | Conversion | Code, vin_held |
|---|---|---|---|---|---|---|
| tt | 848 s | 306 s | 74 s, 36 s | 18 s, 7 s | 753 s, 260 s | 512, 0.91246 and 0.91250 V |
| ss_m20 | 1148 s | 295 s | 70 s, 41 s | 468 s, 8 s | 607 s, 243 s | 513, 0.91248 and 0.91247 V |

The trim search's string deck now sets the trim pins by alter on one parsed circuit (2.4 s
against 22 s for the sixteen codes) and leaves the buffer out, whose gates draw no current from
the tap line; its gain deck dwells 80 ns in place of 150 ns.

held_level and hold_pedestal share benches/held_level.sp, five levels at each of four corners in
each case, 40 runs. A run of the deck as it now stands took 32, 27, 18 and 23 s of one core at tt,
ss_m20, ss_85 and ff_85 (T(16), bank together, ngspice alone on the shared machine), against 52, 46,
56 and 53 s for the earlier deck, and `signoff sim` of both rows at every corner with two runs at a
time took 1196 s of user time (10 minutes), against 1604 s for the earlier deck's 40 runs.

**The planted hold fault against the short benches.** On a copy of the tree with
tests/faults/hold_dummy_full_size.patch applied, the held level is +4.3 to +15.5 LSB at all 40
points of held_level.sp (+9.9 LSB at tt and T(7), bank together), but both rows on it miss without
the fault (held_level at ss_85 and T(16), hold_pedestal at five points), so neither can catch it.
The other short benches that contain the cell do not move past a limit: hold_on_resistance stays
at 1167 ohm (ss_m20), hold_droop goes from 0.012 to 0.021 LSB (ff_85), dac_timing from 0.779 to
0.762 ns (ff_85), and the column bench's C_VR from 38.6 to 49.0 fF and alpha from 0.946 to 0.933
(ss_m20), for which no row exists (signoff sim of column at ss_m20 and ff_85 and of dac_timing at
every corner, with and without the patch). The held level at T(1) and T(7) with the bank opening
together, which a designer would expect to see a dummy slip first because the NMOS switch and its
dummies carry those levels, is met at every corner without the fault (+0.007 to +0.305 LSB) and
reads +7.5 to +14.6 LSB with it. The held-level row is split there: held_level_low holds T(1)
and T(7), met at every corner and gating, and held_level T(16) to T(30), open at ss_85; the fault
is aimed at held_level_low, eight runs of the held-level bench in place of four conversions.

**Placement runs on ideal ramps.** Each placement run simulated the whole circuit through the
sample phase, 150 to 175 s a run and two or three of them a conversion bench (CI run of commit
3b9f348), although nothing on the ramp side moves in the sample phase: the logic holds the
coarse DAC on T(31) and the fine DAC on F(16). benches/placement.sp runs one column, the pixel
and the logic with the two ramps as sources at those levels, in about 8 s. The whole circuit's
own held level then landed −0.017 LSB (tt) and −0.027 LSB (ff_85) from 0.9125 V, and each
conversion bench took about 690 s against 1050 to 1240 s (signoff sim of the conversion bench at
tt and ff_85, run by hand on the working tree of the commit that adds the deck). The conversion
reads its own held level and converts once more from a corrected pixel level where it lands more
than 0.25 LSB off. The buffer-offset bench's DC sweeps (about 180 s a run, 24 runs) now take
4 mV steps over the held range and the two fine taps alone, about 43 s a run with equal figures.

**CI runs up to commit 9d6e022.** The clean-clone CI run of commit 3b9f348 took 3689 s on 8 cores,
and that of commit 000ab56 3800 s: 3004 s for the specification rows (21358 s of one core: the
eight conversion benches 6214 s, about 777 s each with all cores loaded, the buffer bench 4581 s in
28 runs, the dark conversions 2871 s, the fine-phase replay 1303 s, the buffer-offset bench
1235 s), 733 s for the hold fault's boundary rerun, which the earlier run did not make, and about a
minute for signoff/ramp_buf.toml. The rows start in the order of the configuration, so the
fine-phase replay, the last project row, started at 2480 s and set the end. With the project rows
put longest-first (commit 586876d) CI took 4906 s (3945 s for the rows, 897 s for the fault), and
3888 s (2937 s and 895 s) in the run of commit 9d6e022, which changed only conversion.py's
structure. Earlier runs: 1556 s (commit f5e1213, before its fault patch was current) and 2189 s
(commit 5293f3e, with the fault's four conversions, 582 s), both with the five-stage comparator.

**Fine-phase replay at a fraction of its cost.** The replay of the whole staircase, twice, after a
placement run took 341 to 555 s of one core a point at tt with the machine loaded to 8 or 9 of
its 8 cores. From the jump to four taps above the trip, with the steered column in the same run
and the placement by the coarse references, a point takes 117 to 157 s at the four corners with
the machine loaded to 3 to 5, 1674 s for the row's 12 points (117 to 127 s at tt under the
heavier load). That misses the 600 s aimed at. With rusage at tt, 16 mV, 48 s go to the sample
phase to 395 ns (2099 time points) and 85 s to the rest (3029 points, 26 % rejected), 73 % of it
in device load; the steps follow the clock, strobe, latch and tap edges, not the 0.5 ns ceiling
(a 0.2 ns ceiling gave the same figures in 12 % more time). What is left to cut is the sample
phase of each point, which the three levels could share only as three columns in one run.
fine_resolution cost 406 to 466 s a corner, 1752 s for the row, against the 1000 s aimed at.

**The fine-phase rows in fewer runs.** The three levels of fine_kick now share one run a corner
as three columns (above), whose stretches of the staircase follow one another, the last ending
the run at its trip; with chgtol = 3e-14 and rshunt = 1e14 the row takes 563 s for its four runs
(128 to 160 s each), against 1674 s. At tt the one run makes 5251 accepted and 1367 rejected time
points in 129 s of analysis (rusage). fine_resolution takes three staircases in place of four, an
8-cycle settled ramp in place of 12 and the same two options, and a cycle on tap 63 before the
settled ramp: 1122 s for its four runs (257 to 313 s each), against 1752 s, or about 990 s by its
time points, which are within 3 % of the same deck without the cycle on 63 (962 s). The figures of
both rows and the checks of each change are in the notes on the column above.

**A second cut.** The clean-clone CI run of
commit 0416268, which carries the whole-circuit deck's settings above, stopped when the machine
restarted during its fault run; its rows had taken 1908 s of wall time and, by the times of their
run folders, about 14900 s of one core: the eight conversion benches 3947 s (420 to 530 s each),
the buffer bench 1764 s, the dark conversions 1540 s, the fine staircase 1328 s, the held-level
bench 1269 s, the column bench 1009 s, the comparator bench 871 s and the fine-phase replay 791 s.
That is over the 13000 s aimed at for the rows and faults, so five more changes, each run at tt
by `signoff sim` or by hand on the CI decks before it was taken:

- The trim code. Each whole-conversion bench searched the trim code of its process at 27 C (a
  string deck and a 1.26 us gain deck, 60 to 70 s with the machine loaded): thirteen searches in
  CI for three answers. benches/trim_codes.toml now holds the code of each process (10 for tt,
  9 for ss, 11 for ff), written by `make trim-codes` (benches/trim_codes.py) from the trim bench's
  own search through signoff on the extracted buffer; the conversions read it, and the trim bench,
  which still searches at every corner, prints its figures and then fails where its code differs
  from the table's. A dark conversion at tt with the table (by hand, schematic buffer) read 992.
- The buffer bench. The run at the operating level also made the 32 LSB coarse step, on which
  only the fine = 0 runs are judged; it now makes the fine step down and back alone from the
  operating point at its level (321 ns against 530 ns), and the coarse runs step at 20 ns in place
  of 60 ns (175 ns against 215 ns). At tt the four coarse residuals came out equal to six digits
  and the fine settling 8.9576 against 8.9553 ns; 80 s against 140 s and about 53 s against 65 s a
  run.
- The column bench. Its twelve comparator_kick runs read the kick alone, which has tripped by
  0.81 to 0.99 us at tt, yet ran the 2.55 us that the droop and the held-VS leakage need. With
  droop = 0 (a parameter of the row's runs) the run stops at 1.3 us and prints the kick, the
  on-resistance and the hold's turn-off delay; the kick figures at tt are equal to four digits,
  35 s against 61 s a run.
- The comparator bench. Auto-zero, the inputs' approach and the staircases now come 100 ns
  (five clock periods) earlier, and the slow ramp that finds the trip level starts 49 clock steps
  below vin + 2 mV at 500 ns and stops 1.03 mV below vin, seven times the largest trip offset of
  the four corners, in place of running from vin + 2 mV at 600 ns to vin - 2 mV at 4.5 us. The ramp
  falls 20.5 uV a clock period, and the trip level is read on the strobes, so it is known to one
  such step (0.02 LSB, and the resolution with it, which is measured from it). A first cut that
  centred a 1 mV ramp on vin put the strobes 15.4 uV further along that grid and moved the trip
  level by 5 uV and the resolution by up to 0.006 LSB at tt; the ramp as taken keeps the grid of
  levels at every strobe, and at tt every printed digit stayed (44 s against about 72 s a run). In
  CI two of the twelve points read one step lower, the comparator's threshold lying within a few
  uV of a grid level: at ss_85 and 0.9125 V the trip level moved from +3.0 to -17.1 uV and the
  resolution from 0.042 to 0.022 LSB, at ss_m20 and 0.45 V from -142.9 to -161.7 uV and 0.059 to
  0.040 LSB; the worst point, 0.062 LSB at ss_m20, stayed to every digit.
- The fine-phase replay at chgtol 0.1 pC, as the whole-circuit deck, in place of 30 fC. Its
  figures are each a difference against the steered column on the same ramps. Run by hand on the
  CI decks under the sign-off's ngspice settings, fine_error_lsb moved by at most 0.0003 LSB at tt
  and 0.0019 LSB at ss_m20, and the runs took 136 s against 214 s and 181 s; in CI the largest
  move was 0.004 LSB (ss_85, 31 mV, -0.122 to -0.126 LSB).

Not taken: chgtol 0.1 pC in the column bench (by hand on the CI deck at ss_m20 and 0.45 V, without
the sign-off's ngspice settings: the kick read 0.468 against 0.570 LSB and the droop doubled), in
the comparator bench (resolution 0.052 against 0.032 LSB at tt) and in the fine staircase
(resolution 0.050 against 0.075 LSB at tt): each reads a comparator threshold or the charge on a
floating node, which the looser tolerance moves. KLU in the short benches gained nothing (the
held-level run took 43 s against 36 s), and a 1 ns step ceiling in the whole-circuit deck made
fewer time points but more iterations each (250 s against 224 s at tt) and moved vin_held by
-35 uV. The held-level runs spend about a sixth of their iterations in the operating point's
gmin stepping (651 of 4098 at ss_85 and T(16)), which a shunt on every node did not change.

**CPU time by bench.** The clean-clone CI run of commit 17909f8 (beside the shared folder, an empty
HOME, `bash .ci/run`) was green and took 1691 s on 8 cores: 1558 s for the specification rows,
65 s for the hold fault and about 40 s for signoff/ramp_buf.toml. Each run's time below is the
span from its command file to its log, with all eight cores loaded through most of the run, so
it counts the slowdown of a loaded machine as CPU time; signoff's report gives each group's wall
time alone.

| Bench | Runs | CPU time | Longest run | Rows |
|---|---|---|---|---|
| conversion | 8 | 2476 s | 341 s | boundary, midscale |
| held_level | 40 | 1585 s | 60 s | held_level_low, held_level, hold_pedestal |
| buffer | 28 | 1522 s | 101 s | fine_settling, both phase margins, coarse_settling, buffer_margin_joined |
| fine_staircase | 4 | 1316 s | 360 s | fine_resolution |
| dark | 4 | 1247 s | 345 s | dark_code, az_residual |
| column_offset | 60 | 696 s | 14 s | column_offset |
| comparator | 12 | 607 s | 58 s | comparator_resolution |
| column | 14 | 597 s | 68 s | comparator_kick, hold_on_resistance, hold_droop |
| fine_phase | 4 | 537 s | 145 s | fine_kick |
| trim | 4 | 439 s | 121 s | fine_span |
| power | 1 | 327 s | 327 s | power (analog part) |
| buffer_offset | 24 | 326 s | 75 s | buffer_offset, buffer_handover_drift |
| dac_timing | 4 | 326 s | 86 s | dac_timing |
| comparator_noise | 12 | 135 s | 13 s | comparator_noise |
| extraction of ramp_buf | 3 | 3 s | 2 s | |
| rows of signoff/illstair.toml | 222 | 12134 s | | |
| hold_dummy_full_size (held_level_low's 8 runs, extraction) | 11 | 443 s | 59 s | |
| signoff/ramp_buf.toml (step row, DRC, LVS fault, extraction) | 14 | 128 s | 29 s | |
| total | 247 | 12705 s | | |

The clean-clone CI run of commit 04f7e37, which changes only how buffer.sp branches to its step
record and how benches/trim_codes.py reads its log, was green in 1592 s on 8 cores with every
figure of values.csv equal to this run's; by the same count its rows took 11464 s of one core, the
hold fault 281 s and signoff/ramp_buf.toml 147 s, 11892 s in all, about 800 s less than the same
benches above, which is the spread between runs of one tree on this machine.

A whole conversion took 256 to 323 s in this run and 420 to 530 s in that of commit 0416268 with
the same deck, so part of the difference between the two runs is the load on the machine, not the
benches. The held-level bench went the other way (1269 s to 1585 s, its deck unchanged). The
model's comparison with the transistors, two whole conversions a corner, will add about 2400 s of
one core at these times.

**CPU time by bench with the model, the logic and the flow.** The clean-clone CI run of commit
f2234b8 was green in 2485 s on 8 cores: 2180 s for the specification rows, 214 s for the three
faults and about 40 s for signoff/ramp_buf.toml, against the aim of 30 minutes. Counted as above:

| Bench | Runs | CPU time | Longest run | Rows |
|---|---|---|---|---|
| model | 5 | 3777 s | 972 s | model_match, model_dnl, model_dnl_typical (tt_whole_0, 193 s) |
| conversion | 8 | 2752 s | 407 s | boundary, midscale |
| held_level | 40 | 1597 s | 52 s | held_level_low, held_level, hold_pedestal |
| buffer | 28 | 1420 s | 93 s | fine_settling, both phase margins, coarse_settling, buffer_margin_joined |
| fine_staircase | 4 | 1397 s | 364 s | fine_resolution |
| dark | 4 | 1239 s | 346 s | dark_code, az_residual |
| column_offset | 60 | 760 s | 15 s | column_offset |
| fine_phase | 4 | 563 s | 153 s | fine_kick |
| comparator | 12 | 537 s | 49 s | comparator_resolution |
| column | 14 | 535 s | 65 s | comparator_kick, hold_on_resistance, hold_droop |
| trim | 4 | 409 s | 113 s | fine_span |
| power | 1 | 343 s | 343 s | power |
| dac_timing | 4 | 338 s | 88 s | dac_timing |
| buffer_offset | 24 | 293 s | 78 s | buffer_offset, buffer_handover_drift |
| flow | 1 | 218 s | 218 s | flow_violations, flow_setup_slack, flow_hold_slack |
| comparator_noise | 12 | 133 s | 12 s | comparator_noise |
| logic | 1 | 3 s | 3 s | logic_bench, logic_reset |
| rows of signoff/illstair.toml, with the buffer's extraction (3 runs) | 226 | 16319 s | | |
| faults: coarse_segment_long, hold_dummy_full_size, logic_dc_late_step | 22 | 830 s | 212 s | |
| signoff/ramp_buf.toml | 14 | 120 s | | |
| total | | 17269 s | | |

Each model run at a corner is its block simulations (about 170 s loaded) and two whole conversions
one after the other; in the CI run of commit b4314a7 the two ran side by side inside the one run
that signoff counts as a core, so that run (2441 s, every figure equal) loaded the machine beyond
its cores. CI now needs 21 whole conversions (boundary 4, midscale 4, model 8, power 1, dark 4),
about 7200 s of one core of the 17269 (the model's runs less about 170 s of block simulations
each); on a machine half as fast CI would take about 83 minutes on 8 cores. The next saving lies in the whole-circuit deck, which all of them share.

**CPU time by bench, CI run of commit e8734bc.** That commit changed documents only against
f2234b8. Its clean-clone CI run (beside the shared folder, an empty HOME, `bash .ci/run`) was
green in 2125 s on 8 cores: 1842 s for the specification rows, 194 s for the three faults and
about 50 s for signoff/ramp_buf.toml. Both values.csv files were the same, line for line, as
those of f2234b8. Counted as above (a run folder a row run, each fault's and the ramp buffer's
commands one by one):

| Bench | Runs | CPU time | Longest run | Rows |
|---|---|---|---|---|
| model | 5 | 3097 s | 774 s | model_match, model_dnl, model_dnl_typical (tt_whole_0, 196 s) |
| conversion | 8 | 2132 s | 300 s | boundary, midscale |
| held_level | 40 | 1191 s | 37 s | held_level_low, held_level, hold_pedestal |
| buffer | 28 | 1171 s | 79 s | fine_settling, both phase margins, coarse_settling, buffer_margin_joined |
| fine_staircase | 4 | 1123 s | 293 s | fine_resolution |
| dark | 4 | 1006 s | 281 s | dark_code, az_residual |
| column_offset | 60 | 683 s | 15 s | column_offset |
| comparator | 12 | 575 s | 52 s | comparator_resolution |
| column | 14 | 565 s | 65 s | comparator_kick, hold_on_resistance, hold_droop |
| fine_phase | 4 | 455 s | 124 s | fine_kick |
| trim | 4 | 394 s | 105 s | fine_span |
| power | 1 | 295 s | 295 s | power |
| buffer_offset | 24 | 295 s | 71 s | buffer_offset, buffer_handover_drift |
| dac_timing | 4 | 252 s | 74 s | dac_timing |
| flow | 1 | 199 s | 199 s | flow_violations, flow_setup_slack, flow_hold_slack |
| comparator_noise | 12 | 143 s | 15 s | comparator_noise |
| logic | 1 | 4 s | 4 s | logic_bench, logic_reset |
| rows of signoff/illstair.toml, with the buffer's extraction (3 runs) | 226 | 13581 s | | |
| faults: coarse_segment_long, hold_dummy_full_size, logic_dc_late_step | 22 | 725 s | 192 s | |
| signoff/ramp_buf.toml | 18 | 127 s | | |
| total | | 14433 s | | |

The decks are those of f2234b8 (17269 s in all), so the times differ with the machine's speed and
load alone: the whole-circuit benches (model, conversion, dark, power) took 14 to 23 % less, and
comparator, column and comparator_noise 5 to 8 % more. The wall time is still above the 30-minute
aim.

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

## Real-number model

The model (model/, one module a block) runs rtl/illstair_ctrl.sv unchanged and takes its
parameters from block simulations at the corner (benches/model.py): both strings through every tap
switch, the buffer's offset against level, α and the span at the committed trim code, the hold
pedestal at T(2), T(16) and T(30), and the comparator's offset, resolution, strobe and delay.
The sampler's gain and pedestal and the comparator's noise keep their ideal values (params.txt
says so): the model is compared with the transistors at the held levels the transistor runs read
back, so the sampler does not enter that comparison.

- A DC operating point for each tap with the buffers on the tap lines needed dynamic gmin stepping
  at every point, 128 to 182 s of one core in all: the class-AB buffer's operating point jumps with
  the tap line. The strings alone now take one DC sweep (5.5 s) and the buffer's offset its own
  continuous DC sweep (6 s).
- Verilator's `$sscanf` returns −1 once it reaches the end of a line, even after reading every
  field, so every parameter line was skipped without a word. The reader appends an end mark to
  each line and fails on any line that is not `name value`. Icarus rejects `case` on strings, so
  the parameter names are matched with if-chains.
- An echoed ngspice figure keeps six digits, 10 µV at 1.4 V: levels are echoed as whole mV plus µV.
- The DAC models took a select when it moved. A select set by the reset at time 0 could come before
  the block waited on it, so the first conversion of a bench that reset at time 0 held VR at 0 V;
  and the one-hot check stopped on the zero-width glitches that a routed netlist's asynchronous
  reset passes through the pointer. The models now set the tap 1 ps in, once the parameters are
  read, and read a select once it has settled, a switch delay after it moved; an unknown select
  (before reset) keeps the tap line, as no switch is on.
- model_match compares codes at 0.911 and 0.913 V, which lie on the code edges 511 and 513, so a
  few µV decide each code and the figure moves between 0 and 1 LSB from run to run; it cannot
  exceed 1 LSB from that alone.

## Logic bench and flow

- A comparator output that lands on the decision edge is read one edge late in the logic bench's
  marginal mode (strobe plus delay of 20 ns). Hold and Dc then agree in every case (the held VR is
  T(Dc), D = 32·Dc + Df − 16), but the overlap corrects a late coarse read only where VS is less
  than 15 LSB above the tap that should have tripped: higher in the step, VS lies above the fine
  ramp's top T(Dc) + 47 LSB and, with every decision late, VS = T(2) + 0.5 LSB read 47 against 64.
  In the circuit a comparator only decides late with a small overdrive, that is with VS just above
  a tap, so the marginal mode plants its edges there and accepts the exact code or one below.
- The first routing left 9 met3 spacing violations between neighbouring pins that detailed routing
  never cleared; pins at least 4 tracks apart (PLACE_PINS_ARGS) removed them.
- A hold-type data check between hold and a select is timed against the next clock edge, which
  bounds nothing here; the setup-type check from each select to hold is timed on one edge and
  bounds hold to at most 0.25 ns after the earliest select.
- On the synthesised netlist, valid and D update in different zero-delay steps, so the bench that
  read D the instant valid rose got the old code; it reads 1 ns after valid.
- A relative work path once put the flow's output into the flow scripts' own folder; the script
  now makes the work path absolute and writes under build/flow only.
