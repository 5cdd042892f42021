"""Whole-circuit sample phase of a dark pixel, up to the comparator's auto-zero releases.

Prints VS - VR just before each release (az1_residual_lsb, az2_residual_lsb): the comparator
keeps that difference as its zero for the whole conversion, so it adds to every code.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversion  # noqa: E402
import spice_run  # noqa: E402

# the trim moves only RAMPF, which the closed coarse hold keeps off VR until the coarse phase
TRIM = 8
AZ2_RELEASE_NS = conversion.SAMPLE_START_NS + conversion.TIMING["Az2Off"] * conversion.CYCLE_NS


def residuals(found):
    """VS - VR at each release, in LSB, from differences taken inside ngspice."""
    spice_run.need(found, ["az1_diff", "az2_diff"], "sample phase")
    return {
        "az1_residual_lsb": found["az1_diff"] / conversion.LSB,
        "az2_residual_lsb": found["az2_diff"] / conversion.LSB,
    }


def run(setup, cosim):
    stop_ns = AZ2_RELEASE_NS + 2.0
    at = f"{(AZ2_RELEASE_NS - 0.5) * 1e-9:.6e}"
    # differences taken here: an echoed level keeps six digits, 10 uV at 1.4 V
    extra = [f"meas tran vs_az2 find v(vs) at={at}", f"meas tran vr_az2 find v(vr) at={at}",
             "let az1_diff = vs_az - vr_az", "let az2_diff = vs_az2 - vr_az2",
             'echo "az1_diff = $&az1_diff"', 'echo "az2_diff = $&az2_diff"']
    text = conversion.deck(setup, setup.vdd, TRIM, stop_ns, cosim, extra=extra)
    conversion.progress(f"sample phase at {setup.name}, dark pixel")
    found = spice_run.run(text, setup.dir, "sample_phase")
    result = residuals(found)
    result["vs_az_v"] = found["vs_az"]
    result["vr_az_v"] = found["vr_az"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None, help="corner name, when run by hand")
    parser.add_argument("--dir", default=None, help="run folder, when run by hand")
    args = parser.parse_args(argv)
    cosim = spice_run.ROOT / "build" / "rtl" / "illstair_cosim.vvp"
    if not cosim.is_file():
        parser.error(f"{cosim} is missing; run make rtl")
    try:
        result = run(spice_run.Setup(args.corner, args.dir), cosim)
    except (spice_run.SpiceError, ValueError) as error:
        print(f"sample phase failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
