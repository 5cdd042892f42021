"""Fine-ramp gain trim: code search at 27 C and span at the corner.

The span is read at the comparator input VR, with the fine DAC driving the fine
buffer onto the coarse-hold capacitor's bottom plate and the hold switch open.
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402

LSB = 1.0e-3
STEPS = 63
TARGET_LSB = 64.0
CODES = range(16)
NOMINAL_CODE = 8
HELD_CODES = (0, 16, 31)
VRL = 0.400
COARSE_STEP = 0.032
REST_TAP = 16

# sequence of one held level, ns from the start of its segment
SETTLE_NS = 150.0
DWELL_NS = 150.0
# the search's chain gains agree with those of 150 ns dwells to 1e-5
SEARCH_SETTLE_NS = 80.0
SEARCH_DWELL_NS = 80.0
AUTOZERO_NS = 150.0


# the code that the search at 27 C chooses for each process, written by make trim-codes; the
# whole conversions take their code from it, and this bench fails where its own search disagrees
CODES_FILE = spice_run.ROOT / "benches" / "trim_codes.toml"


class TrimError(RuntimeError):
    pass


def committed_code(process, path=CODES_FILE):
    """The code of the trim-code table for one process."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TrimError(f"trim-code table {path}: {error}") from error
    code = table.get(process)
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise TrimError(f"trim-code table {path} holds no code 0..15 for the {process} process")
    return code


def span_lsb(v_top, v_bottom, lsb=LSB):
    """Span of the 64-step fine range from the levels at tap 63 and tap 0."""
    for value in (v_top, v_bottom):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrimError(f"level {value!r} is not a number")
    return (STEPS + 1) / STEPS * (v_top - v_bottom) / lsb


def span_from_levels(v_top_before, v_bottom, v_top_after, lsb=LSB):
    """Span with tap 63 read before and after tap 0, so that a linear droop of the held level cancels."""
    return span_lsb(0.5 * (v_top_before + v_top_after), v_bottom, lsb)


def deviation(span, target=TARGET_LSB):
    """Distance of a span, or of the worst of several, from the target."""
    values = [span] if isinstance(span, (int, float)) else list(span)
    if not values:
        raise TrimError("a code has no span")
    return max(abs(value - target) for value in values)


def choose_code(spans, target=TARGET_LSB):
    """Code whose span (the worst of its held levels) lies nearest the target; on a tie the code nearer the nominal one."""
    if not spans:
        raise TrimError("no code was simulated")
    return min(spans, key=lambda code: (deviation(spans[code], target), abs(code - NOMINAL_CODE), code))


def worst_span(spans, target=TARGET_LSB):
    """The span furthest from the target."""
    values = list(spans)
    if not values:
        raise TrimError("no span was measured")
    return max(values, key=lambda value: abs(value - target))


def predicted_spans(gains, string_spans, lsb=LSB):
    """Spans at VR for every code, one for each chain gain (volts at VR per volt of the string's tap 0 to tap 63)."""
    return {code: [span_lsb(gain * volts, 0.0, lsb) for gain in gains] for code, volts in string_spans.items()}


def check_figures(found, names, source="run"):
    """The named figures of one run; a missing, non-finite or unmeasured (-1) one raises."""
    values = spice_run.need(found, names, source)
    for name, value in zip(names, values):
        if not math.isfinite(value) or value == -1:
            raise TrimError(f"{source}: {name} was not measured")
    return dict(zip(names, values))


def read_figures(text, names, source="output"):
    """Figures printed as 'name = number' in an ngspice log."""
    return check_figures(spice_run.figures(text, source), names, source)


def coarse_level(code):
    return VRL + COARSE_STEP * code


def at_temperature(header, temp):
    """The corner's header with its temperature replaced, for the search at 27 C."""
    text, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", header)
    if count != 1:
        raise TrimError("the corner header has no single .temp line")
    return text


def trim_pins(code):
    return " ".join("hi" if (code >> bit) & 1 else "lo" for bit in range(4))


def string_deck(header, netlist, vdd):
    """Operating point of the fine DAC at every trim code; prints the string span of each."""
    lines = ["fine string span at every trim code", header, netlist,
             ".include benches/sources.spice",
             "vdd vdd 0 {vdd}", "vlo lo 0 0", "vhi hi 0 {vdd}"]
    for bit in range(4):
        lines.append(f"vtrim{bit} tr{bit} 0 0")
    sels = " ".join("hi" if tap == REST_TAP else "lo" for tap in range(64))
    # the tap line feeds only the buffer's gates, which draw no current, so the buffer is left out
    lines.append(f"xdf vfl vfh {sels} tr0 tr1 tr2 tr3 tapf vdd 0 ramp_dac_fine")
    lines.append(".option reltol=1e-6 vntol=1e-9")
    lines.append(".control")
    lines.append("set num_threads=1")
    # the trim pins are set by alter, which keeps the parsed circuit: an alterparam and reset
    # for each code read the kit's models again, 1.3 s a code
    for code in CODES:
        lines += [f"alter vtrim{bit} dc={vdd if (code >> bit) & 1 else 0:g}" for bit in range(4)]
        lines += ["op",
                  f"let string_{code} = v(xdf.f63)-v(xdf.f0)",
                  f'echo "string_{code} = $&string_{code}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def span_deck(header, netlist, code, held, settle_ns=SETTLE_NS, dwell_ns=DWELL_NS):
    """Transient of the fine chain into VR at each held coarse level in turn."""
    ns = lambda value: f"{value:.3f}n"
    edge = 0.2
    segment_ns = settle_ns + 3 * dwell_ns + 50.0
    end = AUTOZERO_NS + segment_ns * len(held)

    def pwl(points):
        return "pwl(" + " ".join(f"{ns(t)} {v}" for t, v in points) + ")"

    hold, level, vs = [(0, 0)], [(0, coarse_level(31))], [(0, "{vcl_v}")]
    sel = {REST_TAP: [(0, "{vdd}")], 63: [(0, 0)], 0: [(0, 0)]}
    samples = []
    for index, code_c in enumerate(held):
        start = AUTOZERO_NS + segment_ns * index
        level += [(start, level[-1][1]), (start + 5 * edge, coarse_level(code_c))]
        vs += [(start, vs[-1][1]), (start + 5 * edge, round(coarse_level(code_c) + 0.016, 4))]
        open_at = start + settle_ns
        hold += [(open_at, 0), (open_at + edge, "{vdd}")]
        moves = [(open_at + 5, 63), (open_at + dwell_ns, 0), (open_at + 2 * dwell_ns, 63),
                 (open_at + 3 * dwell_ns, REST_TAP)]
        current = REST_TAP
        for at, tap in moves:
            sel[current] += [(at, "{vdd}"), (at + edge, 0)]
            sel[tap] += [(at, 0), (at + edge, "{vdd}")]
            current = tap
        close_at = open_at + 3 * dwell_ns + 20
        hold += [(close_at, "{vdd}"), (close_at + edge, 0)]
        samples.append((code_c, [open_at + dwell_ns - 1, open_at + 2 * dwell_ns - 1, open_at + 3 * dwell_ns - 1]))

    sels = " ".join(f"sf{tap}" if tap in sel else "lo" for tap in range(64))
    lines = ["fine ramp span at the comparator input", header, netlist,
             ".include benches/sources.spice", ".include benches/bank.spice",
             "vdd vdd 0 {vdd}", "vlo lo 0 0", "vhi hi 0 {vdd}",
             "", "* comparator auto-zero with both inputs at the clamp level",
             f"vaz1 az1 0 pwl(0 {{vdd}} {ns(100)} {{vdd}} {ns(100 + edge)} 0)",
             f"vaz2 az2 0 pwl(0 {{vdd}} {ns(120)} {{vdd}} {ns(120 + edge)} 0)",
             f"vvs vs_s 0 {pwl(vs)}", "rvs vs_s vs 1k",
             "", "* coarse level through its own buffer from a tap-like source",
             f"vtapc tapc_s 0 {pwl(level)}",
             "xrtapc tapc_s tapc 0 sky130_fd_pr__res_high_po_0p69 l=6.5",
             "xbc tapc rampc rampc ibias_bc vdd 0 ramp_buf",
             "", "* hold and fine tap selects, bridge-like edges",
             f"vhold hold_s 0 {pwl(hold)}", "rhold hold_s hold 100",
             "* the bank's holds on their own line, opening and closing with the column's",
             f"vbank_hold bank_hold_s 0 {pwl(hold)}", "rbank_hold bank_hold_s bank_hold 100"]
    for tap, points in sel.items():
        lines.append(f"vsf{tap} sf{tap}_s 0 {pwl(points)}")
        lines.append(f"rsf{tap} sf{tap}_s sf{tap} 100")
    lines += ["", "* fine chain into the column",
              f"xdf vfl vfh {sels} {trim_pins(code)} tapf vdd 0 ramp_dac_fine",
              "xbf tapf rampf rampf ibias_bf vdd 0 ramp_buf",
              "* avdd: a node named like the vdd parameter becomes it two levels down",
              "vbank avdd vdd 0", "xbank rampc rampf bank_hold avdd 0 bank",
              "xh rampc vr rampf hold vdd 0 coarse_hold",
              "* the comparator loads vr with its latch held in reset; a running clock would only slow the run",
              "xcmp vs vr out az1 az2 hi ibias_cmp vdd 0 comparator",
              # chgtol 30 fC, as in the whole-circuit deck: the few-fF driver nodes set fewer steps
              ".option reltol=1e-5 vntol=1e-9 abstol=1e-13 chgtol=3e-14",
              ".control", "set num_threads=1", "save v(vr) v(tapf)",
              f"tran 0.5n {ns(end)} 0 2n"]
    for code_c, times in samples:
        for name, at in zip(("top_a", "bottom", "top_b"), times):
            lines += [f"let {name}_{code_c} = -1", f"meas tran {name}_{code_c} find v(vr) at={ns(at)}",
                      f'echo "{name}_{code_c} = $&{name}_{code_c}"']
        for name, at in zip(("ftop", "fbottom"), times[:2]):
            lines += [f"let {name}_{code_c} = -1", f"meas tran {name}_{code_c} find v(tapf) at={ns(at)}",
                      f'echo "{name}_{code_c} = $&{name}_{code_c}"']
        # differences in mV keep their digits in the printout
        lines += [f"let rise_a_{code_c} = (top_a_{code_c} - bottom_{code_c})*1e3",
                  f"let rise_b_{code_c} = (top_b_{code_c} - bottom_{code_c})*1e3",
                  f"let rise_f_{code_c} = (ftop_{code_c} - fbottom_{code_c})*1e3"]
        for name in ("rise_a", "rise_b", "rise_f"):
            lines.append(f'echo "{name}_{code_c} = $&{name}_{code_c}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_spans(found, held):
    """Span at each held coarse level, and the chain gain VR/tap at each, from the rises in mV."""
    spans, gains = {}, {}
    for code_c in held:
        rise_a, rise_b, rise_f = (found[f"{name}_{code_c}"] * 1e-3 for name in ("rise_a", "rise_b", "rise_f"))
        spans[code_c] = span_from_levels(rise_a, 0.0, rise_b)
        if not rise_f > 0:
            raise TrimError(f"the fine tap line did not move at coarse level {code_c}")
        gains[code_c] = 0.5 * (rise_a + rise_b) / rise_f
    return spans, gains


def span_names(held):
    return [f"{name}_{code_c}" for code_c in held
            for name in ("top_a", "bottom", "top_b", "ftop", "fbottom", "rise_a", "rise_b", "rise_f")]


def search(setup, header27):
    """Trim code chosen at 27 C for the corner's process, with the predicted spans of every code.

    The chain gain VR/F at each held level comes from one transient at code 8 and
    the string span of every code from an operating point each. The code whose
    worst span over the held levels lies nearest 64 LSB is chosen.
    """
    text = spice_run.include_paths(string_deck(header27, setup.netlist, setup.vdd))
    found = spice_run.run(text, setup.dir, "trim_string")
    names = [f"string_{code}" for code in CODES]
    string_spans = {code: value for code, value in zip(CODES, check_figures(found, names, "trim_string").values())}
    text = spice_run.include_paths(span_deck(header27, setup.netlist, NOMINAL_CODE, HELD_CODES,
                                             SEARCH_SETTLE_NS, SEARCH_DWELL_NS))
    found = spice_run.run(text, setup.dir, "trim_gain")
    check_figures(found, span_names(HELD_CODES), "trim_gain")
    spans, _ = held_spans(found, HELD_CODES)
    # volts at vr per volt of string span at each held level, buffer included
    gains = {code_c: spans[code_c] * STEPS / (STEPS + 1) * LSB / string_spans[NOMINAL_CODE] for code_c in HELD_CODES}
    spans = predicted_spans(gains.values(), string_spans)
    return choose_code(spans), spans, gains


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None, help="corner name when run outside signoff")
    args = parser.parse_args(argv)
    try:
        setup = spice_run.Setup(args.corner)
        header27 = at_temperature(setup.header, 27.0)
        code, spans27, gains = search(setup, header27)
        text = spice_run.include_paths(span_deck(setup.header, setup.netlist, code, HELD_CODES))
        found = spice_run.run(text, setup.dir, "trim_span")
        check_figures(found, span_names(HELD_CODES), "trim_span")
        spans, _ = held_spans(found, HELD_CODES)
    except (spice_run.SpiceError, TrimError, OSError, KeyError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for code_c in HELD_CODES:
        print(f"span_dc{code_c} = {spans[code_c]:.4f}")
    for code_c in HELD_CODES:
        print(f"chain_gain_dc{code_c} = {gains[code_c]:.5f}")
    print(f"trim_code = {code}")
    print(f"residual_lsb = {deviation(spans27[code]):.4f}")
    print(f"span_lsb = {worst_span(spans.values()):.4f}")
    # the table is read after the figures are out, so that make trim-codes finds the code in the
    # log of a run whose table is missing or stale
    try:
        committed = committed_code(setup.process)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    if code != committed:
        print(f"trim: the search at 27 C chooses code {code} for the {setup.process} process, but "
              f"{CODES_FILE.name} holds {committed}, the code of the whole conversions; "
              "run make trim-codes", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
