import os
import pathlib
import re
import resource
import subprocess
import sys
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULT_PATTERNS = (
    r"^\s*error",
    r"fatal",
    r"timestep too small",
    r"simulation\(s\) aborted",
    r"singular matrix",
    r"transient op",
    r"gmin stepping failed",
    r"source stepping failed",
    r"no such vector",
    r"meas.*failed",
    r"could not find",
)


class BenchError(Exception):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    iref: float
    folder: pathlib.Path
    header: str
    netlist: str
    seed: str


def corner():
    env = os.environ
    needed = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_IREF",
              "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in needed if not env.get(name)]
    if missing:
        raise BenchError("not run by signoff, missing " + ", ".join(missing))
    return Corner(env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"]),
                  float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_IREF"]),
                  pathlib.Path(env["SIGNOFF_DIR"]), env["SIGNOFF_HEADER"],
                  env["SIGNOFF_NETLIST"], env.get("SIGNOFF_SEED", ""))


def deck(here, name, testbench, params, control, extra=()):
    lines = [f"* narrowgm {name} at {here.name}",
             f".include {here.header}",
             f".include {here.netlist}",
             f".include {ROOT / 'circuits' / 'narrowgm.spice'}",
             f".include {ROOT / 'benches' / testbench}",
             ".option method=gear reltol=1e-4",
             ".param " + " ".join(f"{key}={value}" for key, value in params.items()),
             *extra,
             ".control",
             "set filetype=binary",
             *control,
             "rusage all",
             ".endc",
             ".end", ""]
    path = here.folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def ngspice(path):
    log = path.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # stderr is kept apart, because a note written there can split a printed figure
    with open(log, "w") as out, open(log.with_suffix(".err"), "w") as err:
        result = subprocess.run(["ngspice", "-b", str(path)], stdout=out, stderr=err, cwd=path.parent)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace") + log.with_suffix(".err").read_text(errors="replace")
    text += f"\nprocess cpu seconds {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.3f}\n"
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {path.name}, see {log}")
    check_log(text, path.name)
    return text


def check_log(text, name):
    stops = len(re.findall(r"simulation\(s\) aborted", text, flags=re.I))
    repeats = len(re.findall(rf"^{RETRY_MARK} ", text, flags=re.M))
    if stops > repeats:
        raise BenchError(f"{name}: {stops} simulations aborted, {repeats} of them repeated")
    for line in text.splitlines():
        lower = line.lower()
        if "model issue" in lower or "unknown model type" in lower or lower.startswith(".model"):
            continue
        if stops and ("timestep too small" in lower or "simulation(s) aborted" in lower):
            continue
        for pattern in FAULT_PATTERNS:
            if re.search(pattern, lower):
                raise BenchError(f"{name}: {line.strip()}")


def ngspice_seconds(log):
    found = re.findall(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", log, flags=re.M)
    if not found:
        raise BenchError("ngspice printed no elapsed time")
    return float(found[-1])


def cpu_seconds(log):
    return sum(float(value) for value in re.findall(r"^process cpu seconds ([0-9.]+)$", log, flags=re.M))


# the clock of tb_fixed_code.sp is half way up at 0.45 ns and cmp settles at most 15.1 ns later
# at the corners (ff_hot_rhigh, at the crossing code), so the decision is read 2.4 ns after the
# slowest one and the trial stops just after it
TRIAL_READ = "18n"
TRIAL_STOP = "18.5n"
RETRY_MARK = "trial repeated"

# A trial can still stop on a time step too small near the latch edge (one code of one
# mismatch sample of the extracted core). It is run once more with a finer step, and
# ngspice() accepts the stop only where this repeat follows it.
TRIAL = [
    f"tran 0.5n {TRIAL_STOP}",
    "let reached = time[length(time) - 1]",
    f"if reached < {TRIAL_READ}",
    f"echo {RETRY_MARK} after a stop at $&reached",
    f"tran 0.1n {TRIAL_STOP} 0 0.1n",
    "end",
    f"meas tran decision find v(cmp) at={TRIAL_READ}",
]


def search_pass(half, chop, alters=(), bits=6):
    """One pass of the search. With chop high the sensor's signal is reversed, so a trial bit is kept
    when the comparator reads high."""
    keep = f"decision > {half}" if chop else f"decision < {half}"
    return [
        f"alterparam chop = {chop}",
        "let code = 0",
        f"let weight = {2 ** (bits - 1)}",
        "while weight > 0.5",
        "let trial = code + weight",
        "alterparam code = $&trial",
        "reset",
        *alters,
        *TRIAL,
        f"echo trial $&trial chop {chop} decision $&decision",
        f"if {keep}",
        "let code = trial",
        "end",
        "let weight = weight / 2",
        "end",
    ]


def sar_control(half, alters=(), bits=6, label="trimmed"):
    """The controller's chopped search: both passes, then the two pass codes rounded half up."""
    # string variables outlive the plots of the analyses that follow
    lines = search_pass(half, 0, alters, bits)
    lines += ['set pass_low_text = "$&code"']
    lines += search_pass(half, 1, alters, bits)
    lines += [
        'set pass_high_text = "$&code"',
        "let code = floor(($pass_low_text + $pass_high_text + 1) / 2)",
        "alterparam chop = 0",
        f"echo {label}_pass_low $pass_low_text",
        f"echo {label}_pass_high $pass_high_text",
        f"echo {label} $&code",
    ]
    return lines


def held_code(low, high):
    """The controller's rounding of the two pass codes, half up."""
    return (low + high + 1) // 2


def printed_figures(log, names, run):
    """The last value printed as 'name = value' for each name, failing on any that is missing."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", log, flags=re.M)
        if not found:
            raise BenchError(f"the {run} run printed no {name}")
        figures[name] = float(found[-1])
    return figures


def trimmed_code(log, label="trimmed"):
    found = re.findall(rf"^{label}\s+([0-9.eE+-]+)\s*$", log, flags=re.M)
    if not found:
        raise BenchError(f"the trim printed no code under '{label}'")
    return int(round(float(found[-1])))


def pass_codes(log, label="trimmed"):
    """The codes of the two passes that the held code under label was made from."""
    return trimmed_code(log, f"{label}_pass_low"), trimmed_code(log, f"{label}_pass_high")


def check_code(code, bits=6):
    if code <= 0 or code >= 2 ** bits - 1:
        raise BenchError(f"trim ended on code {code}, the end of the dac range")


def report(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def main(run):
    try:
        run()
    except BenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
