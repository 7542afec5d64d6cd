import argparse

from benches import common
from measure import noise, sparam


def small_signal(here, tag, code_lines, alters=()):
    """Lines that set the code, power the sensor down and write the .sp and .noise data."""
    return [
        *code_lines,
        "alterparam sense = 0",
        "reset",
        *alters,
        "sp lin 199 0.1g 10g",
        f"write {here.folder}/{tag}_sp.raw all",
        # a swept .noise leaves its integrated plot current, one after the densities
        "noise v(rfout) v1 lin 21 1g 2g",
        "setplot previous",
        f"write {here.folder}/{tag}_noise.raw all",
    ]


def figures(here, tag):
    network = sparam.network_from_raw(here.folder / f"{tag}_sp.raw")
    sparam.write_touchstone(network, here.folder / f"{tag}.s2p")
    values = sparam.figures(network, f0=1.5e9, band=(0.1e9, 10e9))
    nf = noise.nf_from_raw(here.folder / f"{tag}_noise.raw", f0=1.5e9, rs=50.0,
                           temp_c=here.temp, source="port")
    frequency, curve = noise.nf_curve_from_raw(here.folder / f"{tag}_noise.raw", rs=50.0,
                                               temp_c=here.temp, source="port")
    rows = [f"{hertz:.6e},{figure:.4f}" for hertz, figure in zip(frequency, curve)]
    (here.folder / f"{tag}_nf.csv").write_text("\n".join(["frequency_hz,nf_db", *rows, ""]))
    return {"s21_db": values["s21_db"], "s11_db": values["s11_db"],
            "s22_db": values["s22_db"], "nf_db": nf, "k_min": values["k_min"],
            "mu_min": values["mu_min"], "s11_min_ghz": sparam.s11_minimum_hz(network) / 1e9}


def run():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, help="fixed code instead of the trim")
    args = parser.parse_args()
    here = common.corner()

    params = {"vsup": here.vdd, "iref": here.iref, "code": 32, "sense": 1, "chop": 0}
    if args.code is None:
        control = common.sar_control(here.vdd / 2)
        control += small_signal(here, "trimmed", ["alterparam code = $&code"])
    else:
        control = small_signal(here, "trimmed", [f"alterparam code = {args.code}"])
    path = common.deck(here, "sparam", "tb_fixed_code.sp", params, control)
    log = common.ngspice(path)

    code = common.trimmed_code(log) if args.code is None else args.code
    result = figures(here, "trimmed")
    result["code"] = code
    if args.code is None:
        result["code_pass_low"], result["code_pass_high"] = common.pass_codes(log)
    result["cpu_s"] = common.cpu_seconds(log)
    result["ngspice_s"] = common.ngspice_seconds(log)
    common.report(result)
    # the pass codes are judged by rows, so that a pass that runs to an end of the dac gives a figure
    if args.code is None:
        common.check_code(code)


if __name__ == "__main__":
    common.main(run)
