from pathlib import Path

import pytest

from benches import calibration, common, drift, logic, retrim

CASES = Path(__file__).resolve().parent / "cases"


def test_inner_devices():
    devices = drift.inner_devices(CASES / "drift_core.spice")
    assert devices["m1"] == [f"@n.xdut.xcore.xm1_{k}.nsg13_lv_nmos" for k in range(1, 9)]
    assert len(devices["ma"]) == 8 and len(devices["mb"]) == 8
    assert "@n.xdut.xcore.xma_8.nsg13_lv_nmos" in devices["ma"]
    everything = sum(devices.values(), [])
    assert not any("xm2_" in name or name.endswith("xmb.nsg13_lv_nmos") for name in everything)


def test_inner_devices_too_few(tmp_path):
    text = (CASES / "drift_core.spice").read_text().replace("XMB_3 db gate_b", "XMB_3 db vbias")
    netlist = tmp_path / "core.spice"
    netlist.write_text(text)
    with pytest.raises(common.BenchError, match="fewer than 8 instances found for mb"):
        drift.inner_devices(netlist)


def extracted_names(numbers):
    return [f"@n.xdut.xcore.x{number}.nsg13_lv_nmos" for number in numbers]


def test_inner_devices_extracted():
    devices = drift.inner_devices(CASES / "drift_core_extracted.spice")
    assert devices["m1"] == extracted_names([2, 4, 6, 7, 9, 10, 11, 12, 20, 23, 27, 28, 30, 31, 33, 34])
    assert devices["ma"] == extracted_names([3, 8, 17, 19, 24, 26, 29, 36])
    assert devices["mb"] == extracted_names([1, 5, 18, 21, 22, 25, 32, 35])
    assert drift.alters(devices)[0] == "alter @n.xdut.xcore.x2.nsg13_lv_nmos[delvto] = 0.06"


def test_inner_devices_extracted_too_few(tmp_path):
    text = (CASES / "drift_core_extracted.spice").read_text()
    netlist = tmp_path / "core.spice"
    netlist.write_text(text.replace("X35 vss gate_b db vss", "X35 vss vss db vss"))
    with pytest.raises(common.BenchError, match="fewer than 8 instances found for mb"):
        drift.inner_devices(netlist)


def test_inner_devices_outside_the_core(tmp_path):
    text = (CASES / "drift_core_extracted.spice").read_text()
    netlist = tmp_path / "core.spice"
    netlist.write_text(text.replace(".subckt lna_core", ".subckt lna_core_old"))
    with pytest.raises(common.BenchError, match="fewer than 8 instances found for m1, ma, mb"):
        drift.inner_devices(netlist)


def test_netlist_lines():
    text = "* title\nX1 a b\n* note\n+ c d ; comment\n\nR1 a 0 1k $ wire\n"
    assert drift.netlist_lines(text) == ["X1 a b c d", "R1 a 0 1k"]
    with pytest.raises(common.BenchError, match="continuation"):
        drift.netlist_lines("+ w=1u\n")


def test_alters_every_instance():
    devices = drift.inner_devices(CASES / "drift_core.spice")
    lines = drift.alters(devices)
    assert len(lines) == 24
    assert lines[0] == "alter @n.xdut.xcore.xm1_1.nsg13_lv_nmos[delvto] = 0.06"


@pytest.mark.parametrize("code", [0, 63])
def test_code_at_an_end_fails(code):
    with pytest.raises(common.BenchError, match=f"code {code}"):
        common.check_code(code)


@pytest.mark.parametrize("code", [1, 20, 62])
def test_code_inside(code):
    common.check_code(code)


def test_trimmed_code_takes_the_last():
    log = "trial 32 decision 1.2\ntrimmed 17\ntrial 16 decision 0\ntrimmed 20\n"
    assert common.trimmed_code(log) == 20
    with pytest.raises(common.BenchError):
        common.trimmed_code("trial 32 decision 1.2\n")


def test_ngspice_seconds():
    log = "Total elapsed time (seconds) = 1.5 \nTotal elapsed time (seconds) = 7.25 \n"
    assert common.ngspice_seconds(log) == 7.25
    with pytest.raises(common.BenchError):
        common.ngspice_seconds("Total analysis time (seconds) = 3\n")


@pytest.mark.parametrize("temp, vdd, expected", [
    (-40, 1.08, (125, 1.32)), (125, 1.08, (-40, 1.32)), (27, 1.2, (125, 1.08)), (-40, 1.32, (125, 1.08)),
])
def test_other_extremes(temp, vdd, expected):
    here = common.Corner("x", vdd, temp, 20e-6, Path("."), "", "", "")
    assert retrim.other_extremes(here) == expected


def test_trimmed_code_by_label():
    log = "trimmed 20\nretrimmed 52\n"
    assert common.trimmed_code(log) == 20
    assert common.trimmed_code(log, "retrimmed") == 52
    with pytest.raises(common.BenchError, match="retrimmed"):
        common.trimmed_code("trimmed 20\n", "retrimmed")
    assert common.sar_control(0.6, label="retrimmed")[-1] == "echo retrimmed $&code"


def test_settled_supply():
    calibration.check_settled(4.2600, 4.2614)
    calibration.check_settled(5.6799, 5.6827)
    with pytest.raises(common.BenchError, match="not settled"):
        calibration.check_settled(4.2088, 4.2381)


def test_calibration_timeline():
    period = calibration.PERIOD_S
    phase = (calibration.RELEASE_S - calibration.CLOCK_S) % period
    assert phase == pytest.approx(0.75 * period)
    assert calibration.CLOCK_S >= calibration.RAMP_S
    assert (calibration.SETTLE_CYCLES, calibration.CHOP_SETTLE_CYCLES, calibration.HOLD_CYCLES) == \
        (logic.SETTLE_CYCLES, logic.CHOP_SETTLE_CYCLES, logic.HOLD_CYCLES)
    assert calibration.CYCLES == 3 + logic.SETTLE_CYCLES + logic.CHOP_SETTLE_CYCLES + 12 * logic.HOLD_CYCLES
    assert calibration.CYCLES <= 64
    assert calibration.DONE_S < calibration.IDLE_WINDOWS[0][0] <= calibration.TONE_S - 2 * period
    assert calibration.IDLE_WINDOWS[1][1] == calibration.TONE_S
    assert calibration.WINDOW_S[1] <= calibration.STOP_S
    periods = (calibration.WINDOW_S[1] - calibration.WINDOW_S[0]) * calibration.TONE_HZ
    assert periods == pytest.approx(round(periods))


def test_code_lines():
    assert calibration.code_lines() == ["alter vcode dc = $&code"]
    deck = (common.ROOT / "benches" / "tb_fixed_code.sp").read_text()
    for bit in range(6):
        assert f"bc{bit} c{bit}_s 0 v = {{vsup}} * bit(v(code_level), {2 ** bit})" in deck


STOP = ('doAnalyses: TRAN:  Timestep too small; time = 1.02562e-08, timestep = 2.5e-21: trouble with node "vdd"\n'
        "tran simulation(s) aborted\n")


def test_stopped_trial_repeated_is_accepted():
    common.check_log("sweep 9 0\n" + STOP + "trial repeated after a stop at 1.02562E-08\nsweep 10 0\n", "sweep.sp")


def test_stopped_trial_not_repeated_fails():
    with pytest.raises(common.BenchError, match="1 simulations aborted, 0 of them repeated"):
        common.check_log("sweep 9 0\n" + STOP + "sweep 10 0\n", "sweep.sp")


def test_repeat_that_stops_again_fails():
    log = STOP + "trial repeated after a stop at 1.02562E-08\n" + STOP
    with pytest.raises(common.BenchError, match="2 simulations aborted, 1 of them repeated"):
        common.check_log(log, "sweep.sp")


def test_other_faults_still_fail_after_a_repeat():
    log = STOP + "trial repeated after a stop at 1e-8\nError: measure decision find(AT) : out of interval\n"
    with pytest.raises(common.BenchError, match="out of interval"):
        common.check_log(log, "sweep.sp")


def sweep_log(low, high, lsb=1e-3):
    """Node a less node b of a clean chopped sweep whose phases cross above the given codes."""
    lines = []
    for chop, code in ((0, low), (1, high)):
        sign = 1 if chop == 0 else -1
        lines += [f"sweep {chop} {index} {sign * lsb * (index - code - 0.5):.6e}" for index in range(64)]
    return "\n".join(lines)


def test_chopped_sweep_codes():
    sweeps = calibration.parse_sweep(sweep_log(20, 23))
    assert sweeps[0][20] == pytest.approx(-0.5e-3) and sweeps[1][23] == pytest.approx(0.5e-3)
    assert calibration.sweep_codes(sweeps) == ([20, 23], 2)
    assert calibration.sweep_codes(calibration.parse_sweep(sweep_log(23, 20))) == ([23, 20], 2)
    assert common.held_code(20, 23) == 22 and common.held_code(23, 20) == 22 and common.held_code(20, 22) == 21


def test_sweep_without_a_crossing_fails():
    sweeps = calibration.parse_sweep(sweep_log(20, 23))
    sweeps[1] = abs(sweeps[1])
    with pytest.raises(common.BenchError, match="chop 1: no crossing"):
        calibration.sweep_codes(sweeps)


@pytest.mark.parametrize("change, message", [
    (lambda log: log.replace("sweep 1 40 ", "sweep 1 forty "), "unreadable"),
    (lambda log: "\n".join(line for line in log.splitlines() if not line.startswith("sweep 0 63 ")), "63 of 64"),
    (lambda log: log + "\nsweep 0 5 1e-3", "unexpected"),
    (lambda log: log + "\nsweep 2 5 1e-3", "unexpected"),
])
def test_garbled_sweep_fails(change, message):
    with pytest.raises(common.BenchError, match=message):
        calibration.parse_sweep(change(sweep_log(20, 23)))


def test_settling_against_the_static_sweep():
    sweeps = calibration.parse_sweep(sweep_log(20, 23))
    trials = [(0.0, 32, 0, 1, sweeps[0][32] + 0.05e-3), (0.0, 16, 0, 0, sweeps[0][16] - 0.02e-3)]
    trials += [(0.0, 0, 0, 0, sweeps[0][0])] * 4
    trials += [(0.0, 32, 1, 0, sweeps[1][32] - 0.3e-3), (0.0, 16, 1, 1, sweeps[1][16])]
    trials += [(0.0, 0, 1, 0, sweeps[1][0])] * 4
    first, worst, lsb = calibration.settling(trials, sweeps, [20, 23])
    assert lsb == {0: pytest.approx(1e-3), 1: pytest.approx(1e-3)}
    assert first == pytest.approx(0.3) and worst == pytest.approx(0.3)
    trials[1] = (0.0, 16, 0, 0, sweeps[0][16] - 0.5e-3)
    assert calibration.settling(trials, sweeps, [20, 23])[:2] == (pytest.approx(0.3), pytest.approx(0.5))


def test_chopped_search_lines():
    lines = common.sar_control(0.6)
    assert lines.count("alterparam chop = 0") == 2 and lines.count("alterparam chop = 1") == 1
    assert "if decision < 0.6" in lines and "if decision > 0.6" in lines
    assert lines.index("if decision < 0.6") < lines.index("alterparam chop = 1") < lines.index("if decision > 0.6")
    assert lines[-1] == "echo trimmed $&code"
    log = "trimmed_pass_low 20\ntrimmed_pass_high 23\ntrimmed 22\n"
    assert common.pass_codes(log) == (20, 23) and common.trimmed_code(log) == 22
