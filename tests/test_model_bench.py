from pathlib import Path

import pytest

from benches import common, drift, model

CASES = Path(__file__).resolve().parent / "cases"


def test_roles_extracted():
    devices = drift.core_devices(CASES / "drift_core_extracted.spice", model.ROLES, least=1)
    assert len(devices["m1"]) == 16
    assert devices["mirror"] == ["@n.xdut.xcore.x41.nsg13_lv_nmos"]
    assert "@n.xdut.xcore.x13.nsg13_lv_nmos" in devices["cascode"]
    assert not set(devices["m1"]) & set(devices["cascode"])


def test_rows_read():
    log = "top_point 4 1 2\nother 1 2 3\ntop_point 20 3 4\n"
    rows = model.read_rows(log, "top_point", ("code", "i1", "gm"))
    assert rows == [{"code": 4.0, "i1": 1.0, "gm": 2.0}, {"code": 20.0, "i1": 3.0, "gm": 4.0}]


@pytest.mark.parametrize("log", ["top_point 4 1\n", "top_point 4 1 nan?\n", "top_point 4 1 2 3\n"])
def test_rows_garbled(log):
    with pytest.raises(common.BenchError):
        model.read_rows(log, "top_point", ("code", "i1", "gm"))


def test_model_card():
    card = model.model_card({"beta": 0.527, "tref": 125})
    assert card == ".model narrowgm_fit narrowgm_lna beta=0.527 tref=125"


def test_lines_in_overdrive():
    value, slope = model.lines_in_overdrive([-0.1, 0.0, 0.1], [0.9, 1.0, 1.1])
    assert value == pytest.approx(1.0) and slope == pytest.approx(1.0)


def sense_log(values):
    return "".join(f"sense_at {code} {value}\n" for code, value in enumerate(values))


def test_sense_code():
    # negative up to code 10, so the search keeps 10
    values = [-1.05e-3 + 1e-4 * code for code in range(64)]
    assert model.sense_code(sense_log(values)) == 10


@pytest.mark.parametrize("values", [[1e-3] * 64, [-1e-3] * 64, [-1e-3] * 63])
def test_sense_code_fails(values):
    with pytest.raises(common.BenchError):
        model.sense_code(sense_log(values))
