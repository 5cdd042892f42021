"""Self-checking bench of the control logic around the model, and its reset test, in Icarus.

The bench (benches/logic_bench.sv) converts directed and seeded random held levels with the
model's ideal parameters, where every code is exact, then again with the comparator's output
edge landing on the decision edge. The reset test (benches/logic_reset.sv) runs the logic alone
and counts output bits left unknown after reset. Prints failures, checks and unknown_outputs.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "illstair_ctrl.sv"
BENCH = ROOT / "benches" / "logic_bench.sv"
RESET = ROOT / "benches" / "logic_reset.sv"
MODEL = ROOT / "model"
RANDOM_LEVELS = 300
MARGINAL_LEVELS = 100
SEED = 1
# the comparator's strobe and delay add up to one clock period
MARGINAL_PARAMS = "cmp_strobe_ns 15.0\ncmp_delay_ns 5.0\n"
TIMEOUT_S = 600
LINE = re.compile(r"^([a-z_]+) = (-?\d+)$")


class LogicError(RuntimeError):
    pass


def model_sources():
    sources = sorted(MODEL.glob("*.sv"))
    if not any(path.name == "illstair_model.sv" for path in sources):
        raise LogicError(f"no model/illstair_model.sv under {MODEL}")
    return sources


def compile_bench(sources, output, defines=()):
    command = ["iverilog", "-g2012", *[f"-D{define}" for define in defines], "-o", str(output),
               *[str(path) for path in sources]]
    done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    if done.returncode != 0:
        raise LogicError(f"iverilog failed on {output.name}:\n{done.stdout}{done.stderr}")
    return output


def run(image, folder, name, plusargs=()):
    """Runs one compiled bench and returns its printed counts; its output goes to NAME.log."""
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True,
                          text=True, timeout=TIMEOUT_S)
    text = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise LogicError(f"{name}: vvp exited {done.returncode}")
    return counts(text, name)


def named_integers(text, keys, name):
    """The 'name = integer' lines of a run; each of keys must be among them."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            found[match.group(1)] = int(match.group(2))
    for key in keys:
        if key not in found:
            raise LogicError(f"{name}: no '{key} = N' line")
    return found


def counts(text, name="bench"):
    """The 'name = integer' lines of a bench run. A run that stopped early, or whose failure
    lines disagree with its own count, is an error."""
    if re.search(r"^(FATAL|ERROR)|\$fatal", text, re.MULTILINE):
        raise LogicError(f"{name}: the simulation reported an error")
    if "$finish called" not in text:
        raise LogicError(f"{name}: the simulation did not finish")
    found = named_integers(text, ("checks", "failures"), name)
    listed = len(re.findall(r"^FAIL", text, re.MULTILINE))
    if listed != found["failures"]:
        raise LogicError(f"{name}: {listed} FAIL lines against failures = {found['failures']}")
    if found["checks"] <= 0:
        raise LogicError(f"{name}: no checks made")
    return found


def reset_counts(text, name="reset"):
    """The reset test's unknown outputs and its reset-state checks."""
    if "$finish called" not in text:
        raise LogicError(f"{name}: the simulation did not finish")
    found = named_integers(text, ("unknown_outputs", "reset_checks", "reset_failures"), name)
    if found["reset_checks"] <= 0:
        raise LogicError(f"{name}: no checks made")
    return found


def reset_test(folder):
    image = compile_bench([RESET, RTL], Path(folder) / "reset.vvp")
    done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                          timeout=TIMEOUT_S)
    text = done.stdout + done.stderr
    (Path(folder) / "reset.log").write_text(text)
    if done.returncode != 0:
        raise LogicError(f"reset: vvp exited {done.returncode}")
    return reset_counts(text)


def bench(folder):
    """Both runs of the bench around the model: ideal parameters, and marginal comparator edges."""
    folder = Path(folder)
    image = compile_bench([BENCH, *model_sources(), RTL], folder / "bench.vvp")
    ideal = run(image, folder, "ideal", [f"+random={RANDOM_LEVELS}", f"+seed={SEED}"])
    params = folder / "marginal_params.txt"
    params.write_text(MARGINAL_PARAMS)
    marginal = run(image, folder, "marginal", ["+marginal", f"+params={params}",
                                               f"+random={MARGINAL_LEVELS}", f"+seed={SEED}"])
    return ideal, marginal


def activity(netlist, cell_models, folder):
    """One conversion of the routed netlist inside the model, dumped to folder/activity.vcd
    from the edge that takes start until 9 ns past valid, and its code checked. Returns the
    VCD's path and the scope of the logic in it."""
    folder = Path(folder)
    image = compile_bench([BENCH, *model_sources(), *cell_models, netlist], folder / "activity.vvp",
                          defines=("FUNCTIONAL", "UNIT_DELAY=#0"))
    vcd = folder / "activity.vcd"
    # the netlist's own code of that conversion is checked too
    found = run(image, folder, "activity", [f"+vcd={vcd}"])
    if found["failures"] != 0:
        raise LogicError(f"the routed netlist converted wrongly in the activity run, see {folder / 'activity.log'}")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise LogicError("the activity run wrote no VCD")
    return vcd, "logic_bench/model/ctrl"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=None, help="run folder, when run by hand")
    args = parser.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        reset = reset_test(folder)
        ideal, marginal = bench(folder)
    except (LogicError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    print(f"failures = {ideal['failures'] + marginal['failures'] + reset['reset_failures']}")
    print(f"checks = {ideal['checks'] + marginal['checks'] + reset['reset_checks']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"ideal_failures = {ideal['failures']}")
    print(f"marginal_failures = {marginal['failures']}")
    print(f"reset_failures = {reset['reset_failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
