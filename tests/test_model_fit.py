import numpy as np
import pytest

from measure import MeasureError, modelfit

LAW = {"beta": 0.5, "theta": 0.8, "slope": 1.4}
TEMP = 27.0
FREQUENCY = np.linspace(0.5e9, 2.5e9, 5)

CORE = {"gm": 0.047, "gmb": 0.006, "gds": 0.0, "gmc": 0.065, "rg": 2.0, "cgs": 300e-15, "cgd": 190e-15,
        "cgb": 20e-15, "cgx": 13e-15, "csb": 120e-15, "cd1": 490e-15, "cdd": 310e-15, "gout": 175e-6}
PASSIVES = {"cdc": 9.6e-12, "cnin": 20e-15, "lg": 16.5e-9, "rlg": 15.6, "rbias": 9.8e3, "cgate": 21e-15,
            "ls": 0.7e-9, "rls": 0.66, "csrc": 20e-15, "rl": 199.5, "ld": 4.4e-9, "rld": 4.1,
            "cdrain": 31e-15, "c1": 3.76e-12, "c2": 3.07e-12}


def law_points(count=8):
    current = np.linspace(1.5e-3, 8e-3, count)
    return current, modelfit.law_gm(current, LAW["beta"], LAW["theta"], LAW["slope"], TEMP)


def test_law_known():
    current, gm = law_points()
    fitted = modelfit.fit_law(current, gm, TEMP)
    for key, value in LAW.items():
        assert fitted[key] == pytest.approx(value, rel=1e-4)


def test_law_inverse():
    # the overdrive for a current gives that current back, and gm is its slope
    shape = (LAW["beta"], LAW["theta"], LAW["slope"], TEMP)
    current = np.array([0.5e-3, 4e-3, 9e-3])
    vov = modelfit.law_overdrive(current, *shape)
    np.testing.assert_allclose(modelfit.law_current(vov, *shape), current, rtol=1e-10)
    slope = (modelfit.law_current(vov + 1e-6, *shape) - modelfit.law_current(vov - 1e-6, *shape)) / 2e-6
    np.testing.assert_allclose(modelfit.law_gm(current, *shape), slope, rtol=1e-6)


def test_law_square_limit():
    # well above threshold and without velocity saturation, gm = sqrt(2 beta I)
    current = np.array([0.2])
    gm = modelfit.law_gm(current, 0.5, 0.0, 1.0, TEMP)
    assert gm[0] == pytest.approx(np.sqrt(2 * 0.5 * 0.2), rel=1e-6)


@pytest.mark.parametrize("damage", ["nan", "negative", "short", "unequal"])
def test_law_garbled(damage):
    current, gm = law_points()
    if damage == "nan":
        gm[2] = np.nan
    elif damage == "negative":
        current[0] = -current[0]
    elif damage == "short":
        current, gm = current[:3], gm[:3]
    else:
        gm = gm[:-1]
    with pytest.raises(MeasureError):
        modelfit.fit_law(current, gm, TEMP)


def test_law_does_not_fit_noise():
    current, gm = law_points()
    gm = gm * np.array([1.0, 1.3, 0.7, 1.3, 0.7, 1.3, 0.7, 1.0])
    with pytest.raises(MeasureError, match="relative rms error"):
        modelfit.fit_law(current, gm, TEMP)


def test_taylor_known():
    voltage = np.arange(0.3, 0.8, 0.002)
    at = 0.55
    v = voltage - at
    current = 4e-3 + 0.05 * v + 0.2 * v**2 - 0.3 * v**3
    terms = modelfit.taylor(voltage, current, at, 0.05)
    assert terms["g1"] == pytest.approx(0.05, rel=1e-8)
    assert terms["g2"] == pytest.approx(0.2, rel=1e-6)
    assert terms["g3"] == pytest.approx(-0.3, rel=1e-6)


def test_taylor_outside_sweep():
    voltage = np.arange(0.3, 0.8, 0.002)
    with pytest.raises(MeasureError, match="does not cover"):
        modelfit.taylor(voltage, voltage**2, 0.78, 0.05)


def test_taylor_decreasing_sweep():
    voltage = np.arange(0.8, 0.3, -0.002)
    with pytest.raises(MeasureError, match="not increasing"):
        modelfit.taylor(voltage, voltage**2, 0.55, 0.05)


def test_core_known():
    fitted = modelfit.fit_core(FREQUENCY, modelfit.core_y(CORE, FREQUENCY))
    for key in ("gm", "gmb", "gmc", "rg", "cgs", "cgd", "cgx", "csb", "cd1", "cdd", "gout"):
        assert fitted[key] == pytest.approx(CORE[key], rel=0.01), key
    assert fitted["rms"] < 1e-4


def test_core_swapped_terminals():
    # the source and drain columns swapped cannot be met by the network
    measured = modelfit.core_y(CORE, FREQUENCY)[:, :, [0, 2, 1]]
    with pytest.raises(MeasureError):
        modelfit.fit_core(FREQUENCY, measured)


def test_core_garbled():
    measured = modelfit.core_y(CORE, FREQUENCY)
    measured[2, 1, 1] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        modelfit.fit_core(FREQUENCY, measured)
    with pytest.raises(MeasureError, match="do not match"):
        modelfit.fit_core(FREQUENCY[:4], modelfit.core_y(CORE, FREQUENCY))


def test_passives_known():
    frequency = np.linspace(0.5e9, 2.5e9, 21)
    fitted = modelfit.fit_passives(frequency, modelfit.passives_y(PASSIVES, frequency))
    for key, value in PASSIVES.items():
        assert fitted[key] == pytest.approx(value, rel=0.01), key


def test_s_to_y_series():
    # a series impedance z between the ports: S11 = z / (z + 2 z0), S21 = 2 z0 / (z + 2 z0)
    y, z0 = 0.01 + 0.02j, 50.0
    z = 1 / y
    s = np.array([[z, 2 * z0], [2 * z0, z]]) / (z + 2 * z0)
    np.testing.assert_allclose(modelfit.s_to_y(s, z0), [[y, -y], [-y, y]], atol=1e-12)


def sense_points(r_sense, ratio):
    current = np.linspace(2e-3, 8e-3, 8)
    shape = (LAW["beta"], LAW["theta"], LAW["slope"], TEMP)
    vov = modelfit.law_overdrive(current, *shape)
    vstep = np.full(8, 0.05)
    spread = modelfit.law_current(vov + 0.025, *shape) - modelfit.law_current(vov - 0.025, *shape)
    icmp = np.full(8, np.median(spread) / ratio)
    return current, r_sense * (spread / ratio - icmp), vstep, icmp


@pytest.mark.parametrize("r_sense, ratio", [(43.0, 2.5), (60.0, 2.2)])
def test_sense_known(r_sense, ratio):
    fitted = modelfit.fit_sense(*sense_points(r_sense, ratio), LAW, TEMP)
    assert fitted["replica_ratio"] == pytest.approx(ratio, rel=1e-9)
    assert fitted["r_sense"] == pytest.approx(r_sense, rel=1e-9)


def test_sense_inverted_fails():
    current, difference, vstep, icmp = sense_points(43.0, 2.5)
    with pytest.raises(MeasureError, match="changes sign upwards 0 times"):
        modelfit.fit_sense(current, -difference, vstep, icmp, LAW, TEMP)


def test_sense_without_crossing_fails():
    current, difference, vstep, icmp = sense_points(43.0, 2.5)
    with pytest.raises(MeasureError, match="0 times"):
        modelfit.fit_sense(current, np.abs(difference) + 1e-3, vstep, icmp, LAW, TEMP)


def test_sense_garbled():
    current, difference, vstep, icmp = sense_points(43.0, 2.5)
    with pytest.raises(MeasureError, match="equal length"):
        modelfit.fit_sense(current, difference[:-1], vstep, icmp, LAW, TEMP)
    with pytest.raises(MeasureError, match="increase"):
        modelfit.fit_sense(current[::-1], difference, vstep, icmp, LAW, TEMP)


def test_gamma_known():
    # 4 k T gamma gm through 1 ohm, gamma 2/3 at 290 K and gm 50 mS
    density = np.sqrt(4 * 1.380649e-23 * 290.0 * (2 / 3) * 0.05)
    assert modelfit.gamma(density, 1.0, 0.05, 290.0 - 273.15) == pytest.approx(2 / 3, rel=1e-9)
    assert modelfit.gamma(2 * density, 2.0, 0.05, 290.0 - 273.15) == pytest.approx(2 / 3, rel=1e-9)


@pytest.mark.parametrize("arguments", [(0.0, 1.0, 0.05, 27.0), (1e-11, 1.0, -0.05, 27.0), (np.nan, 1.0, 0.05, 27.0)])
def test_gamma_garbled(arguments):
    with pytest.raises(MeasureError):
        modelfit.gamma(*arguments)


def test_line_known():
    assert modelfit.line([0, 1, 2], [1, 3, 5]) == pytest.approx((1.0, 2.0))
    with pytest.raises(MeasureError):
        modelfit.line([1, 1], [2, 3])


def test_law_fixed_beta_only():
    # with theta and slope held, a beta 20% lower is found alone
    current, gm = law_points()
    lower = modelfit.law_gm(current, 0.8 * LAW["beta"], LAW["theta"], LAW["slope"], TEMP)
    fitted = modelfit.fit_law(current, lower, TEMP, {"theta": LAW["theta"], "slope": LAW["slope"]})
    assert fitted["beta"] == pytest.approx(0.8 * LAW["beta"], rel=1e-6)
    assert fitted["theta"] == LAW["theta"] and fitted["slope"] == LAW["slope"]


def test_sweep_gm_known():
    voltage = np.arange(0.3, 0.8, 0.001)
    current = 0.25 * (voltage - 0.3) ** 2
    gate, inside, slope = modelfit.sweep_gm(voltage, current, 0.002, 0.02)
    assert inside.min() >= 0.002 and inside.max() <= 0.02
    np.testing.assert_allclose(slope, 0.5 * (gate - 0.3), rtol=1e-9, atol=1e-9)


def test_sweep_gm_garbled():
    voltage = np.arange(0.3, 0.8, 0.001)
    current = 0.25 * (voltage - 0.3) ** 2
    with pytest.raises(MeasureError, match="fewer than five"):
        modelfit.sweep_gm(voltage, current, 1.0, 2.0)
    with pytest.raises(MeasureError, match="must increase"):
        modelfit.sweep_gm(voltage[::-1], current, 0.002, 0.02)
    current[7] = np.inf
    with pytest.raises(MeasureError, match="non-finite"):
        modelfit.sweep_gm(voltage, current, 0.002, 0.02)
