import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sar_cosim.sp"
LIBRARY = ROOT / "build" / "cosim" / "sar_cosim.so"

VDD = 1.2
WIDTH = 6
SETTLE_CYCLES = 6
CHOP_SETTLE_CYCLES = 4
HOLD_CYCLES = 4
SYNC_CYCLES = 2
FIRST_TRIAL = SYNC_CYCLES + SETTLE_CYCLES
SECOND_TRIAL = FIRST_TRIAL + WIDTH * HOLD_CYCLES + CHOP_SETTLE_CYCLES
SEARCH_CYCLES = SECOND_TRIAL + WIDTH * HOLD_CYCLES
RESET_CODE = 1 << (WIDTH - 1)
STOP_TIME = 14e-6
LATENCY = 5e-9
START_MARGIN = 10e-9
THRESHOLDS = list(range(1 << WIDTH))
WORKERS = 2

SIGNALS = ["clk", "rst_n"] + [f"code{bit}" for bit in reversed(range(WIDTH))] + ["sense_en", "chop", "strobe", "done"]
LOG_PROBLEM = re.compile(r"error|warning|cannot|fail|mismatch|abort|too small", re.IGNORECASE)

CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n {stop}
wrdata {data} {vectors}
quit
.endc
.end
"""


def crossings(time, value, rising):
    above = value > VDD / 2
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0)


class Waves:
    def __init__(self, path):
        with open(path) as handle:
            header = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        columns = {name: data[:, index] for index, name in enumerate(header)}
        self.time = columns["time"]
        self.volts = {name: columns[f"v({name})"] for name in SIGNALS}
        assert self.time[-1] >= STOP_TIME * (1 - 1e-9), "transient stopped early"
        self.clock_edges = crossings(self.time, self.volts["clk"], rising=True)

        rst_n = self.volts["rst_n"]
        self.releases = crossings(self.time, rst_n, rising=True)
        self.asserts = crossings(self.time, rst_n, rising=False)
        assert len(self.releases) == 2 and len(self.asserts) == 1, "unexpected reset pattern"

    def searches(self):
        ends = [self.asserts[0], self.time[-1]]
        for release, end in zip(self.releases, ends):
            yield release, end

    def first_edge_after(self, when):
        return int(np.searchsorted(self.clock_edges, when, side="right"))

    def edge(self, release, cycles):
        return self.clock_edges[self.first_edge_after(release) + cycles]

    def mask(self, start, stop):
        return (self.time >= start) & (self.time <= stop)

    def levels(self, name, start, stop):
        volts = self.volts[name][self.mask(start, stop)]
        assert volts.size > 0, f"no samples of {name} in window"
        high = volts > 0.9 * VDD
        low = volts < 0.1 * VDD
        assert np.all(high | low), f"{name} leaves the rails between {start:.4g} and {stop:.4g} s"
        return high.astype(int)

    def level(self, name, start, stop):
        bits = self.levels(name, start, stop)
        assert np.all(bits == bits[0]), f"{name} toggles between {start:.4g} and {stop:.4g} s"
        return int(bits[0])

    def code(self, start, stop):
        codes = sum(self.levels(f"code{bit}", start, stop) << bit for bit in range(WIDTH))
        assert np.all(codes == codes[0]), f"code changes between {start:.4g} and {stop:.4g} s"
        return int(codes[0])

    def transition(self, name, rising):
        return crossings(self.time, self.volts[name], rising)


def run_threshold(folder, threshold):
    text = DECK.read_text()
    text, count = re.subn(r"(?m)^\.param thr=\S+$", f".param thr={threshold}", text)
    assert count == 1, "threshold line not found in the deck"
    lines = text.rstrip().splitlines()
    assert lines[-1].strip().lower() == ".end", "deck does not close with .end"

    data = folder / f"thr_{threshold}.txt"
    vectors = " ".join(f"v({name})" for name in SIGNALS)
    control = CONTROL.format(stop=STOP_TIME, data=data, vectors=vectors)
    deck = folder / f"thr_{threshold}.sp"
    deck.write_text("\n".join(lines[:-1]) + "\n" + control)

    # the deck names the model by its path from the project root
    result = subprocess.run(
        ["ngspice", "-b", str(deck)],
        cwd=ROOT,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
    )
    log = result.stdout + result.stderr
    (folder / f"thr_{threshold}.log").write_text(log)
    problems = [line for line in log.splitlines() if LOG_PROBLEM.search(line)]
    if result.returncode != 0 or problems or not data.exists():
        return f"ngspice exit {result.returncode}: " + " | ".join(problems or log.splitlines()[-5:])
    try:
        return Waves(data)
    except (AssertionError, ValueError, KeyError) as error:
        return f"unreadable result {data.name}: {error!r}"


@pytest.fixture(scope="module")
def library():
    assert shutil.which("make"), "make not found"
    assert shutil.which("ngspice"), "ngspice not found"
    result = subprocess.run(
        ["make", "-f", "rtl/rtl.mk", "cosim"],
        cwd=ROOT,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert LIBRARY.is_file(), "make finished without building the model"
    return LIBRARY


@pytest.fixture(scope="module")
def runs(library):
    base = Path(tempfile.gettempdir()) / "rtl"
    base.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="sar_cosim_", dir=base))

    # one process each, because the shim keeps its last outputs in a static
    # that survives a reset and would hide the first output changes
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(zip(THRESHOLDS, pool.map(lambda threshold: run_threshold(folder, threshold), THRESHOLDS)))
    yield results
    shutil.rmtree(folder, ignore_errors=True)


def waves_for(runs, threshold):
    result = runs[threshold]
    if isinstance(result, str):
        pytest.fail(result)
    return result


def expected_trials(threshold):
    """Trial codes of both passes. pass 2 is chopped, so its comparator reads high at or below the threshold."""
    for _ in range(2):
        kept = 0
        for bit in reversed(range(WIDTH)):
            trial = kept | (1 << bit)
            yield trial
            if trial <= threshold:
                kept = trial


def trial_start(index):
    """Cycles from the release to the edge that applies trial index, counted from 0."""
    if index < WIDTH:
        return FIRST_TRIAL + index * HOLD_CYCLES
    return SECOND_TRIAL + (index - WIDTH) * HOLD_CYCLES


def test_model_builds(library):
    assert library.stat().st_size > 0


@pytest.mark.parametrize("threshold", THRESHOLDS)
def test_reset_code(runs, threshold):
    waves = waves_for(runs, threshold)
    windows = [(START_MARGIN, waves.releases[0]), (waves.asserts[0] + START_MARGIN, waves.releases[1])]
    for start, stop in windows:
        assert waves.code(start, stop) == RESET_CODE
        for name in ("sense_en", "chop", "strobe", "done"):
            assert waves.level(name, start, stop) == 0, name


@pytest.mark.parametrize("threshold", THRESHOLDS)
def test_done_timing(runs, threshold):
    waves = waves_for(runs, threshold)
    rises = waves.transition("done", rising=True)
    assert len(rises) == 2, f"done rose {len(rises)} times"

    # cycles count from E0, the first clk rise after the rst_n release, with
    # both edges taken at mid-supply on the sources
    for (release, end), rise in zip(waves.searches(), rises):
        first = waves.first_edge_after(release)
        last = int(np.searchsorted(waves.clock_edges, rise)) - 1
        assert last - first == SEARCH_CYCLES, f"done after {last - first} cycles"
        assert rise - waves.clock_edges[last] < LATENCY
        assert waves.level("done", release, waves.clock_edges[last]) == 0
        assert waves.level("done", rise + LATENCY, end) == 1


def high_between(waves, name, release, end, first, last):
    """name is low from the release to edge first, high to edge last and low again to the end."""
    start = waves.edge(release, first)
    stop = waves.edge(release, last)
    assert waves.level(name, release, start) == 0
    assert waves.level(name, start + LATENCY, stop) == 1
    assert waves.level(name, stop + LATENCY, end) == 0


@pytest.mark.parametrize("threshold", THRESHOLDS)
def test_sense_en(runs, threshold):
    waves = waves_for(runs, threshold)
    for release, end in waves.searches():
        high_between(waves, "sense_en", release, end, SYNC_CYCLES, SEARCH_CYCLES)


@pytest.mark.parametrize("threshold", THRESHOLDS)
def test_trial_codes(runs, threshold):
    waves = waves_for(runs, threshold)
    for release, _ in waves.searches():
        assert waves.code(release, waves.edge(release, FIRST_TRIAL)) == RESET_CODE
        for index, trial in enumerate(expected_trials(threshold)):
            start = waves.edge(release, trial_start(index))
            stop = waves.edge(release, trial_start(index) + HOLD_CYCLES)
            if index == WIDTH:
                start = waves.edge(release, FIRST_TRIAL + WIDTH * HOLD_CYCLES)
            assert waves.code(start + LATENCY, stop) == trial, f"trial {index}"


@pytest.mark.parametrize("threshold", THRESHOLDS)
def test_chop(runs, threshold):
    waves = waves_for(runs, threshold)
    for release, end in waves.searches():
        high_between(waves, "chop", release, end, FIRST_TRIAL + WIDTH * HOLD_CYCLES, SEARCH_CYCLES)


@pytest.mark.parametrize("threshold", THRESHOLDS)
def test_strobe(runs, threshold):
    waves = waves_for(runs, threshold)
    for release, end in waves.searches():
        rises = waves.transition("strobe", rising=True)
        rises = rises[(rises > release) & (rises < end)]
        assert len(rises) == 2 * WIDTH, f"strobe rose {len(rises)} times"
        for index, rise in enumerate(rises):
            deciding = trial_start(index) + HOLD_CYCLES
            start = waves.edge(release, deciding - 2)
            stop = waves.edge(release, deciding - 1)
            assert 0 < rise - start < LATENCY, f"strobe {index} rose off its edge"
            assert waves.level("strobe", start + LATENCY, stop) == 1
            assert waves.level("strobe", stop + LATENCY, waves.edge(release, deciding + 1)) == 0


@pytest.mark.parametrize("threshold", THRESHOLDS)
def test_final_code(runs, threshold):
    waves = waves_for(runs, threshold)
    release, end = next(waves.searches())
    assert waves.code(waves.edge(release, SEARCH_CYCLES) + LATENCY, end) == threshold


@pytest.mark.parametrize("threshold", THRESHOLDS)
def test_retrim(runs, threshold):
    waves = waves_for(runs, threshold)
    first, second = list(waves.searches())
    codes = [waves.code(waves.edge(release, SEARCH_CYCLES) + LATENCY, end) for release, end in (first, second)]
    assert codes == [threshold, threshold]


# known answers of the helpers above

def test_expected_trials_known():
    assert list(expected_trials(37)) == [32, 48, 40, 36, 38, 37] * 2
    assert list(expected_trials(0)) == [32, 16, 8, 4, 2, 1] * 2
    assert list(expected_trials(63)) == [32, 48, 56, 60, 62, 63] * 2


def test_timeline_known():
    assert [trial_start(index) for index in (0, 5, 6, 11)] == [8, 28, 36, 56]
    assert SEARCH_CYCLES == 60


def test_crossings_known():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, VDD, VDD, 0.0])
    assert crossings(time, value, rising=True) == pytest.approx([0.5])
    assert crossings(time, value, rising=False) == pytest.approx([2.5])


def write_waves(path, stop=STOP_TIME, drop=None, garble=None):
    time = np.linspace(0, stop, 2001)
    rst_n = np.where((time > 326e-9) & ((time < 7025e-9) | (time > 7326e-9)), VDD, 0.0)
    columns = {"time": time}
    for name in SIGNALS:
        columns[f"v({name})"] = rst_n if name == "rst_n" else np.zeros_like(time)
    if drop:
        del columns[drop]
    lines = [" ".join(columns)]
    lines += [" ".join(f"{column[row]:.9e}" for column in columns.values()) for row in range(len(time))]
    if garble:
        lines[garble] = lines[garble].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_waves_read(tmp_path):
    waves = Waves(write_waves(tmp_path / "clean.txt"))
    assert len(list(waves.searches())) == 2
    assert waves.level("strobe", 0.0, STOP_TIME) == 0


def test_waves_missing_column_fails(tmp_path):
    with pytest.raises(KeyError):
        Waves(write_waves(tmp_path / "missing.txt", drop="v(strobe)"))


def test_waves_garbled_fails(tmp_path):
    with pytest.raises(ValueError):
        Waves(write_waves(tmp_path / "garbled.txt", garble=40))


def test_waves_short_run_fails(tmp_path):
    with pytest.raises(AssertionError, match="stopped early"):
        Waves(write_waves(tmp_path / "short.txt", stop=STOP_TIME / 2))


def test_level_between_rails_fails(tmp_path):
    waves = Waves(write_waves(tmp_path / "clean.txt"))
    waves.volts["chop"] = np.full_like(waves.time, VDD / 2)
    with pytest.raises(AssertionError, match="leaves the rails"):
        waves.level("chop", 0.0, STOP_TIME)
