import numpy as np
import pytest

from measure import MeasureError, intermod

LOW, HIGH = 1.49e9, 1.51e9
PRODUCTS = (LOW, HIGH, 2 * LOW - HIGH, 2 * HIGH - LOW)
STEP = 2e-12
WINDOW = 100e-9


def cubic_response(amplitude, a1, a3, settle=0.0):
    time = np.arange(0, round((settle + WINDOW) / STEP) + 1) * STEP
    tones = amplitude * (np.cos(2 * np.pi * LOW * time) + np.cos(2 * np.pi * HIGH * time))
    return time, tones, a1 * tones + a3 * tones**3


def steps(a1, a3, amplitudes):
    inputs, fundamental, products = [], [], []
    for amplitude in amplitudes:
        time, tones, output = cubic_response(amplitude, a1, a3)
        inputs.append(float(intermod.dbm(amplitude)))
        powers = intermod.dbm(intermod.tone_amplitudes(time, output, PRODUCTS, 0.0))
        fundamental.append(powers[:2])
        products.append(powers[2:])
    return inputs, fundamental, products


@pytest.mark.parametrize("a3", [-0.3, 0.3])
def test_pure_cubic(a3):
    # a1 x + a3 x^3 has its input intercept at an amplitude of sqrt(4/3 |a1/a3|)
    a1 = 4.0
    expected = float(intermod.dbm(np.sqrt(4 / 3 * abs(a1 / a3))))
    result = intermod.iip3(*steps(a1, a3, (0.005, 0.01, 0.02)))
    assert result["iip3_dbm"] == pytest.approx(expected, abs=0.02)
    assert result["gain_db"] == pytest.approx(20 * np.log10(a1), abs=0.01)
    assert result["intermod_slope"] == pytest.approx(3, abs=0.01)


def test_intercept_moves_with_the_cubic():
    # a four times larger cubic term lowers the intercept by 6.02 dB
    weak = intermod.iip3(*steps(1.0, -0.1, (0.005, 0.01, 0.02)))["iip3_dbm"]
    strong = intermod.iip3(*steps(1.0, -0.4, (0.005, 0.01, 0.02)))["iip3_dbm"]
    assert weak - strong == pytest.approx(10 * np.log10(4), abs=0.02)


def test_tone_amplitudes_known():
    time = np.arange(0, 50001) * STEP
    signal = 0.3 * np.cos(2 * np.pi * LOW * time) + 0.1 * np.sin(2 * np.pi * 1.47e9 * time)
    amplitudes = intermod.tone_amplitudes(time, signal, (LOW, 1.47e9, HIGH), 0.0)
    np.testing.assert_allclose(amplitudes, [0.3, 0.1, 0.0], atol=1e-9)


def test_larger_product_is_taken_in_either_order():
    inputs = [-40.0, -30.0]
    fundamental = [[-20.0, -20.0], [-10.0, -10.0]]
    lower_high = [[-100.0, -104.0], [-70.0, -74.0]]
    upper_high = [[-104.0, -100.0], [-74.0, -70.0]]
    for products in (lower_high, upper_high):
        assert intermod.iip3(inputs, fundamental, products)["iip3_dbm"] == pytest.approx(-40 + 40)


def test_settling_is_left_out():
    time, tones, output = cubic_response(0.01, 1.0, -0.2, settle=20e-9)
    output = output + np.where(time < 20e-9, 1.0, 0.0)
    amplitudes = intermod.tone_amplitudes(time, output, (LOW,), 20e-9)
    assert amplitudes[0] == pytest.approx(0.01 * (1 - 0.2 * 9 / 4 * 0.01**2), rel=1e-6)


def test_wrong_slope_fails():
    # a fifth-order response rises 5 dB per dB
    inputs = [-40.0, -30.0]
    fundamental = [[-20.0, -20.0], [-10.0, -10.0]]
    products = [[-120.0, -120.0], [-70.0, -70.0]]
    with pytest.raises(MeasureError, match="third-order product rises 5.000"):
        intermod.iip3(inputs, fundamental, products)


def test_compressed_fundamental_fails():
    with pytest.raises(MeasureError, match="fundamental rises"):
        intermod.iip3([-40.0, -30.0], [[-20.0, -20.0], [-12.0, -12.0]], [[-100.0, -100.0], [-70.0, -70.0]])


def test_uneven_samples_fail():
    time, _, output = cubic_response(0.01, 1.0, -0.2)
    time = time.copy()
    time[100] += STEP / 3
    with pytest.raises(MeasureError, match="not uniformly spaced"):
        intermod.tone_amplitudes(time, output, PRODUCTS, 0.0)


def test_partial_period_fails():
    time, _, output = cubic_response(0.01, 1.0, -0.2)
    with pytest.raises(MeasureError, match="not a whole number"):
        intermod.tone_amplitudes(time, output, (1.495e9 + 1e6,), 0.0)


@pytest.mark.parametrize("damage", ["nan", "short", "mismatch"])
def test_garbled_waveform_fails(damage):
    time, _, output = cubic_response(0.01, 1.0, -0.2)
    if damage == "nan":
        output = output.copy()
        output[10] = np.nan
    elif damage == "short":
        time, output = time[:8], output[:8]
    else:
        output = output[:-1]
    with pytest.raises(MeasureError):
        intermod.tone_amplitudes(time, output, PRODUCTS, 0.0)


def test_missing_product_fails():
    # a linear output leaves only rounding noise where the products belong
    with pytest.raises(MeasureError, match="numerical floor"):
        intermod.iip3(*steps(1.0, 0.0, (0.005, 0.01, 0.02)))


def test_zero_amplitude_fails():
    with pytest.raises(MeasureError, match="positive and finite"):
        intermod.dbm([0.1, 0.0])


def test_too_few_steps_fail():
    with pytest.raises(MeasureError, match="at least two"):
        intermod.iip3([-40.0], [[-20.0, -20.0]], [[-100.0, -100.0]])
