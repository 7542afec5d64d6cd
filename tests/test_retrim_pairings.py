from pathlib import Path

import pytest

from benches import common, retrim_pairings


@pytest.mark.parametrize("name, inside", [
    ("lv_cold", (1.18, 60.0)), ("lv_hot", (1.18, 25.0)), ("hv_cold", (1.22, 60.0)), ("hv_hot", (1.22, 25.0)),
])
def test_points_the_rule_allows(name, inside):
    vdd, temp = retrim_pairings.PAIRINGS[name]
    points = retrim_pairings.held_points(name)
    assert points["dv"] == (inside[0], temp)
    assert points["dt"] == (vdd, inside[1])
    assert points["dvdt"] == inside
    assert points["dv_tspan"] == (inside[0], 125.0 if temp < 0 else -40.0)


def test_every_other_pairing_is_held():
    for name in retrim_pairings.PAIRINGS:
        points = retrim_pairings.held_points(name)
        others = [point for point in points if not retrim_pairings.within_rule(name, point)]
        assert sorted(others) == sorted({"dv_tspan"} | set(retrim_pairings.PAIRINGS) - {name})
        assert len(points) == 7


def test_supply_step_keeps_the_supply_within_the_rule():
    steps = [point for point in retrim_pairings.held_points("lv_hot")
             if retrim_pairings.within_supply_step("lv_hot", point)]
    assert sorted(steps) == ["dt", "dv", "dv_tspan", "dvdt", "lv_cold"]


def test_control_trims_at_each_pairing_and_holds_the_code():
    here = common.Corner("tt", 1.2, 27, 20e-6, Path("run"), "", "", "")
    lines = retrim_pairings.control(here)
    for name, (vdd, temp) in retrim_pairings.PAIRINGS.items():
        assert f"echo trimmed_{name} $&code" in lines
        assert lines.count(f"alterparam code = $&held_{name}") == 8
    assert lines.count("sp lin 199 0.1g 10g") == 32
    assert lines.index("let held_hv_hot = 0") < lines.index("reset")


def test_worst_keeps_the_sign():
    assert retrim_pairings.worst([0.3, -0.7, 0.5]) == -0.7
