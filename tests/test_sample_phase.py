import pytest

import sample_phase
import spice_run


def test_residuals_in_lsb_with_sign():
    found = {"az1_diff": 0.5e-3, "az2_diff": -2.0e-3}
    result = sample_phase.residuals(found)
    assert result["az1_residual_lsb"] == pytest.approx(0.5)
    assert result["az2_residual_lsb"] == pytest.approx(-2.0)


def test_missing_read_fails():
    with pytest.raises(spice_run.SpiceError):
        sample_phase.residuals({"az1_diff": 1e-4})


def test_second_release_follows_the_logic():
    assert sample_phase.AZ2_RELEASE_NS > sample_phase.conversion.AZ_RELEASE_NS
