Design review
=============

The plan was reviewed twice before and while the circuits were designed. The first review
(R1 to R10) worked concrete cases through the plan at its worst corners; the second (S1 to S4)
read the plan and the specification again. A third (L1 to L8) read the first whole-circuit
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
     - ``make sim`` dark conversion. Dark at tt read 1019, not about 992: the bench pixel's line was still rising when the clamp released (doc/design_notes.md, run by hand). Open.
   * - R2
     - Both comparator inputs are AC-coupled and follow the held level, so the gates sit up to
       0.87 V below their auto-zero level; an NMOS pair leaves saturation.
     - High
     - PMOS LVT input pair auto-zeroed to a replica bias, output-offset storage into the later
       stages, PMOS auto-zero switches that stay off below ground.
     - Rows comparator_noise and column_offset at held levels 0.45, 0.9125 and 1.39 V. Met at every corner and all three levels: noise 271 uV worst (ff_85), offset sigma 0.633 mV (tt), CI run of commit 471a6fd.
   * - R3
     - The fine span measured over 63 steps reads 63 LSB, and a uniform trim step of 1.33 % leaves
       0.43 LSB.
     - High
     - Span = (64/63)·(VR(63) − VR(0)); segmented trim map with fine steps over the central range.
     - Row fine_span; the trim bench prints the code and residual. Met: 63.63 to 63.89 LSB after trim, codes 7 to 9, residual at most 0.25 LSB, CI run of commit 471a6fd.
   * - R4
     - The old tap's break kicks VR before the hold opens; absolute windows cannot be kept through
       standard cells; with Dc = 0 the ramps race the hold.
     - High
     - Relative order: tap drivers delayed so that both DACs move at least 0.5 ns after the hold
       switch is off; no ramp moves on the edge that reads the last coarse decision; bridges take
       the corner's clock-to-output delay.
     - Row dac_timing; a Dc = 0 conversion. dac_timing met, 0.82 ns worst (ff_85), CI run of commit 471a6fd; a Dc = 0 conversion at tt read 10 for 0.410 V, code error 0.49 LSB (run by hand).
   * - R5
     - The bank's CJ array couples RAMPC and RAMPF, so a grounded 10 pF bench misses about
       0.7 LSB.
     - Medium
     - Bank model (CJ array through a lumped bank hold switch) in every whole-circuit bench.
     - Rows boundary and midscale run with the bank model. The bank model is in the conversion bench; boundary and midscale are open (see there), CI run of commit 471a6fd.
   * - R6
     - A two-pole loop at 45 MHz leaves about 2 LSB of a 32 LSB coarse step at the hold instant.
     - High
     - Whole coarse path sized by its settling envelope.
     - Row coarse_settling at four levels and every corner. Open: coarse_settling 0.39 LSB at ss_85 and 1.168 V with the bank built from hold cells, CI run of commit 471a6fd.
   * - R7
     - Regular-Vt switches are nearly dead at 0.91 V and ss_m20; wide switches load VR and lower
       alpha.
     - High
     - LVT transmission gates sized at ss_m20; CJ of 605 fF; the fine reference span set from the
       sized alpha.
     - Rows hold_on_resistance (ss_m20) and hold_droop (ff_85). Met: 1.29 kohm at ss_m20, droop 0.007 LSB at ff_85, CI run of commit 471a6fd.
   * - R8
     - The code-error budget split 0.5 LSB and left out the trim residual.
     - Medium
     - Analog errors budgeted at 0.70 LSB against the 0.75 LSB that a placement within 0.25 LSB
       leaves.
     - Row boundary. Open: 0.5, 0.5, 1.51 and 1.5 LSB at tt; the fine-phase comparator speed at high levels is the cause found so far, CI run of commit 471a6fd.
   * - R9
     - With 40 uA and 3.5 ns the comparator's gain grows by only 85, so each fine transition
       shifts 0.6 LSB.
     - Medium
     - Fine buffer settles in about 8 ns, leaving 10 ns; four resistor-loaded stages.
     - Row comparator_resolution. comparator_resolution met, 0.074 LSB worst (ss_85), CI run of commit 471a6fd; the whole-circuit runs show the comparator slower in the fine phase than on the staircase bench, which stays open under boundary.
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
     - Rows coarse_settling (RAMPC − RAMPF) and buffer_margin_joined. buffer_margin_joined met, 49.3 deg (ff_85); coarse_settling open as in R6, CI run of commit 471a6fd.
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
     - conversion bench (vin_held) and row comparator_kick. vin_held is read 5 ns before the coarse ramp starts; comparator_kick open, 0.84 LSB at ff_85, CI run of commit 471a6fd.
   * - S4
     - Fine span depends on the held level through the hold dummies, and no level was stated.
     - Medium
     - The trim bench measures the span at Dc = 0, 16 and 31 with one code and reports the worst.
     - Row fine_span. Met: the spans at Dc = 0, 16 and 31 agree within 0.25 LSB at every corner after the hold switch was rebalanced, CI run of commit 471a6fd.
   * - L1
     - The first auto-zero released 80 ns after the pixel's reset while VS still moved, and that
       VS − VR became the comparator's zero: midscale 11 and 17 LSB at ss_m20 and ff_85,
       1.5 LSB at 1.167 V, dark at 1.423 V.
     - High
     - Charge-transfer pixel bench model; PMOS LVT clamp of 4/0.35 um; a 40-cycle sample phase
       whose auto-zero releases 18 cycles after the reset.
     - Rows boundary and midscale; the conversion bench prints az_residual_lsb. RESULT_L1
   * - L2
     - The coarse-hold switch was sized at 0.912 V; above mid-rail at ss_m20 VR lagged RAMPC by
       2.4 to 4.6 mV.
     - High
     - PMOS switch 8/0.5 um for the held levels above 1.0 V; a ramp-side dummy on HOLD for the
       bank opening on the same step.
     - Row held_level (T(1), T(7), T(16), T(23), T(30), every corner, the bank in place). RESULT_L2
   * - L3
     - The coarse buffer's offset enters every held level, 0.1 to 0.7 mV against 0.10 LSB.
     - Medium
     - Not fixed yet.
     - held_level prints buffer_lsb beside each held level. RESULT_L3
   * - L4
     - The comparator had five amplifying stages where the specification names two.
     - High
     - Two two-stage attempts (auto-zeroed first stage and a StrongARM latch); neither adopted.
     - Open, under comparator_two_stage in signoff/pending; the attempts are in doc/design_notes.md.
   * - L5
     - A held level that could not be placed was converted and reported as if placed.
     - Medium
     - The conversion stops with an error past 0.25 LSB; a pixel level above VDD reaches the
       held levels above dark.
     - conversion bench. RESULT_L5
   * - L6
     - Benches stepped the tap lines faster than the circuit does.
     - Medium
     - held_level drives the coarse hold from both DAC cells and both buffers with bridge-like
       select edges; the buffer and comparator benches are not changed yet.
     - Open for coarse_settling and comparator_resolution.
   * - L7
     - The sampler's dummies turned on before their switches were off; the fine-phase kick on a
       floating VR is measured nowhere.
     - Medium
     - A third inverter gates the NMOS dummy; the fine-phase replay bench is not built yet.
     - Row comparator_kick. RESULT_L7
   * - L8
     - The buffer's input-pair handover falls inside the fine taps at ss_m20.
     - Medium
     - Not fixed yet.
     - Open; the DC sweep with mismatch samples is not run yet.
