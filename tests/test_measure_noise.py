import numpy as np
import pytest
from scipy.constants import Boltzmann

from measure import MeasureError, noise

HOT = 125 + 273.15


@pytest.fixture(scope="module")
def pad_runs(ngspice):
    return {loss_db: ngspice(f"measure_pad{loss_db}_noise.sp") for loss_db in (6, 10)}


@pytest.mark.parametrize("loss_db", [6, 10])
def test_pad_at_290k(pad_runs, loss_db):
    figure = noise.nf_from_raw(pad_runs[loss_db] / f"pad{loss_db}_noise_290k.raw", 1.5e9, 50, 16.85)
    assert figure == pytest.approx(loss_db, abs=1e-4)


@pytest.mark.parametrize("loss_db", [6, 10])
def test_pad_at_125c(pad_runs, loss_db):
    # a hot pad adds (L - 1) T / T0, a figure referred to the deck temperature would read L
    loss = 10 ** (loss_db / 10)
    expected = 10 * np.log10(1 + (loss - 1) * HOT / 290)
    figure = noise.nf_from_raw(pad_runs[loss_db] / f"pad{loss_db}_noise_398k.raw", 1.5e9, 50, 125)
    assert figure == pytest.approx(expected, abs=1e-4)
    assert figure - loss_db > 1


def test_wrong_frequency(pad_runs):
    with pytest.raises(MeasureError, match="pad6_noise_290k.raw: noise was run at 1.5e\\+09 Hz"):
        noise.nf_from_raw(pad_runs[6] / "pad6_noise_290k.raw", 1.0e9, 50, 16.85)


def test_resistor_alone():
    # a noiseless two-port leaves only the source, which reads 0 dB at any deck temperature
    for temperature in (290.0, HOT, 233.15):
        density = np.sqrt(4 * Boltzmann * temperature * 50)
        assert noise.noise_figure_db(density, 50, temperature - 273.15) == pytest.approx(0, abs=1e-9)


def test_array_and_known_value():
    # twice the 290 K source noise power is 3.01 dB, four times is 6.02 dB
    density = np.sqrt(4 * Boltzmann * 290 * 50 * np.array([2.0, 4.0]))
    np.testing.assert_allclose(noise.noise_figure_db(density, 50, 16.85), 10 * np.log10([2, 4]), atol=1e-9)


@pytest.mark.parametrize("density", [0.0, -1e-9, np.nan, np.inf])
def test_bad_density(density):
    with pytest.raises(MeasureError, match="positive and finite"):
        noise.noise_figure_db(density, 50, 27)


def test_below_one():
    density = np.sqrt(4 * Boltzmann * 290 * 50 * 0.5)
    with pytest.raises(MeasureError, match="below 1"):
        noise.noise_figure_db(density, 50, 16.85)


def sweep_file(path, frequency, density):
    lines = [
        "Title: noise sweep",
        "Date: none",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        "No. Variables: 3",
        f"No. Points: {len(frequency)}",
        "Variables:",
        "\t0\tfrequency\tfrequency",
        "\t1\tonoise_spectrum\tvoltage-density",
        "\t2\tinoise_spectrum\tvoltage-density",
        "Values:",
    ]
    for point, (hertz, value) in enumerate(zip(frequency, density)):
        lines += [f" {point}\t{hertz:.15e}", f"\t{value:.15e}", f"\t{value:.15e}", ""]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sweep_interpolation(tmp_path):
    # noise power 2x at 1 GHz and 4x at 2 GHz reads 3x (4.77 dB) halfway
    power = 4 * Boltzmann * 290 * 50 * np.array([2.0, 4.0])
    path = sweep_file(tmp_path / "sweep.raw", [1e9, 2e9], np.sqrt(power))
    assert noise.nf_from_raw(path, 1.5e9, 50, 16.85) == pytest.approx(10 * np.log10(3), abs=1e-9)
    with pytest.raises(MeasureError, match="sweep.raw: f0"):
        noise.nf_from_raw(path, 2.5e9, 50, 16.85)


def test_missing_noise_plot(ngspice):
    run = ngspice("measure_pad6_sp.sp")
    with pytest.raises(MeasureError, match="pad6_sp.raw: no plot named like 'Noise Spectral Density'"):
        noise.nf_from_raw(run / "pad6_sp.raw", 1.5e9, 50, 27)


@pytest.mark.parametrize("temp_c, kelvin", [(16.85, "290k"), (125, "398k")])
def test_port_source_pad(ngspice, temp_c, kelvin):
    # the port's z0 is noiseless, so the same pad must read the same figure as with a resistor source
    run = ngspice("measure_pad6_port_noise.sp")
    loss = 10 ** 0.6
    expected = 10 * np.log10(1 + (loss - 1) * (temp_c + 273.15) / 290)
    path = run / f"pad6_port_noise_{kelvin}.raw"
    assert noise.nf_from_raw(path, 1.5e9, 50, temp_c, source="port") == pytest.approx(expected, abs=1e-4)
    assert noise.nf_from_raw(path, 1.5e9, 50, 16.85, source="port") == pytest.approx(expected, abs=1e-4)


def test_unknown_source_kind():
    with pytest.raises(MeasureError, match="unknown noise source"):
        noise.noise_figure_db(1e-9, 50, 27, source="diode")


def test_sweep_curve(tmp_path):
    # noise power 2x at 1 GHz and 4x at 2 GHz: 3.01 and 6.02 dB, in order
    power = 4 * Boltzmann * 290 * 50 * np.array([2.0, 4.0])
    path = sweep_file(tmp_path / "curve.raw", [1e9, 2e9], np.sqrt(power))
    frequency, figure = noise.nf_curve_from_raw(path, 50, 16.85)
    assert list(frequency) == [1e9, 2e9]
    assert figure == pytest.approx(10 * np.log10([2.0, 4.0]), abs=1e-9)


def test_sweep_curve_out_of_order(tmp_path):
    power = 4 * Boltzmann * 290 * 50 * np.array([2.0, 4.0])
    path = sweep_file(tmp_path / "curve.raw", [2e9, 1e9], np.sqrt(power))
    with pytest.raises(MeasureError, match="not increasing"):
        noise.nf_curve_from_raw(path, 50, 16.85)


def test_sweep_curve_below_one(tmp_path):
    power = 4 * Boltzmann * 290 * 50 * np.array([2.0, 0.5])
    path = sweep_file(tmp_path / "curve.raw", [1e9, 2e9], np.sqrt(power))
    with pytest.raises(MeasureError, match="curve.raw: noise factor"):
        noise.nf_curve_from_raw(path, 50, 16.85)
