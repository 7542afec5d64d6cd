import numpy as np

from .errors import MeasureError


def _waveform(t, v, label="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError(f"time has shape {t.shape} but {label} has shape {v.shape}")
    if len(t) < 2:
        raise MeasureError(f"waveform {label} has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"waveform {label} holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not increasing")
    return t, v


def _window(t, t0, t1):
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError(f"window {t0:g} to {t1:g} s is not inside the run ({t[0]:g} to {t[-1]:g} s)")


def _value_at(t, v, time):
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"time {time:g} s is outside the run ({t[0]:g} to {t[-1]:g} s)")
    return float(np.interp(time, t, v))


def crossings(t, v, level, edge):
    t, v = _waveform(t, v)
    before, after = v[:-1], v[1:]
    if edge == "rise":
        found = (before < level) & (after >= level)
    elif edge == "fall":
        found = (before > level) & (after <= level)
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    index = np.nonzero(found)[0]
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def first_crossing(t, v, level, edge, after=None):
    times = crossings(t, v, level, edge)
    if after is not None:
        times = times[times >= after]
    if len(times) == 0:
        start = "" if after is None else f" after {after:g} s"
        raise MeasureError(f"no {edge} crossing of {level:g}{start}")
    return float(times[0])


def level_at(t, v, time, vdd):
    t, v = _waveform(t, v)
    value = _value_at(t, v, time)
    if abs(value - vdd / 2) < 0.1 * vdd / 2:
        raise MeasureError(f"level {value:.4g} V at {time:g} s is too close to vdd/2 to decide")
    return int(value > vdd / 2)


def code_at(t, bit_vectors, time, vdd):
    code = 0
    for bit, v in enumerate(bit_vectors):
        try:
            code |= level_at(t, v, time, vdd) << bit
        except MeasureError as error:
            raise MeasureError(f"bit {bit}: {error}") from None
    return code


def rising_edges_between(t, clk, t0, t1, vdd):
    times = crossings(t, clk, vdd / 2, "rise")
    return int(np.count_nonzero((times > t0) & (times <= t1)))


def tone_amplitude(t, v, freq, t0, t1):
    t, v = _waveform(t, v)
    _window(t, t0, t1)
    periods = (t1 - t0) * freq
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > 0.01:
        raise MeasureError(f"window holds {periods:.4f} periods of {freq:g} Hz, not a whole number")

    # resample no coarser than the simulator grid inside the window, and at least 32 points a period
    inside = np.count_nonzero((t >= t0) & (t <= t1))
    count = max(inside, 32 * whole)
    grid = t0 + (t1 - t0) * np.arange(count) / count
    samples = np.interp(grid, t, v)

    phase = 2 * np.pi * freq * (grid - t0)
    basis = np.column_stack([np.ones(count), np.cos(phase), np.sin(phase)])
    (_, cosine, sine), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(cosine, sine))


def transducer_gain_db(vout_amplitude, vsource_amplitude):
    if not (vout_amplitude > 0 and vsource_amplitude > 0):
        raise MeasureError(
            f"amplitudes must be positive, got {vout_amplitude} V out and {vsource_amplitude} V source"
        )
    return float(20 * np.log10(2 * vout_amplitude / vsource_amplitude))


def mean_value(t, v, t0, t1):
    t, v = _waveform(t, v)
    _window(t, t0, t1)
    inside = (t > t0) & (t < t1)
    times = np.concatenate([[t0], t[inside], [t1]])
    values = np.concatenate([[np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]])
    return float(np.trapezoid(values, times) / (t1 - t0))


def mean_power(t, v, i, t0, t1):
    t, v = _waveform(t, v, "v")
    _, i = _waveform(t, i, "i")
    return mean_value(t, v * i, t0, t1)


def sweep_pick(codes, decisions):
    codes = np.asarray(codes)
    decisions = np.asarray(decisions)
    if codes.ndim != 1 or codes.shape != decisions.shape or len(codes) < 2:
        raise MeasureError("need matching lists of at least two codes and decisions")
    if not np.all(codes == np.round(codes)):
        raise MeasureError("codes must be integers")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise MeasureError("decisions must be 0 or 1")

    order = np.argsort(codes, kind="stable")
    codes = codes[order].astype(int)
    decisions = decisions[order].astype(int)
    if np.any(np.diff(codes) != 1):
        raise MeasureError(f"codes {codes[0]} to {codes[-1]} are not consecutive")

    rising = np.nonzero((decisions[:-1] == 0) & (decisions[1:] == 1))[0]
    if len(rising) == 0:
        state = "above" if decisions[0] else "below"
        raise MeasureError(f"no crossing in the sweep, every code decides {state} target")
    return int(codes[rising[0]]), len(rising)


def pass_codes(trials, bits=6):
    """Codes that the two passes of a chopped SAR search end on.

    trials holds (code, chop, cmp) for each comparator firing in order. A trial bit is kept when cmp
    reads low with chop low, or high with chop high, because chop reverses the sensor's signal.
    """
    if len(trials) != 2 * bits:
        raise MeasureError(f"{len(trials)} comparator firings, not {2 * bits}")
    codes = []
    for number, chop in enumerate((0, 1)):
        kept = 0
        for index, (code, level, cmp) in enumerate(trials[number * bits:(number + 1) * bits]):
            weight = 2 ** (bits - 1 - index)
            if level != chop:
                raise MeasureError(f"pass {number + 1}, trial {index + 1} ran with chop {level}")
            if code != kept + weight:
                raise MeasureError(f"pass {number + 1}, trial {index + 1} tried code {code}, "
                                   f"not {kept + weight}")
            if cmp not in (0, 1):
                raise MeasureError(f"pass {number + 1}, trial {index + 1}: decision {cmp} is not 0 or 1")
            if cmp == chop:
                kept = code
        codes.append(kept)
    return tuple(codes)
