import numpy as np
import pytest

from benches import common
from benches.sensor_transfer import settle_time

TAU = 2e-9


def decay(final=0.01, step=0.05, start=10e-9, stop=200e-9, points=4001):
    t = np.linspace(0, stop, points)
    v = np.where(t < start, final + step, final + step * np.exp(-(t - start) / TAU))
    return t, v


def test_exponential():
    t, v = decay()
    # 0.05 V decays to 0.1 mV in tau ln(500)
    assert settle_time(t, v, 0.01, 1e-4, 10e-9) == pytest.approx(TAU * np.log(500), rel=1e-3)


def test_last_excursion_counts():
    t, v = decay()
    v = v + np.where((t > 60e-9) & (t < 61e-9), 1e-3, 0)
    assert settle_time(t, v, 0.01, 1e-4, 10e-9) == pytest.approx(51e-9, abs=0.1e-9)


def test_settled_from_the_start():
    t = np.linspace(0, 100e-9, 101)
    assert settle_time(t, np.full_like(t, 0.5), 0.5, 1e-4, 10e-9) == 0.0


def test_not_settled_at_the_end_fails():
    t, v = decay(stop=20e-9)
    with pytest.raises(common.BenchError, match="not settled"):
        settle_time(t, v, 0.01, 1e-4, 10e-9)


def test_wrong_final_value_fails():
    t, v = decay()
    with pytest.raises(common.BenchError, match="not settled"):
        settle_time(t, v, 0.011, 1e-4, 10e-9)


def test_start_outside_the_run_fails():
    t, v = decay()
    with pytest.raises(common.BenchError, match="outside"):
        settle_time(t, v, 0.01, 1e-4, 300e-9)


def test_mismatched_shapes_fail():
    with pytest.raises(common.BenchError, match="no matching"):
        settle_time(np.arange(5.0), np.arange(4.0), 0, 1, 0)
