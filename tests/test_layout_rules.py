import pathlib

import klayout.db as db
import pytest

from measure import layout_rules
from measure.errors import MeasureError


def box(cell, layout, pair, left, bottom, right, top):
    cell.shapes(layout.layer(*pair)).insert(db.DBox(left, bottom, right, top))


def gate_finger(cell, layout, x, net):
    # one finger: poly over activ, poly up to a contact under a labelled metal1 pad
    box(cell, layout, layout_rules.ACTIV, x - 0.3, 0.0, x + 0.3, 2.5)
    box(cell, layout, layout_rules.GATPOLY, x - 0.065, -0.2, x + 0.065, 3.2)
    box(cell, layout, layout_rules.GATPOLY, x - 0.15, 2.9, x + 0.15, 3.2)
    box(cell, layout, layout_rules.CONT, x - 0.08, 2.97, x + 0.08, 3.13)
    box(cell, layout, (8, 0), x - 0.13, 2.92, x + 0.13, 3.18)
    cell.shapes(layout.layer(8, 0)).insert(db.DText(net, db.DTrans(db.DVector(x, 3.05))))


def fresh():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("core")


def write(tmp_path, layout, name="core.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return path


def centroid_layout(tmp_path, a_positions, b_positions):
    layout, top = fresh()
    for x in (-1.0, 1.0):
        gate_finger(top, layout, x, "gate")
    for x in a_positions:
        gate_finger(top, layout, x, "gate_a")
    for x in b_positions:
        gate_finger(top, layout, x, "gate_b")
    return write(tmp_path, layout)


def test_centroids_known_distance(tmp_path):
    path = centroid_layout(tmp_path, [-4.0, 4.0], [6.0])
    layout, top = layout_rules.load(path)
    distances = layout_rules.centroid_distances(layout, top)
    assert distances["gate_a"] == pytest.approx(0.0, abs=1e-3)
    assert distances["gate_b"] == pytest.approx(6.0, abs=1e-3)


def test_centroids_other_order(tmp_path):
    path = centroid_layout(tmp_path, [-2.0], [-4.0, 4.0])
    layout, top = layout_rules.load(path)
    distances = layout_rules.centroid_distances(layout, top)
    assert distances["gate_a"] == pytest.approx(2.0, abs=1e-3)
    assert distances["gate_b"] == pytest.approx(0.0, abs=1e-3)


def test_centroid_needs_every_net(tmp_path):
    path = centroid_layout(tmp_path, [-4.0, 4.0], [])
    layout, top = layout_rules.load(path)
    with pytest.raises(MeasureError, match="gate_b"):
        layout_rules.centroid_distances(layout, top)


def moment_layout(tmp_path, gate_positions, a_positions, b_positions):
    layout, top = fresh()
    for net, positions in (("gate", gate_positions), ("gate_a", a_positions), ("gate_b", b_positions)):
        for x in positions:
            gate_finger(top, layout, x, net)
    return write(tmp_path, layout)


# each gate is 0.13 um x 2.5 um, so its own second moment is (0.13 ** 2 + 2.5 ** 2) / 12
OWN = (0.13 ** 2 + 2.5 ** 2) / 12


def test_second_moment_known_answer(tmp_path):
    # m1 at -3, -1, 1, 3 has 5 + OWN; ma at -2, 2 has 4 + OWN; mb at -4, 0 has 8 + OWN
    path = moment_layout(tmp_path, [-3.0, -1.0, 1.0, 3.0], [-2.0, 2.0], [-4.0, 0.0])
    layout, top = layout_rules.load(path)
    differences = layout_rules.second_moment_differences(layout, top)
    assert differences["gate_a"] == pytest.approx(100 * 1 / (5 + OWN), abs=1e-3)
    assert differences["gate_b"] == pytest.approx(100 * 3 / (5 + OWN), abs=1e-3)


def test_second_moment_other_order(tmp_path):
    path = moment_layout(tmp_path, [-3.0, -1.0, 1.0, 3.0], [-4.0, 0.0], [-2.0, 2.0])
    layout, top = layout_rules.load(path)
    differences = layout_rules.second_moment_differences(layout, top)
    assert differences["gate_a"] == pytest.approx(100 * 3 / (5 + OWN), abs=1e-3)
    assert differences["gate_b"] == pytest.approx(100 * 1 / (5 + OWN), abs=1e-3)


def test_second_moment_equal_spread(tmp_path):
    # both replicas at +-sqrt(5) from the centroid match m1 exactly
    root = 5 ** 0.5
    path = moment_layout(tmp_path, [-3.0, -1.0, 1.0, 3.0], [-root, root], [-4.5, 4.5])
    layout, top = layout_rules.load(path)
    differences = layout_rules.second_moment_differences(layout, top)
    assert differences["gate_a"] == pytest.approx(0.0, abs=0.01)
    assert differences["gate_b"] > 1


def test_second_moment_needs_every_net(tmp_path):
    path = moment_layout(tmp_path, [-1.0, 1.0], [-2.0, 2.0], [])
    layout, top = layout_rules.load(path)
    with pytest.raises(MeasureError, match="gate_b"):
        layout_rules.second_moment_differences(layout, top)


def test_second_moment_needs_m1(tmp_path):
    path = moment_layout(tmp_path, [], [-2.0, 2.0], [-4.0, 4.0])
    layout, top = layout_rules.load(path)
    with pytest.raises(MeasureError, match="no gate area on net gate$"):
        layout_rules.second_moment_differences(layout, top)


def test_measure_prints_second_moments(tmp_path, capsys):
    path = moment_layout(tmp_path, [-3.0, -1.0, 1.0, 3.0], [-2.0, 2.0], [-4.0, 0.0])
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    box(top, layout, layout_rules.ACTIV, -8.0, 0.0, -7.0, 1.0)
    box(top, layout, layout_rules.PSD, -8.2, -0.2, -6.8, 1.2)
    layout.write(str(path))
    assert layout_rules.main([str(path)]) == 0
    printed = capsys.readouterr().out
    assert f"gate_a_second_moment_pct = {100 / (5 + OWN):.4f}" in printed
    assert f"gate_b_second_moment_pct = {300 / (5 + OWN):.4f}" in printed


def test_garbled_layout_fails_the_command(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 10)
    assert layout_rules.main([str(path)]) == 1
    assert "unreadable" in capsys.readouterr().err


def tie_layout(tmp_path, near_length, far_length):
    layout, top = fresh()
    box(top, layout, layout_rules.ACTIV, -2.0, 0.0, -1.0, 1.0)
    box(top, layout, layout_rules.PSD, -2.2, -0.2, -0.8, 1.2)
    box(top, layout, layout_rules.ACTIV, 0.0, 0.0, near_length, 1.0)
    box(top, layout, layout_rules.ACTIV, 0.0, 5.0, far_length, 6.0)
    return write(tmp_path, layout)


def test_tie_distance_known_answer(tmp_path):
    # the far end of the 10 um strip beside the tie, 11 um from its edge
    layout, top = layout_rules.load(tie_layout(tmp_path, 10.0, 3.0))
    assert layout_rules.tie_distance(layout, top) == pytest.approx(11.0, abs=0.02)


def test_tie_distance_other_order(tmp_path):
    layout, top = layout_rules.load(tie_layout(tmp_path, 3.0, 10.0))
    assert layout_rules.tie_distance(layout, top) == pytest.approx((11.0 ** 2 + 5.0 ** 2) ** 0.5, abs=0.02)


def test_n_plus_in_a_well_is_not_counted(tmp_path):
    layout, top = fresh()
    box(top, layout, layout_rules.ACTIV, -2.0, 0.0, -1.0, 1.0)
    box(top, layout, layout_rules.PSD, -2.2, -0.2, -0.8, 1.2)
    box(top, layout, layout_rules.ACTIV, 0.0, 0.0, 2.0, 1.0)
    box(top, layout, layout_rules.ACTIV, 30.0, 0.0, 32.0, 1.0)
    box(top, layout, layout_rules.NWELL, 29.0, -1.0, 33.0, 2.0)
    layout, top = layout_rules.load(write(tmp_path, layout))
    assert layout_rules.tie_distance(layout, top) == pytest.approx(3.0, abs=0.02)


def test_no_tie_fails(tmp_path):
    layout, top = fresh()
    box(top, layout, layout_rules.ACTIV, 0.0, 0.0, 2.0, 1.0)
    layout, top = layout_rules.load(write(tmp_path, layout))
    with pytest.raises(MeasureError, match="no substrate tie"):
        layout_rules.tie_distance(layout, top)


def metal_layout(tmp_path, wide_space, narrow_space):
    layout, top = fresh()
    # a 1 um line with a 0.2 um line beside it over 5 um
    box(top, layout, (8, 0), 0.0, 0.0, 1.0, 5.0)
    box(top, layout, (8, 0), 1.0 + wide_space, 0.0, 1.2 + wide_space, 5.0)
    # two narrow lines, whose space is not a wide-line space
    box(top, layout, (8, 0), 10.0, 0.0, 10.2, 5.0)
    box(top, layout, (8, 0), 10.2 + narrow_space, 0.0, 10.4 + narrow_space, 5.0)
    return write(tmp_path, layout)


def test_wide_space_known_answer(tmp_path):
    layout, top = layout_rules.load(metal_layout(tmp_path, 0.25, 0.18))
    figures = layout_rules.wide_spacing(layout, top)
    assert figures["metal1_wide_space_um"] == pytest.approx(0.25, abs=1e-3)
    assert "metal1_very_wide_space_um" not in figures


def test_wide_space_short_run_ignored(tmp_path):
    layout, top = fresh()
    box(top, layout, (8, 0), 0.0, 0.0, 1.0, 5.0)
    box(top, layout, (8, 0), 1.1, 0.0, 1.3, 0.8)
    box(top, layout, (8, 0), 1.5, 0.0, 1.7, 5.0)
    layout, top = layout_rules.load(write(tmp_path, layout))
    assert layout_rules.wide_spacing(layout, top)["metal1_wide_space_um"] == pytest.approx(0.5, abs=1e-3)


def test_metal_without_wide_line_reads_the_search(tmp_path):
    layout, top = fresh()
    box(top, layout, (8, 0), 0.0, 0.0, 1.0, 5.0)
    box(top, layout, (10, 0), 0.0, 0.0, 0.2, 5.0)
    box(top, layout, (10, 0), 0.4, 0.0, 0.6, 5.0)
    layout, top = layout_rules.load(write(tmp_path, layout))
    figures = layout_rules.wide_spacing(layout, top)
    assert figures["metal2_wide_space_um"] == layout_rules.SEARCH_UM
    assert figures["metal4_wide_space_um"] == layout_rules.SEARCH_UM


def test_very_wide_space(tmp_path):
    layout, top = fresh()
    box(top, layout, (10, 0), 0.0, 0.0, 12.0, 12.0)
    box(top, layout, (10, 0), 12.5, 0.0, 13.0, 12.0)
    box(top, layout, (10, 0), 0.0, 12.3, 12.0, 12.8)
    layout, top = layout_rules.load(write(tmp_path, layout))
    figures = layout_rules.wide_spacing(layout, top)
    assert figures["metal2_very_wide_space_um"] == pytest.approx(0.3, abs=1e-3)
    assert figures["metal2_wide_space_um"] == pytest.approx(0.3, abs=1e-3)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such layout"):
        layout_rules.load(tmp_path / "absent.gds")
    assert layout_rules.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 10)
    with pytest.raises(MeasureError, match="unreadable"):
        layout_rules.load(path)


def fingers_netlist(tmp_path, a_count):
    lines = [".subckt core gate gate_a gate_b vss",
             "X0 d gate vss vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u",
             "+ l=0.13u pre_layout=0",
             "X1 vss gate d vss sg13_lv_nmos w=2.5u l=0.13u pre_layout=0"]
    lines += [f"X{2 + k} d gate_a vss vss sg13_lv_nmos w=2.5u l=0.13u" for k in range(a_count)]
    lines += ["XB d gate_b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1", ".ends core", ""]
    path = tmp_path / "core.spice"
    path.write_text("\n".join(lines))
    return path


def test_fingers_agree_with_the_netlist(tmp_path):
    gds = centroid_layout(tmp_path, [-4.0, 4.0], [6.0])
    counts = layout_rules.netlist_fingers(fingers_netlist(tmp_path, 2), "core")
    assert counts == {"gate": 2, "gate_a": 2, "gate_b": 1}
    layout, top = layout_rules.load(gds)
    assert layout_rules.centroid_distances(layout, top, counts=counts)["gate_b"] == pytest.approx(6.0, abs=1e-3)


def test_fingers_disagree_with_the_netlist(tmp_path):
    gds = centroid_layout(tmp_path, [-4.0, 4.0], [6.0])
    counts = layout_rules.netlist_fingers(fingers_netlist(tmp_path, 3), "core")
    layout, top = layout_rules.load(gds)
    with pytest.raises(MeasureError, match="2 gate fingers drawn on gate_a but 3"):
        layout_rules.centroid_distances(layout, top, counts=counts)


def test_schematic_fingers_count_ng():
    schematic = pathlib.Path(__file__).resolve().parent.parent / "circuits" / "lna_core.spice"
    counts = layout_rules.netlist_fingers(schematic, "lna_core")
    assert counts["gate"] == 160 and counts["gate_a"] == 64 and counts["gate_b"] == 64


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such netlist"):
        layout_rules.netlist_fingers(tmp_path / "absent.spice", "core")
