"""One whole-circuit conversion of a held input, pixel model to corrected code.

The pixel's signal level is found first with short runs of one column's sample phase on
ideal ramps (placement.sp), so that the held column voltage lands near vin; then the whole
conversion runs, reads its own held level, and runs once more with a corrected pixel level
where that lands more than 0.25 LSB from vin. Prints dc, df, d, vin_held and
code_error = |D + 0.5 - (vin_held - VRL)/LSB|.
"""

import argparse
import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402
import trim  # noqa: E402

VRL = 0.400
LSB = 1.0e-3
VCL = 1.392
PLACE_LSB = 0.25
# the placement runs take seconds, so they aim well inside PLACE_LSB
AIM_LSB = 0.02



def logic_timing(path=spice_run.ROOT / "rtl" / "illstair_ctrl.sv"):
    """Phase lengths and sample-phase strobes, in cycles, as the logic declares them."""
    found = {name: int(value) for name, value in
             re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", Path(path).read_text())}
    names = ["SampleCycles", "CoarseCycles", "TransCycles", "FineCycles", "Az1Off", "TxOn", "TxOff"]
    missing = [name for name in names if name not in found]
    if missing:
        raise spice_run.SpiceError(f"{path} declares no {', '.join(missing)}")
    return found


# clock edges at 10 + 20 n ns; start is taken at 50 ns, and each strobe moves at the edge that
# starts its cycle of the sample phase
TIMING = logic_timing()
SAMPLE_START_NS = 50.0
CYCLE_NS = 20.0
HELD_NS = SAMPLE_START_NS + TIMING["SampleCycles"] * CYCLE_NS - 5.0
AZ_RELEASE_NS = SAMPLE_START_NS + TIMING["Az1Off"] * CYCLE_NS
TRANSFER_NS = (TIMING["TxOff"] - TIMING["TxOn"]) * CYCLE_NS
VALID_NS = SAMPLE_START_NS + (TIMING["SampleCycles"] + TIMING["CoarseCycles"] + TIMING["TransCycles"]
                              + TIMING["FineCycles"] + 2) * CYCLE_NS
STOP_NS = VALID_NS + 10.0

# dfrtp_1 clock-to-output at about 5 fF, from the kit's sky130_fd_sc_hd Liberty
# (tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95)
CLOCK_TO_OUTPUT_NS = {"tt": 0.31, "ss": 0.63, "ff": 0.20, "sf": 0.31, "fs": 0.31}

# the ADC's supply and the references that feed its strings and clamp, with their levels
SUPPLIES = {"vdd": None, "vrl_src": "vrl_v", "vrh_src": "vrh_v", "vfl_src": "vfl_v",
            "vfh_src": "vfh_v", "vcl_src": "vcl_v"}

# the pixel's signal path gain from its photodiode level to VS, first guess; a level above VDD
# gives charge of the other sign and reaches held levels above dark, up to the top of the range
PATH_GAIN = 0.85
VPD_ABOVE = 0.2
STARTED = time.time()


def progress(text):
    """One line on stderr as each long step starts, so that a long run shows it is alive."""
    print(f"[{time.time() - STARTED:7.1f} s] {text}", file=sys.stderr, flush=True)


def code_error(code, vin_held):
    return abs(code + 0.5 - (vin_held - VRL) / LSB)


def correct(dc, df):
    return min(max(32 * dc + df - 16, 0), 1023)


def reference_levels():
    """Reference voltages as the shared bench sources set them."""
    text = (spice_run.ROOT / "benches" / "sources.spice").read_text()
    levels = {}
    for name, value in re.findall(r"(\w+_v)\s*=\s*([0-9.eE+-]+)", text):
        levels[name] = float(value)
    return levels


def analog_power(found, vdd):
    """Power the supply and the references deliver, from average branch currents."""
    levels = reference_levels()
    total = 0.0
    for source, level in SUPPLIES.items():
        volts = vdd if level is None else levels[level]
        total += -volts * found[f"i_{source}"]
    return total


def bits(levels, vdd):
    """Digital word from bridge output levels, most significant first."""
    word = 0
    for level in levels:
        if vdd * 0.2 < level < vdd * 0.8:
            raise ValueError(f"code bit at {level:.3f} V is neither 0 nor 1")
        word = 2 * word + (1 if level > vdd / 2 else 0)
    return word


def deck(setup, vpd, trim, stop_ns, cosim, source="conversion.sp", extra=(), saves=()):
    """A run of benches/SOURCE up to stop_ns, with the code, supply and auto-zero reads that
    fit in it, the control lines in extra after them and the vectors in saves kept besides."""
    body = spice_run.include_paths((spice_run.ROOT / "benches" / source).read_text())
    title, rest = body.split("\n", 1)
    tclkq = CLOCK_TO_OUTPUT_NS[setup.process]
    code_nodes = ["valid"] + [f"d{i}" for i in range(10)] + [f"dc{i}" for i in range(5)] + \
        [f"df{i}" for i in range(6)]
    at = (stop_ns - 1.0) * 1e-9
    # VS - VR just before the first auto-zero release, which becomes the comparator's zero
    meas = [f"meas tran vs_az find v(vs) at={(AZ_RELEASE_NS - 0.5) * 1e-9:.6e}",
            f"meas tran vr_az find v(vr) at={(AZ_RELEASE_NS - 0.5) * 1e-9:.6e}"]
    # the difference taken here: an echoed level keeps six digits, 10 uV at 1.4 V
    meas.append("let az_diff = vs_az - vr_az")
    echoes = ['echo "vs_az = $&vs_az"', 'echo "vr_az = $&vr_az"', 'echo "az_diff = $&az_diff"']
    if stop_ns > HELD_NS:
        meas.append(f"meas tran vin_held find v(vs) at={HELD_NS * 1e-9:.6e}")
        echoes.append('echo "vin_held = $&vin_held"')
    if stop_ns >= VALID_NS:
        meas += [f"meas tran {n}_v find v({n}) at={at:.6e}" for n in code_nodes]
        window = f"from={SAMPLE_START_NS * 1e-9:.6e} to={at:.6e}"
        meas += [f"meas tran i_{s} avg i({s}) {window}" for s in SUPPLIES]
        echoes += [f'echo "{n}_v = $&{n}_v"' for n in code_nodes]
        echoes += [f'echo "i_{s} = $&i_{s}"' for s in SUPPLIES]
        kept = "v(vs) v(vr) v(rampc) v(rampf) v(out) " + " ".join(f"i({s})" for s in SUPPLIES) + " " + \
            " ".join(f"v({n})" for n in code_nodes)
    else:
        kept = "v(vs) v(vr)"
    kept = " ".join([kept, *saves])
    control = "\n".join([
        ".control",
        "set num_threads=1",
        # ngspice cuts the truncation tolerance trtol from 7 to 1 in any deck with XSPICE devices;
        # the bridges and the co-simulated logic integrate nothing, so the default of every other
        # bench stands here too, with half the time points
        "set xtrtol=7",
        f"save {kept}",
        # a 0.5 ns step ceiling in place of the 0.1 ns default; the sample phase's figures agree
        # to seven digits and the run is a third shorter
        f"tran 0.1n {stop_ns * 1e-9:.6e} 0 0.5n",
        *meas,
        *echoes,
        *extra,
        ".endc",
    ])
    return "\n".join([
        title,
        setup.header,
        setup.netlist,
        # klu cuts the transient by about a third; it would break .noise, which this deck lacks.
        # rshunt puts 10 fS from every node to ground, a hundredth of gmin: at ss_m20 the one-column
        # deck took 27 Newton iterations a time point, until the latch input x2a, held at vl by its
        # auto-zero switches with no current through them, had any path of its own. chgtol 0.1 pC
        # (default 10 fC) holds the few-fF nodes of the drivers and the latch to reltol of 0.1 pC
        # rather than of their own charge, which halves the time points again; at 0.3 pC, with
        # trtol 7, a coarse decision at tt moved (design notes)
        ".options reltol=1e-4 klu rshunt=1e14 chgtol=1e-13",
        f".param vpd={vpd:.6f} trim={trim} ttx={TRANSFER_NS:g}n",
        f'.model illstair_logic d_cosim simulation="ivlng" sim_args=["{cosim}"] delay={tclkq}n',
        rest.replace(".end\n", "").rstrip(),
        control,
        ".end",
        "",
    ])


def default_trim(setup):
    """Trim code chosen at 27 C for the corner's process: the trim-code table's, which the trim
    bench's own search confirms at every corner."""
    code = trim.committed_code(setup.process)
    progress(f"trim code {code} of the {setup.process} process, from {trim.CODES_FILE.name}")
    return code


def held(setup, vpd, trim, cosim, tag):
    """VS at the end of the sample phase, from one column on ideal ramps."""
    found = spice_run.run(deck(setup, vpd, trim, HELD_NS + 2.0, cosim, "placement.sp"), setup.dir, tag)
    return spice_run.need(found, ["vin_held"], tag)[0]


def place(setup, vin, trim, cosim):
    """Pixel level that puts VS at vin after sampling, by secant steps on short runs.

    Returns the level and the slope of VS against it at the last step."""
    vpd = min(max(setup.vdd - (VCL - vin) / PATH_GAIN, 0.0), setup.vdd + VPD_ABOVE)
    seen = []
    slope = PATH_GAIN
    for step in range(8):
        progress(f"placement run {step + 1}, pixel level {vpd:.5f} V")
        vs = held(setup, vpd, trim, cosim, f"place{step}")
        seen.append((vpd, vs))
        if len(seen) >= 2 and seen[-1][0] != seen[-2][0]:
            slope = (seen[-1][1] - seen[-2][1]) / (seen[-1][0] - seen[-2][0])
        if slope <= 0:
            raise spice_run.SpiceError(f"VS does not follow the pixel level (slope {slope:.3f})")
        if abs(vs - vin) < AIM_LSB * LSB:
            return vpd, slope
        vpd = min(max(vpd + (vin - vs) / slope, 0.0), setup.vdd + VPD_ABOVE)
    raise spice_run.SpiceError(f"VS could not be placed at {vin:.4f} V: last {seen[-1][1]:.5f} V")


def whole(setup, vpd, trim, cosim):
    """One whole conversion: its held level and the bridges' code levels."""
    progress(f"conversion at {setup.name}, pixel level {vpd:.5f} V, trim code {trim}")
    found = spice_run.run(deck(setup, vpd, trim, STOP_NS, cosim), setup.dir, "conversion")
    names = ["vin_held", "az_diff", "valid_v"] + [f"i_{s}" for s in SUPPLIES] + [f"d{i}_v" for i in range(10)] + \
        [f"dc{i}_v" for i in range(5)] + [f"df{i}_v" for i in range(6)]
    spice_run.need(found, names, "conversion")
    if found["valid_v"] < setup.vdd / 2:
        raise spice_run.SpiceError("the conversion never flagged valid")
    return found


def convert(setup, vin, trim, cosim, dark=False):
    vpd, slope = (setup.vdd, None) if dark else place(setup, vin, trim, cosim)
    wall = time.time()
    found = whole(setup, vpd, trim, cosim)
    if not dark and abs(found["vin_held"] - vin) > PLACE_LSB * LSB:
        # the whole circuit holds a little off the placement runs' level: step by the difference
        progress(f"held level {found['vin_held']:.5f} V is {(found['vin_held'] - vin) / LSB:+.2f} LSB "
                 f"from vin; converting again")
        found = whole(setup, vpd + (vin - found["vin_held"]) / slope, trim, cosim)
    d = bits([found[f"d{i}_v"] for i in range(9, -1, -1)], setup.vdd)
    dc = bits([found[f"dc{i}_v"] for i in range(4, -1, -1)], setup.vdd)
    df = bits([found[f"df{i}_v"] for i in range(5, -1, -1)], setup.vdd)
    if d != correct(dc, df):
        raise spice_run.SpiceError(f"logic gave D = {d} from Dc = {dc}, Df = {df}")
    vin_held = found["vin_held"]
    if not dark and abs(vin_held - vin) > PLACE_LSB * LSB:
        raise spice_run.SpiceError(
            f"the held level {vin_held:.5f} V landed {(vin_held - vin) / LSB:+.2f} LSB from vin {vin:.5f} V, "
            f"more than {PLACE_LSB} LSB")
    return {
        "dc": dc,
        "df": df,
        "d": d,
        "vin_held": vin_held,
        "placed_lsb": (vin_held - vin) / LSB,
        "code_error": code_error(d, vin_held),
        "az_residual_lsb": found["az_diff"] / LSB,
        "supply_ua": -found["i_vdd"] * 1e6,
        "analog_uw": analog_power(found, setup.vdd) * 1e6,
        "wall_s": time.time() - wall,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--vin", type=float, default=None, help="held column voltage, V")
    parser.add_argument("--corner", default=None, help="corner name, when run by hand")
    parser.add_argument("--trim", type=int, default=None, help="fine-ramp trim code 0..15")
    parser.add_argument("--dark", action="store_true", help="convert a dark pixel")
    parser.add_argument("--dir", default=None, help="run folder, when run by hand")
    args = parser.parse_args(argv)

    vin = args.vin
    if vin is None:
        vin = float(os.environ.get("SIGNOFF_VIN", "0.9125"))
    if not args.dark and not 0.38 <= vin <= 1.44:
        parser.error(f"vin {vin} V is outside the input range 0.400 to 1.424 V")
    if args.trim is not None and not 0 <= args.trim <= 15:
        parser.error(f"trim {args.trim} is not a 4-bit code")
    cosim = spice_run.ROOT / "build" / "rtl" / "illstair_cosim.vvp"
    if not cosim.is_file():
        parser.error(f"{cosim} is missing; run make rtl")
    try:
        setup = spice_run.Setup(args.corner, args.dir)
        code = args.trim if args.trim is not None else default_trim(setup)
        result = convert(setup, vin, code, cosim, args.dark)
        result["trim_code"] = code
    except (spice_run.SpiceError, trim.TrimError, ValueError) as error:
        print(f"conversion failed: {error}", file=sys.stderr)
        return 1
    for name in ("trim_code", "dc", "df", "d"):
        print(f"{name} = {result[name]}")
    names = ["vin_held", "code_error", "az_residual_lsb", "supply_ua", "analog_uw", "wall_s"]
    if not args.dark:
        names.insert(1, "placed_lsb")
    for name in names:
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
