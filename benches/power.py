"""Power over one whole conversion at the corner: the analog part from each block's supply branch
and the references, the logic from OpenSTA on the routed netlist.

The analog part runs benches/power.sp, the whole-conversion deck with each block on a 0 V branch
of its own. The logic's switching activity comes from one conversion of the logic bench, run on
the routed netlist (6_final.v of the flow) with the kit's cell models inside the model, dumped
from the edge that takes start until valid, the window of the analog averages. The VCD's nets
are the netlist's own, so OpenSTA matches them by name.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import conversion  # noqa: E402
import logic  # noqa: E402
import route as flow  # noqa: E402
import spice_run  # noqa: E402
import trim  # noqa: E402

SIGNAL_VIN = 0.731

# supply branches of benches/power.sp, by block
BRANCHES = {"buffers": "vbuf_dd", "dac": "vdac_dd", "column": "vcol_dd", "bank": "vbank_dd"}
# 10 uA bias sources with 10 Mohm, from the bench supply, by the block that takes them
BIASES = {"buffers": ["ibias_bc", "ibias_bf"], "column": ["ibias_cmp"]}
BIAS_A = 10e-6
BIAS_OHM = 10e6
# references by the block that they feed, with their level parameters
REFERENCES = {"strings": {"vrl_src": "vrl_v", "vrh_src": "vrh_v", "vfl_src": "vfl_v", "vfh_src": "vfh_v"},
              "column": {"vcl_src": "vcl_v"}}
# the blocks' sum against the supply and references' own total
CLOSURE = 0.005

TYPICAL_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"

STA_SCRIPT = """read_db {results}/6_final.odb
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
read_vcd -scope {scope} {vcd}
report_activity_annotation
report_power -digits 6
"""


class PowerError(RuntimeError):
    pass


def analog_deck_extra(window):
    """Averages of the branch currents and bias levels over the analog window."""
    lines, echoes = [], []
    for branch in BRANCHES.values():
        lines.append(f"meas tran i_{branch} avg i({branch}) {window}")
        echoes.append(f'echo "i_{branch} = $&i_{branch}"')
    for nodes in BIASES.values():
        for node in nodes:
            lines.append(f"meas tran v_{node} avg v({node}) {window}")
            echoes.append(f'echo "v_{node} = $&v_{node}"')
    saves = [f"i({branch})" for branch in BRANCHES.values()] + \
        [f"v({node})" for nodes in BIASES.values() for node in nodes]
    return lines + echoes, saves


def split(found, vdd, levels):
    """Power by block, W, from the branch currents, bias levels and reference currents."""
    power = {block: 0.0 for block in ("buffers", "strings", "column", "bank")}
    power["buffers"] -= vdd * found[f"i_{BRANCHES['buffers']}"]
    power["strings"] -= vdd * found[f"i_{BRANCHES['dac']}"]
    power["column"] -= vdd * found[f"i_{BRANCHES['column']}"]
    power["bank"] -= vdd * found[f"i_{BRANCHES['bank']}"]
    for block, nodes in BIASES.items():
        for node in nodes:
            power[block] += vdd * (BIAS_A + (vdd - found[f"v_{node}"]) / BIAS_OHM)
    for block, sources in REFERENCES.items():
        for source, level in sources.items():
            power[block] -= levels[level] * found[f"i_{source}"]
    total = conversion.analog_power(found, vdd)
    parts = sum(power.values())
    if total <= 0 or abs(parts - total) > CLOSURE * total:
        raise PowerError(f"the blocks' power adds up to {parts * 1e3:.4f} mW against "
                         f"{total * 1e3:.4f} mW from the supply and the references")
    return power


def analog(setup, cosim):
    code = conversion.default_trim(setup)
    vpd, _ = conversion.place(setup, SIGNAL_VIN, code, cosim)
    window = f"from={conversion.SAMPLE_START_NS * 1e-9:.6e} to={(conversion.STOP_NS - 1.0) * 1e-9:.6e}"
    extra, saves = analog_deck_extra(window)
    conversion.progress(f"power conversion at {setup.name}, pixel level {vpd:.5f} V, trim code {code}")
    deck = conversion.deck(setup, vpd, code, conversion.STOP_NS, cosim, "power.sp", extra, saves)
    found = spice_run.run(deck, setup.dir, "power")
    names = ["valid_v"] + [f"i_{s}" for s in conversion.SUPPLIES] + [f"d{i}_v" for i in range(10)] + \
        [f"i_{branch}" for branch in BRANCHES.values()] + \
        [f"v_{node}" for nodes in BIASES.values() for node in nodes]
    spice_run.need(found, names, "power")
    if found["valid_v"] < setup.vdd / 2:
        raise PowerError("the conversion never flagged valid")
    d = conversion.bits([found[f"d{i}_v"] for i in range(9, -1, -1)], setup.vdd)
    return split(found, setup.vdd, conversion.reference_levels()), d


def sta_power(text):
    """Total power, W, and the share of nets with activity from the VCD, from OpenSTA's reports."""
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not total:
        raise PowerError("OpenSTA's power report has no Total line")
    watts = float(total.group(4))
    annotated = re.search(r"^vcd\s+(\d+)", text, re.MULTILINE)
    unannotated = re.search(r"^unannotated\s+(\d+)", text, re.MULTILINE)
    if not annotated or not unannotated:
        raise PowerError("OpenSTA's activity report has no vcd and unannotated counts")
    matched, missed = int(annotated.group(1)), int(unannotated.group(1))
    if matched == 0:
        raise PowerError("no net of the netlist took activity from the VCD")
    return watts, matched / (matched + missed)


def logic_power(folder):
    """The routed logic's power at the typical Liberty corner with one conversion's activity."""
    results, _ = flow.routed()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PowerError("PDK_ROOT is not set")
    library = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    models = [library / "verilog" / "primitives.v", library / "verilog" / "sky130_fd_sc_hd.v"]
    vcd, scope = logic.activity(results / "6_final.v", models, folder)
    script = Path(folder) / "logic_power.tcl"
    script.write_text(STA_SCRIPT.format(results=results, liberty=library / "lib" / TYPICAL_LIBERTY,
                                        sdc=flow.SDC, scope=scope, vcd=vcd))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(script)],
                          capture_output=True, text=True, timeout=600)
    text = done.stdout + done.stderr
    (Path(folder) / "logic_power.log").write_text(text)
    if done.returncode != 0 or re.search(r"^\[ERROR", text, re.MULTILINE):
        raise PowerError(f"OpenSTA failed, see {Path(folder) / 'logic_power.log'}")
    return sta_power(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=None, help="corner name, when run by hand")
    parser.add_argument("--dir", default=None, help="run folder, when run by hand")
    args = parser.parse_args(argv)
    cosim = spice_run.ROOT / "build" / "rtl" / "illstair_cosim.vvp"
    try:
        if not cosim.is_file():
            raise PowerError(f"{cosim} is missing; run make rtl")
        setup = spice_run.Setup(args.corner, args.dir)
        folder = setup.dir.resolve()
        blocks, d = analog(setup, cosim)
        logic_w, share = logic_power(folder)
    except (PowerError, spice_run.SpiceError, trim.TrimError, logic.LogicError, flow.FlowError,
            ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"power failed: {error}", file=sys.stderr)
        return 1
    analog_w = blocks["buffers"] + blocks["strings"] + blocks["column"]
    print(f"total_mw = {(analog_w + logic_w) * 1e3:.4f}")
    print(f"analog_mw = {analog_w * 1e3:.4f}")
    print(f"buffers_mw = {blocks['buffers'] * 1e3:.4f}")
    print(f"strings_mw = {blocks['strings'] * 1e3:.4f}")
    print(f"column_mw = {blocks['column'] * 1e3:.4f}")
    print(f"logic_mw = {logic_w * 1e3:.4f}")
    print(f"bank_mw = {blocks['bank'] * 1e3:.4f}")
    print(f"logic_activity_share = {share:.4f}")
    print(f"d = {d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
