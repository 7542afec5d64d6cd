import pathlib
import re

from benches import common, sparam

SHIFT_V = 0.06
GATES = {"gate": "m1", "gate_a": "ma", "gate_b": "mb"}


def netlist_lines(text):
    """Lines of a SPICE netlist with comments dropped and continuation lines joined."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise common.BenchError(f"continuation line with nothing to continue: {stripped[:60]}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.split(";")[0].split(" $ ")[0].strip() for line in lines]


def netlist_text(netlist):
    """A netlist's text with its .include files read in place, as signoff may include an extraction."""
    lines = []
    for line in pathlib.Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() in (".include", ".inc"):
            lines.append(netlist_text(pathlib.Path(netlist).parent / fields[1].strip("\"'")))
        else:
            lines.append(line)
    return "\n".join(lines)


def core_devices(netlist, roles, least=8):
    """Instances of lna_core by gate net and, where a role names one, a drain or source net."""
    devices = {role: [] for role in roles}
    inside = False
    for line in netlist_lines(netlist_text(netlist)):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "lna_core"
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x") or len(fields) < 6:
            continue
        if fields[5].lower() != "sg13_lv_nmos":
            continue

        # extraction may swap drain and source
        drain, gate, source = (net.lower() for net in fields[1:4])
        for role, (gate_net, channel_net) in roles.items():
            if gate == gate_net and channel_net in (None, drain, source):
                devices[role].append(f"@n.xdut.xcore.{keyword}.nsg13_lv_nmos")
    empty = [role for role, found in devices.items() if len(found) < least]
    if empty:
        raise common.BenchError(f"fewer than {least} instances found for {', '.join(empty)} in {netlist}")
    return devices


def inner_devices(netlist):
    """Instances of lna_core whose gate is the input or a replica gate, as ngspice names them."""
    return core_devices(netlist, {role: (gate, None) for gate, role in GATES.items()})


def alters(devices):
    return [f"alter {device}[delvto] = {SHIFT_V}" for found in devices.values() for device in found]


def m1_operating_point(devices, label):
    current = " + ".join(f"{device}[ids]" for device in devices["m1"])
    gm = " + ".join(f"{device}[gm]" for device in devices["m1"])
    return ["op", f"let m1_ids = {current}", f"let m1_gm = {gm}",
            f"echo {label} $&m1_ids $&m1_gm"]


def read_point(log, label):
    found = re.findall(rf"^{label}\s+(\S+)\s+(\S+)$", log, flags=re.M)
    if not found:
        raise common.BenchError(f"no operating point printed for {label}")
    return float(found[-1][0]), float(found[-1][1])


def run():
    here = common.corner()
    devices = inner_devices(here.netlist)
    shift = alters(devices)
    params = {"vsup": here.vdd, "iref": here.iref, "code": 32, "sense": 1, "chop": 0}

    # vectors made before the first analysis live in the const plot and stay visible
    control = ["let fresh = 0", *common.sar_control(here.vdd / 2)]
    control += ["let fresh = code", "alterparam code = $&fresh", "alterparam sense = 0", "reset"]
    control += m1_operating_point(devices, "fresh_point")
    control += ["reset", *shift]
    control += m1_operating_point(devices, "shifted_point")
    control += sparam.small_signal(here, "fresh", ["alterparam code = $&fresh"])
    control += sparam.small_signal(here, "shifted", ["alterparam code = $&fresh"], shift)
    control += ["alterparam sense = 1"]
    control += common.sar_control(here.vdd / 2, shift, label="retrimmed")
    control += sparam.small_signal(here, "retrimmed", ["alterparam code = $&code"], shift)
    path = common.deck(here, "drift", "tb_fixed_code.sp", params, control)
    log = common.ngspice(path)

    fresh_code = common.trimmed_code(log)
    drift_code = common.trimmed_code(log, "retrimmed")

    fresh_ids, fresh_gm = read_point(log, "fresh_point")
    shifted_ids, shifted_gm = read_point(log, "shifted_point")
    drop = fresh_ids - shifted_ids
    drop_ratio = drop / (fresh_gm * SHIFT_V)

    fresh = sparam.figures(here, "fresh")["s21_db"]
    figures = {
        "s21_fresh_db": fresh,
        "s21_change_db": sparam.figures(here, "retrimmed")["s21_db"] - fresh,
        "s21_change_fixed_db": sparam.figures(here, "shifted")["s21_db"] - fresh,
        "code_fresh": fresh_code,
        "code_drift": drift_code,
        "m1_drop_ratio": drop_ratio,
        "cpu_s": common.cpu_seconds(log),
    }
    common.report(figures)
    common.check_code(fresh_code)
    common.check_code(drift_code)

    # the secant over the shift lies between the tangents at its two ends
    low, high = 0.9 * shifted_gm * SHIFT_V, 1.1 * fresh_gm * SHIFT_V
    if not low <= drop <= high:
        raise common.BenchError(f"m1 current fell by {drop * 1e3:.3f} mA, outside {low * 1e3:.3f} to "
                                f"{high * 1e3:.3f} mA for a {SHIFT_V} V shift, so the shift did not act")


if __name__ == "__main__":
    common.main(run)
