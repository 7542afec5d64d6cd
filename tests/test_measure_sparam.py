import numpy as np
import pytest
import skrf

from measure import MeasureError, sparam


def network(frequency, s11, s12, s21, s22, name="textbook"):
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50, name=name)


def pad_rollet(loss_db):
    ratio = 10 ** (-loss_db / 20)
    return (1 + ratio**4) / (2 * ratio**2), 1 / ratio**2


@pytest.fixture(scope="module")
def pads(ngspice):
    pad6 = ngspice("measure_pad6_sp.sp") / "pad6_sp.raw"
    pad10 = ngspice("measure_pad10_sp.sp", rawfile="pad10_sp.raw") / "pad10_sp.raw"
    return {6: sparam.network_from_raw(pad6), 10: sparam.network_from_raw(pad10)}


@pytest.mark.parametrize("loss_db", [6, 10])
def test_pad(pads, loss_db):
    pad = pads[loss_db]
    assert pad.nports == 2
    assert pad.f[0] == pytest.approx(0.1e9) and pad.f[-1] == pytest.approx(10e9)
    np.testing.assert_allclose(pad.z0, 50)

    result = sparam.figures(pad, expect_forward=False)
    k, mu = pad_rollet(loss_db)
    assert result["s21_db"] == pytest.approx(-loss_db, abs=1e-6)
    assert result["s12_db"] == pytest.approx(-loss_db, abs=1e-6)
    assert result["s11_db"] < -30
    assert result["s22_db"] < -30
    assert result["k_min"] == pytest.approx(k, rel=1e-6)
    assert result["mu_min"] == pytest.approx(mu, rel=1e-6)

    # a pad passes as much backward as forward
    with pytest.raises(MeasureError, match="swapped"):
        sparam.figures(pad)


def test_pad_sign(pads):
    np.testing.assert_allclose(pads[6].s[:, 1, 0], 10 ** (-6 / 20), rtol=1e-9)


def test_amplifier(ngspice):
    forward = ngspice("measure_amp_sp.sp", rawfile="amp.raw") / "amp.raw"
    result = sparam.figures(sparam.network_from_raw(forward))
    assert 9 < result["s21_db"] < 11
    assert result["s12_db"] < -40
    assert result["k_min"] > 1


def test_swapped_amplifier(ngspice):
    swapped = ngspice("measure_amp_swapped_sp.sp", rawfile="amp.raw") / "amp.raw"
    with pytest.raises(MeasureError, match="amp.raw: .*swapped"):
        sparam.figures(sparam.network_from_raw(swapped))
    assert sparam.figures(sparam.network_from_raw(swapped), expect_forward=False)["s12_db"] > 9


# Set A, by hand:
#   D = 0.5j * 0.5 - 0.05j * 2 = 0.15j, |D|^2 = 0.0225, |S12 S21| = 0.1
#   K = (1 - 0.25 - 0.25 + 0.0225) / 0.2 = 2.6125
#   D conj(S11) = 0.15j * -0.5j = 0.075, so mu = 0.75 / (|0.5 - 0.075| + 0.1) = 0.75 / 0.525 = 10/7
#   (without the conjugate mu would be 0.75 / 0.675)
SET_A = dict(s11=0.5j, s12=0.05j, s21=2.0, s22=0.5)
K_A, MU_A = 2.6125, 10 / 7

# Set B, by hand:
#   D = 0.8 * 0.8j - 0.1 * 4 = -0.4 + 0.64j, |D|^2 = 0.16 + 0.4096 = 0.5696, |S12 S21| = 0.4
#   K = (1 - 0.64 - 0.64 + 0.5696) / 0.8 = 0.362
#   D conj(S11) = -0.32 + 0.512j, S22 - D conj(S11) = 0.32 + 0.288j, magnitude sqrt(0.185344)
#   mu = 0.36 / (sqrt(0.185344) + 0.4) = 0.43347
SET_B = dict(s11=0.8, s12=0.1, s21=4.0, s22=0.8j)
K_B, MU_B = 0.362, 0.36 / (np.sqrt(0.185344) + 0.4)


@pytest.mark.parametrize("terms, k, mu", [(SET_A, K_A, MU_A), (SET_B, K_B, MU_B)])
def test_textbook(terms, k, mu):
    two_port = network([1e9, 2e9], **terms)
    rollet_k, rollet_mu = sparam.rollet(two_port)
    np.testing.assert_allclose(rollet_k, k, rtol=1e-12)
    np.testing.assert_allclose(rollet_mu, mu, rtol=1e-12)
    assert (mu > 1) == (k > 1)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_band(order):
    # K and mu fall with the loop gain, the lowest point sits inside the band and the
    # highest loop gain sits outside it
    frequency = np.array([0.05e9, 0.1e9, 1e9, 3e9, 10e9, 12e9])
    ratio = np.array([0.2, 0.3, 0.5, 0.7, 0.4, 0.95])
    inside = ratio[1:5][::order]
    ratio = np.concatenate([[ratio[0]], inside, [ratio[5]]])
    pad = network(frequency, 0, ratio, ratio, 0)

    result = sparam.figures(pad, f0=1.5e9, band=(0.1e9, 10e9), expect_forward=False)
    k, mu = pad_rollet(-20 * np.log10(0.7))
    assert result["k_min"] == pytest.approx(k, rel=1e-12)
    assert result["mu_min"] == pytest.approx(mu, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_textbook_sets(order):
    sets = [SET_A, SET_B][::order]
    terms = {key: [sets[0][key], sets[1][key]] for key in SET_A}
    two_port = network([1e9, 2e9], **terms)
    result = sparam.figures(two_port, f0=1.5e9, band=(1e9, 2e9))
    assert result["k_min"] == pytest.approx(K_B, rel=1e-12)
    assert result["mu_min"] == pytest.approx(MU_B, rel=1e-12)


def test_band_edges_inclusive():
    frequency = [1e9, 2e9, 3e9]
    ratio = np.array([0.7, 0.3, 0.6])
    result = sparam.figures(network(frequency, 0, ratio, ratio, 0), 2e9, (1e9, 2e9), expect_forward=False)
    assert result["k_min"] == pytest.approx(pad_rollet(-20 * np.log10(0.7))[0], rel=1e-12)
    result = sparam.figures(network(frequency, 0, ratio, ratio, 0), 2e9, (2e9, 3e9), expect_forward=False)
    assert result["k_min"] == pytest.approx(pad_rollet(-20 * np.log10(0.6))[0], rel=1e-12)


def test_interpolation():
    # S21 of 0 dB at 1 GHz and 10 dB at 2 GHz reads 5 dB halfway, not a neighbour's value
    gain = 10 ** (np.array([0.0, 10.0]) / 20)
    result = sparam.figures(network([1e9, 2e9], 0.1, 0.01, gain, 0.1), 1.5e9, (1e9, 2e9))
    assert result["s21_db"] == pytest.approx(5.0, abs=1e-12)
    result = sparam.figures(network([1e9, 2e9], 0.1, 0.01, gain, 0.1), 1.25e9, (1e9, 2e9))
    assert result["s21_db"] == pytest.approx(2.5, abs=1e-12)


def test_coverage():
    two_port = network([1e9, 2e9], **SET_A)
    with pytest.raises(MeasureError, match="textbook: band"):
        sparam.figures(two_port, f0=1.5e9, band=(0.5e9, 2e9))
    with pytest.raises(MeasureError, match="textbook: band"):
        sparam.figures(two_port, f0=1.5e9, band=(1e9, 2.5e9))
    with pytest.raises(MeasureError, match="textbook: f0"):
        sparam.figures(two_port, f0=3e9, band=(1e9, 2e9))


def test_non_finite():
    two_port = network([1e9, 2e9], 0.1, 0.01, [2.0, np.nan], 0.1)
    with pytest.raises(MeasureError, match="non-finite"):
        sparam.figures(two_port, f0=1.5e9, band=(1e9, 2e9))


def test_touchstone(pads, tmp_path):
    path = sparam.write_touchstone(pads[6], tmp_path / "pad6.s2p")
    back = skrf.Network(str(path))
    np.testing.assert_allclose(back.f, pads[6].f, rtol=1e-9)
    np.testing.assert_allclose(back.s, pads[6].s, rtol=1e-9, atol=1e-15)
    with pytest.raises(MeasureError, match="s2p"):
        sparam.write_touchstone(pads[6], tmp_path / "pad6.s1p")


def series_rlc(resonance, frequency, resistance=30.0, inductance=16e-9):
    capacitance = 1 / ((2 * np.pi * resonance) ** 2 * inductance)
    omega = 2 * np.pi * frequency
    z = resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)
    return (z - 50) / (z + 50)


@pytest.mark.parametrize("resonance", [1.48e9, 1.5e9, 1.523e9, 1.549e9])
def test_s11_minimum(resonance):
    # a series rlc at the input has its least |S11| exactly at resonance, here between grid points
    frequency = np.linspace(0.1e9, 10e9, 199)
    found = sparam.s11_minimum_hz(network(frequency, series_rlc(resonance, frequency), 0.01, 2, 0.1))
    assert found == pytest.approx(resonance, abs=2e6)


def test_s11_minimum_at_the_edge():
    frequency = np.linspace(0.1e9, 10e9, 199)
    with pytest.raises(MeasureError, match="edge of the data"):
        sparam.s11_minimum_hz(network(frequency, series_rlc(12e9, frequency), 0.01, 2, 0.1))
