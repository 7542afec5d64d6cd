from benches import common, drift

# role: gate net, and a drain or source net where the gate alone is ambiguous
ROLES = {
    "m1": ("gate", None),
    "ma": ("gate_a", "da"),
    "mb": ("gate_b", "db"),
    "mac": ("vcas", "da"),
    "mbc": ("vcas", "db"),
}
REPLICAS = ("ma", "mb", "mac", "mbc")

# gm_sensor is not drawn, so its devices keep their schematic names
LOAD_SWITCHES = [f"{side}_{index}" for side in ("xsta", "xstb") for index in range(1, 9)]
SUPPLY_PMOS = [*LOAD_SWITCHES, "xmpr", "xmps", "xmpk", "xpur"]

FIGURES = (
    "trimmed_code", "node_a_v", "node_b_v",
    "vds_minus_vdsat_ma_v", "vds_minus_vdsat_mb_v", "vds_minus_vdsat_mac_v", "vds_minus_vdsat_mbc_v",
    "replica_drain_offset_mv", "istep_ua", "istep_source_ua", "istep_sink_ua", "icmp_ua",
    "icmp_over_istep", "step_mv", "mv_per_lsb", "m1_gm_ms",
    "vds_minus_vdsat_min_63_v", "node_a_63_v", "sensor_off_ua", "vbias_step_mv",
)


def difference(name):
    """Node a less node b, kept in the const plot so that it outlives the next analysis."""
    return ["let diff = v(xdut.node_a) - v(xdut.node_b)", 'set diff_text = "$&diff"',
            "setplot const", f"let {name} = $diff_text"]


def at_code(code):
    return [f"alterparam code = {code}", "reset", "op"]


def worst_margin(name, devices):
    # a finger may be extracted with drain and source swapped, so vds is taken by magnitude
    lines = [f"let {name} = 10"]
    for device in devices:
        lines += [f"let margin = abs({device}[vds]) - {device}[vdss]",
                  f"if margin < {name}", f"let {name} = margin", "end"]
    return lines


def total(name, devices, parameter):
    return [f"let {name} = 0", *(f"let {name} = {name} + {device}[{parameter}]" for device in devices)]


def search(devices):
    lines = ["set failed = 0", "alterparam sense = 1"]
    lines += at_code(0) + difference("diff_low")
    lines += at_code(63) + top_of_range(devices) + difference("diff_high")
    lines += [
        "if diff_low > 0", 'echo "error: node a is above node b at code 0, no crossing"', "set failed = 1", "end",
        "if diff_high <= 0", 'echo "error: node a stays below node b at code 63, no crossing"', "set failed = 1",
        "end",
    ]

    # bisection for the first code with node a above node b
    lines += ["let low = 0", "let high = 63", "let diff_below = diff_low",
              "if $failed = 0", "while high - low > 1", "let middle = floor((low + high) / 2)"]
    lines += at_code("$&middle") + difference("diff_middle")
    lines += ["if diff_middle > 0", "let high = middle", "else", "let low = middle",
              "let diff_below = diff_middle", "end", "end", "end"]
    lines += ["let trimmed = high",
              "if trimmed >= 63", 'echo "error: trim ends on code 63"', "set failed = 1", "end",
              "if trimmed <= 1", 'echo "error: trim ends at the bottom of the code range"', "set failed = 1", "end"]
    return lines


def crossing(devices):
    lines = ['set diff_below_text = "$&diff_below"'] + at_code("$&trimmed")
    lines += ["let diff = v(xdut.node_a) - v(xdut.node_b)", "let diff_below = $diff_below_text",
              "let mv_per_lsb = (diff - diff_below) * 1e3"]
    for role in REPLICAS:
        lines += worst_margin(f"worst_{role}", devices[role])
    lines += total("m1_gm", devices["m1"], "gm")
    lines += [
        "let m1_gm_ms = m1_gm * 1e3",
        "let offset_a = abs(v(xdut.xcore.da) - v(xdut.xcore.d1))",
        "let offset_b = abs(v(xdut.xcore.db) - v(xdut.xcore.d1))",
        "let replica_drain_offset_mv = offset_a * 1e3",
        "if offset_b > offset_a", "let replica_drain_offset_mv = offset_b * 1e3", "end",
        "let istep_source = @n.xdut.xsen.xmps.nsg13_lv_pmos[ids]",
        "let istep_sink = @n.xdut.xsen.xmnk.nsg13_lv_nmos[ids]",
        "let istep = (istep_source + istep_sink) / 2",
        "let icmp = @n.xdut.xsen.xmni.nsg13_lv_nmos[ids]",
        "let istep_ua = istep * 1e6",
        "let istep_source_ua = istep_source * 1e6",
        "let istep_sink_ua = istep_sink * 1e6",
        "let icmp_ua = icmp * 1e6",
        "let icmp_over_istep = icmp / istep",
        "let step_mv = (v(xdut.gate_b) - v(xdut.gate_a)) * 1e3",
        "let node_a_v = v(xdut.node_a)",
        "let node_b_v = v(xdut.node_b)",
        "let vbias_on = v(xdut.vbias)",
        'set vbias_text = "$&vbias_on"',
        "echo trimmed_code = $&trimmed",
    ]
    lines += [f"echo vds_minus_vdsat_{role}_v = $&worst_{role}" for role in REPLICAS]
    lines += [f"echo {name} = $&{name}" for name in (
        "node_a_v", "node_b_v", "replica_drain_offset_mv", "istep_ua", "istep_source_ua", "istep_sink_ua",
        "icmp_ua", "icmp_over_istep", "step_mv", "mv_per_lsb", "m1_gm_ms")]
    return lines


def top_of_range(devices):
    lines = worst_margin("worst", [device for role in REPLICAS for device in devices[role]])
    lines += ["let node_a_63_v = v(xdut.node_a)",
              "echo vds_minus_vdsat_min_63_v = $&worst", "echo node_a_63_v = $&node_a_63_v"]
    return lines


def powered_down():
    # Only pmos sources and n-wells of xsen sit on vdd. Their currents are read at the end of a short
    # transient, whose operating point holds the comparator latch through .ic. The comparator's own
    # share is measured by strongarm_offset with a supply of its own.
    currents = [f"@n.xdut.xsen.{device}.nsg13_lv_pmos[{terminal}]"
                for device in SUPPLY_PMOS for terminal in ("ise", "ibe")]
    currents.append("@n.xdut.xsen.xswc.nsg13_lv_pmos[ibe]")
    lines = ["alterparam code = $&trimmed", "alterparam sense = 0", "reset", "save all",
             *(f"save {current}" for current in currents), "tran 1n 100n",
             "let last = length(time) - 1",
             "let vbias_on = $vbias_text",
             "let vbias_step_mv = abs(v(xdut.vbias)[$&last] - vbias_on) * 1e3"]

    # psp reports pmos terminal currents with the nmos sign
    lines += ["let sensor_current = 0"]
    lines += [f"let sensor_current = sensor_current - {current}[$&last]" for current in currents]
    lines += [
        "let latch_split = abs(v(xdut.xcmp.q)[$&last] - v(xdut.xcmp.qb)[$&last])",
        "if latch_split < v(vdd)[$&last] / 2", 'echo "error: comparator output latch unresolved when off"', "end",
        "let sensor_off_ua = sensor_current * 1e6",
        "echo sensor_off_ua = $&sensor_off_ua",
        "echo vbias_step_mv = $&vbias_step_mv",
    ]
    return lines


def control(devices):
    lines = ["set num_threads=1", *search(devices), "if $failed = 0"]
    lines += crossing(devices) + powered_down()
    return lines + ["end"]


def read_figures(log):
    return common.printed_figures(log, FIGURES, "sensor")


def run():
    here = common.corner()
    devices = drift.core_devices(here.netlist, ROLES)
    params = {"vsup": here.vdd, "iref": here.iref, "code": 32, "sense": 1, "chop": 0}
    path = common.deck(here, "sensor_transfer", "tb_sensor.sp", params, control(devices))
    log = common.ngspice(path)

    figures = read_figures(log)
    figures["cpu_s"] = common.cpu_seconds(log)
    common.report(figures)


if __name__ == "__main__":
    common.main(run)
