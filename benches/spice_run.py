"""Corner headers, cell netlists and ngspice runs for the command benches.

Under signoff the header and cells come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
Run by hand (make convert, make trim) they are written here from the locked corner
table and the kit's combined models, in the same form.
"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "illstair.limits.toml"
CELLS = ["ramp_dac_coarse", "ramp_dac_fine", "ramp_buf", "sampler", "comparator", "coarse_hold"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SpiceError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def corner(name):
    table = corners()
    if name not in table:
        raise SpiceError(f"unknown corner '{name}'; the corners are {', '.join(table)}")
    return table[name]


def kit_header(entry):
    """Model includes for one corner, as signoff writes them."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set")
    base = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    if not base.is_dir():
        raise SpiceError(f"no kit models under {base}")
    process = entry["process"]
    res = {"high": "high", "low": "low"}.get(entry.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(entry.get("cap"), "nom")
    rescap = {"nom": "typical"}.get(res, res), {"nom": "typical"}.get(cap, cap)
    lines = [f"* {entry['name']}"]
    lines += [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    continuous = base / "continuous"
    lines += [
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{res}.spice",
        f".include {continuous}/parameters_cap_{cap}.spice",
    ]
    for model in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{model}.spice")
    lines += [
        f".include {base}/corners/{process}.spice",
        f".include {base}/corners/{process}/specialized_cells.spice",
        f".include {base}/rescap/res_{rescap[0]}__cap_{rescap[1]}.spice",
        f".include {base}/rescap/res_{rescap[0]}__cap_{rescap[1]}__lin.spice",
        ".option seed=1",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def cell_netlist(cells=CELLS):
    parts = []
    for cell in cells:
        path = ROOT / "cells" / f"{cell}.spice"
        if not path.is_file():
            raise SpiceError(f"missing cell {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


class Setup:
    """Where a command bench gets its corner, header, cells and folder."""

    def __init__(self, corner_name=None, workdir=None):
        if os.environ.get("SIGNOFF_HEADER"):
            self.name = os.environ.get("SIGNOFF_CORNER", "")
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.dir = Path(os.environ["SIGNOFF_DIR"])
        else:
            entry = corner(corner_name or "tt")
            self.name = entry["name"]
            self.process = entry["process"]
            self.vdd = float(entry["vdd"])
            self.temp = float(entry["temp"])
            self.header = kit_header(entry)
            self.netlist = cell_netlist()
            self.dir = Path(workdir or ROOT / "build" / "runs" / self.name)
        self.dir.mkdir(parents=True, exist_ok=True)


def include_paths(text):
    """Make the deck's project-relative includes absolute, so that it runs from any folder."""
    def fix(match):
        path = match.group(2)
        if not os.path.isabs(path):
            path = str(ROOT / path)
        return f"{match.group(1)}{path}"
    return re.sub(r"(?im)^(\.include\s+)(\S+)", fix, text)


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def run(deck, folder, name, timeout_s=3600):
    """Run one deck in batch mode and return its printed figures."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
            timeout=timeout_s,
        )
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{name}: ngspice ran past {timeout_s} s") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {done.returncode}, see {log}")
    return figures(done.stdout + done.stderr, log)


def figures(text, source="output"):
    """'name = number' lines; an ngspice error anywhere voids the run."""
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "simulation interrupted" in low or "doanalyses: " in low:
            raise SpiceError(f"ngspice error in {source}: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def need(found, names, source="run"):
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{source} printed no {', '.join(missing)}")
    return [found[name] for name in names]
