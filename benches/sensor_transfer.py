from dataclasses import dataclass

import numpy as np

from benches import calibration, common, drift
from measure import raw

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
WELL_PMOS = ["xswc", "xsca", "xscb", "xssa", "xssb"]
# xmnk is left out: its cascode holds its drain at the voltage of its diode, xmkd
SOURCES = {"xmps": "pmos", "xmkk": "nmos", "xmnc": "nmos", "xmni": "nmos"}

PHASE_FIGURES = (
    "trimmed_code", "node_a_v", "node_b_v",
    "vds_minus_vdsat_ma_v", "vds_minus_vdsat_mb_v", "vds_minus_vdsat_mac_v", "vds_minus_vdsat_mbc_v",
    "replica_drain_offset_mv", "istep_ua", "istep_source_ua", "istep_sink_ua", "icmp_ua",
    "icmp_over_istep", "step_mv", "mv_per_lsb", "m1_gm_ms", "source_margin_min_v",
    "vds_minus_vdsat_min_63_v", "node_a_63_v", "sensor_off_ua", "vbias_step_mv",
)

# the chop steps from low to high at CHOP_AT, and the run ends SETTLE_RUN later
CHOP_AT = 10e-9
CHOP_EDGE = 50e-12
SETTLE_RUN = 0.8e-6
SETTLE_LSB = 0.1


@dataclass(frozen=True)
class Phase:
    suffix: str
    chop: int
    rises: str
    falls: str

    @property
    def gm_above(self):
        """Positive when gm is above target."""
        return f"v(xdut.node_{self.rises}) - v(xdut.node_{self.falls})"


# Istep goes into the gate on the side that falls, and Icmp is drawn from the side that rises
PHASES = (Phase("", 0, rises="a", falls="b"), Phase("_chop", 1, rises="b", falls="a"))
PRINTED = tuple(name + phase.suffix for phase in PHASES for name in PHASE_FIGURES)
FIGURES = (*PRINTED, "held_code", "chop_settle_ns")


def keep(*pairs):
    """Evaluate (name, expression) pairs in the current plot and keep them in the const plot, which
    outlives the analysis."""
    lines = []
    for number, (_, expression) in enumerate(pairs):
        lines += [f"let value = {expression}", f'set value_text_{number} = "$&value"']
    lines.append("setplot const")
    return lines + [f"let {name} = $value_text_{number}" for number, (name, _) in enumerate(pairs)]


def at_code(code):
    return [f"let code = {code}", *calibration.code_lines(), "op"]


def worst_margin(name, devices):
    # a finger may be extracted with drain and source swapped, so vds is taken by magnitude
    lines = [f"let {name} = 10"]
    for device in devices:
        lines += [f"let margin = abs({device}[vds]) - abs({device}[vdss])",
                  f"if margin < {name}", f"let {name} = margin", "end"]
    return lines


def total(name, devices, parameter):
    return [f"let {name} = 0", *(f"let {name} = {name} + {device}[{parameter}]" for device in devices)]


def sensor_device(name, kind="nmos"):
    return f"@n.xdut.xsen.{name}.nsg13_lv_{kind}"


def probe(phase, code, readings=()):
    """Operating point at a code, keeping gm above target as diff, the code as probed and the plot's name."""
    lines = at_code(code) + list(readings) + ['set probe_plot = "$curplot"']
    lines += keep(("diff", phase.gm_above), ("probed", "code"))
    if phase.chop:
        # the chop step settles towards this phase at the phase-1 code
        lines += ["if probed = trimmed", "let chop_final = -diff", "let chop_known = 1", "end"]
    return lines


def range_top(phase, vdd, devices):
    s = phase.suffix
    lines = [f"alter vchop dc = {phase.chop * vdd}", "setplot const", f"let trimmed{s} = 0"]
    lines += probe(phase, 63, top_of_range(phase, devices))
    lines += ["if diff <= 0",
              f'echo "error: node {phase.rises} stays below node {phase.falls} at code 63, no crossing"',
              "set failed = 1", "end"]
    return lines


def bisection(phase):
    s = phase.suffix
    lines = ["if $failed = 0", "while high - low > 1", "let middle = floor((low + high) / 2)"]
    lines += probe(phase, "middle")
    lines += ["if diff > 0", "let high = middle", "else", "let low = middle", "let diff_below = diff", "end",
              "end", "end"]
    lines += [f"let trimmed{s} = high",
              "if high >= 63", 'echo "error: trim ends on code 63"', "set failed = 1", "end",
              "if high <= 1", 'echo "error: trim ends at the bottom of the code range"', "set failed = 1", "end"]
    return lines


def search(phase, vdd, devices):
    """First code with gm above target, by bisection over the whole range."""
    # a crossing at code 0 ends the bisection on code 1, which fails
    lines = range_top(phase, vdd, devices) + ["let low = 0", "let high = 63", "let diff_below = 0"]
    return lines + bisection(phase)


def search_near(phase, vdd, devices):
    """First code with gm above target, found by steps that double outward from the phase-1 code."""
    lines = range_top(phase, vdd, devices) + ["let chop_known = 0", "if $failed = 0", "let low = trimmed - 1"]
    lines += probe(phase, "low")
    lines += ["if diff > 0", "let high = low", "let step = 1", "let walking = 1", "while walking > 0",
              "let low = high - step", "if low < 0", "let low = 0", "end"]
    lines += probe(phase, "low")
    lines += ["if diff > 0", "let high = low", "let step = 2 * step", "if low = 0",
              f'echo "error: node {phase.rises} is above node {phase.falls} at code 0, no crossing"',
              "set failed = 1", "let walking = 0", "end",
              "else", "let diff_below = diff", "let walking = 0", "end", "end"]
    lines += ["else", "let diff_below = diff", "let high = 63", "let step = 1", "let walking = 1",
              "while walking > 0", "let trial = low + step", "if trial >= 63", "let walking = 0", "else"]
    lines += probe(phase, "trial")
    lines += ["if diff > 0", "let high = trial", "let walking = 0",
              "else", "let low = trial", "let diff_below = diff", "let step = 2 * step", "end",
              "end", "end", "end", "end"]
    return lines + bisection(phase)


def crossing(phase, devices):
    s = phase.suffix
    lines = [f"if probed = trimmed{s}", "setplot $probe_plot", "else", *at_code(f"trimmed{s}"), "end"]
    lines += [f"let mv_per_lsb = ({phase.gm_above} - diff_below) * 1e3"]
    for role in REPLICAS:
        lines += worst_margin(f"worst_{role}", devices[role])
    lines += worst_margin("source_margin_min_v", [sensor_device(name, kind) for name, kind in SOURCES.items()])
    lines += total("m1_gm", devices["m1"], "gm")
    lines += [
        "let m1_gm_ms = m1_gm * 1e3",
        "let offset_a = abs(v(xdut.xcore.da) - v(xdut.xcore.d1))",
        "let offset_b = abs(v(xdut.xcore.db) - v(xdut.xcore.d1))",
        "let replica_drain_offset_mv = offset_a * 1e3",
        "if offset_b > offset_a", "let replica_drain_offset_mv = offset_b * 1e3", "end",
        f"let istep_source = {sensor_device('xmps', 'pmos')}[ids]",
        f"let istep_sink = {sensor_device('xmnk')}[ids]",
        "let istep = (istep_source + istep_sink) / 2",
        f"let icmp = {sensor_device('xmni')}[ids]",
        "let istep_ua = istep * 1e6",
        "let istep_source_ua = istep_source * 1e6",
        "let istep_sink_ua = istep_sink * 1e6",
        "let icmp_ua = icmp * 1e6",
        "let icmp_over_istep = icmp / istep",
        f"let step_mv = (v(xdut.gate_{phase.falls}) - v(xdut.gate_{phase.rises})) * 1e3",
        "let node_a_v = v(xdut.node_a)",
        "let node_b_v = v(xdut.node_b)",
        f"echo trimmed_code{s} = $&trimmed{s}",
    ]
    lines += [f"echo vds_minus_vdsat_{role}_v{s} = $&worst_{role}" for role in REPLICAS]
    lines += [f"echo {name}{s} = $&{name}" for name in (
        "node_a_v", "node_b_v", "replica_drain_offset_mv", "istep_ua", "istep_source_ua", "istep_sink_ua",
        "icmp_ua", "icmp_over_istep", "step_mv", "mv_per_lsb", "m1_gm_ms", "source_margin_min_v")]
    lines += keep((f"lsb{s}", "mv_per_lsb * 1e-3"), (f"vbias_on{s}", "v(xdut.vbias)"))
    return lines


def top_of_range(phase, devices):
    s = phase.suffix
    lines = worst_margin("worst", [device for role in REPLICAS for device in devices[role]])
    lines += ["let node_a_63_v = v(xdut.node_a)",
              f"echo vds_minus_vdsat_min_63_v{s} = $&worst", f"echo node_a_63_v{s} = $&node_a_63_v"]
    return lines


def supply_currents():
    # psp reports pmos terminal currents with the nmos sign
    currents = [f"{sensor_device(device, 'pmos')}[{terminal}]"
                for device in SUPPLY_PMOS for terminal in ("ise", "ibe")]
    return currents + [f"{sensor_device(device, 'pmos')}[ibe]" for device in WELL_PMOS]


def powered_down(phase, vdd):
    # Only pmos sources and n-wells of xsen sit on vdd. Their currents are read at the end of a short
    # transient, whose operating point holds the comparator latch through .ic. The comparator's own
    # share is measured by strongarm_offset with a supply of its own.
    s = phase.suffix
    currents = supply_currents()
    lines = [f"alter vchop dc = {phase.chop * vdd}", f"let code = trimmed{s}", *calibration.code_lines(),
             "alter vsen dc = 0", "tran 1n 100n",
             "let last = length(time) - 1",
             f"let vbias_step_mv = abs(v(xdut.vbias)[$&last] - vbias_on{s}) * 1e3",
             "let sensor_current = 0"]
    lines += [f"let sensor_current = sensor_current - {current}[$&last]" for current in currents]
    lines += [
        "let latch_split = abs(v(xdut.xcmp.q)[$&last] - v(xdut.xcmp.qb)[$&last])",
        "if latch_split < v(vdd)[$&last] / 2", 'echo "error: comparator output latch unresolved when off"', "end",
        "let sensor_off_ua = sensor_current * 1e6",
        f"echo sensor_off_ua{s} = $&sensor_off_ua",
        f"echo vbias_step_mv{s} = $&vbias_step_mv",
        f"alter vsen dc = {vdd}",
    ]
    return lines


def chop_step(vdd, path):
    """Chop from low to high at the phase-1 crossing code, with the phase-2 operating point as the target."""
    phase = PHASES[1]
    lines = ["let code = trimmed", *calibration.code_lines(),
             "if chop_known = 0", f"alter vchop dc = {vdd}", "op",
             *keep(("chop_final", "v(xdut.node_a) - v(xdut.node_b)")), "end",
             "echo chop_final_v = $&chop_final",
             "let settle_lsb = lsb",
             f"if lsb{phase.suffix} < lsb", f"let settle_lsb = lsb{phase.suffix}", "end",
             "echo settle_lsb_v = $&settle_lsb"]
    pulse = [0, vdd, CHOP_AT, CHOP_EDGE, CHOP_EDGE, 1, 2]
    lines += [f"alter @vchop[pulse] = [ {' '.join(f'{value:g}' for value in pulse)} ]",
              "delete all", "save v(chop) v(xdut.node_a) v(xdut.node_b)",
              f"tran 0.1n {CHOP_AT + SETTLE_RUN:g} 0 5n", f"write {path}"]
    return lines


def control(devices, vdd=1.2, path="chop_step.raw"):
    lines = ["set num_threads=1", "set failed = 0", f"alter vsen dc = {vdd}"]
    for phase, finder in zip(PHASES, (search, search_near)):
        lines += ["if $failed = 0", *finder(phase, vdd, devices), "end"]
        lines += ["if $failed = 0", *crossing(phase, devices), "end"]
    lines += ["if $failed = 0", "save all", *(f"save {current}" for current in supply_currents())]
    for phase in PHASES:
        lines += powered_down(phase, vdd)
    return lines + chop_step(vdd, path) + ["end"]


def settle_time(t, v, final, tolerance, start):
    """Time from start until v last leaves final +- tolerance, interpolated between points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or len(t) < 2:
        raise common.BenchError("settling waveform has no matching time and value points")
    if not t[0] <= start < t[-1]:
        raise common.BenchError(f"settling start {start:g} s lies outside the run")
    error = np.abs(v - final)
    if error[-1] > tolerance:
        raise common.BenchError(f"not settled at the end of the run: {error[-1]:.3g} V off, "
                                f"tolerance {tolerance:.3g} V")
    outside = np.nonzero((error > tolerance) & (t >= start))[0]
    if len(outside) == 0:
        return 0.0
    index = outside[-1]
    share = (error[index] - tolerance) / (error[index] - error[index + 1])
    return float(t[index] + share * (t[index + 1] - t[index]) - start)


def chop_settle_ns(path, log, vdd):
    figures = common.printed_figures(log, ("chop_final_v", "settle_lsb_v"), "sensor")
    plot = raw.find_plot(raw.read(path), "transient")
    t = plot.vector("time")
    chop = plot.vector("v(chop)")
    crossed = np.nonzero((chop[:-1] < vdd / 2) & (chop[1:] >= vdd / 2))[0]
    if len(crossed) != 1:
        raise common.BenchError(f"chop crossed half the supply {len(crossed)} times upward, not once")
    index = crossed[0]
    share = (vdd / 2 - chop[index]) / (chop[index + 1] - chop[index])
    start = t[index] + share * (t[index + 1] - t[index])
    difference = plot.vector("v(xdut.node_a)") - plot.vector("v(xdut.node_b)")
    tolerance = SETTLE_LSB * figures["settle_lsb_v"]
    return 1e9 * settle_time(t, difference, figures["chop_final_v"], tolerance, start)


def read_figures(log):
    return common.printed_figures(log, PRINTED, "sensor")


def run():
    here = common.corner()
    devices = drift.core_devices(here.netlist, ROLES)
    params = {"vsup": here.vdd, "iref": here.iref, "code": 32, "sense": 1, "chop": 0}
    settle = here.folder / "chop_step.raw"
    # alter rather than alterparam and reset, so that the netlist is parsed once, and straight to
    # gmin stepping, which every operating point here needs
    path = common.deck(here, "sensor_transfer", "tb_sensor.sp", params, control(devices, here.vdd, settle),
                       extra=[".option noopiter"])
    log = common.ngspice(path)

    figures = read_figures(log)
    # each phase's crossing is its first code above target, and the controller keeps the one below
    figures["held_code"] = common.held_code(*(int(round(figures["trimmed_code" + phase.suffix])) - 1
                                              for phase in PHASES))
    figures["chop_settle_ns"] = chop_settle_ns(settle, log, here.vdd)
    figures["cpu_s"] = common.cpu_seconds(log)
    common.report(figures)


if __name__ == "__main__":
    common.main(run)
