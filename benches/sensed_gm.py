from benches import common, drift, sensor_transfer

# A trip searched over this range at this many steps is found to 16 uV, under 2% of an LSB.
TRIP_RANGE_V = 4e-3
TRIP_STEPS = 9

FIGURES = ("trip_below_mv", "trip_above_mv", "m1_gm_below_ms", "m1_gm_above_ms", "vbn_kick_mv")


def trip_search(name, half):
    """Lines that find the probe voltage at which the comparator trips at the current code."""
    return [
        f"let low = -{TRIP_RANGE_V}",
        f"let high = {TRIP_RANGE_V}",
        f"repeat {TRIP_STEPS}",
        "let middle = (low + high) / 2",
        "alterparam vtrip = $&middle",
        "reset",
        *common.TRIAL,
        f"if decision > {half}",
        "let high = middle",
        "else",
        "let low = middle",
        "end",
        "end",
        f"let {name} = (low + high) / 2",
    ]


def m1_gm(devices, name):
    return ["alterparam vtrip = 0", "reset", "op", *sensor_transfer.total(name, devices["m1"], "gm")]


def control(devices, half):
    # vectors kept across analyses are made first, in the const plot
    kept = ["below", "above", "trip_below", "trip_above", "gm_below", "gm_above",
            "low", "high", "middle", "vbn_kick"]
    lines = ["set num_threads=1", *(f"let {name} = 0" for name in kept), "alterparam vtrip = 0"]
    lines += common.sar_control(half)
    lines += ["let below = code", "let above = code + 1"]

    # the code reading low and the one above it, each with its trip and m1's gm
    for side in ("below", "above"):
        lines += [f"alterparam code = $&{side}"]
        lines += trip_search(f"trip_{side}", half)
        lines += m1_gm(devices, f"gm_{side}")

    # iref line at the clock edge, trimmed code, clock running
    lines += ["alterparam code = $&below", "alterparam vtrip = 0", "reset", "save v(iref)", "tran 0.5n 22n",
              "let vbn_kick = vecmax(abs(v(iref) - v(iref)[0])) * 1e3"]

    lines += [
        "let trip_below_mv = trip_below * 1e3",
        "let trip_above_mv = trip_above * 1e3",
        "let m1_gm_below_ms = gm_below * 1e3",
        "let m1_gm_above_ms = gm_above * 1e3",
        "let vbn_kick_mv = vbn_kick",
    ]
    lines += [f"echo {name} = $&{name}" for name in FIGURES]
    return lines


def read_figures(log):
    return common.printed_figures(log, FIGURES, "sensed gm")


def interpolate(figures):
    """M1's gm where the probe voltage for a trip crosses zero, between the codes below and above."""
    below, above = figures["trip_below_mv"], figures["trip_above_mv"]
    limit = TRIP_RANGE_V * 1e3 * (1 - 2.0 ** -TRIP_STEPS)
    if max(abs(below), abs(above)) >= limit:
        raise common.BenchError(f"a trip lies at the edge of the +-{TRIP_RANGE_V * 1e3:g} mV search")
    if not below > 0 > above:
        raise common.BenchError(f"the trips {below:.4g} mV and {above:.4g} mV do not bracket the comparator's own trip")
    fraction = below / (below - above)
    gm_below, gm_above = figures["m1_gm_below_ms"], figures["m1_gm_above_ms"]
    return gm_below + fraction * (gm_above - gm_below), fraction


def run():
    here = common.corner()
    devices = drift.core_devices(here.netlist, sensor_transfer.ROLES)
    params = {"vsup": here.vdd, "iref": here.iref, "code": 32, "sense": 1, "chop": 0, "vtrip": 0}
    path = common.deck(here, "sensed_gm", "tb_sensed_gm.sp", params, control(devices, here.vdd / 2))
    log = common.ngspice(path)

    code = common.trimmed_code(log)
    common.check_code(code)
    common.check_code(code + 1)
    figures = read_figures(log)
    figures["m1_gm_interpolated_ms"], figures["trip_fraction"] = interpolate(figures)
    figures["trimmed_code"] = code
    figures["cpu_s"] = common.cpu_seconds(log)
    common.report(figures)


if __name__ == "__main__":
    common.main(run)
