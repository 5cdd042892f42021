import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import power  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
LEVELS = {"vrl_v": 0.400, "vrh_v": 1.424, "vcl_v": 1.392, "vfl_v": 0.8451, "vfh_v": 0.9789}


def branches(buffers_a, dac_a, column_a, bank_a, bias_v=0.8):
    """Currents as ngspice reports them, negative out of each source, with the total supply
    current that the blocks and the three bias branches draw."""
    bias_a = 3 * (power.BIAS_A + (VDD - bias_v) / power.BIAS_OHM)
    found = {"i_vbuf_dd": -buffers_a, "i_vdac_dd": -dac_a, "i_vcol_dd": -column_a, "i_vbank_dd": -bank_a,
             "v_ibias_bc": bias_v, "v_ibias_bf": bias_v, "v_ibias_cmp": bias_v,
             "i_vdd": -(buffers_a + dac_a + column_a + bank_a + bias_a),
             # 64 uA down the coarse string, 20 uA down the fine one, none into the clamp
             "i_vrh_src": -64e-6, "i_vrl_src": 64e-6, "i_vfh_src": -20e-6, "i_vfl_src": 20e-6,
             "i_vcl_src": 0.0}
    return found


def test_split_gives_each_block_its_branch():
    blocks = power.split(branches(1.5e-3, 1e-6, 50e-6, 2e-6), VDD, LEVELS)
    bias = power.BIAS_A + 1.0 / power.BIAS_OHM
    assert blocks["buffers"] == pytest.approx(VDD * (1.5e-3 + 2 * bias))
    assert blocks["column"] == pytest.approx(VDD * (50e-6 + bias))
    assert blocks["strings"] == pytest.approx(VDD * 1e-6 + 1.024 * 64e-6 + (0.9789 - 0.8451) * 20e-6)
    assert blocks["bank"] == pytest.approx(VDD * 2e-6)


def test_split_keeps_unequal_blocks_apart_in_either_order():
    one = power.split(branches(1.5e-3, 1e-6, 50e-6, 0.0), VDD, LEVELS)
    two = power.split(branches(50e-6, 1e-6, 1.5e-3, 0.0), VDD, LEVELS)
    assert one["buffers"] > 10 * one["column"]
    assert two["column"] > 10 * two["buffers"]


def test_split_rejects_blocks_that_miss_the_supply_total():
    found = branches(1.5e-3, 1e-6, 50e-6, 0.0)
    found["i_vdd"] *= 1.02
    with pytest.raises(power.PowerError):
        power.split(found, VDD, LEVELS)


def test_sta_power_reads_total_and_annotation():
    watts, share = power.sta_power((CASES / "logic_power_ok.log").read_text())
    assert watts == pytest.approx(6.283891e-4)
    assert share == pytest.approx(1.0)


def test_sta_power_share_counts_unannotated_pins():
    text = (CASES / "logic_power_ok.log").read_text().replace("unannotated     0", "unannotated  2434")
    assert power.sta_power(text)[1] == pytest.approx(0.5)


def test_sta_power_rejects_a_missing_report():
    text = (CASES / "logic_power_ok.log").read_text()
    with pytest.raises(power.PowerError):
        power.sta_power(text.replace("Total ", "Sum "))
    with pytest.raises(power.PowerError):
        power.sta_power(text.replace("vcd          2434", ""))
    with pytest.raises(power.PowerError):
        power.sta_power(text.replace("vcd          2434", "vcd          0"))
