import shutil

import numpy as np
import pytest

from dacsmoothingfilter import coefficients, model

IDEAL = "tests/cases/model_ideal.txt"
CALIBRATION = "tests/cases/model_calibration.txt"

def test_icarus_present():
    assert shutil.which("iverilog") and shutil.which("vvp")


def test_step_follows_charge_equations(tmp_path):
    held = model.run("tb_step", IDEAL, tmp_path, ["vin=0.3", "clocks=60"])["held"]
    _, _, v3 = coefficients.charge_equations(np.full(58, 0.3), 5 / 16, 5 / 32)
    # the first two held samples precede V3[1]
    assert held[:2] == [0.0, 0.0]
    assert np.max(np.abs(np.array(held[2:]) - v3)) < 1e-6


@pytest.mark.parametrize("offsets", [(4e-3, 0.0, 0.0), (0.0, 4e-3, -1e-3), (-1e-3, 2e-3, 6e-3)])
def test_offsets_reach_output(tmp_path, offsets):
    vos1, vos2, vos3 = offsets
    plusargs = ["vin=0", "clocks=400", f"vos1={vos1}", f"vos2={vos2}", f"vos3={vos3}"]
    held = model.run("tb_step", IDEAL, tmp_path, plusargs)["held"]
    assert held[-1] == pytest.approx(vos1 + (vos2 + vos3) / 2, abs=1e-7)


def rule_code(table, output, threshold):
    """The search keeps a trial bit while comp is low, unswapped and then swapped."""
    codes = []
    for keep in (lambda vout: vout <= threshold, lambda vout: -vout > threshold):
        code = 0
        for bit in (16, 8, 4, 2, 1):
            if keep(output + table[code | bit]):
                code |= bit
        codes.append(code)
    return (codes[0] + codes[1] + 1) // 2


@pytest.mark.parametrize("vos3, expected", [(5e-3, 13), (-7e-3, 18)])
def test_calibration_ends_on_rule_code(tmp_path, vos3, expected):
    table = [(code - 15.5) * 1.2e-3 for code in range(32)]
    figures = model.run("tb_calibration", CALIBRATION, tmp_path, [f"vos3={vos3}"])
    assert rule_code(table, vos3 / 2, 1e-3) == expected
    assert figures["final_code"] == [expected]
    # the filter is still ringing from the enable edge by 0.3% when codes 15 and 16 are read
    assert figures["untrimmed_mv"][0] == pytest.approx(1e3 * vos3 / 2, rel=0.01)
    assert figures["done_us"][0] == pytest.approx(8.5, abs=0.1)


def test_missing_parameter_fails(tmp_path):
    lines = [line for line in open(IDEAL) if not line.startswith("kick3 ")]
    params = tmp_path / "missing.txt"
    params.write_text("".join(lines))
    with pytest.raises(RuntimeError, match="kick3"):
        model.run("tb_step", params, tmp_path / "run")


def test_unknown_parameter_fails(tmp_path):
    params = tmp_path / "unknown.txt"
    params.write_text(open(IDEAL).read() + "gain4 1000\n")
    with pytest.raises(RuntimeError, match="gain4"):
        model.run("tb_step", params, tmp_path / "run")
