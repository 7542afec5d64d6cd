from pathlib import Path

import pytest

from benches import common, drift, sensor_transfer

CASES = Path(__file__).resolve().parent / "cases"


def devices_of(name):
    return drift.core_devices(CASES / name, sensor_transfer.ROLES)


def test_schematic_form():
    devices = devices_of("sensor_core_schematic.spice")
    for role in ("m1", "ma", "mb", "mac", "mbc"):
        assert devices[role] == [f"@n.xdut.xcore.x{role}_{k}.nsg13_lv_nmos" for k in range(1, 9)]


def test_extracted_form():
    devices = devices_of("sensor_core_extracted.spice")
    assert all(len(found) == 8 for found in devices.values())

    # fingers 0, 6, 12 ... are m1, and the odd ones carry drain and source swapped
    assert devices["m1"][:2] == ["@n.xdut.xcore.x0.nsg13_lv_nmos", "@n.xdut.xcore.x6.nsg13_lv_nmos"]
    assert devices["ma"][1] == "@n.xdut.xcore.x8.nsg13_lv_nmos"
    assert devices["mac"][:2] == ["@n.xdut.xcore.x4.nsg13_lv_nmos", "@n.xdut.xcore.x10.nsg13_lv_nmos"]
    assert devices["mbc"][-1] == "@n.xdut.xcore.x47.nsg13_lv_nmos"

    # the m2 fingers, the mirror and the dummies on da and db belong to no group
    everything = sum(devices.values(), [])
    assert len(set(everything)) == 40
    for name in ("x1.", "x7.", "x48.", "x49.", "x50."):
        assert not any(f".{name}" in device for device in everything)


@pytest.mark.parametrize("drop, role", [("drain_b vcas db", "mbc"), ("vss gate_a da", "ma")])
def test_missing_group_fails(tmp_path, drop, role):
    kept = [line for line in (CASES / "sensor_core_extracted.spice").read_text().splitlines()
            if drop not in line]
    netlist = tmp_path / "core.spice"
    netlist.write_text("\n".join(kept) + "\n")
    with pytest.raises(common.BenchError, match=f"fewer than 8 instances found for {role}"):
        drift.core_devices(netlist, sensor_transfer.ROLES)


def test_cascode_on_the_wrong_drain_is_no_replica_cascode(tmp_path):
    text = (CASES / "sensor_core_schematic.spice").read_text()
    netlist = tmp_path / "core.spice"
    netlist.write_text(text.replace("XMBC_3 drain_b vcas db", "XMBC_3 drain_b vcas d1"))
    with pytest.raises(common.BenchError, match="for mbc"):
        drift.core_devices(netlist, sensor_transfer.ROLES)


def test_drift_groups_unchanged_by_roles():
    devices = drift.inner_devices(CASES / "sensor_core_extracted.spice")
    assert list(devices) == ["m1", "ma", "mb"]
    assert devices["ma"] == devices_of("sensor_core_extracted.spice")["ma"]


def test_control_reads_every_device():
    devices = devices_of("sensor_core_extracted.spice")
    lines = sensor_transfer.control(devices)
    text = "\n".join(lines)
    for role in sensor_transfer.REPLICAS:
        for device in devices[role]:
            # at the crossing and at code 63, in each phase
            assert text.count(f"abs({device}[vds]) - abs({device}[vdss])") == 4
    for device in devices["m1"]:
        assert text.count(f"{device}[gm]") == 2
    assert "xdut.xcore.xma_" not in text
    blocks = [line for line in lines if line.startswith(("if ", "while "))]
    assert len(blocks) == lines.count("end")


def test_phases_read_opposite_nodes():
    first, second = sensor_transfer.PHASES
    assert first.chop == 0 and second.chop == 1
    assert first.gm_above == "v(xdut.node_a) - v(xdut.node_b)"
    assert second.gm_above == "v(xdut.node_b) - v(xdut.node_a)"
    text = "\n".join(sensor_transfer.control(devices_of("sensor_core_extracted.spice"), vdd=1.08))
    assert "alter vchop dc = 0" in text and "alter vchop dc = 1.08" in text
    assert "echo trimmed_code_chop = $&trimmed_chop" in text


def test_figure_missing_fails():
    log = "\n".join(f"{name} = 1.5" for name in sensor_transfer.PRINTED)
    assert sensor_transfer.read_figures(log)["mv_per_lsb"] == 1.5
    assert sensor_transfer.read_figures(log)["mv_per_lsb_chop"] == 1.5
    with pytest.raises(common.BenchError, match="no mv_per_lsb"):
        sensor_transfer.read_figures(log.replace("mv_per_lsb = 1.5", "mv_per_lsb = "))
    with pytest.raises(common.BenchError, match="no vbias_step_mv_chop"):
        sensor_transfer.read_figures(log.replace("vbias_step_mv_chop = 1.5", ""))


def test_every_phase_figure_has_a_chopped_twin():
    for name in sensor_transfer.PHASE_FIGURES:
        assert name in sensor_transfer.FIGURES and f"{name}_chop" in sensor_transfer.FIGURES
    assert "held_code" in sensor_transfer.FIGURES and "chop_settle_ns" in sensor_transfer.FIGURES


@pytest.mark.parametrize("first, second, held", [(20, 20, 20), (20, 21, 21), (21, 20, 21), (19, 22, 21), (16, 25, 21)])
def test_held_code_rounds_half_up(first, second, held):
    assert common.held_code(first, second) == held


def test_included_netlist(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{CASES / "sensor_core_extracted.spice"}"\n')
    assert drift.core_devices(cells, sensor_transfer.ROLES) == devices_of("sensor_core_extracted.spice")
