"""Power of the analog part over one whole conversion, from the supply and the references.

The logic's power comes from the routed netlist, which is not built yet, so no total is printed.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import conversion  # noqa: E402
import spice_run  # noqa: E402
import trim  # noqa: E402

SIGNAL_VIN = 0.731


def main():
    corner = None if os.environ.get("SIGNOFF_HEADER") else (sys.argv[1] if len(sys.argv) > 1 else "tt")
    cosim = spice_run.ROOT / "build" / "rtl" / "illstair_cosim.vvp"
    try:
        if not cosim.is_file():
            raise spice_run.SpiceError(f"{cosim} is missing; run make rtl")
        setup = spice_run.Setup(corner)
        result = conversion.convert(setup, SIGNAL_VIN, conversion.default_trim(setup), cosim)
    except (spice_run.SpiceError, trim.TrimError, ValueError) as error:
        print(f"power failed: {error}", file=sys.stderr)
        return 1
    print(f"analog_mw = {result['analog_uw'] / 1000:.4f}")
    print(f"supply_ua = {result['supply_ua']:.2f}")
    print(f"d = {result['d']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
