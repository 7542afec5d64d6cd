import re
from pathlib import Path

import numpy as np
import skrf

from . import raw
from .errors import MeasureError


def network_from_raw(path, z0=50.0):
    plot = raw.find_plot(raw.read(path), "SP Analysis")
    if plot.scale.lower() != "frequency":
        raise MeasureError(f"{path}: plot '{plot.name}' is swept over '{plot.scale}', not frequency")
    frequency = plot.vector(plot.scale)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies are not positive and increasing")

    # a control-block write names the terms s_2_1, a -r rawfile names them v(S_2_1)
    terms = {}
    for name in plot.names:
        match = re.fullmatch(r"(v\()?s_(\d+)_(\d+)(?(1)\))", name.lower())
        if match:
            terms[int(match[2]), int(match[3])] = name
    ports = max((max(pair) for pair in terms), default=0)
    if ports == 0:
        raise MeasureError(f"{path}: plot '{plot.name}' has no S-parameter vectors")

    s = np.empty((len(frequency), ports, ports), dtype=complex)
    for row in range(ports):
        for column in range(ports):
            name = terms.get((row + 1, column + 1))
            if name is None:
                raise MeasureError(f"{path}: plot '{plot.name}' has no S{row + 1}{column + 1} vector")
            s[:, row, column] = plot.vector(name)

    return skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
        s=s,
        z0=z0,
        name=str(path),
    )


def _two_port(network):
    label = network.name or "network"
    if network.nports != 2:
        raise MeasureError(f"{label}: expected a two-port, found {network.nports} ports")
    s = network.s
    if not np.all(np.isfinite(s)):
        raise MeasureError(f"{label}: S-parameters hold non-finite values")
    return label, s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]


def rollet(network):
    _, s11, s12, s21, s22 = _two_port(network)
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    with np.errstate(divide="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
    return k, mu


def figures(network, f0=1.5e9, band=(0.1e9, 10e9), expect_forward=True):
    label, s11, s12, s21, s22 = _two_port(network)
    frequency = network.f
    if not frequency[0] <= f0 <= frequency[-1]:
        raise MeasureError(
            f"{label}: f0 = {f0:g} Hz is outside the data ({frequency[0]:g} to {frequency[-1]:g} Hz)"
        )

    # floor exact zeros so that the interpolation stays finite
    result = {}
    for key, term in (("s11_db", s11), ("s21_db", s21), ("s12_db", s12), ("s22_db", s22)):
        magnitude_db = 20 * np.log10(np.maximum(np.abs(term), 1e-30))
        result[key] = float(np.interp(f0, frequency, magnitude_db))

    isolation = result["s21_db"] - result["s12_db"]
    if expect_forward and not isolation >= 3:
        raise MeasureError(
            f"{label}: |S21| is {isolation:.2f} dB above |S12| at {f0:g} Hz, less than 3 dB, "
            f"so the ports are swapped or the device does not amplify forward"
        )

    # a dec sweep stops a few ulps short of its end frequency, so the edges get some slack
    low, high = band
    slack = 1e-9 * high
    if frequency[0] > low + slack or frequency[-1] < high - slack:
        raise MeasureError(
            f"{label}: band {low:g} to {high:g} Hz is not covered by the data "
            f"({frequency[0]:g} to {frequency[-1]:g} Hz)"
        )
    inside = (frequency >= low - slack) & (frequency <= high + slack)
    k, mu = rollet(network)
    result["k_min"] = float(np.min(k[inside]))
    result["mu_min"] = float(np.min(mu[inside]))
    return result


def s11_minimum_hz(network):
    label, s11, _, _, _ = _two_port(network)
    frequency = network.f
    power = np.abs(s11) ** 2
    lowest = int(np.argmin(power))
    if lowest == 0 or lowest == len(frequency) - 1:
        raise MeasureError(
            f"{label}: the least |S11| lies at the edge of the data ({frequency[lowest]:g} Hz), "
            f"so the input has no resonance inside it"
        )

    # vertex of the parabola through the lowest point and its neighbours
    f = frequency[lowest - 1:lowest + 2]
    p = power[lowest - 1:lowest + 2]
    denominator = (f[0] - f[1]) * (f[0] - f[2]) * (f[1] - f[2])
    a = (f[2] * (p[1] - p[0]) + f[1] * (p[0] - p[2]) + f[0] * (p[2] - p[1])) / denominator
    b = (f[2] ** 2 * (p[0] - p[1]) + f[1] ** 2 * (p[2] - p[0]) + f[0] ** 2 * (p[1] - p[2])) / denominator
    if not a > 0:
        return float(frequency[lowest])
    return float(np.clip(-b / (2 * a), f[0], f[2]))


def write_touchstone(network, path):
    path = Path(path)
    extension = f".s{network.nports}p"
    if path.suffix.lower() != extension:
        raise MeasureError(f"{path}: a {network.nports}-port Touchstone file must end in {extension}")
    network.write_touchstone(str(path))
    return path
