from benches import common
from measure import raw, transient

COSIM = common.ROOT / "build" / "cosim" / "sar_cosim.so"
TONE_HZ = 1.5e9
TONE_V = 2e-3
PERIOD_S = 100e-9
RAMP_S = 1.0e-6
CLOCK_S = RAMP_S
CODES = 64

# reset is released in the middle of the first low phase of the clock, so that no edge
# lies near it and every edge counted from it reaches the controller
RELEASE_S = CLOCK_S + 0.75 * PERIOD_S

# done rises on the 31st edge after the release: two synchroniser edges, one out of idle, four
# settle edges and six trials of four
CYCLES = 31
DONE_S = CLOCK_S + CYCLES * PERIOD_S

# the supply current dips by up to 3.4% as the sensor powers down and moves by at most 0.03%
# from one clock period to the next 0.6 us later at every corner, so the tone waits that long
TONE_S = DONE_S + 0.6e-6

# six periods of the tone from 8 ns read the same gain within 0.001 dB as fifteen from 11 ns
# at tt and ss_hot_rlow
STOP_S = TONE_S + 12.5e-9
WINDOW_S = (TONE_S + 8e-9, TONE_S + 12e-9)

# two whole clock periods just before the tone, for the power and the settling check
IDLE_WINDOWS = ((TONE_S - 2 * PERIOD_S, TONE_S - PERIOD_S), (TONE_S - PERIOD_S, TONE_S))
SETTLED = 0.005


def calibration_deck(here):
    if not COSIM.is_file():
        raise common.BenchError(f"{COSIM} is missing, run make cosim")
    params = {"vsup": here.vdd, "iref": here.iref, "tramp": f"{RAMP_S:g}", "tclock": f"{CLOCK_S:g}",
              "trelease": f"{RELEASE_S:g}", "vtone": f"{TONE_V:g}", "ftone": f"{TONE_HZ:g}",
              "ttone": f"{TONE_S:g}"}
    model = f'.model sar_ctrl d_cosim simulation="{COSIM}" delay=500p'
    # ngspice lowers trtol from 7 to 1 for a circuit with XSPICE devices, and the power-up keeps 1:
    # at 7 two of ten mismatch samples at tt stopped on a time step too small (doc/failures.rst).
    control = [
        "save v(clk) v(done) v(vdd) i(vsupply) v(rfout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(sense_en)",
        f"tran 0.1n {STOP_S:g} 0 5n",
        f"write {here.folder}/calibration.raw",
    ]
    return common.deck(here, "calibration", "tb_calibration.sp", params, control, extra=[model])


def code_lines(vdd, bits=6):
    """Set the code sources of tb_fixed_code.sp from the vector code, without a reset."""
    lines = []
    for bit in range(bits):
        lines += [f"let level = {vdd} * (floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)}))",
                  f"alter vc{bit} dc = $&level"]
    return lines


def sweep_deck(here):
    # alter rather than alterparam and reset, so that the netlist is not parsed again for every code,
    # and straight to gmin stepping, which every operating point of the sweep needs
    params = {"vsup": here.vdd, "iref": here.iref, "code": 0, "sense": 1, "chop": 0}
    control = [
        "let code = 0",
        f"while code < {CODES}",
        *code_lines(here.vdd),
        *common.TRIAL,
        "echo sweep $&code $&decision",
        "let code = code + 1",
        "end",
    ]
    return common.deck(here, "sweep", "tb_fixed_code.sp", params, control, extra=[".option noopiter"])


def power_up(here):
    log = common.ngspice(calibration_deck(here))
    if "d_cosim" in log.lower() and "fail" in log.lower():
        raise common.BenchError("the controller library did not load")
    plot = raw.find_plot(raw.read(here.folder / "calibration.raw"), "transient")
    t = plot.vector("time")
    data = {name: plot.vector(name) for name in plot.names[1:]}
    vdd = here.vdd

    done_at = transient.first_crossing(t, data["v(done)"], vdd / 2, "rise")
    if done_at > IDLE_WINDOWS[0][0]:
        raise common.BenchError(f"done rose at {done_at:g} s, after the power window started")
    bits = [data[f"v(code{bit})"] for bit in range(6)]
    code = transient.code_at(t, bits, TONE_S, vdd)
    if transient.level_at(t, data["v(sense_en)"], TONE_S, vdd):
        raise common.BenchError("sense_en is still high after done")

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
    return figures, log


def sweep(here):
    log = common.ngspice(sweep_deck(here))
    codes, decisions = [], []
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "sweep":
            codes.append(int(round(float(fields[1]))))
            decisions.append(1 if float(fields[2]) > here.vdd / 2 else 0)
    if len(codes) != CODES:
        raise common.BenchError(f"the sweep printed {len(codes)} of {CODES} decisions")
    picked, crossings = transient.sweep_pick(codes, decisions)
    return picked, crossings, log


def check_settled(before, last):
    if abs(last - before) > SETTLED * abs(before):
        raise common.BenchError(
            f"supply current moved from {before:.4f} to {last:.4f} mA in the last two clock periods "
            f"before the tone, more than {100 * SETTLED:g}%, so the bias had not settled")


def run():
    here = common.corner()
    figures, log = power_up(here)
    picked, crossings, sweep_log = sweep(here)
    figures["sweep_code"] = picked
    figures["sweep_crossings"] = crossings
    figures["code_error_lsb"] = abs(figures["code"] - picked)
    figures["cpu_s"] = common.cpu_seconds(log) + common.cpu_seconds(sweep_log)
    figures["cpu_power_up_s"] = common.cpu_seconds(log)
    figures["ngspice_s"] = common.ngspice_seconds(log) + common.ngspice_seconds(sweep_log)
    common.report(figures)
    common.check_code(figures["code"])
    common.check_code(picked)
    check_settled(figures["idd_before_ma"], figures["idd_last_ma"])


if __name__ == "__main__":
    common.main(run)
