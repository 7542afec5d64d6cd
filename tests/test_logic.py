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
    assert logic.CASES[0].name == "1p08v_m40c_18ua_os3_mm3p5"
    assert logic.Case(1.2, 27.0, 20e-6, -3.0, -3.5).name == "1p2v_27c_20ua_osm3_mmm3p5"


def test_cases_take_every_sign_pair():
    pairs = [(case.offset, case.mismatch) for case in logic.CASES]
    assert {(3.0, 3.5), (3.0, -3.5), (-3.0, 3.5), (-3.0, -3.5)} == set(pairs)
    assert min(pairs.count(pair) for pair in set(pairs)) == 6


def test_controller_load_failure():
    line = "Instance: actrl   Message: d_cosim failed to load simulation binary build/cosim/sar_cosim.so."
    with pytest.raises(common.BenchError, match="failed to load"):
        logic.check_loaded(f"Circuit: logic\n{line}\n", "logic_cmp_high.sp")
    logic.check_loaded("Circuit: logic\nNote: Simulation executed from .control section\n", "logic_cmp_high.sp")


# lsb at the crossing

def test_lsb_known():
    assert logic.lsb_at_crossing(ramp(20.4, 0.9e-3), 20) == pytest.approx(0.9e-3)


def test_case_lsb_takes_larger_either_order():
    steep, flat = (ramp(20.4, 1.1e-3), 20), (ramp(26.2, 0.8e-3), 26)
    assert logic.case_lsb([steep, flat]) == pytest.approx(1.1e-3)
    assert logic.case_lsb([flat, steep]) == pytest.approx(1.1e-3)


def test_case_lsb_missing_or_falling_fails():
    with pytest.raises(MeasureError, match="no crossing"):
        logic.case_lsb([])
    values = ramp(20.4)
    values[21] = values[20] - 1e-4
    with pytest.raises(MeasureError, match="falls from code 20"):
        logic.case_lsb([(ramp(26.2), 26), (values, 20)])


# replay of the trials

def trials(first, second):
    codes, decisions = [], []
    for number, target in enumerate((first, second)):
        code = logic.RESET_CODE
        for index in range(logic.BITS):
            mask = 1 << (logic.BITS - 1 - index)
            codes.append(code)
            above = code > target
            decisions.append(int(above) if number == 0 else int(not above))
            if above:
                code &= ~mask
            if index < logic.BITS - 1:
                code |= mask >> 1
    return codes, decisions


def test_replay_known():
    assert logic.replay(*trials(17, 24)) == ([], (17, 24))
    assert logic.replay(*trials(63, 0)) == ([], (63, 0))
    codes, _ = trials(0, 63)
    assert codes == [32, 16, 8, 4, 2, 1, 32, 48, 56, 60, 62, 63]


def test_replay_wrong_trial():
    codes, decisions = trials(17, 24)
    codes[8] ^= 4
    problems, _ = logic.replay(codes, decisions)
    assert problems == [f"trial 9 tried code {codes[8]}, not {codes[8] ^ 4}"]


def test_replay_short_fails():
    codes, decisions = trials(17, 24)
    with pytest.raises(MeasureError, match="11 trial codes and 12 decisions"):
        logic.replay(codes[:-1], decisions)


def test_replay_pass_two_not_inverted():
    codes, decisions = trials(17, 24)
    decisions[6:] = [1 - decision for decision in decisions[6:]]
    problems, _ = logic.replay(codes, decisions)
    assert problems and problems[0].startswith("trial 8 tried code")


# one search in a transient

class Search:
    """Controller outputs on a 0.5 ns grid for a release at logic.RELEASE_S, edge by edge."""

    def __init__(self, first=17, second=24, held=None, sense_edge=3, settle=6, chop_settle=4, hold=4,
                 strobe_cycles=1, skip_strobe=None, chop_delay=0, invert_second=True, done=True, stop=None):
        self.time = np.arange(0, (stop or logic.SEARCHES[0][1] + 50e-9) + 0.25e-9, 0.5e-9)
        phase = np.mod(self.time - logic.CLOCK_S, logic.PERIOD_S)
        edges = logic.CLOCK_S + logic.PERIOD_S * np.arange(200)
        offset = int(np.searchsorted(edges, logic.RELEASE_S)) - 1
        self.changes = {name: [] for name in (*logic.CONTROLS, "cmp", "code")}

        def at(edge, name, value, late=1.5e-9):
            self.changes[name].append((edges[offset + edge] + late, value))

        at(sense_edge, "sense_en", 1)
        start = sense_edge + settle
        for number, target in enumerate((first, second)):
            code = logic.RESET_CODE
            for index in range(logic.BITS):
                deciding = start + hold * (index + 1)
                if number * logic.BITS + index != skip_strobe:
                    at(deciding - 2, "strobe", 1)
                    at(deciding - 2 + strobe_cycles, "strobe", 0)
                mask = 1 << (logic.BITS - 1 - index)
                above = code > target
                high = above if number == 0 or not invert_second else not above
                at(deciding - 1, "cmp", int(high), logic.PERIOD_S / 2 + 1e-9)
                if above:
                    code &= ~mask
                if index < logic.BITS - 1:
                    code |= mask >> 1
                    at(deciding, "code", code)
            if number == 0:
                at(deciding + chop_delay, "chop", 1)
                at(deciding, "code", logic.RESET_CODE)
                start = deciding + chop_settle
        final = (first + second + 1) >> 1 if held is None else held
        at(deciding, "code", final)
        at(deciding, "sense_en", 0)
        at(deciding, "chop", 0)
        if done:
            at(deciding, "done", 1)

        self.waves = {"v(clk)": ((self.time >= logic.CLOCK_S) & (phase < logic.PERIOD_S / 2)) * VDD}
        for name in (*logic.CONTROLS, "cmp"):
            self.waves[f"v({name})"] = self.steps(name, 0) * VDD
        code = self.steps("code", logic.RESET_CODE)
        for bit in range(logic.BITS):
            self.waves[f"v(code{bit})"] = (code >> bit & 1) * VDD

    def steps(self, name, initial):
        value = np.full(self.time.shape, initial)
        for moment, level in sorted(self.changes[name]):
            value = np.where(self.time >= moment, level, value)
        return value

    def check(self, expected=21, tolerance=logic.TOLERANCE):
        release, end = logic.SEARCHES[0]
        outcome = logic.check_search(self.time, self.waves, VDD, release, end, expected, tolerance)
        return outcome.problems, outcome.cycles, outcome.code, outcome.passes


def test_search_clean():
    assert logic.SEARCH_CYCLES == 61
    assert Search().check() == ([], logic.SEARCH_CYCLES, 21, (17, 24))


def test_search_mean_rounds_half_up():
    assert Search(first=24, second=17).check() == ([], 61, 21, (24, 17))
    assert Search(first=20, second=21).check() == ([], 61, 21, (20, 21))
    assert Search(first=21, second=20).check() == ([], 61, 21, (21, 20))


def test_search_held_not_rounded():
    problems, _, code, _ = Search(held=20).check()
    assert code == 20
    assert problems == ["the held code is 20, not 21 from the pass codes 17 and 24"]


def test_search_wrong_code():
    problems, cycles, code, _ = Search(first=19, second=26).check()
    assert (cycles, code) == (61, 23)
    assert problems == ["the search ended on code 23, more than 1 from 21"]
    assert Search(first=19, second=26).check(expected=22)[0] == []


def test_search_cycles():
    problems, cycles, _, _ = Search(settle=9).check()
    assert (problems, cycles) == ([], 64)
    problems, cycles, _, _ = Search(settle=10).check()
    assert cycles == 65
    assert problems == ["done rose 65 cycles after the release, more than 64"]


def test_search_sense_en_late():
    problems, _, _, _ = Search(sense_edge=4, settle=5).check()
    assert problems == ["sense_en rose 9 cycles before the first decision, fewer than 10"]


def test_search_chop_settle_short():
    problems, _, _, _ = Search(chop_settle=3).check()
    assert problems == ["chop rose 7 cycles before the first decision of pass 2, fewer than 8"]


def test_search_chop_late():
    problems, _, _, _ = Search(chop_delay=1).check()
    assert problems == ["chop rose 1 times, not once on the last deciding edge of pass 1"]


def test_search_strobe_missing():
    problems, cycles, code, _ = Search(skip_strobe=7).check()
    assert (cycles, code) == (61, None)
    assert problems == ["strobe rose 11 and fell 11 times before done, not 12"]


def test_search_strobe_long():
    problems, _, _, _ = Search(strobe_cycles=2).check()
    assert problems == [f"strobe {number} was not high from one rising clock edge to the next"
                        for number in range(1, 13)]


def test_search_pass_two_not_inverted():
    problems, _, _, _ = Search(invert_second=False).check()
    assert problems[0].startswith("trial 8 tried code")


def test_search_code_off_edge():
    search = Search()
    moment = logic.RELEASE_S + 20.5 * logic.PERIOD_S
    search.waves["v(code0)"] = np.where(np.abs(search.time - moment) < 10e-9, VDD, search.waves["v(code0)"])
    problems, _, _, _ = search.check()
    assert len(problems) == 1
    assert problems[0].startswith("the code moved 2 times away from a deciding edge, first at 2.21")


def test_search_done_missing():
    problems, cycles, code, _ = Search(done=False).check()
    assert (cycles, code) == (None, None)
    assert problems == ["done rose 0 times and fell 0 times within 72 cycles of the release, not once and never"]


def test_search_reset_state():
    for name in ("done", "chop", "strobe"):
        search = Search()
        search.waves[f"v({name})"] = np.where(search.time < logic.RELEASE_S, VDD, search.waves[f"v({name})"])
        levels = {other: int(other == name) for other in logic.CONTROLS}
        shown = ", ".join(f"{other} {level}" for other, level in levels.items())
        assert search.check()[0][0] == f"in reset the code is 32, {shown}, not code 32 with all low"


def test_search_reset_unknown():
    search = Search()
    search.waves["v(strobe)"] = np.where(search.time < logic.RELEASE_S, VDD / 2, search.waves["v(strobe)"])
    problems, _, _, _ = search.check()
    assert problems[0].startswith("in reset, level 0.6 V")


def test_search_short_run():
    problems, cycles, code, _ = Search(stop=5e-6).check()
    assert (cycles, code) == (None, None)
    assert "the run stopped" in problems[0]


def test_search_rails():
    assert Search(first=0, second=63).check(expected=32, tolerance=0) == ([], 61, 32, (0, 63))
    problems, _, _, _ = Search(first=0, second=63, held=31).check(expected=32, tolerance=0)
    assert problems == ["the held code is 31, not 32 from the pass codes 0 and 63",
                        "the search ended on code 31, more than 0 from 32"]


# reset test in icarus

REPORT = "reset test: {} unknown output bits, {} wrong outputs, 183 samples\n"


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


@pytest.mark.parametrize("fault", ["trial_bit_kept_on_cmp_high", "pass_two_not_inverted"])
def test_reset_test_planted_fault(rtl_copy, tmp_path, fault):
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    unknown, wrong, _ = logic.reset_test(tmp_path, rtl_copy)
    assert unknown == 0
    assert any("after the search" in line for line in wrong)


def test_reset_test_compile_error(rtl_copy, tmp_path):
    source = rtl_copy / "sar_ctrl.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    with pytest.raises(common.BenchError, match="iverilog exited"):
        logic.reset_test(tmp_path, rtl_copy)
