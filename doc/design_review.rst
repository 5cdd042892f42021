Design review
=============

The plan was reviewed twice before and while the circuits were designed. The first review
(R1 to R10) worked concrete cases through the plan at its worst corners; the second (S1 to S4)
read the plan and the specification again. A third (L1 to L10) read the first whole-circuit
landing and the waveforms of its conversions, its second reading (L11 to L13) the benches
that read kinder than the circuit, and L14 the clock the benches drive. Each row gives the
failing case, its severity, the fix, and the test or run that covers it with its result now.
Results name the run that made them; a row marked pending stands in signoff/pending with its
reason.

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
     - ``make sim`` dark conversion and row dark_code at every corner. Met: dark read 992 (tt), 992 (ss_m20), 991 (ss_85) and 980 (ff_85), CI run of commit 17909f8.
   * - R2
     - Both comparator inputs are AC-coupled and follow the held level, so the gates sit up to
       0.87 V below their auto-zero level; an NMOS pair leaves saturation.
     - High
     - PMOS LVT input pair auto-zeroed to a replica bias, output-offset storage into the later
       stages, PMOS auto-zero switches that stay off below ground.
     - Rows comparator_noise and column_offset at held levels 0.45, 0.9125 and 1.39 V. Met: noise 287 uV worst (ss_85, 0.45 V), offset sigma 0.69 to 0.76 mV (tt), CI run of commit 17909f8.
   * - R3
     - The fine span measured over 63 steps reads 63 LSB, and a uniform trim step of 1.33 % leaves
       0.43 LSB.
     - High
     - Span = (64/63)·(VR(63) − VR(0)); segmented trim map with fine steps over the central range.
     - Row fine_span; the trim bench prints the code and residual. Met: 63.28 to 64.32 LSB after trim, codes 10 (tt), 9 (ss) and 11 (ff), CI run of commit 17909f8.
   * - R4
     - The old tap's break kicks VR before the hold opens; absolute windows cannot be kept through
       standard cells; with Dc = 0 the ramps race the hold.
     - High
     - Relative order: tap drivers delayed so that both DACs move at least 0.5 ns after the hold
       switch is off; no ramp moves on the edge that reads the last coarse decision; bridges take
       the corner's clock-to-output delay.
     - Row dac_timing; the flow's SDC (a select leaves at most 0.25 ns before hold); a Dc = 0 conversion. dac_timing met, 0.78 ns worst (ff_85), CI run of commit 17909f8; routed, a select leads hold by at most 0.041 ns (slow corner), setup slack of that check 0.209 ns, CI run of commit f2234b8; a Dc = 0 conversion at tt read 10 for 0.410 V, code error 0.49 LSB (run by hand on commit 471a6fd, before the sample phase was repaired).
   * - R5
     - The bank's CJ array couples RAMPC and RAMPF, so a grounded 10 pF bench misses about
       0.7 LSB.
     - Medium
     - Bank model (CJ array through a lumped bank hold switch) in every whole-circuit bench.
     - Rows boundary and midscale run with the bank's nine hold cells and CJ array, their holds on a line of their own (L13). Met: boundary 0.504 LSB worst (tt), midscale 1.027 LSB worst (ss_m20), CI run of commit 17909f8.
   * - R6
     - A two-pole loop at 45 MHz leaves about 2 LSB of a 32 LSB coarse step at the hold instant.
     - High
     - Whole coarse path sized by its settling envelope.
     - Row coarse_settling at four levels and every corner. Open: 0.73 LSB at ss_85 and 0.912 V with the extracted buffer, on the bench driven from the DAC cells with the bank built from hold cells; met at the four levels at tt but 1.168 V (0.39 LSB); pending, three attempts recorded, CI run of commit 17909f8.
   * - R7
     - Regular-Vt switches are nearly dead at 0.91 V and ss_m20; wide switches load VR and lower
       alpha.
     - High
     - LVT transmission gates sized at ss_m20; CJ of 1 pF, matched to VS so that the comparator's
       common-mode kick cancels; the fine reference span set from the sized alpha.
     - Rows hold_on_resistance (ss_m20) and hold_droop (ff_85). Met: 1.17 kohm at ss_m20, droop 0.012 LSB at ff_85, CI run of commit 17909f8.
   * - R8
     - The code-error budget split 0.5 LSB and left out the trim residual.
     - Medium
     - Analog errors budgeted at 0.70 LSB against the 0.75 LSB that a placement within 0.25 LSB
       leaves.
     - Row boundary. Met: 0.504, 0.504, 0.500 and 0.500 LSB at tt (0.655, 0.657, 1.167 and 1.169 V), CI run of commit 17909f8, once the sample phase (L1) and the held level (L2) were repaired.
   * - R9
     - With 40 uA and 3.5 ns the comparator's gain grows by only 85, so each fine transition
       shifts 0.6 LSB.
     - Medium
     - Fine buffer sized to settle a 1 LSB step within 16 ns: 12.6 ns to 0.25 LSB at ss_m20,
       7.9 ns at ff_85; a two-stage comparator strobed inside each step (L4).
     - Rows fine_settling and comparator_resolution. Met: fine_settling 12.6 ns worst (ss_m20), comparator_resolution 0.062 LSB worst (ss_m20, 0.9125 V), CI run of commit 17909f8; the slow fine-phase decisions first blamed on the comparator came from its auto-zero (L1). On the real fine chain the threshold lags by more at the slow corners (L11).
   * - R10
     - Seventeen whole-circuit conversions may not fit CI.
     - Medium
     - One conversion's CPU time measured and CI sized from it; circuit faults aimed at block
       benches.
     - CI's printed wall time; doc/design_notes.md (CPU time by bench). A whole-conversion bench took 256 to 341 s of one core with all eight cores loaded; CI took 1691 s on 8 cores, its rows and faults 12705 s of one core, CI run of commit 17909f8. With the model's eight conversions, the power bench's and the flow, CI took 2485 s on 8 cores, over the 30-minute aim, its rows and faults 17269 s of one core, CI run of commit f2234b8 (design notes, CPU time by bench).
   * - S1
     - The two ramp buffers load each other through the CJ array, so each sees 19 pF for
       RAMPC − RAMPF.
     - High
     - Buffer bench with both buffers joined by the bank model; stability checked at 19 pF.
     - Rows coarse_settling (RAMPC − RAMPF) and buffer_margin_joined. buffer_margin_joined met, 61.1 deg (ff_85); coarse_settling open as in R6, CI run of commit 17909f8.
   * - S2
     - A marginal comparator edge sampled by both the hold and the Dc registers can split and
       lose 32 LSB.
     - High
     - One register samples the comparator in each phase and drives hold; Dc, Df and the done
       flags follow one cycle later from the delayed step index.
     - rtl/illstair_ctrl.sv; row logic_bench, whose marginal mode lands every comparator edge on
       the decision edge (strobe plus delay of 20 ns) and checks that the held VR is T(Dc) and
       D = 32·Dc + Df − 16. Met: 0 failures in 4235 checks, CI run of commit f2234b8. A late coarse
       read is corrected only with VS less than 15 LSB above the tap that should have tripped,
       where a comparator decides late (design notes, Logic bench and flow).
   * - S3
     - Comparator kickback moves the floating VS after sampling, and a code error measured
       against VS at the trip hides it.
     - High
     - vin_held is VS just after the sampler opens, before the coarse ramp; CH on the pixel side
       of C1 stiffens VS, and two small caps cancel the pair's kick.
     - conversion bench (vin_held) and row comparator_kick. vin_held is read 5 ns before the coarse ramp starts; comparator_kick open, 1.32 LSB at ss_m20 and 0.9125 V, CI run of commit 17909f8.
   * - S4
     - Fine span depends on the held level through the hold dummies, and no level was stated.
     - Medium
     - The trim bench measures the span at Dc = 0, 16 and 31 with one code and reports the worst.
     - Row fine_span. Met: the worst of the spans at Dc = 0, 16 and 31 gave 63.28 to 64.32 LSB over the corners with the 8/0.5 um hold PMOS, CI run of commit 17909f8.
   * - L1
     - The first auto-zero released 80 ns after the pixel's reset while VS still moved, and that
       VS − VR became the comparator's zero: midscale 11 and 17 LSB at ss_m20 and ff_85,
       1.5 LSB at 1.167 V, dark at 1.423 V.
     - High
     - Charge-transfer pixel bench model; PMOS LVT clamp of 4/0.35 um; a 40-cycle sample phase
       whose auto-zero releases 18 cycles after the reset; the coarse buffer's offset at T(31)
       brought down (L3). Rows az_residual (read in the dark conversion) and dark_code added.
     - Rows boundary, midscale, az_residual and dark_code. Dark read 992 (tt), 992 (ss_m20), 991 (ss_85) and 980 (ff_85); az_residual 0.061, 0.056, 0.095 and −0.023 LSB; met. Boundary and midscale: see R8 and R5. (CI run of commit 17909f8)
   * - L2
     - The coarse-hold switch was sized at 0.912 V; above mid-rail at ss_m20 VR lagged RAMPC by
       2.4 to 4.6 mV.
     - High
     - PMOS switch 8/0.5 um for the held levels above 1.0 V; a ramp-side dummy on HOLD for the
       bank opening on the same step. Five further attempts at a lone column's step
       (doc/design_notes.md) were not adopted.
     - Rows held_level_low (T(1) and T(7)) and held_level (T(16) to T(30)), the bank opening alongside, and hold_pedestal (a lone column, T(1) to T(30)), every corner, on the DAC-driven ramps (L13). held_level_low met, +0.31 LSB worst (ff_85, T(1)); held_level open, −0.71 LSB at ss_85 and T(16) (RAMPF, kicked through the CJ array, is 0.53 mV from F(16) at the hold edge; three attempts on the fine buffer recorded); hold_pedestal open, +1.16 LSB at ff_85 and T(1). Pending. (CI run of commit 17909f8)
   * - L3
     - The coarse buffer's offset enters every held level, 0.1 to 0.7 mV against 0.10 LSB.
     - Medium
     - LVT bottom mirror (34/1 um) in ramp_buf, whose gate tracks the output NMOS's; OUT − IN
       within −0.11 to +0.12 mV over the held range.
     - Row buffer_offset (T(1) to VRH, every corner). OUT − IN −0.112 to +0.116 LSB over the corners; open by 0.016 LSB at ss_85 and ff_85, pending. The sample phase's VS − VR at T(31) fell from 0.17 to 0.41 LSB to within 0.1 LSB (az_residual, 0.095 LSB worst at ss_85). (CI run of commit 17909f8)
   * - L4
     - The comparator had five amplifying stages where the specification names two.
     - High
     - Auto-zeroed PMOS LVT first stage and a StrongARM latch with a NOR set-reset latch, strobed
       inside each step; AZ2 released in a precharge phase; sampler dummies of 0.83 and 0.9 of
       their switches.
     - Rows comparator_resolution, column_offset, comparator_noise, comparator_kick. With first-stage NMOS loads of 4/0.5 um and a 16/0.5 um latch pair (the front end settles further by the strobe and the latch regenerates sooner at ss_m20): comparator_resolution 0.062 LSB worst (ss_m20), met at all twelve points; column_offset 0.69 to 0.76 mV at tt; comparator_noise 287 uV worst (ss_85); comparator_kick open (1.32 LSB, ss_m20). The two-stage item left signoff/pending. (CI run of commit 17909f8)
   * - L5
     - coarse_settling and comparator_kick open; the column bench's operating point converged
       only through the transient fallback.
     - Medium
     - The buffer's output PMOS at 56/0.35 um for the joined loop; the kick-cancelling capacitors
       at 1 x 1 um; 1 Gohm on the column bench's CJ reference node, which had no DC path.
     - Rows coarse_settling and comparator_kick. coarse_settling open, 0.73 LSB worst with the extracted buffer (ss_85, 0.912 V); comparator_kick open, 1.32 LSB worst (ss_m20, 0.9125 V), CI run of commit 17909f8; the column bench's operating point converges without the fallback (run by hand at tt).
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
     - Row power (analog part) and CI's wall time. The analog part read 3.33 mW at tt (power bench, CI run of commit 17909f8). The whole-circuit deck now runs with ngspice's own truncation tolerance for XSPICE decks (xtrtol 7), a 0.1 pC charge tolerance and 10 fS on every node, the conversions take their trim code from a table that the trim bench confirms, and the hold fault reruns eight short held-level runs: a whole-conversion bench took 256 to 341 s of one core on 8 loaded cores, and CI 1691 s (CI run of commit 17909f8), against 3689 to 4906 s for the CI runs of commits 3b9f348 to 9d6e022 (doc/design_notes.md, CPU time and CI).
   * - L8
     - Benches stepped the tap lines faster than the circuit does.
     - Medium
     - held_level, the buffer bench and the fine-phase bench drive the ramps from both DAC cells
       with bridge-like select edges; the comparator staircase makes each tap 4 ns after the
       clock edge with 2.7 ns settling; coarse_settling reads VR − RAMPF behind the hold.
     - Rows coarse_settling, fine_settling, comparator_resolution. fine_settling 12.6 ns worst (ss_m20) on the extraction; comparator_resolution and coarse_settling as in L4 and L5 (CI run of commit 17909f8). The comparator staircase still steps cleaner than the fine chain; L11 measures the chain itself.
   * - L9
     - The sampler's dummies turned on before their switches were off; the fine-phase kick on a
       floating VR was measured nowhere; the kick ran at one level.
     - Medium
     - A third inverter gates the NMOS dummy; benches/fine_phase.sp replays the fine phase;
       comparator_kick runs at 0.45, 0.9125 and 1.39 V.
     - Rows comparator_kick and fine_kick (every corner, L12). comparator_kick at three levels, open (1.32 LSB, ss_m20); fine_kick met, −0.191 LSB worst (ss_m20, 31 mV), CI run of commit 17909f8.
   * - L10
     - The buffer's input-pair handover fell inside the fine taps at ss_m20.
     - Medium
     - switch_ref lowered (30 um diode, 3 um resistor): the handover sits 159 mV or more below
       F(0) at every corner.
     - Row buffer_handover_drift (20 samples). The handover sits at 0.64 to 0.72 V; buffer_handover_drift met, 0.019 LSB sigma of 20 samples at tt, CI run of commit 17909f8.
   * - L11
     - The comparator's resolution bench makes each tap 4 ns after the clock edge and settles it as
       one 2.7 ns pole, with VS and VR held by 10 kohm and 2.7 kohm; in the whole midscale
       conversion VR is not settled at the strobe, so comparator_resolution's 0.062 LSB is not
       shown for the circuit.
     - High
     - benches/fine_staircase.sp: ten columns on the real fine chain (fine DAC cell and the
       extracted buffer, each column's CJ with the hold open, VS and VR floating after a sample
       phase), one tap a cycle through the read step, less the threshold on a settled ramp;
       project row fine_resolution at T(16), ±0.1 LSB. Cause from the waveforms: VR lags at the
       strobe and does not overshoot (the overshoot read on VR alone is the latch's common-mode
       kick on both inputs); the tap switches' gate edges throw the floating tap line up to 2.25
       to 3.5 steps around each break and make, and RAMPF, which follows it through the buffer,
       is 17.7 % of its step short at the strobe at ss_m20. Three attempts on the fine tap cell
       (doc/design_notes.md), best +0.105 LSB at ss_m20 with PMOS-only 6/0.35 um switches, not
       adopted.
     - Row fine_resolution. Met at tt (+0.075 LSB) and ff_85 (+0.028); missed at ss_m20 (+0.281)
       and ss_85 (+0.187), pending. (CI run of commit 17909f8)
   * - L12
     - fine_kick ran at tt alone, on the reasoning that comparator_kick covers the kick at every
       corner; it does not, since comparator_kick reads VS from the sampler's opening to the trip
       and fine_kick the comparator's kick onto the floating VR in the fine phase.
     - Medium
     - The fine-phase replay runs three tripping columns (31, 16 and 1 mV above T(16)) and a
       steered one in one run a corner, from the jump four taps above the trip, so that the row
       runs at every corner at about a third of its cost at one.
     - Row fine_kick at every corner. Met: tt −0.040, −0.023, −0.003 LSB; ss_m20 −0.191, −0.074,
       −0.011; ss_85 −0.126, −0.067, −0.007; ff_85 +0.106, +0.052, +0.001 (31, 16 and 1 mV). (CI run of commit 17909f8)
   * - L13
     - Every whole conversion opened the bank's nine hold cells on the column's own step, the case
       the ramp-side dummy was sized for; a column opening alone steps +0.65 LSB at T(1) at tt and
       up to +1.19 LSB at ff_85 on the stiff ramps of the earlier bench, and in an image a column
       often trips on a step with few others.
     - High
     - The bank's holds are driven from their own line in every bench that has the bank (the
       whole-circuit deck, the buffer bench, the held-level bench, dac_timing and the trim span
       deck; the fine-phase replays have whole columns in its place); the whole conversions open
       it with the column, and the README says so. benches/held_level.sp judges both cases on the DAC-driven ramps over T(1) to T(30) at
       every corner: held_level_low and held_level with the bank opening together, hold_pedestal
       for a lone column. The planted hold fault, which read +7.5 to +14.6 LSB at T(1) and T(7),
       is aimed at held_level_low, eight short runs in place of four whole conversions.
     - Rows held_level_low (met, +0.31 LSB worst, ff_85 T(1)), held_level (open, −0.71 LSB at
       ss_85 and T(16)) and hold_pedestal (open: +1.16 LSB at ff_85 and T(1), +0.62 at tt,
       −0.89 at ss_85 and T(16)); hold_dummy_full_size caught by held_level_low (+7.47 to
       +14.61 LSB). Pending as in L2. (CI run of commit 17909f8)
   * - L14
     - Strobe trails CLK's falling edge by an RC delay unsettled in half a cycle; at ss_m20 a
       high phase below half stops the column.
     - Medium
     - Datasheet, README: 50 % duty cycle required.
     - Documents only; no bench runs another duty cycle.
