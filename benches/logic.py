import itertools
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from benches import common
from measure import raw, transient
from measure.errors import MeasureError

COSIM = common.ROOT / "build" / "cosim" / "sar_cosim.so"
MODEL = common.ROOT / "build" / "model" / "narrowgm_lna.osdi"
RTL = common.ROOT / "rtl"

SUPPLIES = (1.08, 1.2, 1.32)
TEMPERATURES = (-40.0, 27.0, 125.0)
IREFS = (18e-6, 20e-6, 22e-6)
TYPICAL = (1.2, 27.0, 20e-6)
WORKERS = 2

BITS = 6
CODES = 2 ** BITS
RESET_CODE = 2 ** (BITS - 1)
SETTLE_CYCLES = 6
CHOP_SETTLE_CYCLES = 4
HOLD_CYCLES = 4
TRIALS = 2 * BITS
# two synchroniser edges and one out of idle ahead of the settling
SEARCH_CYCLES = 3 + SETTLE_CYCLES + CHOP_SETTLE_CYCLES + TRIALS * HOLD_CYCLES
MAX_CYCLES = 64
# the held code may sit this far from the model's own sign change
TOLERANCE = 1

# comparator offset and sensor mismatch in LSB at the crossing. the case list
# takes their sign pairs in turn, and the unequal sizes leave half an LSB in
# the sum, so the rounding of the mean is exercised.
OFFSET_LSB = 3.0
MISMATCH_LSB = 3.5
SIGNS = ((1, 1), (1, -1), (-1, 1), (-1, -1))

# every reset edge lies in the middle of a clock low phase
PERIOD_S = 100e-9
CLOCK_S = 100e-9
RELEASE_S = CLOCK_S + 0.75 * PERIOD_S
WINDOW_CYCLES = 72
STEP_S = RELEASE_S + (WINDOW_CYCLES + 1) * PERIOD_S
ASSERT_S = RELEASE_S + (WINDOW_CYCLES + 3) * PERIOD_S
RELEASE2_S = RELEASE_S + (WINDOW_CYCLES + 5) * PERIOD_S
STOP_S = RELEASE2_S + WINDOW_CYCLES * PERIOD_S
SEARCHES = ((RELEASE_S, RELEASE_S + WINDOW_CYCLES * PERIOD_S), (RELEASE2_S, STOP_S))

# outputs are read this long before a reset release and after done, clear of every edge
MARGIN_S = 20e-9
# an output follows its clock edge within this time
EDGE_S = 5e-9

CONTROLS = ("sense_en", "chop", "strobe", "done")
SAVED = ["v(clk)", "v(cmp)", *(f"v({name})" for name in CONTROLS), *(f"v(code{bit})" for bit in range(BITS))]
COMPARATOR = "xcomparator sense chop clk strobe cmp strobed_comparator"
SWEEP_MARK = "sweep"
# ngspice goes on without the controller when d_cosim cannot load it, and exits with 0
LOAD_FAULTS = re.compile(r"failed to load|cannot open shared", re.I)
RESET_REPORT = re.compile(r"^reset test: (\d+) unknown output bits, (\d+) wrong outputs, (\d+) samples$", re.M)


def signed(value):
    return f"m{-value:g}" if value < 0 else f"{value:g}"


@dataclass(frozen=True)
class Case:
    vdd: float
    temp: float
    iref: float
    offset: float = 0.0
    mismatch: float = 0.0

    @property
    def name(self):
        return (f"{self.vdd:g}v_{signed(self.temp)}c_{self.iref * 1e6:g}ua"
                f"_os{signed(self.offset)}_mm{signed(self.mismatch)}").replace(".", "p")

    @property
    def label(self):
        return (f"{self.vdd:g} V, {self.temp:g} C, {self.iref * 1e6:g} uA, "
                f"offset {self.offset:+g} LSB, mismatch {self.mismatch:+g} LSB")

    @property
    def step(self):
        # the step goes towards mid range, so the model is never taken past 125 C
        return 60.0 if self.temp <= 27 else -60.0


CASES = [Case(*values, OFFSET_LSB * offset, MISMATCH_LSB * mismatch)
         for values, (offset, mismatch) in zip(itertools.product(SUPPLIES, TEMPERATURES, IREFS),
                                               itertools.cycle(SIGNS))]


@dataclass
class Outcome:
    problems: list
    cycles: int = None
    code: int = None
    passes: tuple = None


def required(path, remedy):
    if not path.is_file():
        raise common.BenchError(f"{path} is missing, {remedy}")


def write_deck(folder, name, title, params, body, netlist, commands, temp):
    lines = [f"* narrowgm {title}",
             ".param " + " ".join(f"{key}={value}" for key, value in params.items()),
             f".temp {temp:g}",
             f".include {common.ROOT / 'benches' / body}",
             *netlist,
             ".control",
             "set num_threads=1",
             "set filetype=binary",
             f"pre_osdi {MODEL}",
             *commands,
             "rusage all",
             ".endc",
             ".end", ""]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def search_deck(folder, name, case, comparator, lsb_volts=0.0):
    params = {"vsup": case.vdd, "iref": f"{case.iref:g}", "dtstep": f"{case.step:g}",
              "tclock": f"{CLOCK_S:g}", "trelease": f"{RELEASE_S:g}", "tstep": f"{STEP_S:g}",
              "tassert": f"{ASSERT_S:g}", "trelease2": f"{RELEASE2_S:g}",
              "voffset": f"{case.offset * lsb_volts:.6g}", "vmismatch": f"{case.mismatch * lsb_volts:.6g}"}
    netlist = [f'.model sar_ctrl d_cosim simulation="{COSIM}" delay=500p', comparator]
    commands = ["save " + " ".join(SAVED),
                f"tran 1n {STOP_S:g} 0 5n",
                f"write {folder / name}.raw"]
    return write_deck(folder, name, f"controller search at {case.label}", params, "tb_logic.sp",
                      netlist, commands, case.temp)


def sweep_deck(folder, cases):
    netlist = []
    for code in range(CODES):
        bits = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(BITS))
        netlist.append(f"xcode{code} vdd iref_set dt sense{code} {bits} code_point")
    senses = " ".join(f"v(sense{code})" for code in range(CODES))
    commands = []
    for index, case in enumerate(cases):
        for dt in (0.0, case.step):
            commands += [f"alter vsupply dc = {case.vdd:g}", f"alter viref dc = {case.iref:g}",
                         f"alter vdt dc = {dt:g}", f"option temp={case.temp:g}", "op",
                         f"echo {SWEEP_MARK} {index} {dt:g}", f"print {senses}"]
    first = cases[0]
    return write_deck(folder, "logic_sweep", "model sensor sweep over the codes",
                      {"vsup": first.vdd, "iref": f"{first.iref:g}"}, "tb_logic_sweep.sp",
                      netlist, commands, first.temp)


def parse_sweep(log, cases):
    """Sense against code for each case and temperature rise, as printed by the sweep deck."""
    blocks = {}
    current = None
    mark = re.compile(rf"^{SWEEP_MARK} (\d+) (\S+)$")
    value = re.compile(r"^v\(sense(\d+)\)\s*=\s*(\S+)$")
    for line in log.splitlines():
        line = line.strip()
        found = mark.match(line)
        if found:
            current = (int(found.group(1)), float(found.group(2)))
            if current in blocks:
                raise common.BenchError(f"the sweep printed case {current[0]} at {current[1]:g} K twice")
            blocks[current] = {}
            continue
        found = value.match(line)
        if found:
            if current is None:
                raise common.BenchError(f"sweep value before any case: {line}")
            code = int(found.group(1))
            try:
                number = float(found.group(2))
            except ValueError:
                raise common.BenchError(f"unreadable sweep value: {line}") from None
            if code in blocks[current]:
                raise common.BenchError(f"the sweep printed code {code} twice for case {current[0]}")
            blocks[current][code] = number

    sweeps = {}
    for index, case in enumerate(cases):
        for dt in (0.0, case.step):
            block = blocks.get((index, dt))
            if block is None:
                raise common.BenchError(f"the sweep printed nothing for {case.label} at {dt:g} K")
            if sorted(block) != list(range(CODES)):
                raise common.BenchError(f"the sweep printed {len(block)} of {CODES} codes for {case.label} at {dt:g} K")
            sweeps[(index, dt)] = [block[code] for code in range(CODES)]
    if len(blocks) != len(sweeps):
        raise common.BenchError(f"the sweep printed {len(blocks)} blocks where {len(sweeps)} were asked for")
    return sweeps


def sign_change_code(senses):
    """Last code whose sense is at or below 0 V, below the first positive one: the code the search keeps."""
    if len(senses) != CODES:
        raise MeasureError(f"{len(senses)} sense values, not {CODES}")
    positive = [value > 0 for value in senses]
    changes = [code for code in range(CODES - 1) if positive[code] != positive[code + 1]]
    if not changes:
        side = "above" if positive[0] else "at or below"
        raise MeasureError(f"sense stays {side} 0 V from code 0 to {CODES - 1}")
    if len(changes) > 1 or positive[0]:
        shown = ", ".join(f"{code} to {code + 1}" for code in changes)
        raise MeasureError(f"sense changes sign more than once or falls through 0 V ({shown})")
    return changes[0]


def check_loaded(log, name):
    for line in log.splitlines():
        if LOAD_FAULTS.search(line):
            raise common.BenchError(f"{name}: {line.strip()}")


def simulate(deck):
    log = common.ngspice(deck)
    check_loaded(log, deck.name)
    return log


def read_waves(path):
    try:
        plot = raw.find_plot(raw.read(path), "transient")
        waves = {name: plot.vector(name) for name in SAVED}
        return plot.vector("time"), waves
    except MeasureError as error:
        raise common.BenchError(str(error)) from None


def lsb_at_crossing(senses, code):
    """Sense step in volts between the code that the search keeps and the next one."""
    step = senses[code + 1] - senses[code]
    if not step > 0:
        raise MeasureError(f"sense falls from code {code} to {code + 1}")
    return step


def case_lsb(pairs):
    """Larger of the sense steps at the crossings of one case, from (senses, code) pairs."""
    if not pairs:
        raise MeasureError("no crossing to take the LSB from")
    return max(lsb_at_crossing(senses, code) for senses, code in pairs)


def replay(trial_codes, decisions):
    """Problems with a sequence of trial codes against the decisions, and the two pass codes."""
    if len(trial_codes) != TRIALS or len(decisions) != TRIALS:
        raise MeasureError(f"{len(trial_codes)} trial codes and {len(decisions)} decisions, not {TRIALS}")
    problems = []
    passes = []
    for number in range(2):
        code = RESET_CODE
        for index in range(BITS):
            step = number * BITS + index
            mask = 1 << (BITS - 1 - index)
            if trial_codes[step] != code:
                problems.append(f"trial {step + 1} tried code {trial_codes[step]}, not {code}")
                code = trial_codes[step]
            # pass 2 runs chopped, so a high cmp keeps the bit there
            if decisions[step] != number:
                code &= ~mask
            if index < BITS - 1:
                code |= mask >> 1
        passes.append(code)
    return problems, tuple(passes)


def check_search(time, waves, vdd, release, end, expected, tolerance=TOLERANCE):
    """Checks of one search between its reset release and the end of its window."""
    problems = []
    bits = [waves[f"v(code{bit})"] for bit in range(BITS)]
    if time[-1] < end:
        return Outcome([f"the run stopped at {time[-1]:g} s, before {end:g} s"])

    # reset state
    try:
        before = release - MARGIN_S
        state = (transient.code_at(time, bits, before, vdd),
                 *(transient.level_at(time, waves[f"v({name})"], before, vdd) for name in CONTROLS))
    except MeasureError as error:
        problems.append(f"in reset, {error}")
    else:
        if state != (RESET_CODE, 0, 0, 0, 0):
            shown = ", ".join(f"{name} {level}" for name, level in zip(CONTROLS, state[1:]))
            problems.append(f"in reset the code is {state[0]}, {shown}, not code {RESET_CODE} with all low")

    def inside(name, edge, stop=end):
        found = transient.crossings(time, waves[f"v({name})"], vdd / 2, edge)
        return found[(found > release) & (found < stop)]

    done_rises, done_falls = inside("done", "rise"), inside("done", "fall")
    if len(done_rises) != 1 or len(done_falls) != 0:
        problems.append(f"done rose {len(done_rises)} times and fell {len(done_falls)} times "
                        f"within {WINDOW_CYCLES} cycles of the release, not once and never")
        return Outcome(problems)
    done_at = float(done_rises[0])
    clock = transient.crossings(time, waves["v(clk)"], vdd / 2, "rise")
    cycles = int(np.count_nonzero((clock > release) & (clock <= done_at)))
    if cycles > MAX_CYCLES:
        problems.append(f"done rose {cycles} cycles after the release, more than {MAX_CYCLES}")

    def launch(moment):
        """Index of the clock edge that an output change at this moment follows, or None."""
        index = int(np.searchsorted(clock, moment)) - 1
        if index < 0 or moment - clock[index] > EDGE_S:
            return None
        return index

    def with_done(name):
        falls = inside(name, "fall")
        if len(falls) == 0:
            problems.append(f"{name} never fell, not even with done")
        elif len(falls) > 1 or abs(falls[0] - done_at) > EDGE_S:
            shown = ", ".join(f"{1e9 * (fall - done_at):.1f} ns" for fall in falls)
            problems.append(f"{name} fell at {shown} from the rise of done, not once with it")

    # one strobe a trial, a clock cycle long, and the decision two edges after its rise
    rises, falls = inside("strobe", "rise", done_at), inside("strobe", "fall", done_at + EDGE_S)
    if len(rises) != TRIALS or len(falls) != TRIALS:
        problems.append(f"strobe rose {len(rises)} and fell {len(falls)} times before done, not {TRIALS}")
        return Outcome(problems, cycles)
    deciding = []
    for number, (rise, fall) in enumerate(zip(rises, falls), 1):
        start, stop = launch(rise), launch(fall)
        if start is None or stop != start + 1:
            problems.append(f"strobe {number} was not high from one rising clock edge to the next")
        if start is None or start + 2 >= len(clock):
            return Outcome(problems, cycles)
        deciding.append(clock[start + 2])
    if launch(done_at) is None or clock[launch(done_at)] != deciding[-1]:
        problems.append("done did not rise on the last deciding edge")

    # settling ahead of the first decision of each pass
    rises = inside("sense_en", "rise")
    if len(rises) != 1 or rises[0] >= done_at:
        problems.append(f"sense_en rose {len(rises)} times, not once before done")
    else:
        settled = int(np.count_nonzero((clock > rises[0]) & (clock <= deciding[0])))
        if settled < SETTLE_CYCLES + HOLD_CYCLES:
            problems.append(f"sense_en rose {settled} cycles before the first decision, "
                            f"fewer than {SETTLE_CYCLES + HOLD_CYCLES}")
    with_done("sense_en")

    rises = inside("chop", "rise")
    if len(rises) != 1 or abs(rises[0] - deciding[BITS - 1]) > EDGE_S:
        problems.append(f"chop rose {len(rises)} times, not once on the last deciding edge of pass 1")
    else:
        settled = int(np.count_nonzero((clock > rises[0]) & (clock <= deciding[BITS])))
        if settled < CHOP_SETTLE_CYCLES + HOLD_CYCLES:
            problems.append(f"chop rose {settled} cycles before the first decision of pass 2, "
                            f"fewer than {CHOP_SETTLE_CYCLES + HOLD_CYCLES}")
    with_done("chop")

    # the code moves on deciding edges alone
    moves = [moment for bit in bits for edge in ("rise", "fall")
             for moment in transient.crossings(time, bit, vdd / 2, edge) if release < moment < end]
    stray = [moment for moment in moves
             if not any(0 <= moment - edge <= EDGE_S for edge in deciding)]
    if stray:
        problems.append(f"the code moved {len(stray)} times away from a deciding edge, first at {min(stray):g} s")

    # trial codes and decisions, replayed
    try:
        trial_codes = [transient.code_at(time, bits, moment - MARGIN_S, vdd) for moment in deciding]
        decisions = [transient.level_at(time, waves["v(cmp)"], moment - MARGIN_S, vdd) for moment in deciding]
    except MeasureError as error:
        problems.append(f"during the trials, {error}")
        return Outcome(problems, cycles)
    replayed, passes = replay(trial_codes, decisions)
    problems += replayed

    try:
        settled = transient.code_at(time, bits, done_at + MARGIN_S, vdd)
        code = transient.code_at(time, bits, end - MARGIN_S, vdd)
    except MeasureError as error:
        problems.append(f"after done, {error}")
        return Outcome(problems, cycles, None, passes)
    if settled != code:
        problems.append(f"the code moved from {settled} to {code} after done")
    mean = common.held_code(*passes)
    if not replayed and code != mean:
        problems.append(f"the held code is {code}, not {mean} from the pass codes {passes[0]} and {passes[1]}")
    if abs(code - expected) > tolerance:
        problems.append(f"the search ended on code {code}, more than {tolerance} from {expected}")
    return Outcome(problems, cycles, code, passes)


def run_searches(folder, jobs):
    def one(job):
        name, case, comparator, lsb_volts = job
        simulate(search_deck(folder, name, case, comparator, lsb_volts))
        return read_waves(folder / f"{name}.raw")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(one, jobs))


def parse_reset_report(text):
    found = RESET_REPORT.findall(text)
    if len(found) != 1:
        raise common.BenchError(f"the reset test printed {len(found)} summary lines, not one")
    unknown, wrong, samples = (int(value) for value in found[0])
    if samples == 0:
        raise common.BenchError("the reset test took no samples")
    return unknown, wrong


def reset_test(folder, rtl=RTL):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise common.BenchError(f"{tool} is not on PATH")
    build = folder / "reset_test"
    build.mkdir(exist_ok=True)
    program = build / "tb_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_reset", "-o", str(program),
                               str(rtl / "tb_reset.sv"), str(rtl / "sar_ctrl.sv")],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (build / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        raise common.BenchError(f"iverilog exited {compiled.returncode}, see {build / 'compile.log'}")

    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, cwd=build)
    text = result.stdout + result.stderr
    (build / "run.log").write_text(text)
    if result.returncode != 0:
        raise common.BenchError(f"vvp exited {result.returncode}, see {build / 'run.log'}")
    unknown, wrong = parse_reset_report(text)
    wrong_lines = [line.strip() for line in text.splitlines() if ": code " in line]
    unknown_lines = [line.strip() for line in text.splitlines() if ": output bit " in line]
    if len(wrong_lines) != wrong or len(unknown_lines) != unknown:
        raise common.BenchError(f"the reset test counted {wrong} wrong outputs and {unknown} unknown bits "
                                f"but described {len(wrong_lines)} and {len(unknown_lines)}")
    return unknown, wrong_lines, unknown_lines


def run():
    here = common.corner()
    folder = here.folder
    required(COSIM, "run make cosim")
    required(MODEL, "run make model")
    failures = []

    # model sweep over every case, before and after the temperature step
    sweeps = parse_sweep(simulate(sweep_deck(folder, CASES)), CASES)
    expected = {}
    lsb_volts = {}
    for index, case in enumerate(CASES):
        for dt in (0.0, case.step):
            try:
                expected[(index, dt)] = sign_change_code(sweeps[(index, dt)])
            except MeasureError as error:
                failures.append(f"model at {case.label}, {dt:g} K: {error}")
        pairs = [(sweeps[(index, dt)], expected[(index, dt)]) for dt in (0.0, case.step) if (index, dt) in expected]
        try:
            lsb_volts[index] = case_lsb(pairs)
        except MeasureError as error:
            failures.append(f"model at {case.label}: {error}")
    margin = min((min(abs(sweeps[key][code]), abs(sweeps[key][code + 1])) for key, code in expected.items()),
                 default=0.0)
    moved = sum(1 for index, case in enumerate(CASES)
                if None not in (expected.get((index, 0.0)), expected.get((index, case.step)))
                and expected[(index, 0.0)] != expected[(index, case.step)])
    if moved == 0:
        failures.append("no temperature step moved the sign change, so the second searches prove nothing")

    # searches with the strobed comparator, and with the comparator held at each rail.
    # the offsets take the larger LSB of the two searches, so they are never smaller than asked.
    typical = Case(*TYPICAL)
    measured = [index for index in range(len(CASES)) if index in lsb_volts]
    jobs = [(f"logic_{CASES[index].name}", CASES[index], COMPARATOR, lsb_volts[index]) for index in measured]
    jobs += [("logic_cmp_high", typical, "vcomparator cmp 0 {vsup}", 0.0),
             ("logic_cmp_low", typical, "vcomparator cmp 0 0", 0.0)]
    results = run_searches(folder, jobs)

    cycles_seen = []
    errors = []
    for index, (time, waves) in zip(measured, results):
        case = CASES[index]
        for (release, end), dt in zip(SEARCHES, (0.0, case.step)):
            target = expected.get((index, dt))
            if target is None:
                continue
            outcome = check_search(time, waves, case.vdd, release, end, target)
            failures += [f"{case.label}, {dt:g} K: {problem}" for problem in outcome.problems]
            if outcome.cycles is not None:
                cycles_seen.append(outcome.cycles)
            if outcome.code is not None:
                errors.append(abs(outcome.code - target))

    # a comparator stuck high drops every bit in pass 1 and keeps every bit in pass 2,
    # one stuck low does the reverse, and either ends on mid code
    rail_codes = {}
    for (time, waves), (level, passes) in zip(results[len(measured):], (("high", (0, CODES - 1)),
                                                                          ("low", (CODES - 1, 0)))):
        for number, (release, end) in enumerate(SEARCHES):
            outcome = check_search(time, waves, typical.vdd, release, end, RESET_CODE, tolerance=0)
            failures += [f"comparator held {level}, search {number + 1}: {problem}" for problem in outcome.problems]
            if outcome.passes is not None and outcome.passes != passes:
                failures.append(f"comparator held {level}, search {number + 1}: pass codes {outcome.passes}, "
                                f"not {passes}")
            if outcome.cycles is not None:
                cycles_seen.append(outcome.cycles)
            if number == 0 and outcome.code is not None:
                rail_codes[f"code_cmp_{level}"] = outcome.code

    # reset test in icarus
    unknown, wrong_lines, unknown_lines = reset_test(folder)
    failures += [f"reset test, {line}" for line in wrong_lines]

    for failure in failures:
        print(f"check failed: {failure}", file=sys.stderr)
    for line in unknown_lines:
        print(f"unknown output in the reset test: {line}", file=sys.stderr)
    if not cycles_seen or not errors:
        raise common.BenchError("no search reached done")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    common.report({
        "failures": len(failures),
        "unknown_outputs": unknown,
        "cases": len(CASES),
        "searches": len(cycles_seen),
        "cycles_max": max(cycles_seen),
        "code_error_max": max(errors),
        "step_moved_cases": moved,
        "sense_margin_uv": 1e6 * margin,
        "offset_uv_min": 1e6 * OFFSET_LSB * min(lsb_volts.values()),
        **rail_codes,
        "cpu_s": usage.ru_utime + usage.ru_stime,
    })


if __name__ == "__main__":
    common.main(run)
