import numpy as np

from benches import common
from measure import raw, transient
from measure.errors import MeasureError

COSIM = common.ROOT / "build" / "cosim" / "sar_cosim.so"
TONE_HZ = 1.5e9
TONE_V = 2e-3
PERIOD_S = 100e-9
RAMP_S = 1.0e-6
CLOCK_S = RAMP_S
CODES = 64
BITS = 6

# controller counts, as in rtl/sar_ctrl.sv
SETTLE_CYCLES = 6
CHOP_SETTLE_CYCLES = 4
HOLD_CYCLES = 4

# reset is released in the middle of the first low phase of the clock, so that no edge
# lies near it and every edge counted from it reaches the controller
RELEASE_S = CLOCK_S + 0.75 * PERIOD_S

# two synchroniser edges and one out of idle, the settle, pass 1, the chop settle and pass 2
CYCLES = 3 + SETTLE_CYCLES + BITS * HOLD_CYCLES + CHOP_SETTLE_CYCLES + BITS * HOLD_CYCLES
DONE_S = CLOCK_S + CYCLES * PERIOD_S

# the supply current dips as the sensor powers down and moves by at most 0.03% from one clock
# period to the next 0.6 us later at every corner, so the tone waits that long
TONE_S = DONE_S + 0.6e-6

# six periods of the tone from 8 ns read the same gain within 0.001 dB as fifteen from 11 ns
# at tt and ss_hot_rlow
STOP_S = TONE_S + 12.5e-9
WINDOW_S = (TONE_S + 8e-9, TONE_S + 12e-9)

# two whole clock periods just before the tone, for the power and the settling check
IDLE_WINDOWS = ((TONE_S - 2 * PERIOD_S, TONE_S - PERIOD_S), (TONE_S - PERIOD_S, TONE_S))
SETTLED = 0.005

# the comparator's latch fires on the rising edge of its gated clock
LATCH_CLOCK = "v(xdut.clk_cmp)"
SENSOR = ("v(xdut.node_a)", "v(xdut.node_b)")


def calibration_deck(here, repeat=False):
    if not COSIM.is_file():
        raise common.BenchError(f"{COSIM} is missing, run make cosim")
    params = {"vsup": here.vdd, "iref": here.iref, "tramp": f"{RAMP_S:g}", "tclock": f"{CLOCK_S:g}",
              "trelease": f"{RELEASE_S:g}", "vtone": f"{TONE_V:g}", "ftone": f"{TONE_HZ:g}",
              "ttone": f"{TONE_S:g}"}
    model = f'.model sar_ctrl d_cosim simulation="{COSIM}" delay=500p'
    saved = ["v(clk)", "v(done)", "v(vdd)", "i(vsupply)", "v(rfout)", "v(sense_en)", "v(chop)", "v(cmp)",
             *(f"v(code{bit})" for bit in range(BITS)), LATCH_CLOCK, *SENSOR]
    if repeat:
        control = ["save " + " ".join(saved), f"tran 0.1n {STOP_S:g} 0 2n"]
    else:
        # ngspice lowers trtol from 7 to 1 for a circuit with XSPICE devices. xtrtol keeps 7 up to
        # the last idle period, which cuts the power-up's time points by a third, and the tone runs
        # at 1, since its gain read 0.2 dB low at 7.
        control = ["set xtrtol=7", "save " + " ".join(saved), f"stop when time > {IDLE_WINDOWS[1][0]:g}",
                   f"tran 0.1n {STOP_S:g} 0 5n", "unset xtrtol", "delete all", "resume"]
    control.append(f"write {here.folder}/calibration.raw")
    name = "calibration_repeat" if repeat else "calibration"
    return common.deck(here, name, "tb_calibration.sp", params, control, extra=[model])


def code_lines():
    """Set the code source of tb_fixed_code.sp or tb_sensor.sp from the vector code, without a reset."""
    return ["alter vcode dc = $&code"]


def sweep_deck(here):
    # A dc sweep of the code with the clock held low, so the comparator takes no part. Each point
    # starts from the last, which takes half the iterations of separate operating points.
    params = {"vsup": here.vdd, "iref": here.iref, "code": 0, "sense": 1, "chop": 0}
    control = []
    for chop in (0, 1):
        control += [
            f"alter vchop dc = {chop * here.vdd}",
            f"dc vcode 0 {CODES - 1} 1",
            f"let diff = {SENSOR[0]} - {SENSOR[1]}",
            "let index = 0",
            f"while index < {CODES}",
            "let value = diff[index]",
            f"echo sweep {chop} $&index $&value",
            "let index = index + 1",
            "end",
        ]
    return common.deck(here, "sweep", "tb_fixed_code.sp", params, control)


def parse_sweep(log):
    """Node a less node b at every code, for chop low and chop high."""
    sweeps = {0: {}, 1: {}}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "sweep":
            try:
                chop, code, diff = int(fields[1]), int(round(float(fields[2]))), float(fields[3])
            except ValueError:
                raise common.BenchError(f"unreadable sweep line: {line.strip()}") from None
            if chop not in sweeps or code in sweeps[chop]:
                raise common.BenchError(f"unexpected sweep line: {line.strip()}")
            sweeps[chop][code] = diff
    for chop, values in sweeps.items():
        if sorted(values) != list(range(CODES)):
            raise common.BenchError(f"the sweep printed {len(values)} of {CODES} codes with chop {chop}")
    return {chop: np.array([values[code] for code in range(CODES)]) for chop, values in sweeps.items()}


def sweep_codes(sweeps):
    """Each phase's crossing code: the largest code at which gm reads below target, before the first
    one above. With chop high the sensor's signal is reversed."""
    codes, crossings = [], 0
    for chop in (0, 1):
        above = (sweeps[chop] > 0) if chop == 0 else (sweeps[chop] < 0)
        try:
            code, count = transient.sweep_pick(list(range(CODES)), above.astype(int))
        except MeasureError as error:
            raise common.BenchError(f"chop {chop}: {error}") from None
        codes.append(code)
        crossings += count
    return codes, crossings


def firings(t, data, vdd):
    """Each comparator firing: the latch's moment, the code and chop then, cmp at the next clock edge,
    and node a less node b at the moment the latch fired."""
    fired = transient.crossings(t, data[LATCH_CLOCK], vdd / 2, "rise")
    edges = transient.crossings(t, data["v(clk)"], vdd / 2, "rise")
    bits = [data[f"v(code{bit})"] for bit in range(BITS)]
    diff = data[SENSOR[0]] - data[SENSOR[1]]
    trials = []
    for moment in fired:
        later = edges[edges > moment]
        if len(later) == 0:
            raise common.BenchError(f"the comparator fired at {moment:g} s with no clock edge after it")
        # cmp is read just before the edge that samples it, the code and chop just before the firing
        sample = later[0] - 1e-9
        trials.append((moment, transient.code_at(t, bits, moment, vdd),
                       transient.level_at(t, data["v(chop)"], moment, vdd),
                       transient.level_at(t, data["v(cmp)"], sample, vdd),
                       float(np.interp(moment, t, diff))))
    return trials


def settling(trials, sweeps, codes):
    """Error of node a less node b at each firing against the static sweep at the same code and
    phase, in LSB of that phase's signal at its crossing."""
    lsb = {chop: abs(sweeps[chop][code + 1] - sweeps[chop][code]) for chop, code in zip((0, 1), codes)}
    errors = [abs(diff - sweeps[chop][code]) / lsb[chop] for _, code, chop, _, diff in trials]
    first = [errors[0], errors[BITS]]
    return max(first), max(errors), lsb


def power_up(here):
    # Two of fifty runs stopped on a time step too small at a clock edge before the search, at trtol
    # 1 as well, and passed with a largest step of 2 ns. A run that stops is made again that way, in
    # a fresh ngspice, because the controller's d_cosim state outlives an ngspice reset.
    try:
        log = common.ngspice(calibration_deck(here))
    except common.BenchError as error:
        if "simulations aborted" not in str(error):
            raise
        log = (here.folder / "calibration.log").read_text()
        log += common.ngspice(calibration_deck(here, repeat=True))
    if "d_cosim" in log.lower() and "fail" in log.lower():
        raise common.BenchError("the controller library did not load")
    plot = raw.find_plot(raw.read(here.folder / "calibration.raw"), "transient")
    t = plot.vector("time")
    data = {name: plot.vector(name) for name in plot.names[1:]}
    vdd = here.vdd

    done_at = transient.first_crossing(t, data["v(done)"], vdd / 2, "rise")
    if done_at > IDLE_WINDOWS[0][0]:
        raise common.BenchError(f"done rose at {done_at:g} s, after the power window started")
    bits = [data[f"v(code{bit})"] for bit in range(BITS)]
    code = transient.code_at(t, bits, TONE_S, vdd)
    if transient.level_at(t, data["v(sense_en)"], TONE_S, vdd):
        raise common.BenchError("sense_en is still high after done")
    if transient.level_at(t, data["v(chop)"], TONE_S, vdd):
        raise common.BenchError("chop is still high after done")

    current = -data["i(vsupply)"]
    first, second = (transient.mean_value(t, current, *window) for window in IDLE_WINDOWS)
    figures = {
        "cal_cycles": transient.rising_edges_between(t, data["v(clk)"], RELEASE_S, done_at, vdd),
        "code": code,
        "power_mw": 1e3 * transient.mean_power(t, data["v(vdd)"], current,
                                              IDLE_WINDOWS[0][0], IDLE_WINDOWS[1][1]),
        "idd_before_ma": 1e3 * first,
        "idd_last_ma": 1e3 * second,
        "idd_change_pct": 100 * (second - first) / first,
    }
    amplitude = transient.tone_amplitude(t, data["v(rfout)"], TONE_HZ, *WINDOW_S)
    figures["tone_gain_db"] = transient.transducer_gain_db(amplitude, TONE_V)
    return figures, firings(t, data, vdd), log


def sweep(here):
    log = common.ngspice(sweep_deck(here))
    sweeps = parse_sweep(log)
    codes, crossings = sweep_codes(sweeps)
    return sweeps, codes, crossings, log


def check_settled(before, last):
    if abs(last - before) > SETTLED * abs(before):
        raise common.BenchError(
            f"supply current moved from {before:.4f} to {last:.4f} mA in the last two clock periods "
            f"before the tone, more than {100 * SETTLED:g}%, so the bias had not settled")


def run():
    here = common.corner()
    figures, trials, log = power_up(here)
    sweeps, codes, crossings, sweep_log = sweep(here)
    try:
        low, high = transient.pass_codes([(code, chop, cmp) for _, code, chop, cmp, _ in trials], BITS)
    except MeasureError as error:
        raise common.BenchError(f"search: {error}") from None

    picked = common.held_code(*codes)
    figures["code_pass_low"] = low
    figures["code_pass_high"] = high
    figures["sweep_code"] = picked
    figures["sweep_code_low"] = codes[0]
    figures["sweep_code_high"] = codes[1]
    figures["sweep_crossings"] = crossings
    figures["code_error_lsb"] = abs(figures["code"] - picked)
    first, worst, lsb = settling(trials, sweeps, codes)
    figures["first_decision_error_lsb"] = first
    figures["decision_error_max_lsb"] = worst
    figures["mv_per_lsb_low"] = 1e3 * lsb[0]
    figures["mv_per_lsb_high"] = 1e3 * lsb[1]
    figures["cpu_s"] = common.cpu_seconds(log) + common.cpu_seconds(sweep_log)
    figures["cpu_power_up_s"] = common.cpu_seconds(log)
    figures["ngspice_s"] = common.ngspice_seconds(log) + common.ngspice_seconds(sweep_log)
    common.report(figures)

    if figures["code"] != common.held_code(low, high):
        raise common.BenchError(f"the held code {figures['code']} is not the rounding of the pass codes "
                                f"{low} and {high}")
    for value in (figures["code"], low, high, picked, *codes):
        common.check_code(value)
    check_settled(figures["idd_before_ma"], figures["idd_last_ma"])


if __name__ == "__main__":
    common.main(run)
