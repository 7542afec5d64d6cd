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
SETTLE_CYCLES = 4
HOLD_CYCLES = 4
SYNC_CYCLES = 2
SEARCH_CYCLES = SYNC_CYCLES + SETTLE_CYCLES + WIDTH * HOLD_CYCLES
RESET_CODE = 1 << (WIDTH - 1)
STOP_TIME = 14e-6
LATENCY = 5e-9
START_MARGIN = 10e-9
THRESHOLDS = list(range(1 << WIDTH))
WORKERS = 2

SIGNALS = ["clk", "rst_n"] + [f"code{bit}" for bit in reversed(range(WIDTH))] + ["sense_en", "done"]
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
    kept = 0
    for bit in reversed(range(WIDTH)):
        trial = kept | (1 << bit)
        yield trial
        if trial <= threshold:
            kept = trial


def test_model_builds(library):
    assert library.stat().st_size > 0


@pytest.mark.parametrize("threshold", THRESHOLDS)
def test_reset_code(runs, threshold):
    waves = waves_for(runs, threshold)
    windows = [(START_MARGIN, waves.releases[0]), (waves.asserts[0] + START_MARGIN, waves.releases[1])]
    for start, stop in windows:
        assert waves.code(start, stop) == RESET_CODE
        assert waves.level("sense_en", start, stop) == 0
        assert waves.level("done", start, stop) == 0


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


@pytest.mark.parametrize("threshold", THRESHOLDS)
def test_sense_en(runs, threshold):
    waves = waves_for(runs, threshold)
    for release, end in waves.searches():
        start = waves.edge(release, SYNC_CYCLES)
        stop = waves.edge(release, SEARCH_CYCLES)
        assert waves.level("sense_en", release, start) == 0
        assert waves.level("sense_en", start + LATENCY, stop) == 1
        assert waves.level("sense_en", stop + LATENCY, end) == 0


@pytest.mark.parametrize("threshold", THRESHOLDS)
def test_trial_codes(runs, threshold):
    waves = waves_for(runs, threshold)
    for release, _ in waves.searches():
        first_trial = SYNC_CYCLES + SETTLE_CYCLES
        assert waves.code(release, waves.edge(release, first_trial)) == RESET_CODE
        for index, trial in enumerate(expected_trials(threshold)):
            start = waves.edge(release, first_trial + index * HOLD_CYCLES)
            stop = waves.edge(release, first_trial + (index + 1) * HOLD_CYCLES)
            assert waves.code(start + LATENCY, stop) == trial, f"trial {index}"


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
