import numpy as np

from .errors import MeasureError

SLOPE_TOLERANCE = 0.3

# products further below the fundamental than this are taken as numerical noise
FLOOR_DB = 140.0


def tone_amplitudes(time, signal, frequencies, start):
    """Amplitudes of the given tones over the uniformly sampled window from `start` to the end.

    The window must hold a whole number of periods of every tone, so that no tone leaks into another.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 16:
        raise MeasureError("tones: time and signal must be equal vectors of at least 16 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("tones: time or signal holds non-finite values")
    inside = time >= start - 1e-15
    time, signal = time[inside], signal[inside]
    if len(time) < 16:
        raise MeasureError(f"tones: fewer than 16 points after {start:g} s")

    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise MeasureError("tones: the samples are not uniformly spaced")

    # the last sample closes the window on the first, so it is left out
    window = time[-1] - time[0]
    time, signal = time[:-1], signal[:-1]
    amplitudes = []
    for frequency in frequencies:
        periods = frequency * window
        if abs(periods - round(periods)) > 1e-3:
            raise MeasureError(f"tones: {window:g} s holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
        phasor = np.exp(-2j * np.pi * frequency * (time - time[0]))
        amplitudes.append(float(2 * np.abs(np.mean(signal * phasor))))
    return amplitudes


def dbm(amplitude, resistance=50.0):
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude <= 0) or not np.all(np.isfinite(amplitude)):
        raise MeasureError(f"dbm: amplitudes must be positive and finite, got {amplitude}")
    return 10 * np.log10(amplitude**2 / (2 * resistance) / 1e-3)


def iip3(input_dbm, fundamental_dbm, intermod_dbm):
    """Input third-order intercept from tone steps, with the 1:1 and 3:1 slopes checked.

    fundamental_dbm and intermod_dbm are output powers per tone; where each holds two columns (the
    lower and the upper product), the larger product is taken.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    fundamental = np.asarray(fundamental_dbm, dtype=float)
    intermod = np.asarray(intermod_dbm, dtype=float)
    if fundamental.ndim == 2:
        fundamental = fundamental.min(axis=1)
    if intermod.ndim == 2:
        intermod = intermod.max(axis=1)
    if len(input_dbm) < 2 or not len(input_dbm) == len(fundamental) == len(intermod):
        raise MeasureError("iip3: at least two power steps with one fundamental and intermod each")
    if not (np.all(np.isfinite(fundamental)) and np.all(np.isfinite(intermod))):
        raise MeasureError("iip3: powers hold non-finite values")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("iip3: input powers must increase")
    depth = np.max(fundamental - intermod)
    if depth > FLOOR_DB:
        raise MeasureError(f"iip3: a third-order product lies {depth:.1f} dB below its fundamental, "
                           f"at the numerical floor")

    span = input_dbm[-1] - input_dbm[0]
    fundamental_slope = (fundamental[-1] - fundamental[0]) / span
    intermod_slope = (intermod[-1] - intermod[0]) / span
    if abs(fundamental_slope - 1) > SLOPE_TOLERANCE / 3:
        raise MeasureError(f"iip3: the fundamental rises {fundamental_slope:.3f} dB per dB, not 1")
    if abs(intermod_slope - 3) > SLOPE_TOLERANCE:
        raise MeasureError(f"iip3: the third-order product rises {intermod_slope:.3f} dB per dB, not 3")

    # read at the lowest step, where the products are furthest from compression
    intercept = input_dbm[0] + (fundamental[0] - intermod[0]) / 2
    return {"iip3_dbm": float(intercept), "gain_db": float(fundamental[0] - input_dbm[0]),
            "fundamental_slope": float(fundamental_slope), "intermod_slope": float(intermod_slope)}
