import re

import numpy as np

from benches import common, drift
from benches import sparam as transistor
from measure import MeasureError, intermod, modelfit, noise, raw, sparam

# The figures printed here are those of the Verilog-A model (model/narrowgm_lna.va), fitted at the
# corner, set beside the transistor sparam bench at its own trimmed code.

MODEL = common.ROOT / "build" / "model" / "narrowgm_lna.osdi"
CODES = (4, 12, 20, 28, 36, 44, 52, 60)
AC_CODES = (4, 20, 36, 52)
AC_SWEEP = "ac lin 5 0.5g 2.5g"
PASSIVE_SWEEP = "sp lin 21 0.5g 2.5g"
GATE_SWEEP = (0.2, 1.0, 0.002)
TAYLOR_HALF_WIDTH = 0.05
TEMP_STEP = 25.0
F0 = 1.5e9

# roles in lna_core by gate net: m1, the dac mirror and the cascode
ROLES = {"m1": ("gate", None), "mirror": ("vbias", None), "cascode": ("vcas", "d1")}

# two tones 20 MHz apart, read over two periods of their difference
TONE_LOW = 1.49e9
TONE_HIGH = 1.51e9
TONE_SETTLE = 20e-9
TONE_WINDOW = 100e-9
TONE_STEP = 2e-12
TONE_POWERS_DBM = (-40.0, -35.0, -30.0)


def total(name, devices, parameter, magnitude=False):
    term = "abs({}[{}])" if magnitude else "{}[{}]"
    return [f"let {name} = 0", *(f"let {name} = {name} + " + term.format(device, parameter)
                                 for device in devices)]


def top_point(devices):
    """Lines that print m1, the mirror and the sensor at the code already set."""
    lines = ["reset", "op"]
    lines += total("i1", devices["m1"], "ids", magnitude=True)
    lines += total("gm1", devices["m1"], "gm")
    lines += total("gds1", devices["m1"], "gds")
    lines += total("imirror", devices["mirror"], "ids", magnitude=True)
    lines += [
        "let gate = v(xdut.gate) - v(xdut.src)",
        "let vd1 = v(xdut.xcore.d1) - v(xdut.src)",
        "let drain = v(xdut.drain) - v(xdut.src)",
        "let vbias = v(xdut.vbias)",
        "let diff = v(xdut.node_a) - v(xdut.node_b)",
        "let istep = (@n.xdut.xsen.xmps.nsg13_lv_pmos[ids] + @n.xdut.xsen.xmnk.nsg13_lv_nmos[ids]) / 2",
        "let istep = abs(istep)",
        "let icmp = @n.xdut.xsen.xmni.nsg13_lv_nmos[ids]",
        "let step = v(xdut.gate_b) - v(xdut.gate_a)",
        "echo top_point $&code_now $&i1 $&gm1 $&gds1 $&imirror $&gate $&vd1 $&drain $&vbias "
        "$&diff $&istep $&icmp $&step",
    ]
    return lines


TOP_FIELDS = ("code", "i1", "gm", "gds", "imirror", "gate", "vd1", "drain", "vbias",
              "diff", "istep", "icmp", "step")


def top_control(devices):
    lines = ["alterparam sense = 1"]
    for code in CODES:
        lines += [f"let code_now = {code}", f"alterparam code = {code}", *top_point(devices)]
    return lines


def read_rows(log, label, fields):
    rows = []
    for line in re.findall(rf"^{label} (.*)$", log, flags=re.M):
        values = line.split()
        if len(values) != len(fields):
            raise common.BenchError(f"{label}: {len(values)} values where {len(fields)} belong: {line[:80]}")
        try:
            rows.append(dict(zip(fields, map(float, values))))
        except ValueError:
            raise common.BenchError(f"{label}: unreadable line {line[:80]}") from None
    return rows


def other_temperature(here):
    """A second temperature for the temperature coefficients, inside the range of the corners."""
    return here.temp - TEMP_STEP if here.temp + TEMP_STEP > 125 else here.temp + TEMP_STEP


def block_control(here, points):
    """Gate sweep, small-signal runs of lna_core at each code's bias, and lna_passives alone."""
    folder = here.folder
    sweep = f"dc vg {GATE_SWEEP[0]} {GATE_SWEEP[1]} {GATE_SWEEP[2]}"
    lines = [sweep, f"write {folder}/model_gate_sweep.raw vd#branch",
             f"option temp = {other_temperature(here)}",
             sweep, f"write {folder}/model_gate_sweep_other.raw vd#branch",
             f"option temp = {here.temp}"]
    for point in points:
        code = int(point["code"])
        if code not in AC_CODES:
            continue
        bias = [f"alter vg dc = {point['gate']}", f"alter vb dc = {point['gate']}",
                f"alter vga dc = {point['gate'] - 0.025}", f"alter vgb dc = {point['gate'] + 0.025}",
                f"alter vd dc = {point['drain']}", f"alter vda dc = {point['drain']}",
                f"alter vdb dc = {point['drain']}"]
        lines += bias
        for drive in ("vg", "vs", "vd"):
            lines += [f"alter {drive} acmag = 1", AC_SWEEP,
                      f"write {folder}/model_core_{code}_{drive}.raw vg#branch vs#branch vd#branch",
                      f"alter {drive} acmag = 0"]
        lines += ["noise v(inoise_drain) vg lin 1 1.5g 1.5g",
                  f"write {folder}/model_core_{code}_noise.raw onoise_spectrum"]
    lines += [PASSIVE_SWEEP, f"write {folder}/model_passives.raw all"]
    return lines


def run_blocks(here):
    devices = drift.core_devices(here.netlist, ROLES, least=1)
    for role, least in (("m1", 8), ("cascode", 8)):
        if len(devices[role]) < least:
            raise common.BenchError(f"only {len(devices[role])} instances found for {role}")

    params = {"vsup": here.vdd, "iref": here.iref, "code": 32, "sense": 1, "chop": 0}
    path = common.deck(here, "model_top", "tb_sensor.sp", params, top_control(devices))
    top_log = common.ngspice(path)
    points = read_rows(top_log, "top_point", TOP_FIELDS)
    if [int(point["code"]) for point in points] != list(CODES):
        raise common.BenchError("the top-level block run did not print every code")

    params = {"vsup": here.vdd, "vgate": points[2]["gate"], "vdrain": points[2]["drain"]}
    path = common.deck(here, "model_blocks", "tb_model_blocks.sp", params, block_control(here, points))
    block_log = common.ngspice(path)
    return points, top_log + block_log


def core_admittance(here, code):
    """3 x 3 admittance of lna_core at gate, source and drain, one column for each driven terminal."""
    matrix = None
    for column, drive in enumerate(("vg", "vs", "vd")):
        plot = raw.find_plot(raw.read(here.folder / f"model_core_{code}_{drive}.raw"), "AC Analysis")
        frequency = plot.vector(plot.scale)
        if matrix is None:
            matrix = np.zeros((len(frequency), 3, 3), dtype=complex)
        for row, source in enumerate(("vg", "vs", "vd")):
            # a source's current flows into its positive node, out of the circuit
            matrix[:, row, column] = -plot.vector(f"i({source})")
    return frequency, matrix


def lines_in_overdrive(vov, values, degree=1):
    """Value at vov_ref and slopes against the overdrive, as the model's parameters."""
    coefficients = np.polyfit(vov, values, degree)[::-1]
    return [float(value) for value in coefficients]


def fit(here, points):
    """Every parameter of the model that the block runs give, at the corner."""
    column = {key: np.array([point[key] for point in points]) for key in TOP_FIELDS}
    code, i1, gm, gds = column["code"], column["i1"], column["gm"], column["gds"]
    iref = here.iref

    # mirror and the law of m1
    law = modelfit.fit_law(i1, gm, here.temp)
    shape = (law["beta"], law["theta"], law["slope"], here.temp)
    vov = modelfit.law_overdrive(i1, *shape)
    vov_ref = float(np.interp(20, code, vov))
    shift = vov - vov_ref
    base_current, unit_current = modelfit.line(code, column["imirror"])
    lambda_line = lines_in_overdrive(shift, gds / i1)
    vth = float(np.mean(column["gate"] - vov))
    body_shift = float(np.mean(here.vdd - column["gate"] - column["vd1"]))
    gap = here.vdd - 2 * (vth + vov) - body_shift
    mirror = i1 / (column["imirror"] * (1 + (lambda_line[0] + lambda_line[1] * shift) * gap))
    params = {
        "tref": here.temp, "dac_base": base_current / unit_current, "dac_unit": unit_current / iref,
        "mirror_ratio": float(np.mean(mirror)), "vth": vth, "body_shift": body_shift,
        "beta": law["beta"], "theta": law["theta"], "slope": law["slope"], "vov_ref": vov_ref,
        "lambda": lambda_line[0], "lambda_slope": lambda_line[1],
    }

    # mobility and threshold against temperature, from the gate sweep at two temperatures
    sweeps = {}
    for label, temp in (("", here.temp), ("_other", other_temperature(here))):
        plot = raw.find_plot(raw.read(here.folder / f"model_gate_sweep{label}.raw"), "DC transfer")
        sweeps[temp] = (plot.vector(plot.scale), -plot.vector("i(vd)"))
    sweep_laws, thresholds = {}, {}
    for temp, (gate, current) in sweeps.items():
        gate, current, slope = modelfit.sweep_gm(gate, current, i1.min(), i1.max())
        fixed = {} if temp == here.temp else {"theta": sweep_laws[here.temp]["theta"],
                                              "slope": sweep_laws[here.temp]["slope"]}
        sweep_laws[temp] = modelfit.fit_law(current, slope, temp, fixed)
        law_shape = (sweep_laws[temp]["beta"], sweep_laws[temp]["theta"], sweep_laws[temp]["slope"], temp)
        thresholds[temp] = float(np.mean(gate - modelfit.law_overdrive(current, *law_shape)))
    other = other_temperature(here)
    kelvin = (other + 273.15) / (here.temp + 273.15)
    beta_ratio = sweep_laws[other]["beta"] / sweep_laws[here.temp]["beta"]
    params["mobility_exponent"] = float(-np.log(beta_ratio) / np.log(kelvin))
    params["vth_tc"] = (thresholds[other] - thresholds[here.temp]) / (other - here.temp)

    # weak nonlinearity from the gate sweep, at each code's gate voltage
    sweep_gate, sweep_current = sweeps[here.temp]
    terms = [modelfit.taylor(sweep_gate, sweep_current, gate, TAYLOR_HALF_WIDTH) for gate in column["gate"]]
    for name, order in (("h2", "g2"), ("h3", "g3")):
        ratio = np.array([term[order] / term["g1"] for term in terms])
        value, slope, curve = lines_in_overdrive(shift, ratio, degree=2)
        params.update({name: value, f"{name}_slope": slope, f"{name}_curve": curve})

    # sensor, with the step and icmp read at the crossing
    sense = modelfit.fit_sense(i1, column["diff"], column["step"], column["icmp"], law, here.temp)
    low, share = sense["low"], sense["share"]

    def at_crossing(values):
        return float(values[low] + share * (values[low + 1] - values[low]))

    params.update({
        "replica_ratio": sense["replica_ratio"], "r_sense": sense["r_sense"],
        "rstep": at_crossing(column["step"] / column["istep"]),
        "istep_ratio": at_crossing(column["istep"]) / iref,
        "icmp_ratio": at_crossing(column["icmp"]) / iref,
    })

    # m1 and the cascode at the codes of the small-signal runs
    rows = [number for number, value in enumerate(code) if int(value) in AC_CODES]
    cores, gammas = [], []
    for number in rows:
        frequency, matrix = core_admittance(here, int(code[number]))
        cores.append(modelfit.fit_core(frequency, matrix))
        plot = raw.find_plot(raw.read(here.folder / f"model_core_{int(code[number])}_noise.raw"), "Noise Spectral")
        density = float(plot.vector("onoise_spectrum")[0])
        gammas.append(modelfit.gamma(density, 1.0, cores[-1]["gm"], here.temp))
    ac_shift = shift[rows]
    for name in ("rg", "cgs", "cgd", "cgb", "cgx", "csb", "cd1", "cdd", "gout"):
        params[name], params[f"{name}_slope"] = lines_in_overdrive(ac_shift, [core[name] for core in cores])
    for name, key in (("gm_ratio", "gm"), ("gmb_ratio", "gmb"), ("cascode_ratio", "gmc")):
        values = [core[key] / gm[number] for core, number in zip(cores, rows)]
        params[name], params[f"{name}_slope"] = lines_in_overdrive(ac_shift, values)
    params["gamma"], params["gamma_slope"] = lines_in_overdrive(ac_shift, gammas)

    # lna_passives alone at the corner's rppd and cmim
    network = sparam.network_from_raw(here.folder / "model_passives.raw")
    passives = modelfit.fit_passives(network.f, modelfit.s_to_y(network.s))
    params.update({name: passives[name] for name in modelfit.PASSIVE_PARAMETERS})

    quality = {"law_rms": law["rms"], "passives_rms": passives["rms"],
               "core_rms": max(core["rms"] for core in cores)}
    return params, quality


def model_card(params):
    return ".model narrowgm_fit narrowgm_lna " + " ".join(f"{key}={value:.9g}" for key, value in params.items())


def model_deck(here, name, testbench, params, values, control):
    lines = [f"* narrowgm model {name} at {here.name}",
             f".include {common.ROOT / 'benches' / testbench}",
             model_card(params),
             ".param " + " ".join(f"{key}={value}" for key, value in values.items()),
             f".temp {here.temp}",
             ".control",
             f"pre_osdi {MODEL}",
             "set filetype=binary",
             *control,
             "rusage all",
             ".endc",
             ".end", ""]
    path = here.folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path


def run_model(here, params, code):
    if not MODEL.is_file():
        raise common.BenchError(f"{MODEL} is missing, make model builds it")
    values = {"vsup": here.vdd, "iref": here.iref, "code": code}
    control = []
    for trial in range(64):
        control += [f"alterparam code = {trial}", "reset", "op", f"echo sense_at {trial} $&v(sense)"]
    control += [f"alterparam code = {code}", "reset", "sp lin 199 0.1g 10g", f"write {here.folder}/model_sp.raw all",
               "noise v(rfout) v1 lin 1 1.5g 1.5g", f"write {here.folder}/model_noise.raw all"]
    log = common.ngspice(model_deck(here, "model_sp", "tb_model_sp.sp", params, values, control))

    values.update({"tone": 0.0, "f_low": TONE_LOW, "f_high": TONE_HIGH})
    control = []
    for number, power in enumerate(TONE_POWERS_DBM):
        # open-circuit amplitude for the available power of one tone
        amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
        control += [f"alterparam tone = {amplitude:.9g}", "reset",
                    f"tran {TONE_STEP:g} {TONE_SETTLE + TONE_WINDOW:g} 0 {TONE_STEP:g}",
                    "linearize v(rfout)", f"write {here.folder}/model_tone_{number}.raw v(rfout)"]
    log += common.ngspice(model_deck(here, "model_tone", "tb_model_tone.sp", params, values, control))
    return log


def sense_code(log):
    """The code that the search keeps on the model: the highest code with the sense output negative."""
    found = dict((int(code), float(value)) for code, value in re.findall(r"^sense_at (\d+) (\S+)$", log, flags=re.M))
    if sorted(found) != list(range(64)):
        raise common.BenchError(f"the model's sense was printed at {len(found)} of 64 codes")
    above = [code for code in range(64) if found[code] > 0]
    if not above or above[0] == 0:
        raise common.BenchError("the model's sense does not change sign inside the code range")
    return above[0] - 1


def model_figures(here):
    network = sparam.network_from_raw(here.folder / "model_sp.raw")
    values = sparam.figures(network, f0=F0, band=(0.1e9, 10e9))
    nf = noise.nf_from_raw(here.folder / "model_noise.raw", f0=F0, rs=50.0, temp_c=here.temp, source="port")

    fundamental, products = [], []
    for number in range(len(TONE_POWERS_DBM)):
        plot = raw.find_plot(raw.read(here.folder / f"model_tone_{number}.raw"), "tran")
        time = plot.vector(plot.scale)
        amplitudes = intermod.tone_amplitudes(
            time, plot.vector("v(rfout)"),
            (TONE_LOW, TONE_HIGH, 2 * TONE_LOW - TONE_HIGH, 2 * TONE_HIGH - TONE_LOW), TONE_SETTLE)
        powers = intermod.dbm(amplitudes)
        fundamental.append(powers[:2])
        products.append(powers[2:])
    third = intermod.iip3(TONE_POWERS_DBM, fundamental, products)
    return {"s21_model_db": values["s21_db"], "s11_model_db": values["s11_db"], "nf_model_db": nf,
            "iip3_dbm": third["iip3_dbm"], "im3_slope": third["intermod_slope"]}


def run_transistors(here):
    params = {"vsup": here.vdd, "iref": here.iref, "code": 32, "sense": 1, "chop": 0}
    control = common.sar_control(here.vdd / 2)
    control += transistor.small_signal(here, "trimmed", ["alterparam code = $&code"])
    log = common.ngspice(common.deck(here, "model_sparam", "tb_fixed_code.sp", params, control))
    code = common.trimmed_code(log)
    common.check_code(code)
    return code, transistor.figures(here, "trimmed"), log


def run():
    here = common.corner()
    try:
        points, log = run_blocks(here)
        params, quality = fit(here, points)
        code, transistors, transistor_log = run_transistors(here)
        log += transistor_log
        log += run_model(here, params, code)
        model = model_figures(here)
    except MeasureError as error:
        raise common.BenchError(str(error)) from None

    figures = {
        "s21_error_db": abs(model["s21_model_db"] - transistors["s21_db"]),
        "s21_model_db": model["s21_model_db"],
        "s21_transistor_db": transistors["s21_db"],
        "s11_model_db": model["s11_model_db"],
        "s11_transistor_db": transistors["s11_db"],
        "nf_model_db": model["nf_model_db"],
        "nf_transistor_db": transistors["nf_db"],
        "iip3_dbm": model["iip3_dbm"],
        "im3_slope": model["im3_slope"],
        "code": code,
        "code_model": sense_code(log),
        **quality,
        "cpu_s": common.cpu_seconds(log),
    }
    common.report(figures)


if __name__ == "__main__":
    common.main(run)
