"""Writes benches/fine_staircase.sp, ten columns on the real fine chain, from one schedule of taps."""

from pathlib import Path

import fine_replay
from fine_replay import edge, select

TE = 410e-9          # edge 0, the first coarse step
PERIOD = 20e-9
COLUMNS = 10
SPACING = 0.08e-3    # between the columns' held levels, once they are centred on the threshold
DVS = 16e-3          # middle of the columns above T(co)
TAP = 32             # the fine step whose decisions are read
ALPHA = 0.94         # VR's gain from RAMPF behind the hold capacitor, for the offsets below
REPEATS = 3          # staircases, each with the columns' overdrives moved by SPACING/REPEATS
SETTLED_FROM = -0.40e-3   # overdrive offsets of the settled pass's slow ramp
SETTLED_TO = 0.12e-3
RAMP_CYCLES = 8      # a step a cycle that is no divisor of SPACING, so that the columns' trips interleave

# (edge, fine tap, phase): phase 1 is the staircase as the logic runs it, 2 the settled pass.
# The first staircase runs on past the read step, so that every column trips and shows where
# the threshold lies; two cycles after a jump the staircase repeats itself, so the read step
# of the others is the fourth.
SCHEDULE = [(0, 16, 0), (5, 63, 0)]
SCHEDULE += [(9 + n, TAP + 3 - n, 1) for n in range(7)]
LOCATE_EDGE = 16
REPEAT_EDGES = [LOCATE_EDGE + 5 * r for r in range(REPEATS)]
for start in REPEAT_EDGES:
    SCHEDULE += [(start, 63, 1)] + [(start + 1 + n, TAP + 3 - n, 1) for n in range(4)]
# The settled pass starts with a cycle on 63, so that no column arrives at its ramp tripped: a
# tripped comparator holds its state well below its threshold at ss_m20.
SETTLED_EDGE = LOCATE_EDGE + 5 * REPEATS
SCHEDULE += [(SETTLED_EDGE, 63, 2), (SETTLED_EDGE + 1, TAP, 2)]
RAMP_EDGE = SETTLED_EDGE + 3
END_EDGE = RAMP_EDGE + RAMP_CYCLES
STOP = TE + END_EDGE * PERIOD

# fine reference offset (volts on both VFL and VFH) at each edge where it changes
OFFSETS = [(0, 0.0)]
OFFSETS += [(start, -r * SPACING / REPEATS / ALPHA) for r, start in enumerate(REPEAT_EDGES)]
OFFSETS += [(SETTLED_EDGE, -SETTLED_FROM / ALPHA)]


def steps(values, scale, unit=""):
    """pwl that steps with the selects, from (edge, value) changes."""
    points = [f"0 {values[0][1] * scale:.6g}{unit}"]
    previous = values[0][1]
    for n, value in values[1:]:
        if value != previous:
            points.append(f"{{{edge(n)}}} {previous * scale:.6g}{unit} {{{edge(n)}+tedge}} {value * scale:.6g}{unit}")
            previous = value
    return points


lines = []
A = lines.append
A("* ten columns on the fine chain: the fine dac cell and buffer, each column's hold open on its cj,")
A("* vs and vr floating, the taps stepped once a cycle through the read step, then held while the")
A("* fine references ramp slowly through it")
A("* written by benches/make_fine_staircase.py; change that script, not this deck")
A(".include benches/sources.spice")
A("* 10 fs at every node and a looser charge tolerance take a quarter off the run and move")
A("* resolution_lsb by less than 0.002 lsb at tt and ss_m20")
A(".options chgtol=3e-14 rshunt=1e14")
A(f".param co=16 trim=8 tedge=0.25n rsrc=100 tclkq=0.31n te={TE * 1e9:g}n")
A(".param vrst=1.25 gain=0.99")
for i in range(COLUMNS):
    offset = DVS + (i - (COLUMNS - 1) / 2) * SPACING
    A(f".param vheld{i}={{0.4+0.032*co+{offset * 1e3:.4f}m}} vsig{i}={{vrst-(vcl_v-vheld{i})/gain}}")
A("")
lines += fine_replay.supply_and_trim()
A("* one bias line a column, as ibias_cmp")
for i in range(1, COLUMNS):
    A(f"icmp{i} vdd ibias_cmp{i} 10u")
    A(f"rcmp{i} vdd ibias_cmp{i} 10meg")
A("")
lines += fine_replay.clock_and_strobes()
for i in range(COLUMNS):
    lines += fine_replay.pixel(i, f"vsig{i}")
A("* the middle of the held levels asked for, as a node for the placement below")
A(f"vtarget target 0 {{0.4+0.032*co+{DVS * 1e3:g}m}}")
A("")
A("* the logic's outputs one clock-to-output delay after its edges, bridge-like 0.25 ns ramps.")
A("* coarse taps: 31 until edge 0, then co+1, co (the trip), and from edge 2, which reads the trip")
A("* and opens every column's hold, co-1 to co-3; from edge 5 the ramp is back at tap 31")
A("vhold hold_s 0 pwl(0 0 {te+2*20n+tclkq} 0 {te+2*20n+tclkq+tedge} {vdd})")
A("rhold hold_s hold {rsrc}")
lines += fine_replay.coarse_selects()
A(f"* fine taps: 16 until edge 5, 63 until edge 9, then {TAP + 3} down to {TAP - 3} one tap a cycle; {REPEATS} times")
A(f"* a cycle on 63 and {TAP + 3} down to {TAP}; a cycle on 63 at edge {SETTLED_EDGE}, then tap {TAP} to the end")
for k in range(64):
    levels = [(n, int(tap == k)) for n, tap, _ in SCHEDULE]
    if any(level for _, level in levels):
        A(f"vsf{k} sf{k}_s 0 {select(levels)}")
        A(f"rsf{k} sf{k}_s sf{k} {{rsrc}}")
A("* record markers: the selected fine tap in units of 10 mv, and the phase")
A(f"vmark_tap mark_tap 0 pwl({' '.join(steps([(n, tap) for n, tap, _ in SCHEDULE], 0.01))})")
A("rmark_tap mark_tap 0 1k")
A(f"vmark_phase mark_phase 0 pwl({' '.join(steps([(n, p) for n, _, p in SCHEDULE], 1))})")
A("rmark_phase mark_phase 0 1k")
A("")
A(f"* fine references: each of the {REPEATS} staircases starts with the references a little lower,")
A(f"* which moves every column's overdrive at tap {TAP} up by {SPACING / REPEATS * 1e3:.3g} lsb more; on the")
rate = (SETTLED_TO - SETTLED_FROM) / ALPHA / (RAMP_CYCLES * PERIOD) * 1e-3
A(f"* settled pass they start higher and ramp down over {RAMP_CYCLES} cycles, about {rate:.1f} mv/us")
offsets = steps(OFFSETS, 1e3, "m")
ramp_start = edge(RAMP_EDGE)
ramp_end = edge(END_EDGE)
offsets.append(f"{{{ramp_start}}} {-SETTLED_FROM / ALPHA * 1e3:.6g}m {{{ramp_end}}} {-SETTLED_TO / ALPHA * 1e3:.6g}m")
A(f"vfl_offset vfl_dac vfl pwl({' '.join(offsets)})")
A(f"vfh_offset vfh_dac vfh pwl({' '.join(offsets)})")
A("")
A("* both dacs into their buffers and ten columns on one hold line: the column and the bank's nine,")
A("* each a whole column here with its own pixel level, all tripping on coarse step co")
A("xdc vrl vrh " + " ".join(f"sc{j}" for j in range(32)) + " tapc vdd 0 ramp_dac_coarse")
fine_selects = []
for k in range(64):
    used = any(tap == k for _, tap, _ in SCHEDULE)
    fine_selects.append(f"sf{k}" if used else "lo")
A("xdf vfl_dac vfh_dac " + " ".join(fine_selects) + " tr0 tr1 tr2 tr3 tapf vdd 0 ramp_dac_fine")
A("xbc tapc rampc rampc ibias_bc vdd 0 ramp_buf")
A("xbf tapf rampf rampf ibias_bf vdd 0 ramp_buf")
A("* the bank's wiring, as in benches/bank.spice")
A("cw_rampc rampc 0 0.5p")
A("cw_rampf rampf 0 1p")
for i in range(COLUMNS):
    bias = "ibias_cmp" if i == 0 else f"ibias_cmp{i}"
    A(f"xs{i} pix{i} vs{i} vcl shs clp vdd 0 sampler")
    A(f"xh{i} rampc vr{i} rampf hold vdd 0 coarse_hold")
    A(f"xc{i} vs{i} vr{i} out{i} az1 az2 clk {bias} vdd 0 comparator")
    A(f"cout{i} out{i} 0 5f")
A("")
A(".control")
A("set num_threads=1")
A("set wr_singlescale")
A("option klu")
saves = ["v(clk)", "v(mark_tap)", "v(mark_phase)", "v(vfl_dac)", "v(target)", "v(rampf)"]
saves += ["v(vrl_s)", "v(vrh_s)", "v(vfl_s)", "v(vfh_s)"]
for i in range(COLUMNS):
    saves += [f"v(vs{i})", f"v(vr{i})", f"v(out{i})"]
lines += fine_replay.saves(saves)
A("")
A("* the pixel's gain and the sampler's step are not known ahead, so the held levels land a few mv")
A("* off. Both coarse references move by the middle's error once the samplers have opened, before")
A("* the coarse ramp starts, which puts the held levels where corrected pixel levels would.")
A("stop when time > 395n")
A(f"tran 0.5n {STOP * 1e9:g}n")
for i in range(COLUMNS):
    A(f"meas tran vs_p{i} find v(vs{i}) at=395n")
A("meas tran v_target find v(target) at=395n")
A("meas tran v_rl find v(vrl_s) at=0")
A("meas tran v_rh find v(vrh_s) at=0")
A("let shift = (" + " + ".join(f"vs_p{i}" for i in range(COLUMNS)) + f")/{COLUMNS} - v_target")
A("let rl_new = v_rl + shift")
A("let rh_new = v_rh + shift")
A("alter vrl_src = $&rl_new")
A("alter vrh_src = $&rh_new")
A("delete all")
read_16 = (TE + 4 * PERIOD + 12.5e-9) * 1e9
read_63 = (TE + 7 * PERIOD + 12.5e-9) * 1e9
A("")
A(f"* the held level and the fine step are known once rampf sits on tap 63: both fine references")
A(f"* move so that the middle column's settled overdrive at tap {TAP} is zero")
A(f"stop when time > {read_63 + 2.5:g}n")
A("resume")
A(f"meas tran rf_16 find v(rampf) at={read_16:g}n")
A(f"meas tran rf_63 find v(rampf) at={read_63:g}n")
A(f"let rf_tap = rf_16 + (rf_63 - rf_16)*{TAP - 16}/47")
A("let predicted = 0")
A("let gain = 0")
for i in range(COLUMNS):
    A(f"meas tran vr_16_{i} find v(vr{i}) at={read_16:g}n")
    A(f"meas tran vr_63_{i} find v(vr{i}) at={read_63:g}n")
    A(f"meas tran vs_63_{i} find v(vs{i}) at={read_63:g}n")
    A(f"let gain_{i} = (vr_63_{i} - vr_16_{i})/(rf_63 - rf_16)")
    A(f"let predicted = predicted + (vs_63_{i} - vr_63_{i} + gain_{i}*(rf_63 - rf_tap))/{COLUMNS}")
    A(f"let gain = gain + gain_{i}/{COLUMNS}")
A("let centring = predicted/gain")
A("meas tran v_fl find v(vfl_s) at=0")
A("meas tran v_fh find v(vfh_s) at=0")
A("let fl_new = v_fl + centring")
A("let fh_new = v_fh + centring")
A("alter vfl_src = $&fl_new")
A("alter vfh_src = $&fh_new")
A("delete all")
A("")
A("* the first staircase trips every column somewhere between its first and last tap. A column trips")
A("* at an overdrive less than a step above the threshold, so the threshold lies between the largest")
A(f"* overdrive at a trip less a step and the smallest. The fine references move once more to put the")
A(f"* middle column's overdrive on tap {TAP} there; both are read on the staircase, so its lag cancels")
A(f"stop when time > {(TE + REPEAT_EDGES[0] * PERIOD - 1e-9) * 1e9:g}n")
A("resume")
A("meas tran v_top max v(clk)")
A("let v_half = v_top/2")
A("set s_half = $&v_half")
for i in range(COLUMNS):
    A(f"meas tran t_trip{i} when v(out{i})=$s_half rise=1 from={(TE + 9 * PERIOD) * 1e9:g}n")
    A(f"let t_read{i} = 20n*floor((t_trip{i} - 10n)/20n) + 22.5n")
    A(f"meas tran vs_t{i} find v(vs{i}) at=t_read{i}")
    A(f"meas tran vr_t{i} find v(vr{i}) at=t_read{i}")
    A(f"let o_trip{i} = vs_t{i} - vr_t{i}")
    if i == 0:
        A("let highest = o_trip0")
        A("let lowest = o_trip0")
    else:
        A(f"if o_trip{i} > highest")
        A(f"  let highest = o_trip{i}")
        A("end")
        A(f"if o_trip{i} < lowest")
        A(f"  let lowest = o_trip{i}")
        A("end")
A("let threshold = (highest - gain*(rf_63 - rf_16)/47 + lowest)/2")
read_tap = (TE + (9 + 3) * PERIOD + 12.5e-9) * 1e9
A("let middle = 0")
for i in range(COLUMNS):
    A(f"meas tran vs_k{i} find v(vs{i}) at={read_tap:g}n")
    A(f"meas tran vr_k{i} find v(vr{i}) at={read_tap:g}n")
    A(f"let middle = middle + (vs_k{i} - vr_k{i})/{COLUMNS}")
A("let recentring = (middle - threshold)/gain")
A("let fl_new = fl_new + recentring")
A("let fh_new = fh_new + recentring")
A("alter vfl_src = $&fl_new")
A("alter vfh_src = $&fh_new")
A("delete all")
A("resume")
A("")
A("let t_end = time[length(time)-1]")
A(f"if t_end < {(STOP - 1e-9) * 1e9:g}n")
A("  echo \"fine_staircase: the run ended at $&t_end\"")
A("else")
A("  let shift_lsb = 1000*shift")
A("  let centring_lsb = 1000*(centring + recentring)")
A("  let located_lsb = 1000*threshold")
A("  echo \"reference_shift_lsb = $&shift_lsb\"")
A("  echo \"fine_centring_lsb = $&centring_lsb\"")
A("  echo \"located_threshold_lsb = $&located_lsb\"")
columns = ["v(clk)", "v(mark_tap)", "v(mark_phase)", "v(vfl_dac)"]
for i in range(COLUMNS):
    columns += [f"v(vs{i})", f"v(vr{i})", f"v(out{i})"]
A("  wrdata fine_staircase.txt " + " ".join(columns))
A("end")
A(".endc")
A(".end")
(Path(__file__).resolve().parent / "fine_staircase.sp").write_text("\n".join(lines) + "\n")
