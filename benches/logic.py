import itertools
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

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
MAX_CYCLES = 80
SETTLE_CYCLES = 4
HOLD_CYCLES = 4

# every reset edge lies in the middle of a clock low phase
PERIOD_S = 100e-9
CLOCK_S = 100e-9
RELEASE_S = CLOCK_S + 0.75 * PERIOD_S
WINDOW_CYCLES = 85
STEP_S = RELEASE_S + (WINDOW_CYCLES + 1) * PERIOD_S
ASSERT_S = RELEASE_S + (WINDOW_CYCLES + 3) * PERIOD_S
RELEASE2_S = RELEASE_S + (WINDOW_CYCLES + 5) * PERIOD_S
STOP_S = RELEASE2_S + WINDOW_CYCLES * PERIOD_S
SEARCHES = ((RELEASE_S, RELEASE_S + WINDOW_CYCLES * PERIOD_S), (RELEASE2_S, STOP_S))

# outputs are read this long before a reset release and after done, clear of every edge
MARGIN_S = 20e-9
# sense_en must fall within this time of done rising
EDGE_S = 5e-9

SAVED = ["v(clk)", "v(sense_en)", "v(done)", *(f"v(code{bit})" for bit in range(BITS))]
SWEEP_MARK = "sweep"
# ngspice goes on without the controller when d_cosim cannot load it, and exits with 0
LOAD_FAULTS = re.compile(r"failed to load|cannot open shared", re.I)
RESET_REPORT = re.compile(r"^reset test: (\d+) unknown output bits, (\d+) wrong outputs, (\d+) samples$", re.M)


@dataclass(frozen=True)
class Case:
    vdd: float
    temp: float
    iref: float

    @property
    def name(self):
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.vdd:g}v_{temp}c_{self.iref * 1e6:g}ua".replace(".", "p")

    @property
    def label(self):
        return f"{self.vdd:g} V, {self.temp:g} C, {self.iref * 1e6:g} uA"

    @property
    def step(self):
        # the step goes towards mid range, so the model is never taken past 125 C
        return 60.0 if self.temp <= 27 else -60.0


CASES = [Case(*values) for values in itertools.product(SUPPLIES, TEMPERATURES, IREFS)]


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


def search_deck(folder, name, case, comparator):
    params = {"vsup": case.vdd, "iref": f"{case.iref:g}", "dtstep": f"{case.step:g}",
              "tclock": f"{CLOCK_S:g}", "trelease": f"{RELEASE_S:g}", "tstep": f"{STEP_S:g}",
              "tassert": f"{ASSERT_S:g}", "trelease2": f"{RELEASE2_S:g}"}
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


def check_search(time, waves, vdd, release, end, expected):
    """Problems of one search between its reset release and the end of its window, with its cycles and code."""
    problems = []
    bits = [waves[f"v(code{bit})"] for bit in range(BITS)]
    if time[-1] < end:
        return [f"the run stopped at {time[-1]:g} s, before {end:g} s"], None, None

    try:
        held = release - MARGIN_S
        state = (transient.code_at(time, bits, held, vdd), transient.level_at(time, waves["v(sense_en)"], held, vdd),
                 transient.level_at(time, waves["v(done)"], held, vdd))
    except MeasureError as error:
        problems.append(f"in reset, {error}")
    else:
        if state != (RESET_CODE, 0, 0):
            problems.append(f"in reset the code is {state[0]}, sense_en {state[1]} and done {state[2]}, "
                            f"not code {RESET_CODE} with both low")

    def inside(name, edge):
        found = transient.crossings(time, waves[name], vdd / 2, edge)
        return found[(found > release) & (found < end)]

    done_rises, done_falls = inside("v(done)", "rise"), inside("v(done)", "fall")
    if len(done_rises) != 1 or len(done_falls) != 0:
        problems.append(f"done rose {len(done_rises)} times and fell {len(done_falls)} times "
                        f"within {WINDOW_CYCLES} cycles of the release, not once and never")
        return problems, None, None
    done_at = float(done_rises[0])
    cycles = transient.rising_edges_between(time, waves["v(clk)"], release, done_at, vdd)
    if cycles > MAX_CYCLES:
        problems.append(f"done rose {cycles} cycles after the release, more than {MAX_CYCLES}")

    rises, falls = inside("v(sense_en)", "rise"), inside("v(sense_en)", "fall")
    if len(rises) != 1 or rises[0] >= done_at:
        problems.append(f"sense_en rose {len(rises)} times, not once before done")
    else:
        # the first decision ends the first trial, which follows the settling time
        changes = [moment for bit in bits for edge in ("rise", "fall")
                   for moment in transient.crossings(time, bit, vdd / 2, edge) if release < moment <= done_at]
        if not changes:
            problems.append("the code never changed during the search")
        else:
            settled = transient.rising_edges_between(time, waves["v(clk)"], rises[0], min(changes), vdd)
            if settled < SETTLE_CYCLES + HOLD_CYCLES:
                problems.append(f"sense_en rose {settled} cycles before the first decision, "
                                f"fewer than {SETTLE_CYCLES + HOLD_CYCLES}")
    if len(falls) == 0:
        problems.append("sense_en never fell, not even with done")
    elif len(falls) > 1 or abs(falls[0] - done_at) > EDGE_S:
        shown = ", ".join(f"{1e9 * (fall - done_at):.1f} ns" for fall in falls)
        problems.append(f"sense_en fell at {shown} from the rise of done, not once with it")

    try:
        settled = transient.code_at(time, bits, done_at + MARGIN_S, vdd)
        code = transient.code_at(time, bits, end - MARGIN_S, vdd)
    except MeasureError as error:
        problems.append(f"after done, {error}")
        return problems, cycles, None
    if settled != code:
        problems.append(f"the code moved from {settled} to {code} after done")
    if code != expected:
        problems.append(f"the search ended on code {code}, not on {expected}")
    return problems, cycles, code


def run_searches(folder, jobs):
    def one(job):
        name, case, comparator = job
        simulate(search_deck(folder, name, case, comparator))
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
    for index, case in enumerate(CASES):
        for dt in (0.0, case.step):
            try:
                expected[(index, dt)] = sign_change_code(sweeps[(index, dt)])
            except MeasureError as error:
                failures.append(f"model at {case.label}, {dt:g} K: {error}")
    margin = min((min(abs(sweeps[key][code]), abs(sweeps[key][code + 1])) for key, code in expected.items()),
                 default=0.0)
    moved = sum(1 for index, case in enumerate(CASES)
                if None not in (expected.get((index, 0.0)), expected.get((index, case.step)))
                and expected[(index, 0.0)] != expected[(index, case.step)])
    if moved == 0:
        failures.append("no temperature step moved the sign change, so the second searches prove nothing")

    # searches with the sign comparator, and with the comparator held at each rail
    typical = Case(*TYPICAL)
    jobs = [(f"logic_{case.name}", case, "xcomparator sense clk cmp sign_comparator") for case in CASES]
    jobs += [("logic_cmp_high", typical, "vcomparator cmp 0 {vsup}"),
             ("logic_cmp_low", typical, "vcomparator cmp 0 0")]
    results = run_searches(folder, jobs)

    cycles_seen = []
    for index, case in enumerate(CASES):
        time, waves = results[index]
        for (release, end), dt in zip(SEARCHES, (0.0, case.step)):
            target = expected.get((index, dt))
            if target is None:
                continue
            problems, cycles, _ = check_search(time, waves, case.vdd, release, end, target)
            failures += [f"{case.label}, {dt:g} K: {problem}" for problem in problems]
            if cycles is not None:
                cycles_seen.append(cycles)

    # a comparator stuck high drops every bit, one stuck low keeps every bit
    rail_codes = {}
    for (time, waves), (level, target) in zip(results[len(CASES):], (("high", 0), ("low", CODES - 1))):
        for number, (release, end) in enumerate(SEARCHES):
            problems, cycles, code = check_search(time, waves, typical.vdd, release, end, target)
            failures += [f"comparator held {level}, search {number + 1}: {problem}" for problem in problems]
            if cycles is not None:
                cycles_seen.append(cycles)
            if number == 0 and code is not None:
                rail_codes[f"code_cmp_{level}"] = code

    # reset test in icarus
    unknown, wrong_lines, unknown_lines = reset_test(folder)
    failures += [f"reset test, {line}" for line in wrong_lines]

    for failure in failures:
        print(f"check failed: {failure}", file=sys.stderr)
    for line in unknown_lines:
        print(f"unknown output in the reset test: {line}", file=sys.stderr)
    if not cycles_seen:
        raise common.BenchError("no search reached done")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    common.report({
        "failures": len(failures),
        "unknown_outputs": unknown,
        "cases": len(CASES),
        "searches": len(cycles_seen),
        "cycles_max": max(cycles_seen),
        "step_moved_cases": moved,
        "sense_margin_uv": 1e6 * margin,
        **rail_codes,
        "cpu_s": usage.ru_utime + usage.ru_stime,
    })


if __name__ == "__main__":
    common.main(run)
