import re
import tomllib
from pathlib import Path

import pytest

from benches import common, drift, sensed_gm, sensor_transfer

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def instances(path, name):
    text = drift.netlist_text(path)
    lines = drift.netlist_lines(text[text.index(f".subckt {name} "):])
    body = lines[1:lines.index(f".ends {name}")]
    return {line.split()[0]: line.split()[1:] for line in body}


def figures(**changes):
    values = {"trip_below_mv": 0.3, "diff_below_mv": -0.4, "diff_above_mv": 0.8, "m1_gm_below_ms": 50.0,
              "m1_gm_above_ms": 52.0, "trip_below_mv_chop": -0.6, "diff_below_mv_chop": 0.5,
              "diff_above_mv_chop": -0.3, "m1_gm_below_ms_chop": 54.0, "m1_gm_above_ms_chop": 56.0}
    values.update(changes)
    return values


def test_probe_top_wired_as_the_top():
    top = instances(ROOT / "circuits" / "narrowgm.spice", "narrowgm")
    probe = instances(ROOT / "benches" / "tb_sensed_gm.sp", "narrowgm_probe")
    assert probe.pop("vprobe") == ["node_a_probe", "node_a", "dc", "{vtrip}"]
    assert probe.pop("xcmp") == ["node_a_probe"] + top.pop("xcmp")[1:]
    assert probe == top


def test_control_keeps_its_vectors_and_reads_every_m1_device():
    devices = drift.core_devices(CASES / "sensor_core_extracted.spice", sensor_transfer.ROLES)
    lines = sensed_gm.control(devices, 0.6)
    first_analysis = next(index for index, line in enumerate(lines) if line.startswith("tran"))
    made_first = {line.split()[1] for line in lines[:first_analysis] if line.startswith("let ")}
    for suffix in ("", "_chop"):
        assert {f"trip_below{suffix}", f"diff_below{suffix}", f"diff_above{suffix}", f"gm_below{suffix}",
                f"gm_above{suffix}"} <= made_first
    assert {"low", "high", "middle"} <= made_first

    text = "\n".join(lines)
    for device in devices["m1"]:
        assert text.count(f"{device}[gm]") == 4
    assert text.count("alterparam vtrip = $&middle") == 2
    assert lines.count("alterparam chop = 1") == 2
    blocks = [line for line in lines if line.startswith(("if ", "while ", "repeat "))]
    assert len(blocks) == lines.count("end")


def test_interpolation_at_the_mean_of_the_trips():
    # chop low: trip at 20 + 0.3 / 1.2 = 20.25; chop high: trip at 22 + 0.6 / 0.8 = 22.75; mean 21.5
    gm, trips = sensed_gm.interpolate(figures(), (20, 22))
    assert trips == pytest.approx([20.25, 22.75])
    assert gm == pytest.approx(53.0)


def test_interpolation_in_both_orders():
    gm, trips = sensed_gm.interpolate(figures(), (22, 20))
    assert trips == pytest.approx([22.25, 20.75])
    # gm 50 at 22, 52 at 23, 54 at 20, 56 at 21: 21.5 lies half way from 21 to 22
    assert gm == pytest.approx(53.0)


@pytest.mark.parametrize("below, diff_above", [(0.3, -0.2), (-0.2, 0.8), (0.3, -0.4), (1.3, 0.8)])
def test_trips_that_do_not_bracket_fail(below, diff_above):
    with pytest.raises(common.BenchError, match="do not bracket"):
        sensed_gm.interpolate(figures(trip_below_mv=below, diff_above_mv=diff_above), (20, 22))


def test_chopped_trips_of_the_unchopped_sign_fail():
    with pytest.raises(common.BenchError, match="chop 1"):
        sensed_gm.interpolate(figures(trip_below_mv_chop=0.6), (20, 22))


def test_trip_at_the_edge_of_the_search_fails():
    with pytest.raises(common.BenchError, match="edge"):
        sensed_gm.interpolate(figures(trip_below_mv=1.99), (20, 22))


def test_figure_missing_fails():
    log = "\n".join(f"{name} = 1.5" for name in sensed_gm.FIGURES)
    assert sensed_gm.read_figures(log)["diff_above_mv_chop"] == 1.5
    with pytest.raises(common.BenchError, match="no diff_above_mv_chop"):
        sensed_gm.read_figures(log.replace("diff_above_mv_chop = 1.5", ""))


def test_offset_bench_prints_every_figure_its_rows_read():
    deck = (ROOT / "benches" / "strongarm_offset.sp").read_text()
    limits = tomllib.loads((ROOT / "signoff" / "narrowgm.limits.toml").read_text())
    corners = {corner["name"] for corner in limits["corner"]}
    rows = [row for row in tomllib.loads((ROOT / "signoff" / "narrowgm.toml").read_text())["spec"]
            if row["figure"].startswith("strongarm_offset.")]
    offset_rows = [row for row in rows if row["figure"] in ("strongarm_offset.offset_mv",
                                                             "strongarm_offset.offset_low_cm_mv")]
    raw_rows = [row for row in rows if "_phase" in row["figure"]]
    assert len(offset_rows) == 10 and len(raw_rows) == 4
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        assert re.search(rf'^\s*echo "{name} = ', deck, flags=re.M), name
        assert set(row.get("corners", corners)) <= corners
    assert {row["corners"][0] for row in offset_rows} == corners
    for row in offset_rows:
        assert row["samples"] == 10 and len(row["corners"]) == 1 and row["reason"]
    for row in raw_rows:
        assert row["samples"] == 10 and set(row["corners"]) == corners and row["reason"]
