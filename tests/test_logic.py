import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import common, logic
from measure.errors import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SWEEP = (CASES / "logic_sweep.log").read_text()
VDD = 1.2


# sign change of the model sweep

def ramp(crossing, slope=1e-3):
    return [slope * (code - crossing) for code in range(logic.CODES)]


def test_sign_change_known():
    assert logic.sign_change_code(ramp(20.4)) == 20
    assert logic.sign_change_code(ramp(40.6)) == 40
    assert logic.sign_change_code(ramp(0.5)) == 0
    assert logic.sign_change_code(ramp(62.5)) == 62


def test_sign_change_zero_reads_low():
    assert logic.sign_change_code(ramp(20.0)) == 20


def test_sign_change_falling_fails():
    with pytest.raises(MeasureError, match="more than once or falls"):
        logic.sign_change_code([-value for value in ramp(20.4)])


def test_sign_change_missing_fails():
    with pytest.raises(MeasureError, match="stays above"):
        logic.sign_change_code(ramp(-3))
    with pytest.raises(MeasureError, match="stays at or below"):
        logic.sign_change_code(ramp(70))


def test_sign_change_twice_fails():
    values = ramp(20.4)
    values[40] = -1e-3
    with pytest.raises(MeasureError, match="more than once"):
        logic.sign_change_code(values)


def test_sign_change_short_fails():
    with pytest.raises(MeasureError, match="63 sense values"):
        logic.sign_change_code(ramp(20.4)[:-1])


# sweep log

def test_parse_sweep_known():
    sweeps = logic.parse_sweep(SWEEP, logic.CASES[:2])
    assert sorted(sweeps) == [(0, 0.0), (0, 60.0), (1, 0.0), (1, 60.0)]
    assert sweeps[(0, 0.0)][0] == pytest.approx(-1.975568658e-02)
    assert sweeps[(0, 0.0)][63] == pytest.approx(3.2406414776e-02)
    codes = {key: logic.sign_change_code(values) for key, values in sweeps.items()}
    assert codes == {(0, 0.0): 17, (0, 60.0): 23, (1, 0.0): 14, (1, 60.0): 20}


def test_parse_sweep_case_missing():
    with pytest.raises(common.BenchError, match="printed nothing"):
        logic.parse_sweep(SWEEP, logic.CASES[:3])


def test_parse_sweep_extra_block():
    with pytest.raises(common.BenchError, match="4 blocks where 2"):
        logic.parse_sweep(SWEEP, logic.CASES[:1])


def test_parse_sweep_code_missing():
    text = SWEEP.replace("v(sense37) = ", "v(sense 37) = ", 1)
    with pytest.raises(common.BenchError, match="63 of 64 codes"):
        logic.parse_sweep(text, logic.CASES[:2])


def test_parse_sweep_garbled_value():
    text = SWEEP.replace("v(sense5) = -1.293913224e-02", "v(sense5) = -1.2939l3224e-02", 1)
    with pytest.raises(common.BenchError, match="unreadable"):
        logic.parse_sweep(text, logic.CASES[:2])


def test_parse_sweep_repeated():
    with pytest.raises(common.BenchError, match="twice"):
        logic.parse_sweep(SWEEP + "\nsweep 0 0\n", logic.CASES[:2])


def test_case_names_unique():
    assert len({case.name for case in logic.CASES}) == 27
    assert logic.Case(1.08, -40.0, 18e-6).name == "1p08v_m40c_18ua"


def test_controller_load_failure():
    line = "Instance: actrl   Message: d_cosim failed to load simulation binary build/cosim/sar_cosim.so."
    with pytest.raises(common.BenchError, match="failed to load"):
        logic.check_loaded(f"Circuit: logic\n{line}\n", "logic_cmp_high.sp")
    logic.check_loaded("Circuit: logic\nNote: Simulation executed from .control section\n", "logic_cmp_high.sp")


# one search in a transient

class Search:
    """Logic waveforms on a 0.5 ns grid for a release at logic.RELEASE_S."""

    def __init__(self, final=21, done_edge=31, sense_edge=3, first_edge=11, sense_fall=0.0, sense_en=True,
                 done=True, stop=None):
        self.time = np.arange(0, (stop or logic.SEARCHES[0][1] + 50e-9) + 0.25e-9, 0.5e-9)
        phase = np.mod(self.time - logic.CLOCK_S, logic.PERIOD_S)
        clk = (self.time >= logic.CLOCK_S) & (phase < logic.PERIOD_S / 2)
        edges = logic.CLOCK_S + logic.PERIOD_S * np.arange(200)
        first = int(np.searchsorted(edges, logic.RELEASE_S))
        done_at = edges[first + done_edge - 1] + 1.5e-9
        start_at = edges[first + sense_edge - 1] + 1.5e-9
        trial_at = edges[first + first_edge - 1] + 1.5e-9
        code = np.where(self.time < trial_at, logic.RESET_CODE, 48)
        code = np.where(self.time < done_at, code, final)
        self.waves = {
            "v(clk)": clk * VDD,
            "v(done)": ((self.time >= done_at) & done) * VDD,
            "v(sense_en)": ((self.time >= start_at) & (self.time < done_at + sense_fall) & sense_en) * VDD,
        }
        for bit in range(logic.BITS):
            self.waves[f"v(code{bit})"] = (code >> bit & 1) * VDD

    def check(self, expected=21):
        release, end = logic.SEARCHES[0]
        return logic.check_search(self.time, self.waves, VDD, release, end, expected)


def test_search_clean():
    assert Search().check() == ([], 31, 21)


def test_search_wrong_code():
    problems, cycles, code = Search(final=22).check()
    assert (cycles, code) == (31, 22)
    assert problems == ["the search ended on code 22, not on 21"]


def test_search_cycles():
    problems, cycles, _ = Search(done_edge=80).check()
    assert (problems, cycles) == ([], 80)
    problems, cycles, _ = Search(done_edge=81).check()
    assert cycles == 81
    assert problems == ["done rose 81 cycles after the release, more than 80"]


def test_search_sense_en_late():
    problems, _, _ = Search(sense_edge=4).check()
    assert problems == ["sense_en rose 7 cycles before the first decision, fewer than 8"]


def test_search_code_still():
    search = Search()
    for bit in range(logic.BITS):
        search.waves[f"v(code{bit})"] = np.full_like(search.time, VDD if bit == 5 else 0.0)
    problems, _, code = search.check(expected=32)
    assert code == 32
    assert problems == ["the code never changed during the search"]


def test_search_done_missing():
    problems, cycles, code = Search(done=False).check()
    assert (cycles, code) == (None, None)
    assert problems == ["done rose 0 times and fell 0 times within 85 cycles of the release, not once and never"]


def test_search_sense_en_late_fall():
    problems, _, _ = Search(sense_fall=50e-9).check()
    assert problems == ["sense_en fell at 50.0 ns from the rise of done, not once with it"]


def test_search_sense_en_never():
    problems, _, _ = Search(sense_en=False).check()
    assert problems == ["sense_en rose 0 times, not once before done",
                        "sense_en never fell, not even with done"]


def test_search_reset_state():
    search = Search()
    search.waves["v(done)"] = np.where(search.time < logic.RELEASE_S, VDD, search.waves["v(done)"])
    problems, _, _ = search.check()
    assert problems[0] == "in reset the code is 32, sense_en 0 and done 1, not code 32 with both low"


def test_search_short_run():
    problems, cycles, code = Search(stop=5e-6).check()
    assert (cycles, code) == (None, None)
    assert "the run stopped" in problems[0]


# reset test in icarus

REPORT = "reset test: {} unknown output bits, {} wrong outputs, 179 samples\n"


def test_reset_report_known():
    assert logic.parse_reset_report(REPORT.format(3, 0)) == (3, 0)
    assert logic.parse_reset_report(REPORT.format(0, 5)) == (0, 5)


def test_reset_report_missing_or_garbled():
    with pytest.raises(common.BenchError, match="0 summary lines"):
        logic.parse_reset_report("")
    with pytest.raises(common.BenchError, match="0 summary lines"):
        logic.parse_reset_report(REPORT.format("x", 0))
    with pytest.raises(common.BenchError, match="2 summary lines"):
        logic.parse_reset_report(REPORT.format(0, 0) * 2)
    with pytest.raises(common.BenchError, match="no samples"):
        logic.parse_reset_report("reset test: 0 unknown output bits, 0 wrong outputs, 0 samples\n")


@pytest.fixture
def rtl_copy(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    folder = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", folder)
    return folder


def test_reset_test_clean(rtl_copy, tmp_path):
    assert logic.reset_test(tmp_path, rtl_copy) == (0, [], [])


def test_reset_test_unreset_flop(rtl_copy, tmp_path):
    source = rtl_copy / "sar_ctrl.sv"
    text = source.read_text()
    assert text.count("done     <= 1'b0;") == 1
    source.write_text(text.replace("done     <= 1'b0;", ""))
    unknown, wrong, unknown_lines = logic.reset_test(tmp_path, rtl_copy)
    assert unknown > 0 and len(unknown_lines) == unknown
    assert wrong


def test_reset_test_planted_fault(rtl_copy, tmp_path):
    patch = ROOT / "tests" / "faults" / "trial_bit_kept_on_cmp_high.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    unknown, wrong, _ = logic.reset_test(tmp_path, rtl_copy)
    assert unknown == 0
    assert any("after the search" in line for line in wrong)


def test_reset_test_compile_error(rtl_copy, tmp_path):
    source = rtl_copy / "sar_ctrl.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    with pytest.raises(common.BenchError, match="iverilog exited"):
        logic.reset_test(tmp_path, rtl_copy)
