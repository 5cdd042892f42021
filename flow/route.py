"""The kit's stock OpenROAD flow on the control logic, and its routed design's figures.

Runs $FLOW_HOME's make to finish on rtl/illstair_ctrl.sv with flow/config.mk and
flow/illstair_ctrl.sdc, everything under build/flow, then reads the routed design once at
each Liberty corner of the flow. Prints violations (the detailed router's and KLayout's DRC
of the final GDS, antenna and unrouted nets), setup_slack_ns and hold_slack_ns (worst of both corners, 5 % derate) and select_lead_ns,
how far the earliest tap select leaves ahead of hold.
"""

import argparse
import fcntl
import hashlib
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "illstair_ctrl.sdc"
REPORT_TCL = FLOW_DIR / "report.tcl"
RTL = ROOT / "rtl" / "illstair_ctrl.sv"
WORK = ROOT / "build" / "flow"
DESIGN = Path("sky130hd") / "illstair_ctrl" / "base"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
# the SDC lets a select lead hold by this much
SELECT_LEAD_NS = 0.25
FLOW_TIMEOUT_S = 3600
REPORT_TIMEOUT_S = 600


class FlowError(RuntimeError):
    pass


def inputs_digest():
    digest = hashlib.sha256()
    for path in (RTL, CONFIG, SDC):
        digest.update(path.read_bytes())
    return digest.hexdigest()


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def routed(work=WORK):
    """Runs the flow to finish and DRC under work, or reuses the result of a finished run of the
    same inputs, behind a file lock so that two benches started together run it once. Returns the
    results folder and the time that this call spent in the flow."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the OpenROAD flow scripts")
    # make runs in $FLOW_HOME, so a relative WORK_HOME would land there
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / DESIGN
    outputs = [results / name for name in ("6_final.odb", "6_final.v", "6_final.spef", "6_final.sdc")]
    outputs.append(work / "reports" / DESIGN / "6_drc.lyrdb")
    with open(work / "flow.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        started, finished = work / "inputs.sha256", work / "finished.sha256"
        digest = inputs_digest()
        if finished.is_file() and finished.read_text().strip() == digest and all(p.is_file() for p in outputs):
            return results, {"wall_s": 0.0, "cpu_s": 0.0}
        finished.unlink(missing_ok=True)
        # make does not see a change of config.mk, so other inputs than the last run's start afresh
        if not started.is_file() or started.read_text().strip() != digest:
            for folder in ("results", "reports", "logs", "objects"):
                shutil.rmtree(work / folder, ignore_errors=True)
        started.write_text(digest + "\n")
        command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish", "drc"]
        wall, cpu = time.time(), cpu_of_children()
        with open(work / "make.log", "a") as log:
            try:
                done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S)
            except subprocess.TimeoutExpired as error:
                raise FlowError(f"the flow ran past {FLOW_TIMEOUT_S} s, see {work / 'make.log'}") from error
        spent = {"wall_s": time.time() - wall, "cpu_s": cpu_of_children() - cpu}
        if done.returncode != 0:
            raise FlowError(f"the flow exited {done.returncode}, see {work / 'make.log'}")
        for path in outputs:
            if not path.is_file():
                raise FlowError(f"the flow left no {path}")
        finished.write_text(digest + "\n")
    return results, spent


def drc_count(report):
    """Violations in the detailed router's final DRC report, which is empty when clean."""
    if not report.is_file():
        raise FlowError(f"no detailed-route DRC report {report}")
    return len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))


def klayout_drc_count(report):
    """Markers in KLayout's DRC database of the final GDS."""
    if not report.is_file():
        raise FlowError(f"no KLayout DRC database {report}")
    text = report.read_text()
    if "<report-database>" not in text or "</report-database>" not in text:
        raise FlowError(f"{report} is not a whole KLayout report database")
    return text.count("<item>")


def read_corner(text):
    """Figures of one corner from report.tcl's output."""
    found = {}
    for key, pattern in (("setup", r"^worst slack max (\S+)"), ("hold", r"^worst slack min (\S+)"),
                         ("unrouted", r"^unrouted_nets = (\d+)"), ("antenna", r"^antenna_nets = (\d+)")):
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise FlowError(f"the routed design's report has no '{pattern}' line")
        found[key] = float(match.group(1))
    # the data check of hold against the earliest select
    check = re.search(r"data to data check.*?^\s*(-?\d+\.\d+)\s+slack", text, re.MULTILINE | re.DOTALL)
    if not check:
        raise FlowError("the routed design's report has no data check of hold against the selects")
    found["lead"] = SELECT_LEAD_NS - float(check.group(1))
    return found


def report(results, work=WORK):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    libraries = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    corners = {}
    for corner, liberty in LIBERTY.items():
        env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_LIBERTY=str(libraries / liberty),
                   FLOW_SDC=str(SDC), FLOW_ANTENNA_REPORT=str(work / f"antenna_{corner}.rpt"))
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(REPORT_TCL)],
                              env=env, capture_output=True, text=True, timeout=REPORT_TIMEOUT_S)
        text = done.stdout + done.stderr
        (work / f"report_{corner}.log").write_text(text)
        if done.returncode != 0 or re.search(r"^\[ERROR", text, re.MULTILINE):
            raise FlowError(f"openroad failed on the routed design at the {corner} corner, "
                            f"see {work / f'report_{corner}.log'}")
        corners[corner] = read_corner(text)
    return corners


def summary(corners, drc, klayout):
    """The routed design's figures: violations of every kind added up, and the worst slack and
    select lead of the corners."""
    antenna = max(int(found["antenna"]) for found in corners.values())
    unrouted = max(int(found["unrouted"]) for found in corners.values())
    figures = {
        "violations": drc + klayout + antenna + unrouted,
        "drc_violations": drc,
        "klayout_drc_violations": klayout,
        "antenna_nets": antenna,
        "unrouted_nets": unrouted,
        "setup_slack_ns": min(found["setup"] for found in corners.values()),
        "hold_slack_ns": min(found["hold"] for found in corners.values()),
        "select_lead_ns": max(found["lead"] for found in corners.values()),
    }
    for corner, found in corners.items():
        figures[f"setup_slack_{corner}_ns"] = found["setup"]
        figures[f"hold_slack_{corner}_ns"] = found["hold"]
        figures[f"select_lead_{corner}_ns"] = found["lead"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", default=str(WORK), help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    work = Path(args.work).resolve()
    try:
        results, spent = routed(work)
        corners = report(results, work)
        drc = drc_count(work / "reports" / DESIGN / "5_route_drc.rpt")
        klayout = klayout_drc_count(work / "reports" / DESIGN / "6_drc.lyrdb")
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    for name, value in summary(corners, drc, klayout).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow_wall_s = {spent['wall_s']:.1f}")
    print(f"flow_cpu_s = {spent['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
