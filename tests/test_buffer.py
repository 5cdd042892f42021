import math
from pathlib import Path

import numpy as np
import pytest

import buffer

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
LSB = 1e-3


def first_order(t, start, initial, final, tau):
    after = t >= start
    v = np.full_like(t, initial)
    v[after] = final + (initial - final) * np.exp(-(t[after] - start) / tau)
    return v


def two_pole_loop(freq, gain, pole1, pole2):
    s = 2j * np.pi * freq
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def two_pole_margin(gain, pole1, pole2):
    crossing = 1.0
    for _ in range(200):
        magnitude = gain / math.sqrt((1 + (crossing / pole1) ** 2) * (1 + (crossing / pole2) ** 2))
        crossing *= magnitude ** 0.5
    return 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))


def fine_record(tau_down, tau_up):
    t = np.arange(0, 1100 * NS, 0.02 * NS)
    marker = np.interp(t, [699.9 * NS, 700.1 * NS, 899.9 * NS, 900.1 * NS], [1.0, 0.0, 0.0, 1.0])
    v = 0.912 + np.zeros_like(t)
    down = (t >= 700 * NS) & (t < 900 * NS)
    v[down] = 0.912 - LSB + LSB * np.exp(-(t[down] - 700 * NS) / tau_down)
    up = t >= 900 * NS
    v[up] = 0.912 - LSB * np.exp(-(t[up] - 900 * NS) / tau_up)
    return np.column_stack((t, marker, v))


def coarse_record(tau, sign=1.0, edge=200 * NS):
    t = np.arange(0, 400 * NS, 0.02 * NS)
    marker = np.interp(t, [edge - 0.1 * NS, edge + 0.1 * NS], [1.0, 0.0])
    diff = np.full_like(t, 0.01 + 32 * LSB)
    after = t >= edge
    diff[after] = 0.01 + sign * 32 * LSB * np.exp(-(t[after] - edge) / tau)
    return np.column_stack((t, marker, diff))


def test_settle_time_rising_first_order():
    t = np.linspace(0, 60 * NS, 30001)
    v = first_order(t, 0.0, 0.0, 1.0, 2 * NS)
    assert buffer.settle_time(t, v, 1.0, 0.01) == pytest.approx(2 * NS * math.log(100), rel=1e-3)


def test_settle_time_falling_first_order():
    t = np.linspace(0, 60 * NS, 30001)
    v = first_order(t, 0.0, 1.0, 0.0, 5 * NS)
    assert buffer.settle_time(t, v, 0.0, 0.25) == pytest.approx(5 * NS * math.log(4), rel=1e-3)


def test_settle_time_counts_from_first_sample():
    t = np.linspace(10 * NS, 70 * NS, 30001)
    v = first_order(t, 10 * NS, 0.0, 1.0, 2 * NS)
    assert buffer.settle_time(t, v, 1.0, 0.01) == pytest.approx(2 * NS * math.log(100), rel=1e-3)


def test_settle_time_unsettled_raises():
    t = np.linspace(0, 10 * NS, 101)
    v = first_order(t, 0.0, 0.0, 1.0, 5 * NS)
    with pytest.raises(buffer.MeasurementError):
        buffer.settle_time(t, v, 1.0, 0.01)


@pytest.mark.parametrize("tau_down, tau_up", [(2 * NS, 3 * NS), (3 * NS, 2 * NS)])
def test_fine_settling_takes_the_slower_step(tau_down, tau_up):
    record = fine_record(tau_down, tau_up)
    expected = max(tau_down, tau_up) * math.log(4)
    assert buffer.fine_settling(record, 0.25 * LSB) == pytest.approx(expected, abs=0.05 * NS)


def test_fine_settling_needs_both_steps():
    record = fine_record(2 * NS, 2 * NS)
    record[:, 1] = np.interp(record[:, 0], [699.9 * NS, 700.1 * NS], [1.0, 0.0])
    with pytest.raises(buffer.MeasurementError):
        buffer.fine_settling(record, 0.25 * LSB)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_coarse_residual_at_the_hold_instant(sign):
    tau = 4 * NS
    expected = 32 * math.exp(-20 / 4)
    assert buffer.coarse_residual(coarse_record(tau, sign)) == pytest.approx(expected, rel=2e-3)


def test_coarse_residual_scales_with_tau():
    slow = buffer.coarse_residual(coarse_record(5 * NS))
    fast = buffer.coarse_residual(coarse_record(2.5 * NS))
    assert slow == pytest.approx(32 * math.exp(-20 / 5), rel=2e-3)
    assert fast == pytest.approx(32 * math.exp(-20 / 2.5), rel=2e-3)


def test_coarse_residual_follows_the_select_edge():
    record = coarse_record(4 * NS, edge=60 * NS)
    assert buffer.coarse_residual(record) == pytest.approx(32 * math.exp(-20 / 4), rel=2e-3)


def test_coarse_residual_needs_one_edge():
    record = coarse_record(4 * NS)
    record[:, 1] = 1.0
    with pytest.raises(buffer.MeasurementError):
        buffer.coarse_residual(record)


def test_phase_margin_two_pole_loop():
    freq = np.logspace(3, 10, 701)
    loop = two_pole_loop(freq, 1000.0, 1e5, 1e8)
    expected = two_pole_margin(1000.0, 1e5, 1e8)
    assert 45 < expected < 60
    assert buffer.phase_margin(freq, loop) == pytest.approx(expected, abs=0.2)


def test_phase_margin_crossing_between_points():
    freq = np.logspace(3, 10, 15)
    loop = two_pole_loop(freq, 1000.0, 1e5, 2e8)
    expected = two_pole_margin(1000.0, 1e5, 2e8)
    assert buffer.phase_margin(freq, loop) == pytest.approx(expected, abs=1.5)


def test_phase_margin_lower_for_closer_pole():
    freq = np.logspace(3, 10, 701)
    wide = buffer.phase_margin(freq, two_pole_loop(freq, 1000.0, 1e5, 2e8))
    close = buffer.phase_margin(freq, two_pole_loop(freq, 1000.0, 1e5, 5e7))
    assert wide > close + 10


def test_phase_margin_without_crossing_raises():
    freq = np.logspace(3, 6, 31)
    with pytest.raises(buffer.MeasurementError):
        buffer.phase_margin(freq, two_pole_loop(freq, 1000.0, 1e9, 1e10))
    with pytest.raises(buffer.MeasurementError):
        buffer.phase_margin(freq, two_pole_loop(freq, 0.5, 1e5, 1e8))


def test_load_columns_missing(tmp_path):
    with pytest.raises(buffer.MeasurementError):
        buffer.load_columns(tmp_path / "buffer_fine.txt", 3)


def test_load_columns_empty(tmp_path):
    path = tmp_path / "buffer_fine.txt"
    path.write_text("")
    with pytest.raises(buffer.MeasurementError):
        buffer.load_columns(path, 3)


def test_load_columns_garbled():
    with pytest.raises(buffer.MeasurementError):
        buffer.load_columns(CASES / "buffer_garbled.txt", 3)


def test_load_columns_wrong_width():
    with pytest.raises(buffer.MeasurementError):
        buffer.load_columns(CASES / "buffer_two_columns.txt", 3)


def write_run(folder, skip=None, record="fine"):
    (folder / "run.log").write_text(f"ramp buffers joined by the bank\nstep record: {record}\n")
    freq = np.logspace(4, 9, 251)
    files = {
        "buffer_fine.txt": fine_record(2 * NS, 3 * NS),
        "buffer_coarse.txt": coarse_record(4 * NS),
        "buffer_loop10.txt": two_pole_loop(freq, 1000.0, 1e5, 2e8),
        "buffer_loop19.txt": two_pole_loop(freq, 1000.0, 1e5, 5e7),
    }
    for name, data in files.items():
        if name == skip:
            continue
        if np.iscomplexobj(data):
            data = np.column_stack((freq, data.real, data.imag))
        np.savetxt(folder / name, data)


def test_main_fine_run_prints_settling_and_margins(tmp_path, capsys):
    write_run(tmp_path)
    assert buffer.main(tmp_path) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert "coarse_residual_lsb" not in figures
    assert float(figures["settle_ns"]) == pytest.approx(3 * math.log(4), abs=0.05)
    assert float(figures["settle_005_ns"]) == pytest.approx(3 * math.log(20), abs=0.05)
    assert float(figures["phase_margin"]) == pytest.approx(two_pole_margin(1000.0, 1e5, 2e8), abs=0.3)
    assert float(figures["phase_margin_19p"]) == pytest.approx(two_pole_margin(1000.0, 1e5, 5e7), abs=0.3)


@pytest.mark.parametrize("record, name", [("fine", "buffer_fine.txt"), ("fine", "buffer_loop10.txt"),
                                          ("fine", "buffer_loop19.txt"), ("coarse", "buffer_coarse.txt"),
                                          ("none", "buffer_loop10.txt")])
def test_main_fails_quietly_on_a_missing_file(tmp_path, capsys, record, name):
    write_run(tmp_path, skip=name, record=record)
    assert buffer.main(tmp_path) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert name in captured.err


def test_main_fails_on_a_garbled_file(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "buffer_loop10.txt").write_text((CASES / "buffer_garbled.txt").read_text())
    assert buffer.main(tmp_path) == 1
    assert capsys.readouterr().out == ""


def test_main_loop_alone_prints_the_margins(tmp_path, capsys):
    write_run(tmp_path, skip="buffer_fine.txt", record="none")
    (tmp_path / "buffer_coarse.txt").unlink()
    assert buffer.main(tmp_path) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert sorted(figures) == ["phase_margin", "phase_margin_19p"]
    assert float(figures["phase_margin"]) == pytest.approx(two_pole_margin(1000.0, 1e5, 2e8), abs=0.3)


def test_main_coarse_step_alone(tmp_path, capsys):
    write_run(tmp_path, skip="buffer_fine.txt", record="coarse")
    assert buffer.main(tmp_path) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert "settle_ns" not in figures
    assert float(figures["coarse_residual_lsb"]) == pytest.approx(32 * math.exp(-20 / 4), rel=2e-3)


def test_main_fails_without_the_log(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "run.log").unlink()
    assert buffer.main(tmp_path) == 1
    assert "run.log" in capsys.readouterr().err


def test_step_record_garbled_log():
    with pytest.raises(buffer.MeasurementError):
        buffer.step_record(CASES / "buffer_record_garbled.log")


def test_step_record_unknown_kind(tmp_path):
    (tmp_path / "run.log").write_text("step record: both\n")
    with pytest.raises(buffer.MeasurementError):
        buffer.step_record(tmp_path / "run.log")
