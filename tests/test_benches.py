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
    assert calibration.CYCLES == 3 + logic.SETTLE_CYCLES + 6 * logic.HOLD_CYCLES
    assert calibration.DONE_S < calibration.IDLE_WINDOWS[0][0] <= calibration.TONE_S - 2 * period
    assert calibration.IDLE_WINDOWS[1][1] == calibration.TONE_S
    assert calibration.WINDOW_S[1] <= calibration.STOP_S
    periods = (calibration.WINDOW_S[1] - calibration.WINDOW_S[0]) * calibration.TONE_HZ
    assert periods == pytest.approx(round(periods))


def test_code_lines():
    lines = calibration.code_lines(1.2)
    assert len(lines) == 12
    assert lines[0] == "let level = 1.2 * (floor(code / 1) - 2 * floor(code / 2))"
    assert lines[-1] == "alter vc5 dc = $&level"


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
