import numpy as np
from scipy.constants import Boltzmann, zero_Celsius

from . import raw
from .errors import MeasureError

T0 = 290.0


def noise_figure_db(inoise, rs, temp_c, source="resistor"):
    """Noise figure for a 290 K source from ngspice's input-referred noise (V/sqrt(Hz)).

    With source="resistor" the source resistor rs sits at the deck temperature,
    so its own share is taken out at that temperature and put back at 290 K.
    With source="port" the source is a portnum vsource, whose z0 is noiseless in
    ngspice, so inoise holds the two-port's own noise alone.
    """
    inoise = np.asarray(inoise, dtype=float)
    if not np.all(np.isfinite(inoise)) or np.any(inoise <= 0):
        raise MeasureError(f"input noise must be positive and finite, got {inoise}")
    if not np.isfinite(rs) or rs <= 0:
        raise MeasureError(f"source resistance must be positive, got {rs}")
    temperature = temp_c + zero_Celsius
    if not np.isfinite(temperature) or temperature <= 0:
        raise MeasureError(f"deck temperature {temp_c} C is not physical")

    if source == "resistor":
        own = temperature / T0
    elif source == "port":
        own = 0.0
    else:
        raise MeasureError(f"unknown noise source kind {source!r}")
    factor = inoise**2 / (4 * Boltzmann * T0 * rs) - own + 1
    if np.any(factor < 1 - 1e-6):
        raise MeasureError(
            f"noise factor {np.min(factor):.6g} is below 1, so the noise source or rs "
            f"does not match the deck"
        )
    figure = 10 * np.log10(factor)
    return float(figure) if figure.ndim == 0 else figure


def nf_curve_from_raw(path, rs, temp_c, source="resistor"):
    """Frequencies and noise figures of every point of a .noise sweep."""
    plot = raw.find_plot(raw.read(path), "Noise Spectral Density")
    frequency = plot.vector(plot.scale)
    inoise = plot.vector("inoise_spectrum")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: noise frequencies are not increasing")
    try:
        return frequency, np.atleast_1d(noise_figure_db(inoise, rs, temp_c, source))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def nf_from_raw(path, f0, rs, temp_c, source="resistor"):
    plot = raw.find_plot(raw.read(path), "Noise Spectral Density")
    frequency = plot.vector(plot.scale)
    inoise = plot.vector("inoise_spectrum")

    if len(frequency) == 1:
        if not np.isclose(frequency[0], f0, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: noise was run at {frequency[0]:g} Hz, not {f0:g} Hz")
        density = inoise[0]
    else:
        if np.any(np.diff(frequency) <= 0):
            raise MeasureError(f"{path}: noise frequencies are not increasing")
        if not frequency[0] <= f0 <= frequency[-1]:
            raise MeasureError(
                f"{path}: f0 = {f0:g} Hz is outside the noise sweep "
                f"({frequency[0]:g} to {frequency[-1]:g} Hz)"
            )
        density = np.sqrt(np.interp(f0, frequency, inoise**2))

    try:
        return noise_figure_db(density, rs, temp_c, source)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
