import dataclasses

from benches import common, sparam
from benches.retrim import COLD_C, HIGH_V, HOT_C, LOW_V

RULE_V, RULE_C = 0.1, 100.0
PAIRINGS = {
    "lv_cold": (LOW_V, COLD_C),
    "lv_hot": (LOW_V, HOT_C),
    "hv_cold": (HIGH_V, COLD_C),
    "hv_hot": (HIGH_V, HOT_C),
}


def inward(value, low, high, step):
    return round(value + step if abs(value - low) < abs(value - high) else value - step, 6)


def held_points(name):
    """Every other extreme pairing, the points at the rule's limits (named by what moved), and the
    supply step with the temperature at its other extreme."""
    vdd, temp = PAIRINGS[name]
    points = {other: point for other, point in PAIRINGS.items() if other != name}
    supply = inward(vdd, LOW_V, HIGH_V, RULE_V)
    temperature = inward(temp, COLD_C, HOT_C, RULE_C)
    other_temperature = COLD_C if temperature < temp else HOT_C
    points.update({"dv": (supply, temp), "dt": (vdd, temperature), "dvdt": (supply, temperature),
                   "dv_tspan": (supply, other_temperature)})
    return points


def within_supply_step(name, point):
    return abs(held_points(name)[point][0] - PAIRINGS[name][0]) <= RULE_V + 1e-9


def within_rule(name, point):
    return within_supply_step(name, point) and abs(held_points(name)[point][1] - PAIRINGS[name][1]) <= RULE_C


def control(here):
    # the held codes are made before the first analysis, so they stay in the const plot
    lines = [f"let held_{name} = 0" for name in PAIRINGS]
    for name, (vdd, temp) in PAIRINGS.items():
        # reset reads .temp again, so the temperature follows every reset
        lines += [f"alterparam vsup = {vdd}", "alterparam sense = 1"]
        lines += common.sar_control(vdd / 2, [f"option temp = {temp}"], label=f"trimmed_{name}")
        lines += [f"let held_{name} = code"]
        lines += sparam.small_signal(here, f"{name}_at_{name}", [f"alterparam code = $&held_{name}"],
                                     [f"option temp = {temp}"])
        for point, (supply, temperature) in held_points(name).items():
            lines += sparam.small_signal(here, f"{name}_at_{point}",
                                         [f"alterparam code = $&held_{name}", f"alterparam vsup = {supply}"],
                                         [f"option temp = {temperature}"])
    return lines


def s21(here, tag, temp):
    return sparam.figures(dataclasses.replace(here, temp=temp), tag)["s21_db"]


def worst(changes):
    return max(changes, key=abs)


def run():
    here = common.corner()
    params = {"vsup": here.vdd, "iref": here.iref, "code": 32, "sense": 1, "chop": 0}
    path = common.deck(here, "retrim_pairings", "tb_fixed_code.sp", params, control(here))
    log = common.ngspice(path)

    figures, codes, trimmed = {}, {}, {}
    within, beyond, held_within, held_beyond, supply_step, held_supply_step = [], [], [], [], [], []
    for name, (vdd, temp) in PAIRINGS.items():
        codes[name] = common.trimmed_code(log, f"trimmed_{name}")
        trimmed[name] = s21(here, f"{name}_at_{name}", temp)
        figures[f"code_{name}"] = codes[name]
        figures[f"s21_trim_{name}_db"] = trimmed[name]
        for point, (supply, temperature) in held_points(name).items():
            held = s21(here, f"{name}_at_{point}", temperature)
            change = held - trimmed[name]
            figures[f"change_{name}_{point}_db"] = change
            (within if within_rule(name, point) else beyond).append(change)
            (held_within if within_rule(name, point) else held_beyond).append(held)
            if within_supply_step(name, point):
                supply_step.append(change)
                held_supply_step.append(held)

    figures.update({
        "s21_trim_min_db": min(trimmed.values()),
        "s21_trim_max_db": max(trimmed.values()),
        "s21_within_rule_change_db": worst(within),
        "s21_beyond_rule_change_db": worst(beyond),
        "s21_held_within_min_db": min(held_within),
        "s21_held_within_max_db": max(held_within),
        "s21_held_beyond_min_db": min(held_beyond),
        "s21_held_beyond_max_db": max(held_beyond),
        "s21_supply_step_change_db": worst(supply_step),
        "s21_held_supply_step_min_db": min(held_supply_step),
        "s21_held_supply_step_max_db": max(held_supply_step),
        "cpu_s": common.cpu_seconds(log),
    })
    common.report(figures)
    for code in codes.values():
        common.check_code(code)


if __name__ == "__main__":
    common.main(run)
