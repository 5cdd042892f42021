import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def test_ideal_transfer_has_no_dnl_or_inl():
    levels, step = model.sweep_levels(8)
    codes = [min(max(math.floor((vs - 0.400) / 1e-3), 0), 1023) for vs in levels]
    rows, dnl, inl = model.linearity(codes, step)
    assert len(rows) == 1022
    assert dnl == pytest.approx(0.0, abs=1e-9)
    assert inl == pytest.approx(0.0, abs=1e-9)


def test_a_wide_code_and_its_narrow_neighbour():
    levels, step = model.sweep_levels(8)
    codes = [min(max(math.floor((vs - 0.400) / 1e-3), 0), 1023) for vs in levels]
    # code 500 takes the lower half of code 501: widths 1.5 and 0.5
    codes = [500 if code == 501 and (vs - 0.400) / 1e-3 - 501 < 0.5 else code for code, vs in zip(codes, levels)]
    rows, dnl, inl = model.linearity(codes, step)
    by_code = {row[0]: row for row in rows}
    assert by_code[500][1] == pytest.approx(1.5)
    assert by_code[500][2] == pytest.approx(0.5, abs=1e-3)
    assert by_code[501][2] == pytest.approx(-0.5, abs=1e-3)
    assert by_code[501][3] == pytest.approx(0.5, abs=1e-3)
    assert by_code[502][3] == pytest.approx(0.0, abs=1e-3)
    assert dnl == pytest.approx(0.5, abs=1e-3)
    assert inl == pytest.approx(0.5, abs=1e-3)


def test_linearity_in_either_order_of_the_sweep():
    levels, step = model.sweep_levels(8)
    codes = [min(max(math.floor((vs - 0.400) / 1e-3), 0), 1023) for vs in levels]
    codes = [300 if code == 301 else code for code in codes]
    forward = model.linearity(codes, step)
    backward = model.linearity(list(reversed(codes)), step)
    assert forward[1] == pytest.approx(backward[1])
    assert forward[1] == pytest.approx(1.0, abs=2e-3)


def test_a_sweep_short_of_the_end_codes_fails():
    with pytest.raises(model.ModelError):
        model.linearity([5, 6, 7], 1e-4)
    with pytest.raises(model.ModelError):
        model.linearity([0, 1024], 1e-4)


def test_code_error_of_the_boundary_row():
    assert model.code_error(257, 0.657) == pytest.approx(0.5)
    assert model.code_error(255, 0.657) == pytest.approx(1.5)
    assert len(model.boundary_levels()) == 62
    assert model.boundary_levels()[0] == pytest.approx(0.431)
    assert model.boundary_levels()[-1] == pytest.approx(1.393)


def test_comparator_offset_takes_the_sign_of_vs_less_vr():
    params = model.comparator_params({"resolution_lsb": 0.05, "trip_offset_uv": -37.0,
                                      "strobe_ns": 14.2, "out_ns": 16.6})
    assert params["cmp_offset"] == pytest.approx(37e-6)
    assert params["cmp_resolution"] == pytest.approx(50e-6)
    assert params["cmp_delay_ns"] == pytest.approx(2.4)
    with pytest.raises(model.ModelError):
        model.comparator_params({"resolution_lsb": 0.05, "trip_offset_uv": 1.0, "strobe_ns": 16.0, "out_ns": 14.0})
    with pytest.raises(Exception):
        model.comparator_params({"resolution_lsb": 0.05})


def test_pedestal_points_ascend_whatever_order_they_came_in():
    found = {30: {"rampc_pre": 1.36, "held_lsb": -0.2}, 2: {"rampc_pre": 0.464, "held_lsb": 0.6}}
    params = model.pedestal_params(found)
    assert params["hold_pedestal_at_0"] == pytest.approx(0.464)
    assert params["hold_pedestal_0"] == pytest.approx(0.6e-3)
    assert params["hold_pedestal_1"] == pytest.approx(-0.2e-3)


def test_parameter_files():
    params = model.read_params((CASES / "model_params_shifted.txt").read_text())
    assert params == {"coarse_tap_16": 0.9125, "cmp_offset": 0.0002, "alpha": 1.0}
    with pytest.raises(model.ModelError):
        model.read_params((CASES / "model_params_garbled.txt").read_text())


@needs_icarus
def test_ideal_model_codes_are_the_floor_of_the_level(tmp_path):
    params = tmp_path / "ideal.txt"
    params.write_text("# ideal\n")
    levels = [0.3995, 0.4004, 0.6555, 0.9115, 0.9125, 1.2345, 1.4235, 1.4250]
    rows = model.run_model(params, levels, tmp_path, "ideal", "icarus")
    assert [row[3] for row in rows] == [0, 0, 255, 511, 512, 834, 1023, 1023]
    assert [row[0] for row in rows] == pytest.approx(levels, abs=1e-9)


@needs_icarus
def test_model_follows_its_parameters(tmp_path):
    # T(16) 0.5 mV high and a 0.2 mV comparator offset. 0.9126 V stays below T(16) + 0.2 mV and
    # the fine ramp from T(15) reads it as 512; 0.9133 V trips at T(16) and reads 0.6 mV above
    # it, so 512 where the ideal code is 513
    levels = [0.9126, 0.9133, 0.6555]
    rows = model.run_model(CASES / "model_params_shifted.txt", levels, tmp_path, "shifted", "icarus")
    assert [(row[1], row[3]) for row in rows] == [(15, 512), (16, 512), (7, 255)]


@needs_icarus
def test_an_unknown_parameter_stops_the_model(tmp_path):
    with pytest.raises(model.ModelError, match="unknown parameter"):
        model.run_model(CASES / "model_params_unknown.txt", [0.9], tmp_path, "unknown", "icarus")


@needs_icarus
@pytest.mark.skipif(shutil.which("verilator") is None, reason="verilator is not installed")
def test_both_simulators_give_the_same_codes(tmp_path):
    levels = [0.4312, 0.6559, 0.9121, 0.9133, 1.3931]
    icarus = model.run_model(CASES / "model_params_shifted.txt", levels, tmp_path / "icarus", "both", "icarus")
    verilator = model.run_model(CASES / "model_params_shifted.txt", levels, tmp_path / "verilator", "both", "verilator")
    assert icarus == verilator
