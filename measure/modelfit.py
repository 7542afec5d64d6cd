import numpy as np
from scipy.optimize import least_squares

from .errors import MeasureError

# least relative rms error that each fit must reach
LAW_TOLERANCE = 0.02
NETWORK_TOLERANCE = 0.03


def _finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array))):
            raise MeasureError(f"{name}: input holds non-finite values")


def _checked(result, name, tolerance, residual):
    if not result.success:
        raise MeasureError(f"{name}: fit did not converge ({result.message})")
    if not np.isfinite(residual) or residual > tolerance:
        raise MeasureError(f"{name}: fit leaves a relative rms error of {residual:.4g}, above {tolerance}")


# square law to velocity saturation, smoothed into weak inversion

BOLTZMANN_OVER_Q = 8.617333262e-5


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def law_effective(current, beta, theta):
    """Effective overdrive of I = beta/2 veff^2 / (1 + theta veff)."""
    current = np.asarray(current, dtype=float)
    return (current * theta + np.sqrt(current**2 * theta**2 + 2 * beta * current)) / beta


def law_overdrive(current, beta, theta, slope, temp_c):
    """Gate overdrive for a current, veff = 2 n Ut ln(1 + exp(vov / (2 n Ut)))."""
    knee = 2 * slope * thermal_voltage(temp_c)
    return knee * np.log(np.expm1(law_effective(current, beta, theta) / knee))


def law_current(vov, beta, theta, slope, temp_c):
    knee = 2 * slope * thermal_voltage(temp_c)
    veff = knee * np.logaddexp(0.0, np.asarray(vov, dtype=float) / knee)
    return 0.5 * beta * veff**2 / (1 + theta * veff)


def law_gm(current, beta, theta, slope, temp_c):
    knee = 2 * slope * thermal_voltage(temp_c)
    veff = law_effective(current, beta, theta)
    return beta * veff * (1 + 0.5 * theta * veff) / (1 + theta * veff) ** 2 * -np.expm1(-veff / knee)


def fit_law(current, gm, temp_c, fixed=None):
    """beta, theta and slope factor n of the law from gm against current; any of them can be fixed."""
    current = np.asarray(current, dtype=float)
    gm = np.asarray(gm, dtype=float)
    _finite("law", current, gm)
    if len(current) < 4 or len(current) != len(gm):
        raise MeasureError("law: at least four current and gm pairs are needed")
    if np.any(current <= 0) or np.any(gm <= 0):
        raise MeasureError("law: currents and gm must be positive")
    fixed = dict(fixed or {})
    names = [name for name in ("beta", "theta", "slope") if name not in fixed]

    # square law through the middle point as the start
    middle = len(current) // 2
    start = {"beta": gm[middle] ** 2 / (2 * current[middle]), "theta": 0.5, "slope": 1.3}

    def values(x):
        return {**fixed, **dict(zip(names, np.exp(x)))}

    def residual(x):
        law = values(x)
        return law_gm(current, law["beta"], law["theta"], law["slope"], temp_c) / gm - 1

    result = least_squares(residual, np.log([start[name] for name in names]), method="lm")
    rms = float(np.sqrt(np.mean(result.fun**2)))
    _checked(result, "law", LAW_TOLERANCE, rms)
    return {**{key: float(value) for key, value in values(result.x).items()}, "rms": rms}


def sweep_gm(voltage, current, low, high):
    """Current and its slope along a gate sweep, between two currents."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    _finite("sweep", voltage, current)
    if len(voltage) < 5 or voltage.shape != current.shape or np.any(np.diff(voltage) <= 0):
        raise MeasureError("sweep: the gate voltage must increase over at least five points")
    slope = np.gradient(current, voltage)
    inside = (current >= low) & (current <= high)
    if inside.sum() < 5:
        raise MeasureError(f"sweep: fewer than five points between {low:g} and {high:g} A")
    return voltage[inside], current[inside], slope[inside]


def taylor(voltage, current, at, half_width, degree=5):
    """Coefficients g1, g2, g3 of i = g1 v + g2 v^2 + g3 v^3 about voltage `at`."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    _finite("taylor", voltage, current)
    if np.any(np.diff(voltage) <= 0):
        raise MeasureError("taylor: the swept voltage is not increasing")
    inside = np.abs(voltage - at) <= half_width * (1 + 1e-9)
    if voltage[0] > at - half_width or voltage[-1] < at + half_width or inside.sum() < 2 * degree + 1:
        raise MeasureError(f"taylor: the sweep does not cover {at:g} +- {half_width:g} V with enough points")
    coefficients = np.polyfit(voltage[inside] - at, current[inside], degree)[::-1]
    return {"g1": float(coefficients[1]), "g2": float(coefficients[2]), "g3": float(coefficients[3])}


def line(x, y):
    """Least-squares straight line, value and slope."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    _finite("line", x, y)
    if len(x) < 2 or len(x) != len(y) or np.ptp(x) == 0:
        raise MeasureError("line: at least two distinct points are needed")
    slope, offset = np.polyfit(x, y, 1)
    return float(offset), float(slope)


# small-signal networks by nodal analysis

class Nodes:
    def __init__(self, names, frequency):
        self.index = {name: number for number, name in enumerate(names)}
        self.omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        self.y = np.zeros((len(self.omega), len(names), len(names)), dtype=complex)

    def admittance(self, a, b, value):
        value = np.broadcast_to(value, self.omega.shape)
        for node in (a, b):
            if node is not None:
                self.y[:, self.index[node], self.index[node]] += value
        if a is not None and b is not None:
            self.y[:, self.index[a], self.index[b]] -= value
            self.y[:, self.index[b], self.index[a]] -= value

    def capacitor(self, a, b, value):
        self.admittance(a, b, 1j * self.omega * value)

    def series_rl(self, a, b, resistance, inductance):
        self.admittance(a, b, 1 / (resistance + 1j * self.omega * inductance))

    def transconductance(self, out, into, plus, minus, value):
        """A current value x V(plus, minus) that leaves node out and enters node into."""
        for node, sign in ((out, 1), (into, -1)):
            if node is None:
                continue
            for control, polarity in ((plus, 1), (minus, -1)):
                if control is not None:
                    self.y[:, self.index[node], self.index[control]] += sign * polarity * value

    def reduced(self, ports):
        """Admittance matrix seen at the ports, the other nodes eliminated."""
        keep = [self.index[name] for name in ports]
        rest = [number for number in range(len(self.index)) if number not in keep]
        outer = self.y[:, keep][:, :, keep]
        if not rest:
            return outer
        inner = self.y[:, rest][:, :, rest]
        across = self.y[:, keep][:, :, rest]
        back = self.y[:, rest][:, :, keep]
        return outer - across @ np.linalg.solve(inner, back)


CORE_PARAMETERS = ("gm", "gmb", "gds", "gmc", "rg", "cgs", "cgd", "cgb", "cgx", "csb", "cd1", "cdd", "gout")


def core_y(values, frequency):
    """Gate, source and drain admittances of m1 under its cascode, the bulk and vcas grounded."""
    v = values
    nodes = Nodes(("gate", "src", "drain", "d1", "inner"), frequency)
    nodes.admittance("gate", "inner", 1 / v["rg"])
    nodes.capacitor("inner", "src", v["cgs"])
    nodes.capacitor("inner", "d1", v["cgd"])
    nodes.capacitor("inner", None, v["cgb"])
    nodes.capacitor("gate", "drain", v["cgx"])
    nodes.capacitor("src", None, v["csb"])
    nodes.capacitor("d1", None, v["cd1"])
    nodes.capacitor("drain", None, v["cdd"])
    nodes.admittance("drain", None, v["gout"])
    nodes.admittance("d1", "src", v["gds"])
    nodes.transconductance("d1", "src", "inner", "src", v["gm"])
    nodes.transconductance("d1", "src", None, "src", v["gmb"])
    nodes.transconductance("drain", "d1", None, "d1", v["gmc"])
    return nodes.reduced(("gate", "src", "drain"))


def _fit_network(name, function, names, start, frequency, measured, floor, fixed=None):
    fixed = dict(fixed or {})
    names = [key for key in names if key not in fixed]
    measured = np.asarray(measured, dtype=complex)
    _finite(name, measured, frequency)
    if measured.ndim != 3 or measured.shape[1] != measured.shape[2] or len(measured) != len(frequency):
        raise MeasureError(f"{name}: admittances do not match the {len(frequency)} frequencies")
    # real and imaginary parts are weighed apart, because the small real part of the gate
    # admittance sets the input match
    weight_real = 1 / (np.abs(measured.real) + floor)
    weight_imag = 1 / (np.abs(measured.imag) + floor)

    def residual(x):
        model = function({**fixed, **dict(zip(names, np.exp(x)))}, frequency)
        error = model - measured
        return np.concatenate([(error.real * weight_real).ravel(), (error.imag * weight_imag).ravel()])

    x0 = np.log([start[key] for key in names])
    result = least_squares(residual, x0, method="trf", x_scale=1.0, max_nfev=4000)
    model = function({**fixed, **dict(zip(names, np.exp(result.x)))}, frequency)
    rms = float(np.sqrt(np.sum(np.abs(model - measured) ** 2) / np.sum(np.abs(measured) ** 2)))
    _checked(result, name, NETWORK_TOLERANCE, rms)
    fitted = {key: float(value) for key, value in zip(names, np.exp(result.x))}
    fitted["rms"] = rms
    return fitted


def fit_core(frequency, measured):
    """Small-signal elements of m1 and its cascode from the 3 x 3 gate, source, drain admittance.

    The admittances cannot tell m1's gds from the cascode's transconductance, so gds is held at zero
    and gm is the share of m1's transconductance that reaches the drain.
    """
    start = {"gm": 0.05, "gmb": 0.01, "gds": 3e-3, "gmc": 0.05, "rg": 5.0, "cgs": 250e-15, "cgd": 100e-15,
             "cgb": 100e-15, "cgx": 10e-15, "csb": 100e-15, "cd1": 300e-15, "cdd": 300e-15, "gout": 1e-4}
    return _fit_network("core", core_y, CORE_PARAMETERS, start, frequency, measured, 1e-4,
                        fixed={"gds": 0.0})


PASSIVE_PARAMETERS = ("cdc", "cnin", "lg", "rlg", "rbias", "cgate", "ls", "rls", "csrc",
                      "rl", "ld", "rld", "cdrain", "c1", "c2")
PASSIVE_PORTS = ("rfin", "gate", "src", "drain", "rfout")


def passives_y(values, frequency):
    """Admittance of lna_passives at rfin, gate, src, drain and rfout, vdd and vbias grounded."""
    v = values
    nodes = Nodes((*PASSIVE_PORTS, "nin"), frequency)
    nodes.capacitor("rfin", "nin", v["cdc"])
    nodes.capacitor("nin", None, v["cnin"])
    nodes.series_rl("nin", "gate", v["rlg"], v["lg"])
    nodes.admittance("gate", None, 1 / v["rbias"])
    nodes.capacitor("gate", None, v["cgate"])
    nodes.series_rl("src", None, v["rls"], v["ls"])
    nodes.capacitor("src", None, v["csrc"])
    nodes.admittance("drain", None, 1 / v["rl"])
    nodes.series_rl("drain", None, v["rld"], v["ld"])
    nodes.capacitor("drain", None, v["cdrain"])
    nodes.capacitor("drain", "rfout", v["c1"])
    nodes.capacitor("rfout", None, v["c2"])
    return nodes.reduced(PASSIVE_PORTS)


def fit_passives(frequency, measured):
    """Elements of the input match, degeneration, drain tank and tap from the 5-port admittance."""
    start = {"cdc": 9.6e-12, "cnin": 20e-15, "lg": 16.5e-9, "rlg": 15.5, "rbias": 10e3, "cgate": 20e-15,
             "ls": 0.7e-9, "rls": 0.66, "csrc": 20e-15, "rl": 195.0, "ld": 4.4e-9, "rld": 4.1,
             "cdrain": 30e-15, "c1": 3.7e-12, "c2": 3.0e-12}
    return _fit_network("passives", passives_y, PASSIVE_PARAMETERS, start, frequency, measured, 1e-4)


def s_to_y(s, z0=50.0):
    """Admittance matrix from S-parameters of one frequency or a stack of them."""
    s = np.asarray(s, dtype=complex)
    unit = np.eye(s.shape[-1])
    return np.linalg.solve(z0 * (unit + s), unit - s)


# sensor

def fit_sense(current, difference, vstep, icmp, law, temp_c):
    """Replica ratio and load resistance of the sensor, taken on the two points around its crossing.

    The difference is curved away from the crossing by the loads, so the line is drawn through the
    pair of points whose difference changes sign, against the replicas' current difference.
    """
    current, difference, vstep, icmp = (np.asarray(a, dtype=float) for a in (current, difference, vstep, icmp))
    _finite("sense", current, difference, vstep, icmp)
    if len(current) < 2 or not len(current) == len(difference) == len(vstep) == len(icmp):
        raise MeasureError("sense: at least two points of equal length are needed")
    if np.any(np.diff(current) <= 0):
        raise MeasureError("sense: currents must increase")
    signs = np.flatnonzero((difference[:-1] < 0) & (difference[1:] >= 0))
    if len(signs) != 1:
        raise MeasureError(f"sense: the difference changes sign upwards {len(signs)} times, not once")
    low, high = signs[0], signs[0] + 1

    shape = (law["beta"], law["theta"], law["slope"], temp_c)
    vov = law_overdrive(current[[low, high]], *shape)
    spread = law_current(vov + vstep[[low, high]] / 2, *shape) - law_current(vov - vstep[[low, high]] / 2, *shape)
    share = -difference[low] / (difference[high] - difference[low])
    at_zero = spread[0] + share * (spread[1] - spread[0])
    icmp_zero = icmp[low] + share * (icmp[high] - icmp[low])
    replica_ratio = at_zero / icmp_zero
    r_sense = (difference[high] - difference[low]) / ((spread[1] - spread[0]) / replica_ratio)
    if not (replica_ratio > 0 and r_sense > 0):
        raise MeasureError("sense: the difference falls as the current rises")
    return {"replica_ratio": float(replica_ratio), "r_sense": float(r_sense), "share": float(share),
            "low": int(low)}


def gamma(noise_density, transresistance, gm, temp_c):
    """Channel noise factor from the drain current noise density read through a transresistance."""
    kelvin = temp_c + 273.15
    values = np.asarray([noise_density, transresistance, gm, kelvin], dtype=float)
    _finite("gamma", values)
    if np.any(values <= 0):
        raise MeasureError("gamma: noise, transresistance, gm and temperature must be positive")
    return float((noise_density / transresistance) ** 2 / (4 * 1.380649e-23 * kelvin * gm))
