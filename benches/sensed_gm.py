import numpy as np

from benches import common, drift, sensor_transfer

# The trip lies between 0 and one LSB (at most 1.3 mV at the record corners), so a search over
# this range at this many steps finds it to 31 uV, under 3% of an LSB.
TRIP_RANGE_V = 2e-3
TRIP_STEPS = 7
PHASES = ("", "_chop")

FIGURES = tuple(f"{name}{suffix}" for suffix in PHASES
                for name in ("trip_below_mv", "diff_below_mv", "diff_above_mv", "m1_gm_below_ms", "m1_gm_above_ms"))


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


def operating_point(devices, gm, diff):
    """M1's gm and node a less node b at the current code, clock held low."""
    return ["alterparam vtrip = 0", "reset", "op", *sensor_transfer.total(gm, devices["m1"], "gm"),
            f"let {diff} = v(xdut.node_a) - v(xdut.node_b)"]


def control(devices, half):
    # vectors kept across analyses are made first, in the const plot
    kept = ["below", "above", "low", "high", "middle", *FIGURES]
    kept += [f"{name}{suffix}" for suffix in PHASES
             for name in ("trip_below", "diff_below", "diff_above", "gm_below", "gm_above")]
    lines = ["set num_threads=1", *(f"let {name} = 0" for name in kept), "alterparam vtrip = 0"]
    lines += common.sar_control(half)

    # In each phase, the comparator's trip at the pass code, and m1's gm and the sensor's static
    # difference there and one code above. The trip one code above is the trip less the static step,
    # which saves a second search.
    for chop, (suffix, pass_code) in enumerate(zip(PHASES, ("$pass_low_text", "$pass_high_text"))):
        lines += [f"alterparam chop = {chop}", f"let below = {pass_code}", "let above = below + 1",
                  "alterparam code = $&below"]
        lines += trip_search(f"trip_below{suffix}", half)
        lines += operating_point(devices, f"gm_below{suffix}", f"diff_below{suffix}")
        lines += ["alterparam code = $&above"]
        lines += operating_point(devices, f"gm_above{suffix}", f"diff_above{suffix}")
        lines += [
            f"let trip_below_mv{suffix} = trip_below{suffix} * 1e3",
            f"let diff_below_mv{suffix} = diff_below{suffix} * 1e3",
            f"let diff_above_mv{suffix} = diff_above{suffix} * 1e3",
            f"let m1_gm_below_ms{suffix} = gm_below{suffix} * 1e3",
            f"let m1_gm_above_ms{suffix} = gm_above{suffix} * 1e3",
        ]
    lines += [f"echo {name} = $&{name}" for name in FIGURES]
    return lines


def read_figures(log):
    return common.printed_figures(log, FIGURES, "sensed gm")


def crossing(below, step, chop):
    """Fraction of an LSB above the lower code at which the comparator's own trip lies.

    The probe raises the comparator's inp. With chop low the lower code needs a positive probe to trip
    and the upper one, a step higher in node a less node b, a negative probe. With chop high the signal
    is reversed, and so are the signs.
    """
    limit = TRIP_RANGE_V * 1e3 * (1 - 2.0 ** -TRIP_STEPS)
    if abs(below) >= limit:
        raise common.BenchError(f"a trip lies at the edge of the +-{TRIP_RANGE_V * 1e3:g} mV search")
    above = below - step
    sign = -1 if chop else 1
    if not sign * below >= 0 >= sign * above or step == 0:
        raise common.BenchError(f"with chop {chop} the trips {below:.4g} mV and {above:.4g} mV do not "
                                f"bracket the comparator's own trip")
    return below / step


def interpolate(figures, codes):
    """M1's gm at the mean of the two phases' trip points, on the line through the gm of their codes."""
    points, trips = {}, []
    for chop, (suffix, code) in enumerate(zip(PHASES, codes)):
        step = figures[f"diff_above_mv{suffix}"] - figures[f"diff_below_mv{suffix}"]
        fraction = crossing(figures[f"trip_below_mv{suffix}"], step, chop)
        trips.append(code + fraction)
        points[code] = figures[f"m1_gm_below_ms{suffix}"]
        points[code + 1] = figures[f"m1_gm_above_ms{suffix}"]
    sensed = sum(trips) / 2
    known = sorted(points)
    return float(np.interp(sensed, known, [points[code] for code in known])), trips


def run():
    here = common.corner()
    devices = drift.core_devices(here.netlist, sensor_transfer.ROLES)
    params = {"vsup": here.vdd, "iref": here.iref, "code": 32, "sense": 1, "chop": 0, "vtrip": 0}
    path = common.deck(here, "sensed_gm", "tb_sensed_gm.sp", params, control(devices, here.vdd / 2))
    log = common.ngspice(path)

    code = common.trimmed_code(log)
    codes = common.pass_codes(log)
    for value in (code, *codes, *(pass_code + 1 for pass_code in codes)):
        common.check_code(value)
    figures = read_figures(log)
    figures["m1_gm_interpolated_ms"], (figures["trip_code_low"], figures["trip_code_high"]) = \
        interpolate(figures, codes)
    figures["trimmed_code"] = code
    figures["code_pass_low"], figures["code_pass_high"] = codes
    figures["cpu_s"] = common.cpu_seconds(log)
    common.report(figures)


if __name__ == "__main__":
    common.main(run)
