"""Writes benches/fine_phase.sp, whose 64 fine-tap selects follow the logic's edges."""

from pathlib import Path

import fine_replay
from fine_replay import edge

TE = 410e-9          # edge 0 of the replay, the first coarse step
PERIOD = 20e-9
JUMP_EDGE = 9        # the edge at which the logic leaves tap 63
LEVELS = [31, 16, 1]  # VS - T(co) of the tripping columns in mV, in the order of their trips
ABOVE = 4            # taps between a jump and the expected trip
LATE = 3             # cycles kept after an expected trip, for a trip up to two taps late
LAST_LATE = 5        # after the last column's, whose trip ends the run
BANK_HOLDS = 7       # the bank's other hold cells: with the three columns, the ten of the bank
LENGTHS = [ABOVE + LATE] * (len(LEVELS) - 1) + [ABOVE + LAST_LATE]
STARTS = [JUMP_EDGE + sum(LENGTHS[:s]) for s in range(len(LEVELS))]
STOP = TE + (STARTS[-1] + LENGTHS[-1]) * PERIOD
AFTER_TRIP = 3e-9    # the run goes on this long after the last column's output passes 0.8 v


def jump_tap(level):
    return min(16 + level + ABOVE, 62)


# (edge, fine tap): 16 until edge 5, 63 until the first jump, then for each column four taps
# above its expected trip and one tap lower at each edge
SCHEDULE = [(0, 16), (5, 63)]
for level, start, length in zip(LEVELS, STARTS, LENGTHS):
    SCHEDULE += [(start + n, jump_tap(level) - n) for n in range(length)]


def select(tap):
    """pwl of one fine select line, or None for a tap that the schedule never takes."""
    levels = [(n, int(k == tap)) for n, k in SCHEDULE]
    if not any(level for _, level in levels):
        return None
    return fine_replay.select(levels)


lines = []
A = lines.append
A("* fine phase replayed on three columns: the hold opens at the edge that reads the coarse trip, the")
A("* fine ramp moves 47 lsb up and then steps down on the floating vr, jumping to four taps above")
A("* each column's expected trip in turn")
A("* written by benches/make_fine_phase.py; change that script, not this deck")
A(".include benches/sources.spice")
A("* 10 fs at every node and a charge tolerance of 0.1 pc, as in the whole-circuit deck: a quarter")
A("* to a third off the run against 30 fc, which was itself a fifth to a quarter faster than the")
A("* default 10 fc. Each figure is a difference against the steered column on the same ramps;")
A("* 0.1 pc moves them by at most 0.002 lsb from 30 fc at tt and ss_m20, and 30 fc moved them by")
A("* less than 0.003 lsb from 10 fc")
A(".options chgtol=1e-13 rshunt=1e14")
A(f".param co=16 trim=8 tedge=0.25n rsrc=100 tclkq=0.31n te={TE * 1e9:g}n")
A(".param vrst=1.25 gain=0.99")
for level in LEVELS:
    A(f".param vheld{level}={{0.4+0.032*co+{level}m}} vsig{level}={{vrst-(vcl_v-vheld{level})/gain}}")
middle = LEVELS[len(LEVELS) // 2]
A(f".param vsig_ref={{vrst-(vcl_v-vheld{middle}+0.2)/gain}}")
A("")
lines += fine_replay.supply_and_trim()
A("* one bias line a column, as ibias_cmp")
for level in LEVELS:
    A(f"icmp{level} vdd ibias{level} 10u")
    A(f"rcmp{level} vdd ibias{level} 10meg")
A("icmp_ref vdd ibias_ref 10u")
A("rcmp_ref vdd ibias_ref 10meg")
A("")
lines += fine_replay.clock_and_strobes()
for level in LEVELS:
    lines += fine_replay.pixel(level, f"vsig{level}")
lines += fine_replay.pixel("_ref", "vsig_ref")
A("* the held levels asked for, as nodes for the placement below")
for level in LEVELS:
    A(f"vtarget{level} target{level} 0 {{vheld{level}}}")
A("")
A("* the logic's outputs one clock-to-output delay after its edges, bridge-like 0.25 ns ramps.")
A("* coarse taps: 31 until edge 0, then co+1, co (the trip), and from edge 2, which reads the trip")
A("* and opens the hold, co-1 to co-3; from edge 5 the ramp is back at tap 31")
A("vhold hold_s 0 pwl(0 0 {te+2*20n+tclkq} 0 {te+2*20n+tclkq+tedge} {vdd})")
A("rhold hold_s hold {rsrc}")
A("* the bank's own hold line opens with the columns', as when every column trips on this step")
A("vhold_bank hold_bank_s 0 pwl(0 0 {te+2*20n+tclkq} 0 {te+2*20n+tclkq+tedge} {vdd})")
A("rhold_bank hold_bank_s hold_bank {rsrc}")
lines += fine_replay.coarse_selects()
jumps = ", ".join(str(jump_tap(level)) for level in LEVELS)
edges = ", ".join(str(start) for start in STARTS)
A(f"* fine taps: 16 until edge 5, 63 until edge {JUMP_EDGE}, then at edges {edges} a jump to {jumps}")
A("* and one tap lower at each edge; the taps never reached stay off")
fine_selects = []
for k in range(64):
    pwl = select(k)
    if pwl is None:
        fine_selects.append("lo")
        continue
    A(f"vsf{k} sf{k}_s 0 {pwl}")
    A(f"rsf{k} sf{k}_s sf{k} {{rsrc}}")
    fine_selects.append(f"sf{k}")
A("")
A("* both dacs into their buffers, three columns, the bank's other hold cells and a reference column")
A("* whose vs sits 0.2 v lower, so that its comparator stays steered and its vr follows rampf with")
A("* the hold capacitor's gain")
A("xdc vrl vrh " + " ".join(f"sc{j}" for j in range(32)) + " tapc vdd 0 ramp_dac_coarse")
A("xdf vfl vfh " + " ".join(fine_selects) + " tr0 tr1 tr2 tr3 tapf vdd 0 ramp_dac_fine")
A("xbc tapc rampc rampc ibias_bc vdd 0 ramp_buf")
A("xbf tapf rampf rampf ibias_bf vdd 0 ramp_buf")
A(f"* the rest of the bank as in benches/bank.spice, {BANK_HOLDS} hold cells and their comparators' inputs")
for i in range(BANK_HOLDS):
    A(f"xhb{i} rampc vrb rampf hold_bank vdd 0 coarse_hold")
side = 12 * (BANK_HOLDS / 9) ** 0.5
A(f"xcvrb vrb 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}")
A("cw_rampc rampc 0 0.5p")
A("cw_rampf rampf 0 1p")
for level in LEVELS:
    A(f"xs{level} pix{level} vs{level} vcl shs clp vdd 0 sampler")
    A(f"xh{level} rampc vr{level} rampf hold vdd 0 coarse_hold")
    A(f"xc{level} vs{level} vr{level} out{level} az1 az2 clk ibias{level} vdd 0 comparator")
    A(f"cout{level} out{level} 0 5f")
A("xs_ref pix_ref vs_ref vcl shs clp vdd 0 sampler")
A("xh_ref rampc vr_ref rampf hold vdd 0 coarse_hold")
A("xc_ref vs_ref vr_ref out_ref az1 az2 clk ibias_ref vdd 0 comparator")
A("cout_ref out_ref 0 5f")
A("")
A(".control")
A("set num_threads=1")
A("option klu")
saves = ["v(rampf)", "v(hold)", "v(vdd)", "v(vr_ref)", "v(out_ref)", "v(vrl_s)", "v(vrh_s)"]
for level in LEVELS:
    saves += [f"v(vs{level})", f"v(vr{level})", f"v(out{level})", f"v(target{level})"]
lines += fine_replay.saves(saves)
A("")
A("* the pixel's gain and the sampler's step are not known ahead, so vs lands a few mv off its")
A("* target. Both coarse references move by the middle column's error once the sampler has opened,")
A("* before the coarse ramp starts, which puts vs - T(co) where corrected pixel levels would.")
A("stop when time > 395n")
A("* a 0.5 ns ceiling, as in the whole-circuit deck; the events set the step")
A(f"tran 0.5n {STOP * 1e9:g}n")
A(f"meas tran vs_p find v(vs{middle}) at=395n")
A(f"meas tran v_target find v(target{middle}) at=395n")
A("meas tran v_rl find v(vrl_s) at=0")
A("meas tran v_rh find v(vrh_s) at=0")
A("let shift = vs_p - v_target")
A("let rl_new = v_rl + shift")
A("let rh_new = v_rh + shift")
A("alter vrl_src = $&rl_new")
A("alter vrh_src = $&rh_new")
A("delete all")
A("")
last = LEVELS[-1]
last_start = TE + STARTS[-1] * PERIOD
A(f"* the last column's trip ends the run {AFTER_TRIP * 1e9:g} ns later")
A(f"stop when time > {last_start * 1e9:g}n when v(out{last}) > 0.8")
A("resume")
A("let t_stop = time[length(time)-1] + " + f"{AFTER_TRIP * 1e9:g}n")
A(f"if t_stop < {STOP * 1e9:g}n")
A("  delete all")
A("  stop when time > $&t_stop")
A("  resume")
A("else")
A(f"  let t_stop = {STOP * 1e9:g}n")
A("end")
A("")
A("* reads fall 2.5 ns after a falling edge of clk, before that cycle's strobe: once in the cycle")
A("* after the hold opens, and for each column in the cycle whose strobe trips its comparator")
A("meas tran v_top max v(vdd)")
A("let v_half = v_top/2")
A("set s_half = $&v_half")
A("meas tran t_edge when v(hold)=0.9 rise=1")
A("let t_h = 20n*floor(t_edge/20n) + 22.5n")
A(f"let t_fine = 20n*floor(t_edge/20n) + {(JUMP_EDGE - 2) * 20 + 10}n")
A("meas tran rf_h find v(rampf) at=t_h")
A("meas tran vref_h find v(vr_ref) at=t_h")
A("meas tran out2 max v(out_ref) from=t_fine")
A("let t_end = time[length(time)-1]")
A("let failures = 0")
A("if t_end < t_stop - 0.1n")
A("  echo \"fine_phase: the run ended at $&t_end\"")
A("  let failures = failures + 1")
A("end")
A("if out2 > v_half")
A("  echo \"fine_phase: the steered reference column tripped\"")
A("  let failures = failures + 1")
A("end")
for level, start, length in zip(LEVELS, STARTS, LENGTHS):
    c = str(level)
    A("")
    A(f"* column {level} mv: its trip must fall in its own stretch of the staircase")
    A(f"let t_seg{c} = t_fine + {(start - JUMP_EDGE) * 20}n")
    A(f"let t_next{c} = t_seg{c} + {length * 20}n")
    A(f"meas tran o_fine{c} find v(out{c}) at=t_fine")
    A(f"meas tran t_trip{c} when v(out{c})=$s_half rise=1 from=t_fine")
    A(f"let t_t{c} = 20n*floor(t_trip{c}/20n) + 2.5n")
    for name, node in (("vs", f"vs{c}"), ("vr", f"vr{c}")):
        A(f"meas tran {name}{c}_h find v({node}) at=t_h")
        A(f"meas tran {name}{c}_t find v({node}) at=t_t{c}")
    A(f"meas tran rf{c}_t find v(rampf) at=t_t{c}")
    A(f"meas tran vref{c}_t find v(vr_ref) at=t_t{c}")
    A(f"meas tran target{c} find v(target{c}) at=395n")
    A(f"let df{c} = {jump_tap(level) + 1} - floor((t_t{c} - t_seg{c} + 10n)/20n)")
    A(f"let alpha{c} = (vref{c}_t - vref_h)/(rf{c}_t - rf_h)")
    A(f"let placed{c} = 1000*(vs{c}_h - target{c} - shift)")
    A("* vs - vr moved by the comparator between the hold and the fine trip, against the steered")
    A("* column: the fine code reads that many lsb high")
    A(f"let err{c} = 1000*((vs{c}_t - vs{c}_h) - ((vr{c}_t - vr{c}_h) - alpha{c}*(rf{c}_t - rf_h)))")
    A(f"let vs_move{c} = 1000*(vs{c}_t - vs{c}_h)")
    A(f"if o_fine{c} > v_half")
    A(f"  echo \"fine_phase: column {level} mv was tripped at the first jump\"")
    A("  let failures = failures + 1")
    A("else")
    A(f"  if t_trip{c} < t_seg{c}")
    A(f"    echo \"fine_phase: column {level} mv tripped before its stretch of the staircase\"")
    A("    let failures = failures + 1")
    A("  end")
    A(f"  if t_trip{c} > t_next{c}")
    A(f"    echo \"fine_phase: column {level} mv tripped after its stretch of the staircase\"")
    A("    let failures = failures + 1")
    A("  end")
    A(f"  if df{c} > {jump_tap(level) - 2}")
    A(f"    echo \"fine_phase: column {level} mv tripped within two taps of its jump\"")
    A("    let failures = failures + 1")
    A("  end")
    A("end")
A("")
A("if failures = 0")
for level in LEVELS:
    c = str(level)
    A(f"  echo \"fine_error_lsb = $&err{c}\"")
for name in ("vs_move", "df", "alpha", "placed"):
    for level in LEVELS:
        A(f"  echo \"{name}_{level}mv = $&{name}{level}\"")
A("  let shift_lsb = 1000*shift")
A("  echo \"reference_shift_lsb = $&shift_lsb\"")
A("end")
A(".endc")
A(".end")
DECK = "\n".join(lines) + "\n"

if __name__ == "__main__":
    (Path(__file__).resolve().parent / "fine_phase.sp").write_text(DECK)
