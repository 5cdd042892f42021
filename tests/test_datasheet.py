import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNERS = ["tt", "ss_m20", "ss_85", "ff_85"]


# command logs

def test_figures_of_a_command_log():
    figures = datasheet.read_figures(CASES / "datasheet_command.log")
    assert figures == {"trim_code": 10, "dc": 7, "df": 46, "d": 254,
                       "vin_held": 0.655004, "code_error": 0.504}


def test_a_garbled_command_log_fails():
    with pytest.raises(datasheet.RecordError, match="not a figure line"):
        datasheet.read_figures(CASES / "datasheet_command_garbled.log")


def test_a_missing_command_log_fails(tmp_path):
    with pytest.raises(datasheet.RecordError, match="missing"):
        datasheet.read_figures(tmp_path / "command.log")


def test_a_figure_that_is_no_number_or_printed_twice_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("d = nan\n")
    with pytest.raises(datasheet.RecordError):
        datasheet.read_figures(log)
    log.write_text("d = 12x\n")
    with pytest.raises(datasheet.RecordError):
        datasheet.read_figures(log)
    log.write_text("d = 1\nd = 2\n")
    with pytest.raises(datasheet.RecordError, match="twice"):
        datasheet.read_figures(log)
    log.write_text("[    0.0 s] started\n")
    with pytest.raises(datasheet.RecordError, match="no figures"):
        datasheet.read_figures(log)


# run folders

def test_run_names_take_the_longest_corner():
    assert datasheet.split_run_name("ss_m20_vin_0.9125", CORNERS) == ("ss_m20", {"vin": "0.9125"})
    assert datasheet.split_run_name("tt", CORNERS) == ("tt", {})
    assert datasheet.split_run_name("ff_85_co_16_together_0", CORNERS) == (
        "ff_85", {"co": "16", "together": "0"})
    assert datasheet.split_run_name("tt_held_sweep_0", CORNERS) == ("tt", {"held_sweep": "0"})
    with pytest.raises(datasheet.RecordError):
        datasheet.split_run_name("ss_m40_vin_1", CORNERS)


def test_worst_run_from_where(tmp_path):
    bench = tmp_path / "conversion"
    (bench / "ss_m20_vin_0.9125").mkdir(parents=True)
    assert datasheet.worst_run(bench, "ss_m20 vin=0.9125") == "conversion/ss_m20_vin_0.9125"
    offset = tmp_path / "column_offset"
    for sample in (1, 2, 3):
        (offset / f"tt_vin_0.45_sample_{sample}").mkdir(parents=True)
    assert datasheet.worst_run(offset, "tt vin=0.45, sigma of 20 samples") == \
        "column_offset/tt_vin_0.45_sample_1..3"
    with pytest.raises(datasheet.RecordError):
        datasheet.worst_run(bench, "tt vin=0.9125")


def test_source_follows_the_cells_simulated(tmp_path):
    bench = tmp_path / "buffer"
    (bench / "tt").mkdir(parents=True)
    deck = bench / "tt" / "cells.spice"
    deck.write_text("* ramp_buf, extracted by Magic\n.subckt ramp_buf IN OUT\n.ends\n"
                    ".subckt coarse_hold A B\n.ends\n")
    assert datasheet.netlist_source(bench) == "transistors, extracted ramp buffer and schematic blocks"
    deck.write_text("* ramp_buf, extracted by Magic\n.subckt ramp_buf IN OUT\n.ends\n")
    assert datasheet.netlist_source(bench) == "transistors, extracted ramp buffer"
    deck.write_text(".subckt comparator A B\n.ends\n")
    assert datasheet.netlist_source(bench) == "transistors, schematic"
    assert datasheet.netlist_source(tmp_path / "none") is None
    assert datasheet.bench_source("model", tmp_path / "none") == "model"


# table and configuration

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| First row | at most 1 | 0.5 | LSB | tt vin=0.655 | 0.1 | 0.5 | met on the schematic |
| Second row | at least 0 |  | ns |  |  |  | not measured |
"""


def test_table_rows(tmp_path):
    (tmp_path / "table.md").write_text(TABLE)
    rows = datasheet.read_table(tmp_path / "table.md")
    assert [r["Row"] for r in rows] == ["First row", "Second row"]
    assert rows[0]["Worst"] == "0.5" and rows[1]["Worst"] == ""
    assert rows[0]["Where"] == "tt vin=0.655"


def test_a_garbled_table_fails(tmp_path):
    (tmp_path / "table.md").write_text(TABLE.replace("| 0.1 | 0.5 |", "| 0.1 |"))
    with pytest.raises(datasheet.RecordError, match="cells"):
        datasheet.read_table(tmp_path / "table.md")
    (tmp_path / "table.md").write_text("no table here\n")
    with pytest.raises(datasheet.RecordError):
        datasheet.read_table(tmp_path / "table.md")


def test_a_table_row_outside_the_configuration_fails(tmp_path):
    (tmp_path / "table.md").write_text(TABLE)
    rows = [{"name": "first", "about": "First row", "figure": "conversion.code_error", "locked": True}]
    (tmp_path / "conversion" / "tt_vin_0.655").mkdir(parents=True)
    with pytest.raises(datasheet.RecordError, match="Second row"):
        datasheet.rows_of_run(tmp_path, rows)


def test_status_drops_the_kind_of_configuration():
    assert datasheet.status_words("met on the schematic") == "met"
    assert datasheet.status_words("missed on the layout") == "missed"
    assert datasheet.status_words("not measured (stretch)") == "not measured (stretch)"


# column capacitors

def test_capacitors_of_a_cell():
    caps = datasheet.capacitors(CASES / "datasheet_caps.spice", "sampler")
    assert caps == [("sampler", "xch", 10.0, 10.0, 1), ("sampler", "xc1", 20.0, 5.0, 2)]


def test_mim_capacitance_from_the_kit_density():
    # (9.975 um)^2 at 2.00 fF/um^2 and 4 x 9.975 um at 0.19 fF/um
    assert datasheet.mim_capacitance(10, 10) == pytest.approx(206.58e-15, rel=1e-4)
    assert datasheet.mim_capacitance(20, 5) == pytest.approx(208.23e-15, rel=1e-4)


def test_a_cell_without_capacitors_or_sizes_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A B\nxr A B sky130_fd_pr__res_high_po_0p35 l=10\n.ends\n")
    with pytest.raises(datasheet.RecordError, match="no cap_mim_m3_1"):
        datasheet.capacitors(netlist, "cell")
    netlist.write_text(".subckt cell A B\nxc A B sky130_fd_pr__cap_mim_m3_1 w=10\n.ends\n")
    with pytest.raises(datasheet.RecordError, match="without w and l"):
        datasheet.capacitors(netlist, "cell")
    with pytest.raises(datasheet.RecordError, match="missing"):
        datasheet.capacitors(tmp_path / "other.spice", "cell")


# pins and timing

def test_buses_fold_only_from_index_zero():
    ports = ["VRL", "SEL_C0", "SEL_C1", "SEL_C2", "AZ1", "AZ2", "TRIM0", "TRIM1", "VDD"]
    assert datasheet.bus_names(ports) == ["VRL", "SEL_C[2:0]", "AZ1", "AZ2", "TRIM[1:0]", "VDD"]


def test_conversion_phases_from_the_logic():
    timing = datasheet.localparams()
    total = sum(timing[k] for k in ("CoarseCycles", "TransCycles", "FineCycles", "EndCycles"))
    assert total == 112


def test_a_missing_localparam_fails(tmp_path):
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("localparam int SampleCycles = 40;\n")
    with pytest.raises(datasheet.RecordError, match="CoarseCycles"):
        datasheet.localparams(rtl)


# model files

def test_model_csv(tmp_path):
    path = tmp_path / "dnl.csv"
    path.write_text("code,width_lsb,dnl_lsb,inl_lsb\n1,1.2,0.2,0.2\n2,0.8,-0.2,0.0\n")
    data = datasheet.read_model_csv(path, ("code", "width_lsb", "dnl_lsb", "inl_lsb"))
    assert data.shape == (2, 4) and data[1, 2] == pytest.approx(-0.2)
    path.write_text("code,dnl_lsb\n1,0.2\n2,0.1\n")
    with pytest.raises(datasheet.RecordError, match="header"):
        datasheet.read_model_csv(path, ("code", "width_lsb", "dnl_lsb", "inl_lsb"))
    path.write_text("code,width_lsb,dnl_lsb,inl_lsb\n1,1.2,x,0.2\n2,0.8,-0.2,0.0\n")
    with pytest.raises(datasheet.RecordError):
        datasheet.read_model_csv(path, ("code", "width_lsb", "dnl_lsb", "inl_lsb"))


# plots of the buffer records

def exponential_step(path, tau):
    """A wrdata step record: the marker falls at 20 ns, the output steps down 1 mV with time
    constant tau and rises back from 170 ns."""
    t = np.arange(0, 321e-9, 50e-12)
    marker = np.where((t >= 20e-9) & (t < 170e-9), 0.0, 1.0)
    down = np.where(t >= 20e-9, 1 - np.exp(-(t - 20e-9) / tau), 0)
    up = np.where(t >= 170e-9, 1 - np.exp(-(t - 170e-9) / tau), 0)
    v = 0.9 - 1e-3 * down + 1e-3 * up
    np.savetxt(path, np.column_stack([t, marker, v]))


def test_step_plot_reads_the_settling_time(tmp_path):
    exponential_step(tmp_path / "fine.txt", 2e-9)
    settle = datasheet.plot_buffer_step(tmp_path / "fine.txt", tmp_path / "step.png", "test")
    # within 0.25 of a 1 LSB step after tau ln 4, counted from the marker's mid-crossing
    assert settle == pytest.approx(2 * math.log(4), abs=0.1)
    assert 5e3 < (tmp_path / "step.png").stat().st_size < 80e3


def test_step_plot_of_a_slower_step_reads_longer(tmp_path):
    exponential_step(tmp_path / "fine.txt", 4e-9)
    settle = datasheet.plot_buffer_step(tmp_path / "fine.txt", tmp_path / "step.png", "test")
    assert settle == pytest.approx(4 * math.log(4), abs=0.1)


def test_loop_plot_reads_the_phase_margin(tmp_path):
    freq = np.logspace(4, 9, 251)
    s = 2j * np.pi * freq
    gain = 1e4 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e8)))
    np.savetxt(tmp_path / "loop.txt", np.column_stack([freq, gain.real, gain.imag]))
    margin = datasheet.plot_buffer_loop(tmp_path / "loop.txt", tmp_path / "loop.png", "test")
    # unity gain near 78.6 MHz: 90 degrees less atan(0.786) from the second pole
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.786)), abs=0.5)
    assert (tmp_path / "loop.png").is_file()


def test_a_garbled_step_record_fails(tmp_path):
    (tmp_path / "fine.txt").write_text("0 1 0.9\n1e-9 1\n")
    with pytest.raises(Exception):
        datasheet.plot_buffer_step(tmp_path / "fine.txt", tmp_path / "step.png", "test")
    assert not (tmp_path / "step.png").exists()


# a whole record and datasheet from a small run folder

CONFIG = """include = "signoff/limits.toml"

[[spec]]
name = "dark_code"
about = "Dark code"
figure = "dark.d"
min = 968
max = 1016
unit = "code"
"""

LIMITS = """kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "boundary"
about = "Boundary code error"
figure = "conversion.code_error"
max = 1.0
unit = "LSB"

[[spec]]
name = "power"
about = "Power"
figure = "power.total_mw"
max = 4.0
unit = "mW"
"""

RUN_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Boundary code error | at most 1 | 0.504 | LSB | tt vin=0.655 | 0.5 | 0.504 | met on the schematic |
| Power | at most 4 |  | mW |  |  |  | not measured |
| Dark code | at least 968, at most 1016 | 992 | code | tt |  |  | met on the schematic |
"""


def make_run(root, power_log):
    """A checkout with a configuration and a run folder holding one of each bench's runs."""
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "illstair.toml").write_text(CONFIG)
    (root / "signoff" / "limits.toml").write_text(LIMITS)
    (root / "signoff" / "pending").write_text("illstair:spec:power  the logic's power is not built yet\n")
    (root / "benches").mkdir()
    (root / "benches" / "trim_codes.toml").write_text("tt = 10\nss = 9\nff = 11\n")
    subprocess.run(["git", "init", "-q", str(root)], check=True)
    subprocess.run(["git", "-C", str(root), "add", "."], check=True)
    subprocess.run(["git", "-C", str(root), "-c", "user.name=t", "-c", "user.email=t@t", "commit",
                    "-qm", "test"], check=True)
    run = root / "build" / "signoff" / "illstair"
    spec = run / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(RUN_TABLE)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\nboundary,tt vin=0.655,0.504,LSB,schematic\n")
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    conversion = spec / "conversion" / "tt_vin_0.655"
    conversion.mkdir(parents=True)
    (conversion / "command.log").write_text((CASES / "datasheet_command.log").read_text())
    (conversion / "cells.spice").write_text("* ramp_buf, extracted by Magic\n.subckt ramp_buf A\n.ends\n"
                                            ".subckt sampler A\n.ends\n")
    dark = spec / "dark" / "tt"
    dark.mkdir(parents=True)
    (dark / "command.log").write_text("dc = 31\ndf = 16\nd = 992\nvin_held = 1.39261\ncode_error = 0.11\n")
    trim = spec / "trim" / "tt"
    trim.mkdir(parents=True)
    (trim / "command.log").write_text("trim_code = 10\nresidual_lsb = 0.41\nspan_lsb = 63.59\n")
    power = spec / "power" / "tt"
    power.mkdir(parents=True)
    (power / "command.log").write_text(power_log)
    (run / "netlists").mkdir()
    for cell in datasheet.COLUMN_CELLS:
        (run / "netlists" / f"{cell}.schematic.spice").write_text(
            f".subckt {cell} A B\nxc A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10\n.ends\n")
    buffer_tt = spec / "buffer" / "tt"
    buffer_tt.mkdir(parents=True)
    exponential_step(buffer_tt / "buffer_fine.txt", 2e-9)
    freq = np.logspace(4, 9, 251)
    gain = 1e4 / ((1 + 1j * freq / 1e4) * (1 + 1j * freq / 1e8))
    np.savetxt(buffer_tt / "buffer_loop10.txt", np.column_stack([freq, gain.real, gain.imag]))
    model = spec / "model" / "tt"
    model.mkdir(parents=True)
    (model / "params.txt").write_text("# test\ngain 1\n")
    (model / "command.log").write_text("transistor_d_0.911 = 510\nmodel_d_0.911 = 510\n"
                                       "transistor_d_0.913 = 512\nmodel_d_0.913 = 513\n"
                                       "code_difference = 1\ndnl_lsb = 0.4\n# endpoint INL\n")
    return run


def write_from(tmp_path, power_log):
    run = make_run(tmp_path / "checkout", power_log)
    records = tmp_path / "records"
    datasheet.record(run, "ci-test", records)
    out = tmp_path / "datasheet.md"
    datasheet.write(None, records, out, CASES / "datasheet_model_runner.py", tmp_path / "work",
                    tmp_path / "plots")
    return records / "ci-test", out.read_text()


def test_record_and_datasheet(tmp_path):
    record, text = write_from(tmp_path, "analog_mw = 3.3337\nsupply_ua = 1814.61\nd = 331\n")
    for name in ("table.md", "values.csv", "rows.csv", "conversions.csv", "trim.csv", "power.csv",
                 "capacitors.csv", "pending", "record.toml", "buffer_step.png", "buffer_loop.png",
                 "model/tt/params.txt"):
        assert (record / name).is_file(), name
    assert not list(record.rglob("*.txt"))[1:], "a wrdata record was copied"
    assert "| power: Power | at most 4 mW | not measured in this run |" in text
    assert "0.504 LSB | tt vin=0.655, illstair/spec/conversion/tt_vin_0.655 | transistors, extracted ramp buffer" in text
    assert "dark_code: Dark code" in text
    assert "The split by block is not measured" in text
    assert "| tt | 0.400 LSB | 0.400 LSB |" in text
    for plot in ("model_transfer.png", "model_dnl.png", "boundary_codes.png"):
        assert (tmp_path / "plots" / plot).is_file()
    assert "| column | 3 | 300 µm² | 0.62 pF |" in text
    assert "| illstair/spec/model/tt | 0.913 V | 512 | 513 |" in text


def test_datasheet_with_the_power_split(tmp_path):
    split = "".join(f"{k} = {v}\n" for k, v in zip(datasheet.POWER_SPLIT, (2.5, 0.15, 0.2, 0.4, 2.85, 3.25)))
    split += "bank_mw = 0.01\nlogic_activity_share = 0.2\n"
    _, text = write_from(tmp_path, split)
    assert "| both ramp buffers | 2.500 mW |" in text
    assert "| total | 3.250 mW |" in text
    assert "bank model (hold cells of the other columns) | 0.010 mW" in text
    assert "not measured; only the analog part" not in text


def test_a_failing_model_runner_fails_the_datasheet(tmp_path):
    run = make_run(tmp_path / "checkout", "analog_mw = 3.3\n")
    records = tmp_path / "records"
    datasheet.record(run, "ci-test", records)
    runner = tmp_path / "runner.py"
    runner.write_text("import sys\nsys.exit(3)\n")
    with pytest.raises(datasheet.RecordError, match="exit 3"):
        datasheet.write(None, records, tmp_path / "out.md", runner, tmp_path / "work", tmp_path / "plots")
    with pytest.raises(datasheet.RecordError, match="missing"):
        datasheet.write(None, records, tmp_path / "out.md", tmp_path / "none.py", tmp_path / "work",
                        tmp_path / "plots")


def test_a_run_without_the_buffer_records_fails(tmp_path):
    run = make_run(tmp_path / "checkout", "analog_mw = 3.3\n")
    (run / "spec" / "buffer" / "tt" / "buffer_fine.txt").unlink()
    with pytest.raises(Exception, match="buffer_fine.txt"):
        datasheet.record(run, "ci-test", tmp_path / "records")


def test_newest_record_in_either_order(tmp_path):
    for first, second in (("a", "b"), ("b", "a")):
        records = tmp_path / first
        for name, stamp in ((first, "2026-12-24T07:00:00Z"), (second, "2026-12-24T08:00:00Z")):
            (records / name).mkdir(parents=True)
            (records / name / "record.toml").write_text(f'name = "{name}"\nrecorded = "{stamp}"\n')
        assert datasheet.newest_record(records) == second
    with pytest.raises(datasheet.RecordError, match="no record"):
        datasheet.newest_record(tmp_path / "empty")


def test_configuration_of_a_run_folder():
    assert datasheet.config_name("build/signoff/illstair") == "illstair"
    assert datasheet.config_name("build/signoff/illstair.sim.logic") == "illstair"
    assert datasheet.config_name("build/signoff/ramp_buf") == "ramp_buf"
