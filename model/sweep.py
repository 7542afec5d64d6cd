import argparse
import pathlib
import re
import sys

import numpy as np

from benches import common
from benches import model as bench
from measure import MeasureError, intermod, raw, sparam

TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.08, 1.2, 1.32)
IREF = 20e-6
FIXED_CODE = 20


def fitted_card(run_folder):
    """The model card that the model bench fitted, as written into its own deck."""
    deck = run_folder / "model_sp.sp"
    if not deck.is_file():
        raise common.BenchError(f"{deck} is missing, so the model bench did not run there")
    cards = [line for line in deck.read_text().splitlines() if line.startswith(".model narrowgm_fit ")]
    if len(cards) != 1:
        raise common.BenchError(f"{deck} holds {len(cards)} fitted model cards, not one")
    return cards[0]


def deck(folder, name, testbench, card, values, temp, control):
    lines = [f"* narrowgm model {name}",
             f".include {common.ROOT / 'benches' / testbench}",
             card,
             ".param " + " ".join(f"{key}={value}" for key, value in values.items()),
             f".temp {temp}",
             ".control",
             f"pre_osdi {bench.MODEL}",
             "set filetype=binary",
             *control,
             ".endc",
             ".end", ""]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def condition(folder, card, temp, vdd):
    tag = f"t{temp:+.0f}_v{vdd:.2f}".replace("+", "p").replace("-", "m").replace(".", "")
    values = {"vsup": vdd, "iref": IREF, "code": 0}

    # sense at every code, then the code that the search keeps
    control = []
    for code in range(64):
        control += [f"alterparam code = {code}", "reset", "op", f"echo sense_at {code} $&v(sense)"]
    log = common.ngspice(deck(folder, f"{tag}_sense", "tb_model_sp.sp", card, values, temp, control))
    trimmed = bench.sense_code(log)
    common.check_code(trimmed)

    result = {"code": trimmed}
    for label, code in (("trimmed", trimmed), ("fixed", FIXED_CODE)):
        control = [f"alterparam code = {code}", "reset", "sp lin 199 0.1g 10g",
                   f"write {folder}/{tag}_{label}_sp.raw all"]
        common.ngspice(deck(folder, f"{tag}_{label}", "tb_model_sp.sp", card, values, temp, control))
        network = sparam.network_from_raw(folder / f"{tag}_{label}_sp.raw")
        result[f"s21_{label}_db"] = sparam.figures(network, f0=bench.F0)["s21_db"]

    values.update({"code": trimmed, "tone": 0.0, "f_low": bench.TONE_LOW, "f_high": bench.TONE_HIGH})
    control = []
    for number, power in enumerate(bench.TONE_POWERS_DBM):
        amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
        control += [f"alterparam tone = {amplitude:.9g}", "reset",
                    f"tran {bench.TONE_STEP:g} {bench.TONE_SETTLE + bench.TONE_WINDOW:g} 0 {bench.TONE_STEP:g}",
                    "linearize v(rfout)", f"write {folder}/{tag}_tone_{number}.raw v(rfout)"]
    common.ngspice(deck(folder, f"{tag}_tone", "tb_model_tone.sp", card, values, temp, control))
    fundamental, products = [], []
    for number in range(len(bench.TONE_POWERS_DBM)):
        plot = raw.find_plot(raw.read(folder / f"{tag}_tone_{number}.raw"), "tran")
        amplitudes = intermod.tone_amplitudes(
            plot.vector(plot.scale), plot.vector("v(rfout)"),
            (bench.TONE_LOW, bench.TONE_HIGH, 2 * bench.TONE_LOW - bench.TONE_HIGH,
             2 * bench.TONE_HIGH - bench.TONE_LOW), bench.TONE_SETTLE)
        powers = intermod.dbm(amplitudes)
        fundamental.append(powers[:2])
        products.append(powers[2:])
    result["iip3_dbm"] = intermod.iip3(bench.TONE_POWERS_DBM, fundamental, products)["iip3_dbm"]
    return result


def corner_figures(text, corner):
    found = re.search(rf"^model {corner}: (.*)$", text, flags=re.M)
    if not found:
        raise common.BenchError(f"the model bench printed no figures at {corner}")
    return dict((key, float(value)) for key, value in re.findall(r"(\w+)=(\S+?)(?:,|$)", found[1]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=pathlib.Path, help="folder of the model bench runs, one a corner")
    parser.add_argument("corners", nargs="+")
    args = parser.parse_args()

    sweep = (args.folder / "sweep").resolve()
    sweep.mkdir(parents=True, exist_ok=True)
    (sweep / ".spiceinit").write_text("set num_threads=1\n")
    card = fitted_card(args.folder / "tt" / "spec" / "model" / "tt")

    print("# Verilog-A model of narrowgm against temperature and supply")
    print()
    print("Written by `make model-sweep` (model/sweep.py). The model is fitted by the model bench at tt")
    print("(27 C, 1.2 V, 20 uA) and then run alone at each temperature and supply with iref at 20 uA.")
    print("The trimmed code is the highest code at which the model's sense output is still negative.")
    print("Away from tt the temperature acts through the fitted mobility and threshold coefficients and")
    print("the rppd and sensor load coefficients, and every other element follows the overdrive by its tt fit.")
    print()
    print("| Temperature (C) | Supply (V) | Trimmed code | S21 trimmed (dB) | S21 at code 20 (dB) | IIP3 (dBm) |")
    print("|---|---|---|---|---|---|")
    for temp in TEMPERATURES:
        for vdd in SUPPLIES:
            result = condition(sweep, card, temp, vdd)
            print(f"| {temp:.0f} | {vdd:.2f} | {result['code']} | {result['s21_trimmed_db']:.2f} | "
                  f"{result['s21_fixed_db']:.2f} | {result['iip3_dbm']:.2f} |")

    print()
    print("The model bench at the locked corners, each fitted at its own corner, gives:")
    print()
    print("| Corner | Code, transistors | Code, model | S21 model (dB) | S21 transistors (dB) | Error (dB) | NF model / transistors (dB) | IIP3 (dBm) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in args.corners:
        figures = corner_figures((args.folder / f"{corner}.txt").read_text(), corner)
        print(f"| {corner} | {figures['code']:.0f} | {figures['code_model']:.0f} | {figures['s21_model_db']:.2f} | "
              f"{figures['s21_transistor_db']:.2f} | {figures['s21_error_db']:.2f} | "
              f"{figures['nf_model_db']:.2f} / {figures['nf_transistor_db']:.2f} | {figures['iip3_dbm']:.2f} |")


if __name__ == "__main__":
    try:
        main()
    except (common.BenchError, MeasureError, OSError) as error:
        print(f"model sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
