import numpy as np
import pytest

from measure import MeasureError, transient

VDD = 1.2


def grid(stop, smallest, largest, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(2 * stop / (smallest + largest)) + 100)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(times[times < stop], stop)


def clock(t, period=100e-9, start=50e-9, edge=200e-12):
    # trapezoid clock, the ramps begin at start + k period and half a period later
    phase = np.mod(t - start, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return np.where(t < start, 0.0, VDD * (rising - falling))


@pytest.fixture(scope="module")
def tone():
    t = grid(20e-9, 1e-12, 15e-12, seed=1)
    phase = 2 * np.pi * 1.5e9 * t
    v = 0.6 + 0.3 * np.cos(phase + 0.4) + 0.05 * np.sin(2 * phase)
    return t, v


def test_tone_amplitude(tone):
    t, v = tone
    amplitude = transient.tone_amplitude(t, v, 1.5e9, 2e-9, 12e-9)
    assert amplitude == pytest.approx(0.3, rel=2e-3)


def test_tone_window(tone):
    t, v = tone
    period = 1 / 1.5e9
    assert transient.tone_amplitude(t, v, 1.5e9, 2e-9, 2e-9 + 15.005 * period) == pytest.approx(0.3, rel=5e-3)
    with pytest.raises(MeasureError, match="15.5000 periods"):
        transient.tone_amplitude(t, v, 1.5e9, 2e-9, 2e-9 + 15.5 * period)
    with pytest.raises(MeasureError, match="not inside the run"):
        transient.tone_amplitude(t, v, 1.5e9, 12e-9, 22e-9)


def test_transducer_gain():
    assert transient.transducer_gain_db(0.15, 0.3) == pytest.approx(0, abs=1e-12)
    assert transient.transducer_gain_db(0.15 * 10 ** 0.5, 0.3) == pytest.approx(10, abs=1e-12)
    with pytest.raises(MeasureError, match="positive"):
        transient.transducer_gain_db(0.0, 0.3)


@pytest.fixture(scope="module")
def clocked():
    t = grid(1.02e-6, 5e-12, 50e-12, seed=2)
    return t, clock(t)


def test_crossings(clocked):
    t, v = clocked
    rises = transient.crossings(t, v, VDD / 2, "rise")
    falls = transient.crossings(t, v, VDD / 2, "fall")
    np.testing.assert_allclose(rises, 50.1e-9 + 100e-9 * np.arange(10), rtol=0, atol=1e-18)
    np.testing.assert_allclose(falls, 100.1e-9 + 100e-9 * np.arange(10), rtol=0, atol=1e-18)
    assert np.diff(rises) == pytest.approx(100e-9, abs=1e-18)

    assert transient.first_crossing(t, v, VDD / 2, "rise") == pytest.approx(50.1e-9, abs=1e-18)
    assert transient.first_crossing(t, v, VDD / 2, "fall") == pytest.approx(100.1e-9, abs=1e-18)
    assert transient.first_crossing(t, v, VDD / 2, "rise", after=60e-9) == pytest.approx(150.1e-9, abs=1e-18)
    with pytest.raises(MeasureError, match="no rise crossing"):
        transient.first_crossing(t, np.zeros_like(t), VDD / 2, "rise")
    with pytest.raises(MeasureError, match="edge"):
        transient.crossings(t, v, VDD / 2, "up")


def test_rising_edges_between(clocked):
    t, v = clocked
    assert transient.rising_edges_between(t, v, 0, 1e-6, VDD) == 10
    assert transient.rising_edges_between(t, v, 150.1e-9 - 1e-12, 450.1e-9 + 1e-12, VDD) == 4
    assert transient.rising_edges_between(t, v, 150.1e-9 + 1e-12, 450.1e-9 + 1e-12, VDD) == 3
    assert transient.rising_edges_between(t, v, 150.1e-9 - 1e-12, 450.1e-9 - 1e-12, VDD) == 3

    # an edge exactly at t0 is left out, one exactly at t1 is counted
    rises = transient.crossings(t, v, VDD / 2, "rise")
    assert transient.rising_edges_between(t, v, rises[1], rises[4], VDD) == 3
    assert transient.rising_edges_between(t, v, rises[1], rises[1] + 50e-9, VDD) == 0
    assert transient.rising_edges_between(t, v, rises[1] - 50e-9, rises[1], VDD) == 1


def test_code_at():
    t = grid(40e-9, 5e-12, 50e-12, seed=3)
    ramp = np.clip((t - 10e-9) / 100e-12, 0, 1)
    bits = [VDD * ramp * value for value in (1, 1, 0, 1)]
    assert transient.code_at(t, bits, 20e-9, VDD) == 11
    assert transient.code_at(t, bits, 5e-9, VDD) == 0
    with pytest.raises(MeasureError, match="bit 0: level .* too close"):
        transient.code_at(t, bits, 10.05e-9, VDD)


def test_level_at():
    t = np.array([0.0, 1e-9])
    for value, level in ((0.6 * VDD, 1), (0.4 * VDD, 0), (VDD, 1), (0.0, 0)):
        assert transient.level_at(t, np.full(2, value), 0.5e-9, VDD) == level
    with pytest.raises(MeasureError, match="too close"):
        transient.level_at(t, np.full(2, 0.52 * VDD), 0.5e-9, VDD)
    with pytest.raises(MeasureError, match="outside the run"):
        transient.level_at(t, np.full(2, VDD), 2e-9, VDD)


def test_mean_power():
    t = grid(1.1e-6, 50e-12, 500e-12, seed=4)
    omega = 2 * np.pi * 10e6
    v = 1.2 + 0.1 * np.sin(omega * t)
    i = 5e-3 + 2e-3 * np.sin(omega * t)
    start = 13.3e-9
    assert transient.mean_power(t, v, i, start, start + 1e-6) == pytest.approx(6.1e-3, rel=1e-6)
    assert transient.mean_power(t, v, -i, start, start + 1e-6) == pytest.approx(-6.1e-3, rel=1e-6)


def test_mean_power_weights_time():
    # dense samples while the current flows must not raise the average
    t = np.concatenate([np.linspace(0, 500e-9, 50001), np.linspace(500.01e-9, 1e-6, 50)])
    i = np.where(t <= 500e-9, 1e-3, 0.0)
    power = transient.mean_power(t, np.ones_like(t), i, 0, 1e-6)
    assert power == pytest.approx(0.5e-3, rel=1e-4)


def test_shapes():
    t = np.linspace(0, 1e-9, 10)
    with pytest.raises(MeasureError, match="shape"):
        transient.crossings(t, np.zeros(9), 0.6, "rise")
    with pytest.raises(MeasureError, match="shape"):
        transient.mean_power(t, np.zeros(10), np.zeros((10, 1)), 0, 1e-9)
    with pytest.raises(MeasureError, match="non-finite"):
        transient.crossings(t, np.full(10, np.nan), 0.6, "rise")
    with pytest.raises(MeasureError, match="not increasing"):
        transient.crossings(t[::-1], np.zeros(10), 0.6, "rise")


@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_sweep_pick(order):
    codes = np.arange(16)
    decisions = (codes >= 7).astype(int)
    twice = np.array([0, 0, 1, 0, 1, 1])
    twice_codes = np.arange(6)
    if order == "descending":
        codes, decisions = codes[::-1], decisions[::-1]
        twice_codes, twice = twice_codes[::-1], twice[::-1]
    elif order == "shuffled":
        rng = np.random.default_rng(5)
        shuffle = rng.permutation(16)
        codes, decisions = codes[shuffle], decisions[shuffle]
        shuffle = rng.permutation(6)
        twice_codes, twice = twice_codes[shuffle], twice[shuffle]

    assert transient.sweep_pick(codes, decisions) == (6, 1)
    assert transient.sweep_pick(twice_codes, twice) == (1, 2)


def test_sweep_pick_offset_codes():
    assert transient.sweep_pick([12, 10, 11, 13], [1, 0, 0, 1]) == (11, 1)


@pytest.mark.parametrize("decisions", [[0] * 8, [1] * 8, [1, 1, 1, 1, 0, 0, 0, 0]])
def test_sweep_pick_no_crossing(decisions):
    with pytest.raises(MeasureError, match="no crossing"):
        transient.sweep_pick(range(8), decisions)


def test_sweep_pick_bad_codes():
    with pytest.raises(MeasureError, match="not consecutive"):
        transient.sweep_pick([0, 1, 3, 4], [0, 0, 1, 1])
    with pytest.raises(MeasureError, match="not consecutive"):
        transient.sweep_pick([0, 1, 1, 2], [0, 0, 1, 1])
    with pytest.raises(MeasureError, match="0 or 1"):
        transient.sweep_pick([0, 1, 2], [0, 2, 1])


def test_mean_value(clocked):
    t, v = clocked
    # whole periods of a trapezoid clock average to half the swing
    assert transient.mean_value(t, v, 50e-9, 950e-9) == pytest.approx(VDD / 2, rel=1e-5)
    assert transient.mean_value(t, np.full_like(t, 4.2e-3), 0.1e-6, 0.2e-6) == pytest.approx(4.2e-3)
    with pytest.raises(MeasureError, match="not inside the run"):
        transient.mean_value(t, v, 0.5e-6, 2e-6)


def search(low, high, bits=6):
    """Trials of a clean chopped search that ends on the given pass codes."""
    trials = []
    for chop, target in ((0, low), (1, high)):
        kept = 0
        for index in range(bits):
            code = kept + 2 ** (bits - 1 - index)
            below = code <= target
            trials.append((code, chop, int(below) if chop else int(not below)))
            if below:
                kept = code
    return trials


@pytest.mark.parametrize("low, high", [(20, 23), (23, 20), (1, 62), (0, 63)])
def test_pass_codes_known(low, high):
    assert transient.pass_codes(search(low, high)) == (low, high)


def test_pass_codes_unchopped_decision_in_pass_two():
    # pass 2 read as pass 1 keeps the bits that should drop
    trials = search(20, 22)
    flipped = trials[:6] + [(code, chop, 1 - cmp) for code, chop, cmp in trials[6:]]
    with pytest.raises(MeasureError, match="pass 2, trial 2 tried code 16"):
        transient.pass_codes(flipped[:7] + [(16, 1, 0)] + flipped[8:])
    assert transient.pass_codes(search(20, 22)[:6] + search(43, 43)[6:]) == (20, 43)


@pytest.mark.parametrize("trials, message", [
    (search(20, 22)[:11], "11 comparator firings"),
    (search(20, 22)[:6] + [(32, 0, 1)] + search(20, 22)[7:], "ran with chop 0"),
    (search(20, 22)[:2] + [(40, 0, 1)] + search(20, 22)[3:], "pass 1, trial 3 tried code 40, not 24"),
    (search(20, 22)[:3] + [(20, 0, 2)] + search(20, 22)[4:], "not 0 or 1"),
])
def test_pass_codes_bad_searches_fail(trials, message):
    with pytest.raises(MeasureError, match=message):
        transient.pass_codes(trials)
