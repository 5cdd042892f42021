import pytest

import conversion
import spice_run


def test_code_error_on_a_code_edge():
    assert conversion.code_error(254, 0.655) == pytest.approx(0.5)
    assert conversion.code_error(255, 0.655) == pytest.approx(0.5)


def test_code_error_off_the_edge():
    assert conversion.code_error(255, 0.6554) == pytest.approx(0.1, abs=1e-9)
    assert conversion.code_error(250, 0.655) == pytest.approx(4.5)
    assert conversion.code_error(260, 0.655) == pytest.approx(5.5)


def test_correction_and_clamp():
    assert conversion.correct(7, 46) == 254
    assert conversion.correct(8, 16) == 256
    assert conversion.correct(16, 16) == 512
    assert conversion.correct(0, 3) == 0
    assert conversion.correct(31, 63) == 1023


def test_bits_most_significant_first():
    assert conversion.bits([1.8, 0.0, 0.0], 1.8) == 4
    assert conversion.bits([0.0, 0.0, 1.8], 1.8) == 1
    assert conversion.bits([0.01, 1.79, 1.8], 1.8) == 3


def test_bits_refuses_a_mid_level():
    with pytest.raises(ValueError):
        conversion.bits([1.8, 0.9], 1.8)


def test_analog_power_counts_supply_and_references():
    found = {"i_vdd": -1e-3, "i_vrh_src": -64e-6, "i_vrl_src": 64e-6, "i_vfl_src": 20e-6,
             "i_vfh_src": -20e-6, "i_vcl_src": 0.0}
    levels = conversion.reference_levels()
    expected = 1.8e-3 + 64e-6 * (levels["vrh_v"] - levels["vrl_v"]) + \
        20e-6 * (levels["vfh_v"] - levels["vfl_v"])
    assert conversion.analog_power(found, 1.8) == pytest.approx(expected)


def test_figures_read_and_errors_void():
    text = "vin_held = 0.655\nnoise\nd0_v = 1.8\n"
    assert spice_run.figures(text) == {"vin_held": 0.655, "d0_v": 1.8}
    with pytest.raises(spice_run.SpiceError):
        spice_run.figures("Error: measure vin_held failed\nvin_held = 0.655\n")


def test_missing_figure_fails():
    with pytest.raises(spice_run.SpiceError):
        spice_run.need({"vin_held": 0.6}, ["vin_held", "valid_v"])
    with pytest.raises(spice_run.SpiceError):
        spice_run.need({}, ["vin_held"])


def test_unknown_corner_fails():
    with pytest.raises(spice_run.SpiceError):
        spice_run.corner("nokit")


def test_header_names_the_corner():
    text = spice_run.kit_header(spice_run.corner("ss_m20"))
    assert ".temp -20" in text
    assert ".param vdd=1.7" in text
    assert "parameters_fet_ss.spice" in text
    assert "res_high__cap_high.spice" in text
