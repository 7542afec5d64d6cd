import dataclasses

from benches import common, sparam

HOT_C, COLD_C = 125.0, -40.0
HIGH_V, LOW_V = 1.32, 1.08


def farther(value, low, high):
    return low if abs(value - low) >= abs(value - high) - 1e-9 else high


def other_extremes(here):
    return farther(here.temp, COLD_C, HOT_C), farther(here.vdd, LOW_V, HIGH_V)


def run():
    here = common.corner()
    temperature, supply = other_extremes(here)
    params = {"vsup": here.vdd, "iref": here.iref, "code": 32, "sense": 1, "chop": 0}

    # trim here, hold the code at the other supply, then at the other temperature, then trim again there.
    # Both trims are the scripted search of common.sar_control through the comparator, not the
    # controller after an rst_n pulse: a transient cannot change its temperature, and a second
    # controller search would double the CPU time of the calibration transient.
    control = ["let held = 0", *common.sar_control(here.vdd / 2)]
    control += ["let held = code"]
    control += sparam.small_signal(here, "trimmed", ["alterparam code = $&held"])
    control += sparam.small_signal(here, "supply", ["alterparam code = $&held", f"alterparam vsup = {supply}"])

    # reset reads .temp again, so the new temperature follows every reset
    warm = [f"option temp = {temperature}"]
    control += [f"alterparam vsup = {here.vdd}"]
    control += sparam.small_signal(here, "held", ["alterparam code = $&held"], warm)
    control += ["alterparam sense = 1"]
    control += common.sar_control(here.vdd / 2, warm, label="retrimmed")
    control += sparam.small_signal(here, "retrimmed", ["alterparam code = $&code"], warm)
    path = common.deck(here, "retrim", "tb_fixed_code.sp", params, control)
    log = common.ngspice(path)

    code = common.trimmed_code(log)
    retrim_code = common.trimmed_code(log, "retrimmed")

    trimmed = sparam.figures(here, "trimmed")["s21_db"]
    moved = dataclasses.replace(here, temp=temperature)
    held = sparam.figures(moved, "held")["s21_db"]
    figures = {
        "s21_trimmed_db": trimmed,
        "s21_held_change_db": held - trimmed,
        "s21_retrim_change_db": sparam.figures(moved, "retrimmed")["s21_db"] - trimmed,
        "s21_supply_change_db": sparam.figures(here, "supply")["s21_db"] - trimmed,
        "held_slope_db_per_c": (held - trimmed) / (temperature - here.temp),
        "code": code,
        "code_retrim": retrim_code,
        "cpu_s": common.cpu_seconds(log),
    }
    common.report(figures)
    common.check_code(code)
    common.check_code(retrim_code)


if __name__ == "__main__":
    common.main(run)
