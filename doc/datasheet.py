#!/usr/bin/env python3
"""Records of sign-off runs (make record), and the datasheet made from them (make datasheet).

A record keeps what the datasheet needs from one sign-off run folder, and nothing like a
waveform: the plots that need the run's wrdata records are rendered into it instead.
"""

import argparse
import csv
import datetime
import io
import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import buffer  # noqa: E402
from records import MeasurementError  # noqa: E402

RECORDS = ROOT / "doc" / "records"
PLOTS = ROOT / "doc" / "plots"
DATASHEET = ROOT / "doc" / "datasheet.md"
MODEL_RUNNER = ROOT / "benches" / "model.py"
RTL = ROOT / "rtl" / "illstair_ctrl.sv"
TOP_NETLIST = ROOT / "netlists" / "illstair.spice"
LAYOUT_PNG = ROOT / "doc" / "ramp_buf_layout.png"

LSB = 1.0e-3
VRL = 0.400
CLOCK_NS = 20.0
COLUMN_CELLS = ("sampler", "comparator", "coarse_hold")
CONVERSION_BENCHES = ("conversion", "dark")
POWER_SPLIT = ("buffers_mw", "strings_mw", "column_mw", "logic_mw", "analog_mw", "total_mw")
NOT_MEASURED = "not measured in this run"

# cap_mim_m3_1 at the typical corner, from the kit's ngspice files: camimc and cpmimc in
# libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice, and the drawn-size correction
# m3_dw in libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice
MIM_AREA_F_PER_UM2 = 2.00e-15
MIM_PERIMETER_F_PER_UM = 0.19e-15
MIM_DW_UM = -0.025


class RecordError(Exception):
    pass


# run folders

FIGURE_LINE = re.compile(r"^([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
PROGRESS_LINE = re.compile(r"^\[\s*[\d.]+ s\] ")


def read_figures(path):
    """The 'name = number' lines of a command bench's log; progress and '#' comment lines are
    skipped and any other line is an error."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or line.startswith("#") or PROGRESS_LINE.match(line):
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise RecordError(f"{path}:{number}: not a figure line: {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: {name} is not a number: {text!r}") from None
        if not np.isfinite(value):
            raise RecordError(f"{path}:{number}: {name} is not finite")
        if name in figures:
            raise RecordError(f"{path}:{number}: {name} printed twice")
        figures[name] = value
    if not figures:
        raise RecordError(f"{path}: no figures")
    return figures


def split_run_name(name, corners):
    """Corner and parameters of a run folder's name, e.g. ss_m20_vin_0.9125."""
    matches = [c for c in corners if name == c or name.startswith(c + "_")]
    if not matches:
        raise RecordError(f"run folder {name}: starts with no corner of {sorted(corners)}")
    corner = max(matches, key=len)
    rest = name[len(corner):]
    parameters = dict(re.findall(r"([a-z][a-z_]*)_(-?\d[\d.e+-]*)", rest))
    return corner, parameters


def run_folders(bench_dir, corners):
    """(folder, corner, parameters) of every run folder of one bench, sorted by name."""
    bench_dir = Path(bench_dir)
    if not bench_dir.is_dir():
        return []
    runs = []
    for folder in sorted(p for p in bench_dir.iterdir() if p.is_dir()):
        corner, parameters = split_run_name(folder.name, corners)
        runs.append((folder, corner, parameters))
    return runs


def netlist_source(bench_dir):
    """What a bench simulated, from the cells.spice of its run folders: the extracted ramp
    buffer alone or with schematic blocks, or schematics alone; None without cells.spice."""
    decks = sorted(Path(bench_dir).glob("*/cells.spice"))
    if not decks:
        return None
    extracted = False
    cells = set()
    for deck in decks:
        text = deck.read_text(errors="replace")
        extracted |= "extracted by Magic" in text
        cells |= set(re.findall(r"(?mi)^\.subckt\s+(\S+)", text))
    schematic = {c for c in cells if not c.startswith("ramp_buf")}
    if extracted and schematic:
        return "transistors, extracted ramp buffer and schematic blocks"
    if extracted:
        return "transistors, extracted ramp buffer"
    return "transistors, schematic"


def bench_source(bench, bench_dir):
    transistors = netlist_source(bench_dir)
    if bench == "model":
        return "model" + (f" against {transistors}" if transistors else "")
    if bench == "logic":
        return "logic in Icarus"
    if bench == "flow":
        return "routed logic"
    return transistors


# configuration and table

def load_config(path):
    """The [[spec]] rows of a configuration and of the file it includes, each marked locked
    when it comes from the included limits file."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    config = tomllib.loads(path.read_text())
    rows = []
    include = config.get("include")
    if include:
        included = tomllib.loads((path.parent.parent / include).read_text())
        rows += [dict(spec, locked=True) for spec in included.get("spec", [])]
        corners = [c["name"] for c in included.get("corner", [])]
    else:
        corners = []
    rows += [dict(spec, locked=False) for spec in config.get("spec", [])]
    corners += [c["name"] for c in config.get("corner", []) if c["name"] not in corners]
    if not rows or not corners:
        raise RecordError(f"{path}: no rows or no corners")
    return rows, corners


def read_table(path):
    """The rows of signoff's spec/table.md as dictionaries keyed by its header."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or not lines[0].startswith("|") or not set(lines[1]) <= set("|-: "):
        raise RecordError(f"{path}: not a markdown table")

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise RecordError(f"{path}: not a table line: {line!r}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    header = cells(lines[0])
    for wanted in ("Row", "Limit", "Worst", "Unit", "Where", "Status"):
        if wanted not in header:
            raise RecordError(f"{path}: no {wanted} column")
    table = []
    for line in lines[2:]:
        values = cells(line)
        if len(values) != len(header):
            raise RecordError(f"{path}: {len(values)} cells where the header has {len(header)}")
        table.append(dict(zip(header, values)))
    return table


def worst_run(bench_dir, where):
    """The run folder (or folders, for a row over mismatch samples) of a row's worst figure,
    from signoff's Where, e.g. 'ss_m20 vin=0.9125' -> ss_m20_vin_0.9125."""
    words = where.split(",")[0].split()
    if not words:
        return ""
    name = words[0] + "".join("_" + word.replace("=", "_") for word in words[1:])
    if (Path(bench_dir) / name).is_dir():
        return f"{Path(bench_dir).name}/{name}"
    samples = sorted(Path(bench_dir).glob(f"{name}_sample_*"))
    if samples:
        return f"{Path(bench_dir).name}/{name}_sample_1..{len(samples)}"
    raise RecordError(f"{bench_dir}: no run folder for {where!r}")


def rows_of_run(spec_dir, config_rows):
    """One entry a row of table.md: its name, bench, whether locked or stretch, its
    figures as signoff printed them, and what its bench simulated."""
    by_about = {row["about"]: row for row in config_rows}
    entries = []
    for line in read_table(Path(spec_dir) / "table.md"):
        row = by_about.get(line["Row"])
        if row is None:
            raise RecordError(f"table.md row {line['Row']!r} is in no [[spec]] of the configuration")
        bench = row["figure"].split(".")[0]
        measured = line["Worst"] != ""
        entries.append({
            "name": row["name"],
            "bench": bench,
            "locked": int(row["locked"]),
            "stretch": int(bool(row.get("stretch", False))),
            "about": line["Row"],
            "limit": line["Limit"],
            "worst": line["Worst"],
            "unit": line["Unit"],
            "where": line["Where"],
            "status": line["Status"],
            "source": (bench_source(bench, Path(spec_dir) / bench) or "") if measured else "",
            "run": worst_run(Path(spec_dir) / bench, line["Where"]) if measured else "",
        })
    return entries


# column capacitors

CAP_LINE = re.compile(r"(?i)^(x\S+)\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$")


def capacitors(netlist, cell):
    """(cell, instance, w_um, l_um, mf) of every cap_mim_m3_1 in one flat cell netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RecordError(f"{netlist}: missing")
    found = []
    for line in netlist.read_text().splitlines():
        match = CAP_LINE.match(line.split("$")[0].strip())
        if not match:
            if "cap_mim_m3_1" in line and not line.lstrip().startswith("*"):
                raise RecordError(f"{netlist}: capacitor line not understood: {line!r}")
            continue
        values = dict(re.findall(r"(\w+)\s*=\s*([\d.eE+-]+)", match.group(2)))
        if "w" not in values or "l" not in values:
            raise RecordError(f"{netlist}: capacitor without w and l: {line!r}")
        found.append((cell, match.group(1), float(values["w"]), float(values["l"]),
                      int(float(values.get("mf", 1)))))
    if not found:
        raise RecordError(f"{netlist}: no cap_mim_m3_1 in {cell}")
    return found


def mim_capacitance(w_um, l_um):
    """Typical capacitance of one cap_mim_m3_1 of drawn w and l, in farads."""
    w, l = w_um + MIM_DW_UM, l_um + MIM_DW_UM
    return MIM_AREA_F_PER_UM2 * w * l + MIM_PERIMETER_F_PER_UM * 2 * (w + l)


# plots

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                         "savefig.dpi": 100, "figure.dpi": 100})
    return plt


def save(fig, path, tight=True):
    """PNG with a 64-colour palette, which keeps a dense plot to a few tens of kB."""
    from PIL import Image
    import matplotlib.pyplot as plt

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if tight:
        fig.tight_layout()
    buffer_png = io.BytesIO()
    fig.savefig(buffer_png, format="png")
    plt.close(fig)
    buffer_png.seek(0)
    image = Image.open(buffer_png).convert("RGB").quantize(colors=64, dither=Image.Dither.NONE)
    image.save(path, optimize=True)


def plot_buffer_step(fine_txt, png, title):
    """Fine buffer output after each select edge of the 1 LSB step, less its final value."""
    data = buffer.load_columns(fine_txt, 3)
    t, marker, v = data[:, 0], data[:, 1], data[:, 2]
    downs = buffer.edge_times(t, marker, buffer.MARK, -1)
    ups = buffer.edge_times(t, marker, buffer.MARK, +1)
    if len(downs) != 1 or len(ups) != 1:
        raise RecordError(f"{fine_txt}: expected one select edge down and one up")
    plt = pyplot()
    fig, ax = plt.subplots(figsize=(5.2, 2.8))
    settled = []
    for start, label in ((downs[0], "step down"), (ups[0], "step up")):
        tw, vw, final = buffer.step_window(t, v, start)
        settled.append(tw[0] - start + buffer.settle_time(tw, vw, final, 0.25 * LSB))
        ax.plot((tw - start) * 1e9, (vw - final) / LSB, lw=1, label=label)
    for level in (0.25, -0.25):
        ax.axhline(level, color="0.4", lw=0.6, ls="--")
    ax.axvline(16, color="tab:red", lw=0.6, ls=":", label="16 ns")
    ax.set_xlim(0, 40)
    ax.set_ylim(-1.3, 1.3)
    ax.set_xlabel("time from the select edge (ns)")
    ax.set_ylabel("RAMPF - final (LSB)")
    ax.set_title(f"{title}: within 0.25 LSB after {max(settled) * 1e9:.1f} ns", fontsize=8)
    ax.legend(fontsize=7, loc="lower right")
    save(fig, png)
    return max(settled) * 1e9


def plot_buffer_loop(loop_txt, png, title):
    """Loop gain magnitude and phase of the buffer broken at its feedback input."""
    data = buffer.load_columns(loop_txt, 3)
    freq, gain = data[:, 0], data[:, 1] + 1j * data[:, 2]
    margin = buffer.phase_margin(freq, gain)
    plt = pyplot()
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 3.6), sharex=True)
    top.semilogx(freq, 20 * np.log10(np.abs(gain)), lw=1)
    top.axhline(0, color="0.4", lw=0.6)
    top.set_ylabel("|loop gain| (dB)")
    top.set_title(f"{title}, phase margin {margin:.1f} deg", fontsize=8)
    bottom.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), lw=1)
    bottom.axhline(-180, color="0.4", lw=0.6)
    crossing = freq[np.nonzero(np.abs(gain) <= 1)[0][0]]
    for axis in (top, bottom):
        axis.axvline(crossing, color="tab:red", lw=0.6, ls=":")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    save(fig, png)
    return margin


def plot_boundaries(conversions, png):
    """Transistor codes against the ideal code edges around each coarse boundary converted."""
    boundary = [c for c in conversions if c["bench"] == "conversion"]
    if not boundary:
        raise RecordError("no whole conversions to plot")
    centres = sorted({32 * round((c["vin_held"] - VRL) / LSB / 32) for c in boundary})
    corners = sorted({c["corner"] for c in boundary})
    markers = dict(zip(corners, "os^Dv<>"))
    plt = pyplot()
    fig, axes = plt.subplots(1, len(centres), figsize=(2.1 * len(centres) + 0.8, 2.9), squeeze=False)
    for ax, centre in zip(axes[0], centres):
        x = np.linspace(centre - 3, centre + 3, 601)
        ax.step(VRL * 1e3 + x, np.floor(x), where="post", color="0.5", lw=0.8)
        for index, corner in enumerate(corners):
            points = [c for c in boundary if c["corner"] == corner
                      and abs((c["vin_held"] - VRL) / LSB - centre) <= 3]
            if points:
                ax.plot([c["vin_held"] * 1e3 for c in points], [c["d"] for c in points],
                        markers[corner], ms=6 - index, color=f"C{index}", mfc="none", mew=1.2)
        ax.set_title(f"boundary at code {centre}", fontsize=8)
        ax.set_xlabel("held VS (mV)")
        ax.ticklabel_format(useOffset=False)
    axes[0][0].set_ylabel("code D")
    handles = [plt.Line2D([], [], color="0.5", lw=0.8)]
    handles += [plt.Line2D([], [], ls="none", marker=markers[c], color=f"C{i}", mfc="none")
                for i, c in enumerate(corners)]
    fig.legend(handles, ["ideal"] + corners, loc="lower center", ncol=len(corners) + 1, fontsize=7)
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    save(fig, png, tight=False)


def read_model_csv(path, columns):
    """A model CSV with exactly these header columns, as a float array."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or [c.strip() for c in lines[0].split(",")] != list(columns):
        raise RecordError(f"{path}: header is not {','.join(columns)}")
    try:
        data = np.array([[float(x) for x in line.split(",")] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(columns):
        raise RecordError(f"{path}: fewer than two rows of {len(columns)} values")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: values that are not finite")
    return data


def plot_model(runs, transfer_png, dnl_png):
    """Transfer error and DNL/INL of the model at each recorded corner."""
    plt = pyplot()
    fig, (whole, zoom) = plt.subplots(1, 2, figsize=(6.4, 2.8))
    ideal_vs = np.linspace(VRL + 504 * LSB, VRL + 520 * LSB, 1601)
    zoom.step(ideal_vs, np.floor((ideal_vs - VRL) / LSB + 1e-9), where="post", color="0.5", lw=0.8,
              label="ideal")
    for corner, folder in runs:
        data = read_model_csv(folder / "transfer.csv", ("vs_v", "code"))
        whole.plot(data[:, 0], data[:, 1], lw=0.8, label=corner)
        near = (data[:, 0] >= ideal_vs[0]) & (data[:, 0] <= ideal_vs[-1])
        zoom.step(data[near, 0], data[near, 1], where="post", lw=0.8, label=corner)
    whole.set_xlabel("held VS (V)")
    whole.set_ylabel("code D")
    whole.set_title("model transfer", fontsize=8)
    whole.legend(fontsize=7)
    zoom.set_xlabel("held VS (V)")
    zoom.set_title("around the mid-scale boundary, code 512", fontsize=8)
    zoom.ticklabel_format(useOffset=False)
    zoom.yaxis.get_major_locator().set_params(integer=True)
    zoom.legend(fontsize=7)
    save(fig, transfer_png)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 3.6), sharex=True)
    worst = {}
    for corner, folder in runs:
        data = read_model_csv(folder / "dnl.csv", ("code", "width_lsb", "dnl_lsb", "inl_lsb"))
        top.plot(data[:, 0], data[:, 2], lw=0.6, label=corner)
        bottom.plot(data[:, 0], data[:, 3], lw=0.6, label=corner)
        worst[corner] = (float(np.max(np.abs(data[:, 2]))), float(np.max(np.abs(data[:, 3]))))
    top.set_ylabel("DNL (LSB)")
    top.set_title("model DNL and INL over all codes", fontsize=8)
    top.legend(fontsize=7)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    save(fig, dnl_png)
    return worst


# record

def repository_of(folder):
    for parent in [folder, *folder.parents]:
        if (parent / "signoff").is_dir() and (parent / ".git").exists():
            return parent
    raise RecordError(f"{folder}: inside no checkout of the project")


def git(repo, *args):
    result = subprocess.run(["git", "-C", str(repo), *args], capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"git {' '.join(args)} in {repo}: {result.stderr.strip()}")
    return result.stdout.strip()


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def conversions_of(spec_dir, corners):
    found = []
    for bench in CONVERSION_BENCHES:
        for folder, corner, parameters in run_folders(spec_dir / bench, corners):
            figures = read_figures(folder / "command.log")
            for needed in ("dc", "df", "d", "vin_held", "code_error"):
                if needed not in figures:
                    raise RecordError(f"{folder}/command.log: no {needed}")
            found.append([bench, folder.name, corner, parameters.get("vin", ""),
                          figures["vin_held"], int(figures["dc"]), int(figures["df"]),
                          int(figures["d"]), figures["code_error"],
                          int(figures["trim_code"]) if "trim_code" in figures else ""])
    return found


def config_name(run):
    """The configuration of a run folder: build/signoff/NAME after `signoff run`, and
    build/signoff/NAME.sim.BENCH after `signoff sim`."""
    return Path(run).name.split(".sim.")[0]


def config_rows_and_checks(run, repo):
    """Rows of one configuration's run folder, and the items of its report.json checks."""
    config = repo / "signoff" / f"{config_name(run)}.toml"
    config_rows, config_corners = load_config(config)
    rows = rows_of_run(run / "spec", config_rows)
    for row in rows:
        row["config"] = config_name(run)
        if row["run"]:
            row["run"] = f"{run.name}/spec/{row['run']}"
    checks = []
    report = run / "report.json"
    data = json.loads(report.read_text()) if report.is_file() else {"verdict": "none, no report.json"}
    for check, body in data.get("checks", {}).items():
        for item in body.get("items", []):
            checks.append([config_name(run), check, item.get("status", ""), item.get("name", ""), item.get("text", "")])
    return rows, checks, config_corners, data.get("verdict", "")


def record(run, name, records=RECORDS):
    """Copy what the datasheet needs from a signoff run folder into records/NAME, with the
    rows and checks of every other configuration's run folder beside it."""
    run = Path(run).resolve()
    spec_dir = run / "spec"
    if not re.fullmatch(r"[\w.-]+", name):
        raise RecordError(f"record name {name!r}: letters, digits, '.', '_' and '-' only")
    repo = repository_of(run)
    rows, checks, corners, verdict = config_rows_and_checks(run, repo)
    others = sorted(p for p in run.parent.iterdir()
                    if p != run and (p / "spec" / "table.md").is_file()
                    and (repo / "signoff" / f"{p.name}.toml").is_file())
    verdicts = [[config_name(run), verdict]]
    target = Path(records) / name
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)

    for file in ("table.md", "values.csv"):
        if not (spec_dir / file).is_file():
            raise RecordError(f"{spec_dir / file}: missing")
        shutil.copyfile(spec_dir / file, target / file)
    for other in others:
        other_rows, other_checks, _, other_verdict = config_rows_and_checks(other, repo)
        rows += other_rows
        checks += other_checks
        verdicts.append([config_name(other), other_verdict])
        (target / other.name).mkdir()
        for file in ("table.md", "values.csv"):
            shutil.copyfile(other / "spec" / file, target / other.name / file)

    header = ["config"] + [k for k in rows[0] if k != "config"]
    write_csv(target / "rows.csv", header, [[row[k] for k in header] for row in rows])
    write_csv(target / "checks.csv", ["config", "check", "status", "item", "text"], checks)
    write_csv(target / "verdicts.csv", ["config", "verdict"], verdicts)
    pending = repo / "signoff" / "pending"
    if not pending.is_file():
        raise RecordError(f"{pending}: missing")
    shutil.copyfile(pending, target / "pending")

    write_csv(target / "conversions.csv",
              ["bench", "run", "corner", "vin", "vin_held", "dc", "df", "d", "code_error", "trim_code"],
              conversions_of(spec_dir, corners))

    trims = []
    for folder, corner, _ in run_folders(spec_dir / "trim", corners):
        figures = read_figures(folder / "command.log")
        for needed in ("trim_code", "span_lsb", "residual_lsb"):
            if needed not in figures:
                raise RecordError(f"{folder}/command.log: no {needed}")
        trims.append([folder.name, corner, int(figures["trim_code"]), figures["span_lsb"],
                      figures["residual_lsb"]])
    write_csv(target / "trim.csv", ["run", "corner", "trim_code", "span_lsb", "residual_lsb"], trims)
    shutil.copyfile(repo / "benches" / "trim_codes.toml", target / "trim_codes.toml")

    power = []
    for folder, corner, _ in run_folders(spec_dir / "power", corners):
        figures = read_figures(folder / "command.log")
        power += [[corner, key, value] for key, value in figures.items()]
    write_csv(target / "power.csv", ["corner", "figure", "value"], power)

    caps = []
    for cell in COLUMN_CELLS:
        netlist = run / "netlists" / f"{cell}.schematic.spice"
        if not netlist.is_file():
            netlist = run / "netlists" / f"{cell}.spice"
        caps += capacitors(netlist, cell)
    write_csv(target / "capacitors.csv", ["cell", "instance", "w_um", "l_um", "mf"], caps)

    model_codes = []
    for folder, corner, _ in run_folders(spec_dir / "model", corners):
        params = folder / "params.txt"
        if not params.is_file():
            raise RecordError(f"{params}: missing")
        (target / "model" / folder.name).mkdir(parents=True, exist_ok=True)
        shutil.copyfile(params, target / "model" / folder.name / "params.txt")
        figures = read_figures(folder / "command.log")
        for key, value in sorted(figures.items()):
            match = re.fullmatch(r"transistor_d_(\d+\.\d+)", key)
            if match:
                model_key = f"model_d_{match.group(1)}"
                if model_key not in figures:
                    raise RecordError(f"{folder}/command.log: {key} without {model_key}")
                model_codes.append([folder.name, corner, match.group(1), int(value), int(figures[model_key])])
    write_csv(target / "model_codes.csv", ["run", "corner", "vin", "transistor_d", "model_d"], model_codes)

    step_dir = spec_dir / "buffer" / "tt"
    settle = plot_buffer_step(step_dir / "buffer_fine.txt", target / "buffer_step.png",
                              "fine buffer, extracted, 1 LSB step, tt")
    margin = plot_buffer_loop(step_dir / "buffer_loop10.txt", target / "buffer_loop.png",
                              "ramp buffer loop, extracted, 0.912 V, 10 pF, tt")

    commit = git(repo, "rev-parse", "HEAD")
    changed = git(repo, "status", "--porcelain", "--untracked-files=no")
    meta = {
        "name": name,
        "commit": commit,
        "tree": "modified" if changed else "clean",
        "config": f"signoff/{config_name(run)}.toml",
        "run": run.name,
        "recorded": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"),
        "buffer_step_settle_ns": round(float(settle), 4),
        "buffer_loop_margin_deg": round(float(margin), 3),
    }
    with open(target / "record.toml", "w") as handle:
        handle.write("# made by doc/datasheet.py record (make record); not edited by hand\n")
        for key, value in meta.items():
            text = f'"{value}"' if isinstance(value, str) else repr(value)
            handle.write(f"{key} = {text}\n")
    return target


# datasheet

def newest_record(records=RECORDS):
    candidates = []
    for meta in Path(records).glob("*/record.toml"):
        data = tomllib.loads(meta.read_text())
        candidates.append((data["recorded"], data["name"]))
    if not candidates:
        raise RecordError(f"{records}: no record; make record RUN=... NAME=... first")
    return max(candidates)[1]


def localparams(path=RTL):
    """Integer localparams of the control logic."""
    text = Path(path).read_text()
    values = {k: int(v) for k, v in re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}
    for needed in ("SampleCycles", "CoarseCycles", "TransCycles", "FineCycles", "EndCycles",
                   "RstPixOff", "Az1Off", "Az2Off", "ClpOff", "TxOn", "TxOff", "ShsOff",
                   "FineRest", "HoldClose"):
        if needed not in values:
            raise RecordError(f"{path}: no localparam {needed}")
    return values


def subckt_ports(path, name):
    text = Path(path).read_text()
    match = re.search(rf"(?ms)^\.subckt\s+{name}\s+(.*?)^(?!\+)", text)
    if not match:
        raise RecordError(f"{path}: no .subckt {name}")
    return match.group(1).replace("+", " ").split()


def bus_names(ports):
    """Ports with buses folded, e.g. SEL_C0..SEL_C31 into SEL_C[31:0], in first-seen order;
    only a run of indices from 0 is a bus, so AZ1 and AZ2 stay apart."""
    indices = {}
    for port in ports:
        match = re.fullmatch(r"([A-Z_]+?)(\d+)", port)
        if match:
            indices.setdefault(match.group(1), []).append(int(match.group(2)))
    buses = {base for base, found in indices.items()
             if len(found) > 1 and sorted(found) == list(range(len(found)))}
    folded = []
    for port in ports:
        match = re.fullmatch(r"([A-Z_]+?)(\d+)", port)
        name = port
        if match and match.group(1) in buses:
            name = f"{match.group(1)}[{len(indices[match.group(1)]) - 1}:0]"
        if name not in folded:
            folded.append(name)
    return folded


ANALOG_PINS = {
    "VRL": ("in", "coarse string bottom reference, 0.400 V"),
    "VRH": ("in", "coarse string top reference, 1.424 V"),
    "VFL": ("in", "fine string bottom reference, 0.8451 V in the benches"),
    "VFH": ("in", "fine string top reference, 0.9789 V in the benches"),
    "VCL": ("in", "clamp level, T(31) = 1.392 V"),
    "PIX": ("in", "pixel column line"),
    "RAMPC": ("out", "coarse ramp, buffered; shared by the bank"),
    "RAMPF": ("out", "fine ramp, buffered; drives the bottom plate of CJ"),
    "VS": ("probe", "held column level"),
    "VR": ("probe", "comparator reference input, top plate of CJ"),
    "OUT": ("out", "comparator decision to the logic (cmp)"),
    "SEL_C[31:0]": ("in", "one-hot coarse tap select, from sel_c"),
    "SEL_F[63:0]": ("in", "one-hot fine tap select, from sel_f"),
    "TRIM[3:0]": ("in", "fine-ramp gain trim code, static"),
    "SHS": ("in", "sample switch"),
    "CLP": ("in", "clamp switch"),
    "AZ1": ("in", "comparator first-stage auto-zero"),
    "AZ2": ("in", "comparator second-stage auto-zero"),
    "HOLD": ("in", "coarse-hold switch off, VR held, while high"),
    "CLK": ("in", "50 MHz clock with a 50 % duty cycle; the comparator's latch strobes a fixed "
                  "delay after its falling edge"),
    "IBIAS_C": ("in", "coarse buffer bias, 10 uA"),
    "IBIAS_F": ("in", "fine buffer bias, 10 uA"),
    "IBIAS_CMP": ("in", "comparator bias, 10 uA"),
    "VDD": ("supply", "1.7 to 1.9 V"),
    "VSS": ("supply", "ground"),
}

LOGIC_PINS = {
    "clk": "50 MHz clock, rising edges at 10 + 20 n ns in the benches",
    "rst_n": "asynchronous reset, active low",
    "start": "starts a row: sample phase, then one conversion",
    "cmp": "comparator decision (OUT)",
    "sel_c": "one-hot coarse tap select",
    "sel_f": "one-hot fine tap select",
    "rst_pix": "pixel reset strobe",
    "tx_pix": "pixel transfer strobe",
    "shs": "sample switch",
    "clp": "clamp switch",
    "az1": "first-stage auto-zero",
    "az2": "second-stage auto-zero",
    "hold": "coarse-hold switch",
    "dc": "coarse code",
    "df": "fine code",
    "d": "corrected code, 32 Dc + Df - 16, clamped to 0..1023",
    "valid": "d is valid",
}


def logic_ports(path=RTL):
    text = Path(path).read_text()
    ports = re.findall(r"(input|output)\s+logic\s+(\[\d+:\d+\]\s+)?(\w+)", text)
    if not ports:
        raise RecordError(f"{path}: no ports")
    return [(name, direction, (width or "").strip()) for direction, width, name in ports]


def fmt(value, digits=4):
    return f"{float(value):.{digits}g}"


def read_pending(path):
    """Open items of signoff/pending: {item: reason}."""
    items = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            item, _, reason = line.strip().partition(" ")
            items[item] = reason.strip()
    return items


def status_words(status):
    """signoff's status less its 'on the schematic', which names the kind of configuration;
    the Source column says what the bench simulated."""
    return re.sub(r" on the (schematic|layout)\b", "", status)


def table_cell(text):
    return str(text).replace("|", "\\|")


def spec_table(rows, pending):
    lines = ["| Row | Limit | Worst figure | Where, run folder | Source | Status |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        measured = row["worst"] != ""
        worst = f"{row['worst']} {row['unit']}" if measured else NOT_MEASURED
        status = status_words(row["status"]) if measured else NOT_MEASURED
        if f"{row['config']}:spec:{row['name']}" in pending:
            status += ", open"
        about = row["about"]
        if row["stretch"] == "1":
            about += " (stretch row, gates nothing)"
        limit = f"{row['limit']} {row['unit']}".strip()
        where = f"{row['where']}, {row['run']}" if measured else "-"
        lines.append(f"| {row['name']}: {table_cell(about)} | {table_cell(limit)} | {table_cell(worst)} | {table_cell(where)} "
                     f"| {row['source'] or '-'} | {status} |")
    return "\n".join(lines)


def model_section(name, record_dir, runner, work, plots=PLOTS, meta_run="illstair"):
    """Renders the model's plots from the recorded parameters; returns the section's text."""
    params = sorted((record_dir / "model").glob("*/params.txt"))
    wanted = sorted((p for p in params if p.parent.name == "tt" or p.parent.name.startswith("ss")),
                    key=lambda p: (p.parent.name != "tt", p.parent.name))
    if not wanted:
        return (f"The model's transfer and DNL are {NOT_MEASURED}: the record holds no model "
                "parameters, because the model bench did not run.\n")
    runner = Path(runner)
    if not runner.is_file():
        raise RecordError(f"{runner}: missing, and the record {name} holds model parameters")
    runs = []
    for path in wanted:
        folder = Path(work) / f"model_{path.parent.name}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        result = subprocess.run([sys.executable, str(runner), "--params", str(path), "--dir", str(folder)],
                                cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RecordError(f"{runner} --params {path}: exit {result.returncode}\n{result.stderr[-2000:]}")
        runs.append((path.parent.name, folder))
    worst = plot_model(runs, plots / "model_transfer.png", plots / "model_dnl.png")
    lines = ["The model runs alone, with no transistor simulation, from the parameter files that "
             f"the model bench took in its run folders {', '.join(meta_run + '/spec/model/' + p.parent.name for p in wanted)}, "
             f"kept in doc/records/{name}/model/. Source: model.",
             "", "| Corner | Largest DNL | Largest INL |", "|---|---|---|"]
    lines += [f"| {corner} | {dnl:.3f} LSB | {inl:.3f} LSB |" for corner, (dnl, inl) in worst.items()]
    codes_path = record_dir / "model_codes.csv"
    codes = read_csv(codes_path) if codes_path.is_file() else []
    if codes:
        lines += ["", "The model bench also converts two inputs either side of the mid-scale boundary "
                  "on the transistors and in the model, with the model's parameters of the same corner.",
                  "", "| Run folder | Asked vin | Transistors | Model |", "|---|---|---|---|"]
        lines += [f"| {meta_run}/spec/model/{c['run']} | {c['vin']} V | {c['transistor_d']} | {c['model_d']} |"
                  for c in codes]
    lines += ["", "![Model transfer](plots/model_transfer.png)", "",
              "![Model DNL and INL](plots/model_dnl.png)", ""]
    return "\n".join(lines)


def write(name=None, records=RECORDS, out=DATASHEET, runner=MODEL_RUNNER, work=ROOT / "build" / "datasheet",
          plots=PLOTS):
    name = name or newest_record(records)
    record_dir = Path(records) / name
    meta_path = record_dir / "record.toml"
    if not meta_path.is_file():
        raise RecordError(f"{meta_path}: missing")
    meta = tomllib.loads(meta_path.read_text())
    rows = read_csv(record_dir / "rows.csv")
    conversions = read_csv(record_dir / "conversions.csv")
    for c in conversions:
        c["vin_held"] = float(c["vin_held"])
        c["d"] = int(c["d"])
    trims = read_csv(record_dir / "trim.csv")
    codes = tomllib.loads((record_dir / "trim_codes.toml").read_text())
    power = read_csv(record_dir / "power.csv")
    caps = read_csv(record_dir / "capacitors.csv")
    timing = localparams()
    relative = f"records/{name}"
    verdicts = read_csv(record_dir / "verdicts.csv")
    checks = read_csv(record_dir / "checks.csv")
    pending = read_pending(record_dir / "pending")
    run_words = (f"the record {name}, made from the sign-off run folder build/signoff/{meta['run']} "
                 f"({meta['config']}) at commit {meta['commit'][:7]}"
                 + (" with local changes" if meta["tree"] != "clean" else ""))

    out_text = io.StringIO()
    w = out_text.write
    w("<!-- Generated by doc/datasheet.py (make datasheet) from doc/records/"
      f"{name}; edit the generator or the record, not this file. -->\n\n")
    w("# Illstair 10-bit two-step single-slope column ADC\n\n")
    w("Illstair is one column of a 10-bit two-step single-slope ADC for a CMOS image sensor, on "
      "SKY130 at 1.8 V. A clamp sampler holds the pixel's correlated double sample on VS. A 5-bit "
      "coarse ramp finds the coarse interval, the coarse-hold capacitor CJ keeps that ramp level on "
      "VR, and a 6-bit fine ramp, driven onto the bottom plate of CJ, resolves the remainder over "
      "two coarse steps. The output code is D = 32·Dc + Df − 16, clamped to 0..1023, so a coarse "
      "decision that comes up to 16 LSB early or late is corrected by the fine range. The input "
      "range is 0.400 to 1.424 V of held VS and 1 LSB is 1.0 mV. The supply is 1.7 to 1.9 V and "
      "the temperature range −20 to 85 C.\n\n")
    w(f"The pins and the timing are read from netlists/illstair.spice and rtl/illstair_ctrl.sv. "
      f"Every measured figure comes from {run_words}. Each names its source: transistors (the "
      "schematics with junction areas and estimated wire loads, and the drawn ramp buffer as its "
      "capacitance-only extraction where the bench uses it), or the model. Offsets are stated "
      "after auto-zero and the fine span after trim. A row whose bench did not run in that run "
      f"reads \"{NOT_MEASURED}\".\n\n")

    w("## Pins\n\n")
    w("The analog macro (netlists/illstair.spice) holds both ramp DACs and buffers and one "
      "column. In a bank the ramps and their buffers are shared and the column repeats.\n\n")
    w("| Pin | Direction | Function |\n|---|---|---|\n")
    for pin in bus_names(subckt_ports(TOP_NETLIST, "illstair")):
        if pin not in ANALOG_PINS:
            raise RecordError(f"pin {pin} of netlists/illstair.spice has no description")
        direction, text = ANALOG_PINS[pin]
        w(f"| {pin} | {direction} | {text} |\n")
    w("\nThe control and correction logic (rtl/illstair_ctrl.sv) drives the switch and select "
      "pins of the same names.\n\n")
    w("| Port | Direction | Width | Function |\n|---|---|---|---|\n")
    for port, direction, width in logic_ports():
        if port not in LOGIC_PINS:
            raise RecordError(f"port {port} of rtl/illstair_ctrl.sv has no description")
        bits = 1 if not width else int(width.strip("[]").split(":")[0]) + 1
        w(f"| {port} | {direction} | {bits} | {LOGIC_PINS[port]} |\n")

    w("\n## Timing of one conversion\n\n")
    phases = [("Sample", timing["SampleCycles"], "pixel reset, clamp and auto-zero, transfer, sample"),
              ("Coarse", timing["CoarseCycles"], "RAMPC steps from T(31) down to T(0), one tap a cycle; "
               "the first decision edge with VR < VS gives Dc and opens the hold"),
              ("Transition", timing["TransCycles"], "RAMPF moves to tap 63, RAMPC returns to T(31)"),
              ("Fine", timing["FineCycles"], "RAMPF steps from tap 63 to tap 0; the first trip gives Df"),
              ("End", timing["EndCycles"], "D formed and valid, RAMPF back to tap 16, hold closed")]
    conversion_cycles = sum(c for _, c, _ in phases[1:])
    w(f"The clock is 50 MHz ({CLOCK_NS:.0f} ns a cycle). A conversion takes {conversion_cycles} "
      f"cycles ({conversion_cycles * CLOCK_NS / 1000:.2f} µs) after a {timing['SampleCycles']}-cycle "
      f"sample phase, {(conversion_cycles + timing['SampleCycles']) * CLOCK_NS / 1000:.2f} µs a row. "
      "Taps change and decisions are read on the rising edge. The figures hold for a 50 % duty "
      "cycle. At ss_m20 a clock whose high phase is slightly shorter than half the cycle fails: the "
      "strobe stays asserted after its first decision and the column stops converting. "
      "Both DACs' tap switches move at least "
      "0.5 ns after the column's hold switch is off, and no ramp moves on the edge that reads the "
      "last coarse decision.\n\n")
    w("| Phase | Cycles | Time | Action |\n|---|---|---|---|\n")
    for phase, cycles, action in phases:
        w(f"| {phase} | {cycles} | {cycles * CLOCK_NS:.0f} ns | {action} |\n")
    w("\n| Sample-phase cycle | Event |\n|---|---|\n")
    events = [(0, "rst_pix, clp, az1, az2 and shs asserted"),
              (timing["RstPixOff"], "rst_pix released"),
              (timing["Az1Off"], "az1 released, once the clamp holds VS at VCL within 0.1 LSB"),
              (timing["Az2Off"], "az2 released"),
              (timing["ClpOff"], "clp released"),
              (timing["TxOn"], "tx_pix asserted"),
              (timing["TxOff"], "tx_pix released"),
              (timing["ShsOff"], "shs released, VS held")]
    for cycle, event in events:
        w(f"| {cycle} | {event} |\n")
    w(f"\nIn the end phase D and valid are registered and RAMPF returns to tap 16 on edge "
      f"{timing['FineRest']} of the phase, and the hold switch closes on edge {timing['HoldClose']}.\n\n")

    locked = [r for r in rows if r["locked"] == "1"]
    own = [r for r in rows if r["locked"] != "1"]
    verdict_words = ", ".join(f"signoff/{v['config']}.toml {v['verdict']}" for v in verdicts)
    w("## Specification\n\n")
    w("Each row holds at the corners tt (1.8 V, 27 C), ss_m20 (1.7 V, −20 C), ss_85 (1.7 V, 85 C) "
      "and ff_85 (1.9 V, 85 C) unless its Where says otherwise. Worst figure, Where and Status "
      "are signoff's (spec/table.md of the run), and the run folder under build/signoff/ is the "
      "one that made the worst figure. Source is what the row's bench simulated. A row "
      "marked open stands in signoff/pending (below). Verdicts of the run: "
      f"{verdict_words}.\n\n")
    w(spec_table(locked, pending) + "\n\n")
    w("### Rows of the project\n\n")
    w("These rows cover faults that the design reviews found, each with a limit that the "
      "project set, and the drawn buffer's own row in signoff/ramp_buf.toml.\n\n")
    w(spec_table(own, pending) + "\n\n")
    drawn = [c for c in checks if c["check"] in ("drc", "lvs", "pex") and c["config"] != meta["run"]]
    if drawn:
        w("Checks of the drawn ramp buffer in its own configuration:\n\n| Configuration | Check | Status | Result |\n|---|---|---|---|\n")
        for c in drawn:
            w(f"| signoff/{c['config']}.toml | {c['check']} | {c['status']} | {table_cell(c['text'])} |\n")
        w("\n")
    w("### Open items\n\n")
    if pending:
        w("Items of signoff/pending at the recorded commit, with their reasons. No release is "
          "cut while one stands.\n\n| Item | Reason |\n|---|---|\n")
        for item, reason in pending.items():
            w(f"| {item} | {table_cell(reason)} |\n")
        w("\n")
    else:
        w("signoff/pending was empty at the recorded commit.\n\n")

    w("## Plots\n\n### Model transfer and DNL\n\n")
    w(model_section(name, record_dir, runner, work, Path(plots), meta["run"]) + "\n")

    w("### Whole conversions from the transistors\n\n")
    w("Whole-circuit conversions, pixel model to corrected code with the logic co-simulated: "
      "the boundary and mid-scale inputs, which the plot sets against the ideal code edges, and "
      "the dark pixel. Each line is one run folder, spec/BENCH/RUN. Source: transistors, "
      "extracted ramp buffer and schematic blocks.\n\n")
    w("| Run | Corner | Asked vin | Held VS | Dc | Df | D | Code error | Trim |\n"
      "|---|---|---|---|---|---|---|---|---|\n")
    for c in conversions:
        w(f"| {c['bench']}/{c['run']} | {c['corner']} | {c['vin'] or 'dark pixel'} | {c['vin_held'] * 1e3:.3f} mV "
          f"| {c['dc']} | {c['df']} | {c['d']} | {c['code_error']} LSB | {c['trim_code']} |\n")
    if any(c["bench"] == "conversion" for c in conversions):
        plot_boundaries(conversions, Path(plots) / "boundary_codes.png")
        w("\n![Boundary codes](plots/boundary_codes.png)\n\n")
    else:
        w(f"\nThe boundary conversions are {NOT_MEASURED}.\n\n")

    w("### Fine buffer step and loop\n\n")
    w("The buffer bench at tt, with the drawn ramp buffer's extraction: the fine DAC cell steps "
      "one tap down and back into the buffer, which drives the 10 pF bank, and a third copy of "
      "the buffer, broken at its feedback input at 0.912 V, gives the loop gain. Run folder "
      f"{meta['run']}/spec/buffer/tt, whose wrdata records the plots were rendered from when the "
      "record was made. Source: transistors, extracted ramp buffer and schematic blocks.\n\n")
    w(f"![Fine buffer step]({relative}/buffer_step.png)\n\n")
    w(f"![Fine buffer loop]({relative}/buffer_loop.png)\n\n")

    w("### Layout of the ramp buffer\n\n")
    if not LAYOUT_PNG.is_file():
        raise RecordError(f"{LAYOUT_PNG}: missing; make layout-png")
    w("The fine-ramp buffer, drawn in Magic from the kit's device generators with "
      "common-centroid input pairs (make layout, make layout-png).\n\n")
    w("![Ramp buffer layout](ramp_buf_layout.png)\n\n")

    w("## Trim codes by process\n\n")
    w("The 4-bit fine-ramp gain trim spans ±10 %. The code of each process is chosen by the trim "
      "bench's search at 27 C and kept in benches/trim_codes.toml; every whole conversion reads "
      "it. The span is measured at the comparator's input after trim, "
      "(64/63)·(VR(tap 63) − VR(tap 0)) in LSB, on its worst of Dc = 0, 16 and 31. "
      "Source: transistors, extracted ramp buffer and schematic blocks.\n\n")
    w("| Process | Code in use |\n|---|---|\n")
    for process, code in codes.items():
        w(f"| {process} | {code} |\n")
    if trims:
        w("\n| Run folder | Code chosen | Span after trim | Residual at the chosen code |\n|---|---|---|---|\n")
        for t in trims:
            w(f"| {meta['run']}/spec/trim/{t['run']} | {t['trim_code']} | {fmt(t['span_lsb'], 5)} LSB | {fmt(t['residual_lsb'], 3)} LSB |\n")
    else:
        w(f"\nThe trim bench's figures are {NOT_MEASURED}.\n")

    w("\n## Power\n\n")
    figures = {p["figure"]: float(p["value"]) for p in power if p["corner"] == "tt"}
    figures = {k.split(".")[-1]: v for k, v in figures.items()}
    shown = ("buffers_mw", "strings_mw", "column_mw", "bank_mw", "logic_mw", "analog_mw", "total_mw")
    split = [k for k in shown if k in figures]
    if not figures:
        w(f"The power at tt is {NOT_MEASURED}.\n\n")
    else:
        w("Supply and reference power over one whole conversion at tt (1.8 V, 27 C), from the "
          f"power bench (run folder {meta['run']}/spec/power/tt). Source: transistors, extracted "
          "ramp buffer and schematic blocks.\n\n")
        w("| Part | Power |\n|---|---|\n")
        labels = {"buffers_mw": "both ramp buffers", "strings_mw": "both strings",
                  "column_mw": "one column", "logic_mw": "logic", "analog_mw": "analog part",
                  "bank_mw": "the bench's bank model (hold cells of the other columns)",
                  "total_mw": "total"}
        for key in split:
            w(f"| {labels[key]} | {figures[key]:.3f} mW |\n")
        missing = [labels[k] for k in POWER_SPLIT if k not in figures]
        if missing:
            w("\nNot measured in this run: " + ", ".join(missing) + ". ")
            if "buffers_mw" not in figures:
                w("The split by block is not measured; only the analog part as a whole is.")
            w("\n")
        if "supply_ua" in figures:
            w(f"\nThe analog supply draws {figures['supply_ua']:.1f} µA on average.\n")
    w("\n## Column capacitor area\n\n")
    w("The capacitors of one column are cap_mim_m3_1 devices in the sampler, the comparator and "
      "the coarse hold. Their capacitance is estimated at the typical corner from the kit's "
      f"density, {MIM_AREA_F_PER_UM2 * 1e15:.2f} fF/µm² of area and "
      f"{MIM_PERIMETER_F_PER_UM * 1e15:.2f} fF/µm of perimeter on the drawn size less "
      f"{-MIM_DW_UM * 1000:.0f} nm: camimc and cpmimc in the kit's "
      "libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice and m3_dw in "
      "libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice. The kit's capacitance corners "
      "move the area density to 1.778 and 2.231 fF/µm². The area is the drawn capacitor area, "
      "without spacing.\n\n")
    w("| Cell | Devices | Drawn area | Capacitance |\n|---|---|---|---|\n")
    total_area = total_cap = 0.0
    for cell in COLUMN_CELLS:
        mine = [c for c in caps if c["cell"] == cell]
        area = sum(float(c["w_um"]) * float(c["l_um"]) * int(c["mf"]) for c in mine)
        cap = sum(mim_capacitance(float(c["w_um"]), float(c["l_um"])) * int(c["mf"]) for c in mine)
        total_area += area
        total_cap += cap
        w(f"| {cell} | {sum(int(c['mf']) for c in mine)} | {area:.0f} µm² | {cap * 1e12:.2f} pF |\n")
    w(f"| column | {sum(int(c['mf']) for c in caps)} | {total_area:.0f} µm² | {total_cap * 1e12:.2f} pF |\n\n")
    cj = [c for c in caps if c["cell"] == "coarse_hold"]

    w(ARCHITECTURE_AT_1V8.format(cj=sum(mim_capacitance(float(c["w_um"]), float(c["l_um"])) for c in cj) * 1e12))
    Path(out).write_text(out_text.getvalue())
    return Path(out)


ARCHITECTURE_AT_1V8 = """## The architecture at 1.8 V

The conversion is the one of Design of a CMOS Image Sensor Based on a 10-bit Two-Step
Single-Slope ADC, Section III.1: a coarse ramp is held on CJ at the comparator's trip, a fine ramp
is driven onto the other plate of CJ, and a 6-bit fine ramp that spans two coarse steps, with half a
coarse step subtracted in the logic, removes the dead band at the coarse boundaries. That sensor
runs its analog part at 2.8 V (Section V, Table 2) from a 25 MHz clock (Section IV). At 1.7 to
1.9 V the same scheme changed as follows.

| Point | Reference paper | This design at 1.8 V | Why |
|---|---|---|---|
| Input range and LSB | analog supply 2.8 V | 0.400 to 1.424 V of held VS, 1 LSB = 1.0 mV | a 4T source follower swings about 0.9 V at 1.8 V, and the ramps must stay inside the range of the buffers and switches at 1.7 V; every charge, offset and settling budget is then a fraction of 1 mV |
| Overlap | a 6-bit fine ramp keeps a sample whose held level is off by up to one coarse step inside the fine range, so no dead band is left (Section III.1) | the same ±16 LSB overlap, D = 32·Dc + Df − 16; it also absorbs a coarse decision that comes early or late, because the held level and Dc come from the same tap | the held level's own error still moves the code LSB for LSB, and at 1 mV a switch pedestal is several LSB, so the held level is made exact (half-size dummies, rows on the held level over T(1) to T(30)) rather than left to the overlap |
| Hold instant | the comparator's changed output turns the feedback switch off and stores the coarse level (Section III.1) | the comparator is a latch strobed inside the step, and the hold opens on the next clock edge, the one that reads its decision; both DACs' tap switches break at least 0.5 ns later | a latch gives the gain to decide 0.1 LSB in the step; standard-cell clock-to-output delays at the slow corner (up to 0.7 ns for one flip-flop) cannot keep absolute windows, so only the relative order is kept, by a delay in the DAC drivers, and the old tap's break would otherwise kick VR through the buffer |
| Comparator | offset removed by the correlated double sampling (Section III.1) | both inputs AC-coupled, a PMOS LVT first stage auto-zeroed to a bias level, output-offset storage into a clocked latch | at each trip both gates follow the held level in common mode, to about 0.87 V below their auto-zero level at code 0; an NMOS pair, or a pair auto-zeroed to its own drain, leaves saturation at 1.7 V |
| Clamp level | not given | VS clamps to T(31) = 1.392 V, so dark reads about 992 | the clamp's pedestal is about one code at 1 mV; a clamp at the top of the range would clip every dark pixel at 1023 |
| Switches near mid-rail | not given | LVT transmission gates for the hold and the mid-range taps, sized at ss_m20 at their weakest level | regular-Vt devices have 0 to 60 mV of overdrive near 0.9 V at 1.7 V and −20 C |
| Coarse-hold capacitor | CJ, size not given | CJ = {cj:.2f} pF (typical, from the drawn size) | the fine step reaches VR scaled by α = CJ/(CJ + C_VR); a large CJ keeps α above 0.9 against 55 to 70 fF on VR, and the held level's droop through LVT leakage small |
| Fine-ramp gain | a precise ramp generator at each step (Section III.1) | a 4-bit trim over ±10 % by high-resistance shunts on the fine string, the code chosen for each process at 27 C | α and the string's ratio vary with process, and 1 % of span is 0.64 LSB against a ±0.75 LSB window |
| Ramp buffers | not given | one rail-to-rail class-AB buffer, used twice, with complementary LVT input pairs, a folded summing stage and a Miller-compensated output into the bank's 10 pF | a single input pair cannot follow 0.40 to 1.45 V at 1.7 V; the pairs' handover sits at 0.64 to 0.72 V, at least 0.15 V below the fine taps, so the offset does not change across the fine ramp |
| Speed | 25 MHz clock (Section IV) | 50 MHz, 112 cycles a conversion | each ramp level has one 20 ns cycle to settle to a fraction of 1 mV and be decided |
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="command", required=True)
    rec = sub.add_parser("record", help="record a signoff run folder into doc/records/NAME")
    rec.add_argument("run")
    rec.add_argument("name")
    wr = sub.add_parser("write", help="write doc/datasheet.md from a record")
    wr.add_argument("--name", default=None)
    wr.add_argument("--model-runner", default=str(MODEL_RUNNER))
    args = parser.parse_args(argv)
    try:
        if args.command == "record":
            print(f"recorded {record(args.run, args.name)}")
        else:
            print(f"wrote {write(args.name, runner=Path(args.model_runner))}")
    except (RecordError, MeasurementError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
