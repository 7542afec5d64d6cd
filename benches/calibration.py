from benches import common
from measure import raw, transient

COSIM = common.ROOT / "build" / "cosim" / "sar_cosim.so"
TONE_HZ = 1.5e9
TONE_V = 2e-3
RELEASE_S = 2.0e-6
TONE_S = 8.6e-6
STOP_S = TONE_S + 22e-9
WINDOW_S = (TONE_S + 11e-9, TONE_S + 21e-9)
CODES = 64


def calibration_deck(here):
    if not COSIM.is_file():
        raise common.BenchError(f"{COSIM} is missing, run make cosim")
    params = {"vsup": here.vdd, "iref": here.iref, "tramp": "1u", "tclock": "1.5u",
              "trelease": f"{RELEASE_S:g}", "vtone": f"{TONE_V:g}", "ftone": f"{TONE_HZ:g}",
              "ttone": f"{TONE_S:g}"}
    model = f'.model sar_ctrl d_cosim simulation="{COSIM}" delay=500p'
    control = [
        "save v(clk) v(done) v(vdd) i(vsupply) v(rfout) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(sense_en)",
        f"tran 0.1n {STOP_S:g} 0 1n",
        f"write {here.folder}/calibration.raw",
    ]
    return common.deck(here, "calibration", "tb_calibration.sp", params, control, extra=[model])


def sweep_deck(here):
    params = {"vsup": here.vdd, "iref": here.iref, "code": 0, "sense": 1}
    control = [
        "let code = 0",
        f"while code < {CODES}",
        "alterparam code = $&code",
        "reset",
        common.TRIAL,
        f"meas tran decision find v(cmp) at={common.TRIAL_READ}",
        "echo sweep $&code $&decision",
        "let code = code + 1",
        "end",
    ]
    return common.deck(here, "sweep", "tb_fixed_code.sp", params, control)


def power_up(here):
    log = common.ngspice(calibration_deck(here))
    if "d_cosim" in log.lower() and "fail" in log.lower():
        raise common.BenchError("the controller library did not load")
    plot = raw.find_plot(raw.read(here.folder / "calibration.raw"), "transient")
    t = plot.vector("time")
    data = {name: plot.vector(name) for name in plot.names[1:]}
    vdd = here.vdd

    done_at = transient.first_crossing(t, data["v(done)"], vdd / 2, "rise")
    if done_at > TONE_S:
        raise common.BenchError(f"done rose at {done_at:g} s, after the tone started")
    bits = [data[f"v(code{bit})"] for bit in range(6)]
    code = transient.code_at(t, bits, TONE_S, vdd)
    if transient.level_at(t, data["v(sense_en)"], TONE_S, vdd):
        raise common.BenchError("sense_en is still high after done")

    figures = {
        "cal_cycles": transient.rising_edges_between(t, data["v(clk)"], RELEASE_S, done_at, vdd),
        "code": code,
        "power_mw": 1e3 * transient.mean_power(t, data["v(vdd)"], -data["i(vsupply)"],
                                              done_at + 200e-9, TONE_S),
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


if __name__ == "__main__":
    common.main(run)
