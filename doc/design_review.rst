Design review
=============

The plan was reviewed twice before and while the circuits were designed. The first review
(R1 to R10) worked concrete cases through the plan at its worst corners; the second (S1 to S4)
read the plan and the specification again. A third (L1 to L10) read the first whole-circuit
landing and the waveforms of its conversions. Each row gives the failing case, its severity, the fix,
and the test or run that covers it with its result now. Results name the run that made them; a
row marked pending stands in signoff/pending with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - Clamped at VRH, a dark pixel converts to 1023 and the clamp pedestal clips the black level.
     - High
     - Clamp and auto-zero at T(31) = 1.392 V; dark reads about 992.
     - ``make sim`` dark conversion. Dark at tt read 993 with VS at 1.394 V (run by hand on commit f5e1213), after the sample phase was repaired (L1); the dark_code row at every corner is not added yet.
   * - R2
     - Both comparator inputs are AC-coupled and follow the held level, so the gates sit up to
       0.87 V below their auto-zero level; an NMOS pair leaves saturation.
     - High
     - PMOS LVT input pair auto-zeroed to a replica bias, output-offset storage into the later
       stages, PMOS auto-zero switches that stay off below ground.
     - Rows comparator_noise and column_offset at held levels 0.45, 0.9125 and 1.39 V. Met: noise 271 uV worst (ff_85), offset sigma 0.779 mV (tt), CI run of commit 5293f3e.
   * - R3
     - The fine span measured over 63 steps reads 63 LSB, and a uniform trim step of 1.33 % leaves
       0.43 LSB.
     - High
     - Span = (64/63)·(VR(63) − VR(0)); segmented trim map with fine steps over the central range.
     - Row fine_span; the trim bench prints the code and residual. Met: 63.47 to 63.68 LSB after trim, codes 8 to 10, CI run of commit 5293f3e.
   * - R4
     - The old tap's break kicks VR before the hold opens; absolute windows cannot be kept through
       standard cells; with Dc = 0 the ramps race the hold.
     - High
     - Relative order: tap drivers delayed so that both DACs move at least 0.5 ns after the hold
       switch is off; no ramp moves on the edge that reads the last coarse decision; bridges take
       the corner's clock-to-output delay.
     - Row dac_timing; a Dc = 0 conversion. dac_timing met, 0.78 ns worst (ff_85), CI run of commit 5293f3e; a Dc = 0 conversion at tt read 10 for 0.410 V, code error 0.49 LSB (run by hand).
   * - R5
     - The bank's CJ array couples RAMPC and RAMPF, so a grounded 10 pF bench misses about
       0.7 LSB.
     - Medium
     - Bank model (CJ array through a lumped bank hold switch) in every whole-circuit bench.
     - Rows boundary and midscale run with the bank model. The bank model is in the conversion bench; boundary and midscale are met (see R8 and L1), CI run of commit 5293f3e.
   * - R6
     - A two-pole loop at 45 MHz leaves about 2 LSB of a 32 LSB coarse step at the hold instant.
     - High
     - Whole coarse path sized by its settling envelope.
     - Row coarse_settling at four levels and every corner. Open: coarse_settling 0.21 LSB at ss_85 and 1.168 V with the bank built from hold cells, CI run of commit 5293f3e.
   * - R7
     - Regular-Vt switches are nearly dead at 0.91 V and ss_m20; wide switches load VR and lower
       alpha.
     - High
     - LVT transmission gates sized at ss_m20; CJ of 605 fF; the fine reference span set from the
       sized alpha.
     - Rows hold_on_resistance (ss_m20) and hold_droop (ff_85). Met: 1.17 kohm at ss_m20, droop 0.007 LSB at ff_85, CI run of commit 5293f3e.
   * - R8
     - The code-error budget split 0.5 LSB and left out the trim residual.
     - Medium
     - Analog errors budgeted at 0.70 LSB against the 0.75 LSB that a placement within 0.25 LSB
       leaves.
     - Row boundary. Met: 0.48, 0.48, 0.51 and 0.50 LSB at tt, CI run of commit 5293f3e, once the sample phase (L1) and the held level (L2) were repaired.
   * - R9
     - With 40 uA and 3.5 ns the comparator's gain grows by only 85, so each fine transition
       shifts 0.6 LSB.
     - Medium
     - Fine buffer settles in about 8 ns, leaving 10 ns; four resistor-loaded stages.
     - Row comparator_resolution. comparator_resolution met, 0.074 LSB worst (ss_85), CI run of commit 5293f3e; the slow fine-phase decisions first blamed on the comparator came from its auto-zero (L1).
   * - R10
     - Seventeen whole-circuit conversions may not fit CI.
     - Medium
     - One conversion's CPU time measured and CI sized from it; circuit faults aimed at block
       benches.
     - CI's printed wall time; doc/design_notes.md. One conversion with its trim search and placement takes 330 to 410 s of one core; CI took 1341 s on 8 cores.
   * - S1
     - The two ramp buffers load each other through the CJ array, so each sees 19 pF for
       RAMPC − RAMPF.
     - High
     - Buffer bench with both buffers joined by the bank model; stability checked at 19 pF.
     - Rows coarse_settling (RAMPC − RAMPF) and buffer_margin_joined. buffer_margin_joined met, 49.3 deg (ff_85); coarse_settling open as in R6, CI run of commit 5293f3e.
   * - S2
     - A marginal comparator edge sampled by both the hold and the Dc registers can split and
       lose 32 LSB.
     - High
     - One register samples the comparator in each phase and drives hold; Dc, Df and the done
       flags follow one cycle later from the delayed step index.
     - rtl/illstair_ctrl.sv; the logic bench that would plant a marginal edge is not built yet
       (pending).
   * - S3
     - Comparator kickback moves the floating VS after sampling, and a code error measured
       against VS at the trip hides it.
     - High
     - vin_held is VS just after the sampler opens, before the coarse ramp; CH on the pixel side
       of C1 stiffens VS, and two small caps cancel the pair's kick.
     - conversion bench (vin_held) and row comparator_kick. vin_held is read 5 ns before the coarse ramp starts; comparator_kick open, 1.58 LSB at ff_85, CI run of commit 5293f3e.
   * - S4
     - Fine span depends on the held level through the hold dummies, and no level was stated.
     - Medium
     - The trim bench measures the span at Dc = 0, 16 and 31 with one code and reports the worst.
     - Row fine_span. Met: the spans at Dc = 0, 16 and 31 gave 63.47 to 63.68 LSB with the 8/0.5 um hold PMOS, CI run of commit 5293f3e.
   * - L1
     - The first auto-zero released 80 ns after the pixel's reset while VS still moved, and that
       VS − VR became the comparator's zero: midscale 11 and 17 LSB at ss_m20 and ff_85,
       1.5 LSB at 1.167 V, dark at 1.423 V.
     - High
     - Charge-transfer pixel bench model; PMOS LVT clamp of 4/0.35 um; a 40-cycle sample phase
       whose auto-zero releases 18 cycles after the reset; the coarse buffer's offset at T(31)
       brought down (L3). Rows az_residual (sample-phase bench) and dark_code added.
     - Rows boundary, midscale, az_residual and dark_code. Dark read 992 (tt), 993 (ss_m20), 991 (ss_85) and 980 (ff_85); az_residual 0.06, 0.05, 0.097 and −0.02 LSB; met. Boundary and midscale: see the results table of the README. (signoff sim runs of this tree at every corner, unless named)
   * - L2
     - The coarse-hold switch was sized at 0.912 V; above mid-rail at ss_m20 VR lagged RAMPC by
       2.4 to 4.6 mV.
     - High
     - PMOS switch 8/0.5 um for the held levels above 1.0 V; a ramp-side dummy on HOLD for the
       bank opening on the same step. Five further attempts at a lone column's step
       (doc/design_notes.md) were not adopted.
     - Rows held_level (T(1) to T(30), every corner, the bank in place) and hold_pedestal. held_level met at tt, ss_m20 and ff_85 and open at ss_85 (−0.70 LSB at T(16): RAMPF, kicked through the CJ array, is 0.53 mV from F(16) at the hold edge; three attempts on the fine buffer recorded); hold_pedestal open (+1.19 LSB at ss_m20). Pending. (CI run of commit 000ab56)
   * - L3
     - The coarse buffer's offset enters every held level, 0.1 to 0.7 mV against 0.10 LSB.
     - Medium
     - LVT bottom mirror (34/1 um) in ramp_buf, whose gate tracks the output NMOS's; OUT − IN
       within −0.11 to +0.12 mV over the held range.
     - Row buffer_offset (new, T(1) to VRH, every corner). OUT − IN −0.112 to +0.116 LSB over the corners; open by 0.016 LSB at ss_85 and ff_85, pending. The sample phase's VS − VR at T(31) fell from 0.17 to 0.41 LSB to within 0.1 LSB (az_residual). (signoff sim runs of this tree at every corner, unless named)
   * - L4
     - The comparator had five amplifying stages where the specification names two.
     - High
     - Auto-zeroed PMOS LVT first stage and a StrongARM latch with a NOR set-reset latch, strobed
       inside each step; AZ2 released in a precharge phase; sampler dummies of 0.83 and 0.9 of
       their switches.
     - Rows comparator_resolution, column_offset, comparator_noise, comparator_kick. With first-stage NMOS loads of 4/0.5 um and a 16/0.5 um latch pair (the front end settles further by the strobe and the latch regenerates sooner at ss_m20): comparator_resolution 0.062 LSB worst (ss_m20), met at all twelve points; column_offset 0.69 to 0.76 mV at tt; comparator_noise 287 uV worst (ss_85); comparator_kick open (1.32 LSB, ss_m20). The two-stage item left signoff/pending. (CI run of commit 000ab56)
   * - L5
     - coarse_settling and comparator_kick open; the column bench's operating point converged
       only through the transient fallback.
     - Medium
     - The buffer's output PMOS at 56/0.35 um for the joined loop; the kick-cancelling capacitors
       at 1 x 1 um; 1 Gohm on the column bench's CJ reference node, which had no DC path.
     - Rows coarse_settling and comparator_kick. coarse_settling open, 0.73 LSB worst with the extracted buffer (ss_85, 0.912 V); comparator_kick open, 1.32 LSB worst (ss_m20, 0.9125 V); the column bench's operating point now converges without the fallback (run by hand at tt). (signoff sim runs of this tree at every corner, unless named)
   * - L6
     - A held level that could not be placed was converted and reported as if placed.
     - Medium
     - The conversion stops with an error past 0.25 LSB; a pixel level above VDD reaches the
       held levels above dark.
     - conversion bench. A held level of 1.420 V, above dark, was placed within 0.01 LSB and read 1019, code error 0.51 LSB (run by hand at tt on commit f5e1213).
   * - L7
     - The analog part took 3.45 mW of the 4 mW row, and CI took 3224 s on one machine; long
       conversions printed nothing while they ran.
     - Medium
     - Progress lines with elapsed time for each step; KLU and a 0.5 ns step ceiling in the
       whole-circuit deck (a third shorter each, figures equal to seven digits). The clocked
       comparator doubled a conversion's time.
     - Row power (analog part) and CI's wall time. The analog part read 2.73 to 3.98 mW over the dark conversions, 3.33 mW at tt; a whole conversion took 650 to 750 s of one core on 8 loaded cores. The CI run of commit 3b9f348 took 3689 s on 8 cores; with the placement runs on one column (8 s against 150 to 175 s each) and a lighter buffer-offset bench, the CI run of commit 000ab56 took 3800 s with the boundary rerun of the hold fault (733 s), which the earlier run had not made, and that of commit 9d6e022 3888 s (signoff sim runs of this tree at every corner for the rest)
   * - L8
     - Benches stepped the tap lines faster than the circuit does.
     - Medium
     - held_level, the buffer bench and the fine-phase bench drive the ramps from both DAC cells
       with bridge-like select edges; the comparator staircase makes each tap 4 ns after the
       clock edge with 2.7 ns settling; coarse_settling reads VR − RAMPF behind the hold.
     - Rows coarse_settling, fine_settling, comparator_resolution. fine_settling 12.6 ns worst (ss_m20) on the extraction; comparator_resolution and coarse_settling as in L4 and L5. (signoff sim runs of this tree at every corner, unless named)
   * - L9
     - The sampler's dummies turned on before their switches were off; the fine-phase kick on a
       floating VR was measured nowhere; the kick ran at one level.
     - Medium
     - A third inverter gates the NMOS dummy; benches/fine_phase.sp replays the fine phase;
       comparator_kick runs at 0.45, 0.9125 and 1.39 V.
     - Rows comparator_kick and fine_kick (tt). comparator_kick at three levels, open; fine_kick at tt −0.059 to +0.0003 LSB (run by hand before the extraction was in place).
   * - L10
     - The buffer's input-pair handover fell inside the fine taps at ss_m20.
     - Medium
     - switch_ref lowered (30 um diode, 3 um resistor): the handover sits 159 mV or more below
       F(0) at every corner.
     - Row buffer_handover_drift (20 samples). The handover sits at 0.64 to 0.72 V; buffer_handover_drift 0.027 LSB sigma of 3 samples at tt (run by hand).
