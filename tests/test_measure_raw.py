import re

import numpy as np
import pytest
from scipy.constants import Boltzmann, zero_Celsius

from measure import MeasureError, raw, sparam

PLOTS = [
    "AC Analysis",
    "Operating Point",
    "Transient Analysis",
    "Noise Spectral Density Curves",
    "Integrated Noise",
]


@pytest.fixture(scope="module")
def rc_binary(ngspice):
    return ngspice("measure_rc.sp", rawfile="rc.raw") / "rc.raw"


@pytest.fixture(scope="module")
def rc_ascii(ngspice):
    return ngspice("measure_rc.sp", rawfile="rc.raw", ascii=True) / "rc.raw"


def test_formats_agree(rc_binary, rc_ascii):
    assert rc_binary.read_bytes().count(b"\nBinary:\n") == len(PLOTS)
    assert rc_ascii.read_bytes().count(b"\nValues:\n") == len(PLOTS)

    binary = raw.read(rc_binary)
    ascii = raw.read(rc_ascii)
    assert [plot.name for plot in binary] == PLOTS
    assert [plot.name for plot in ascii] == PLOTS

    for left, right in zip(binary, ascii):
        assert left.names == right.names
        assert left.complex == right.complex
        for name in left.names:
            np.testing.assert_allclose(left.vector(name), right.vector(name), rtol=1e-14, atol=1e-30)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_known_values(form, rc_binary, rc_ascii):
    plots = raw.read(rc_binary if form == "binary" else rc_ascii)

    # ac divider, complex
    ac = raw.find_plot(plots, "ac analysis")
    assert ac.complex and ac.scale == "frequency"
    frequency = ac.vector("FREQUENCY")
    assert frequency.dtype == float
    load = 1 / (1 / 50 + 2j * np.pi * frequency * 1e-12)
    np.testing.assert_allclose(ac.vector("V(OUT)"), load / (load + 150), rtol=1e-9)

    # tran starts at the operating point
    tran = raw.find_plot(plots, "Transient")
    assert not tran.complex and tran.scale == "time"
    assert tran.vector("time")[-1] == pytest.approx(2e-9)
    assert tran.vector("v(out)")[0] == pytest.approx(0.15, rel=1e-9)
    assert tran.vector("i(vs)")[0] == pytest.approx(-0.6 / 200, rel=1e-9)
    assert raw.find_plot(plots, "Operating").vector("v(in)")[0] == pytest.approx(0.45, rel=1e-9)

    # output noise of every resistor at 27 C
    density = raw.find_plot(plots, "Spectral")
    frequency = density.vector("frequency")
    output = 1 / (1 / 50 + 1 / 150 + 2j * np.pi * frequency * 1e-12)
    expected = np.sqrt(4 * Boltzmann * (27 + zero_Celsius) * output.real)
    np.testing.assert_allclose(density.vector("onoise_spectrum"), expected, rtol=1e-5)


def test_title_and_lookup(rc_binary):
    plots = raw.read(rc_binary)
    plot = raw.find_plot(plots, "Transient")
    assert "rc divider" in plot.title
    with pytest.raises(MeasureError, match="v\\(nowhere\\)"):
        plot.vector("v(nowhere)")
    with pytest.raises(MeasureError, match="no plot"):
        raw.find_plot(plots, "SP Analysis")
    with pytest.raises(MeasureError, match="2 plots"):
        raw.find_plot(plots, "Noise")


def test_missing_vector_in_other_readers(rc_binary):
    with pytest.raises(MeasureError, match="SP Analysis"):
        sparam.network_from_raw(rc_binary)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="absent.raw: cannot read"):
        raw.read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(MeasureError, match="empty.raw: raw file is empty"):
        raw.read(path)
    path.write_bytes(b"\n \n")
    with pytest.raises(MeasureError, match="empty.raw: raw file is empty"):
        raw.read(path)


def test_truncated_binary(rc_binary, tmp_path):
    content = rc_binary.read_bytes()
    path = tmp_path / "cut.raw"
    path.write_bytes(content[:-5])
    with pytest.raises(MeasureError, match="cut.raw: file is truncated in the data of 'Integrated"):
        raw.read(path)

    # cut inside the header of the last plot
    path.write_bytes(content[: content.rindex(b"Variables:") + 4])
    with pytest.raises(MeasureError, match="cut.raw: file is truncated inside a plot header"):
        raw.read(path)


def test_truncated_ascii(rc_ascii, tmp_path):
    content = rc_ascii.read_bytes()
    start = content.index(b"Transient Analysis")
    points = int(re.search(rb"No. Points: *(\d+)", content[start:])[1])
    cut = content.index(b"\n100\t", start) + 1
    path = tmp_path / "cut.raw"
    path.write_bytes(content[:cut])
    with pytest.raises(MeasureError, match=f"cut.raw: file is truncated after 100 of {points} points"):
        raw.read(path)

    # cut in the middle of a number
    path.write_bytes(content[: cut + 12])
    with pytest.raises(MeasureError, match=f"cut.raw: file is truncated after 100 of {points} points"):
        raw.read(path)


def test_garbled(rc_ascii, rc_binary, tmp_path):
    text = rc_ascii.read_text()
    path = tmp_path / "garbled.raw"
    cases = {
        "No. Variables: 5": ("No. Variables: five", "'no. variables' is not a number"),
        "Flags: real": ("Flags: realish", "unknown flags"),
        "\t3\tv(out)\tvoltage": ("\t7\tv(out)\tvoltage", "bad variable line 3"),
        "Plotname: AC Analysis": ("AC Analysis", "unexpected line in plot header"),
    }
    for original, (damaged, message) in cases.items():
        assert original in text
        path.write_text(text.replace(original, damaged, 1))
        with pytest.raises(MeasureError, match=f"garbled.raw: .*{message}"):
            raw.read(path)

    # a damaged number in the values
    values = text.index("Values:")
    number = text.index("e+00", text.index("Transient Analysis"))
    assert number > values
    path.write_text(text[:number] + "x+00" + text[number + 4:])
    with pytest.raises(MeasureError, match="garbled.raw: plot 'Transient Analysis' has an unreadable value"):
        raw.read(path)

    rng = np.random.default_rng(7)
    path.write_bytes(rng.integers(0, 256, 4096, dtype=np.uint8).tobytes())
    with pytest.raises(MeasureError, match="garbled.raw: "):
        raw.read(path)

    content = rc_binary.read_bytes()
    path.write_bytes(content.replace(b"Binary:", b"Bin4ry:", 1))
    with pytest.raises(MeasureError, match="garbled.raw: unreadable bytes inside a plot header"):
        raw.read(path)


def test_non_finite_vector(rc_ascii, tmp_path):
    text = rc_ascii.read_text()
    start = text.index("Values:", text.index("Transient Analysis"))
    first = text.index("\n", start) + 1
    second = text.index("\n", first) + 1
    end = text.index("\n", second)
    path = tmp_path / "nan.raw"
    path.write_text(text[:second] + "\tnan" + text[end:])

    plot = raw.find_plot(raw.read(path), "Transient")
    plot.vector("time")
    with pytest.raises(MeasureError, match="non-finite"):
        plot.vector(plot.names[1])
