"""Raw file reader tests."""

import numpy as np
import pytest

from mimquad import RecordError
from mimquad.raw import gather, read_raw, select

POLE_HZ = 1 / (2 * np.pi * 100e3 * 318.31e-12)


def test_binary_transient(cases):
    plots = read_raw(cases / "wakeup" / "wakeup.raw")
    assert len(plots) == 1
    plot = plots[0]
    assert plot.plotname == "Transient Analysis"
    assert plot.flags == ("real",)
    assert plot.names == ["time", "v(out)", "v(vref)", "v(en)"]

    time = plot.vector("time")
    assert time.size == plot.points
    assert time[0] == 0 and time[-1] == pytest.approx(150e-6, rel=1e-12)
    assert np.all(np.diff(time) > 0)
    assert np.allclose(plot.vector("v(vref)"), 0.6, rtol=1e-12)
    assert plot.vector("V(OUT)")[-1] == pytest.approx(0.8, abs=1e-6)


def test_ascii_matches_binary(cases):
    binary = read_raw(cases / "wakeup" / "wakeup.raw")[0]
    text = read_raw(cases / "wakeup" / "wakeup_ascii.raw")[0]
    assert text.names == binary.names
    for name in binary.names:
        assert np.allclose(text.vector(name), binary.vector(name),
                           rtol=1e-14, atol=1e-20)


@pytest.mark.parametrize("name", ["ac.raw", "ac_ascii.raw"])
def test_complex_ac(cases, name):
    plot = read_raw(cases / "noise" / name)[0]
    assert plot.is_complex and plot.plotname == "AC Analysis"

    # compare with the single pole
    freq = plot.vector("frequency").real
    response = plot.vector("v(out)")
    expected = 1 / (1 + 1j * freq / POLE_HZ)
    assert freq[0] == 1 and freq[-1] == pytest.approx(1e6)
    assert np.allclose(response, expected, rtol=1e-6, atol=1e-9)


def test_several_plots(cases):
    plots = read_raw(cases / "noise" / "noise.raw")
    assert [plot.plotname for plot in plots] == [
        "Noise Spectral Density Curves", "Integrated Noise"]
    assert plots[0].names == ["frequency", "inoise_spectrum",
                              "onoise_spectrum"]
    assert select(plots, "onoise_total") is plots[1]
    assert select(plots, "onoise_spectrum") is plots[0]


def test_one_point_plots_in_order(cases):
    plots = read_raw(cases / "quadrants" / "fullscale.raw")
    assert len(plots) == 4
    current = gather(plots, "i_out")
    assert np.allclose(current, [1.02e-6, -0.97e-6, -1.01e-6, 1.04e-6],
                       rtol=1e-9)
    assert np.array_equal(gather(plots, "i(i_out)"), current)


@pytest.mark.parametrize("name, message", [
    ("missing.raw", "cannot be read"),
    ("empty.raw", "empty raw file"),
    ("truncated.raw", "truncated"),
    ("truncated_ascii.raw", "truncated"),
    ("garbled.raw", "bad variable or point count"),
    ("trailing.raw", "unexpected bytes"),
    ("one_short.raw", "truncated"),
    ("one_short_ascii.raw", "truncated"),
])
def test_damaged_file_refused(cases, name, message):
    with pytest.raises(RecordError, match=message):
        read_raw(cases / "damaged" / name)


def test_truncation_reports_points(cases):
    points = read_raw(cases / "wakeup" / "wakeup.raw")[0].points
    for name in ("truncated.raw", "truncated_ascii.raw"):
        with pytest.raises(RecordError,
                           match=rf"truncated, \d+ of {points} points"):
            read_raw(cases / "damaged" / name)


@pytest.mark.parametrize("name", ["one_short.raw", "one_short_ascii.raw"])
def test_one_point_short_refused(cases, name):
    points = read_raw(cases / "wakeup" / "wakeup.raw")[0].points
    with pytest.raises(RecordError,
                       match=rf"truncated, {points - 1} of {points} points"):
        read_raw(cases / "damaged" / name)


@pytest.mark.parametrize("name", ["nan_settle.raw", "nan_settle_ascii.raw"])
def test_non_finite_vector_refused(cases, name):
    plot = read_raw(cases / "damaged" / name)[0]
    assert np.count_nonzero(np.isnan(plot.data["v(out)"])) == 20
    assert np.all(np.isnan(plot.data["v(out)"][-20:]))
    assert np.all(np.isfinite(plot.vector("v(en)")))
    with pytest.raises(RecordError, match="non-finite"):
        plot.vector("v(out)")


def test_select_takes_last_plot(cases):
    for name, aborted in (("aborted_first.raw", 0), ("aborted_last.raw", 1)):
        plots = read_raw(cases / "damaged" / name)
        assert [plot.plotname for plot in plots] == ["Transient Analysis"] * 2
        assert select(plots, "v(out)", "v(en)") is plots[-1]
        assert plots[aborted].vector("time")[-1] < 2e-6
        assert plots[1 - aborted].vector("time")[-1] == pytest.approx(150e-6)


def test_repeated_noise_plots(cases):
    plots = read_raw(cases / "noise_three" / "noise.raw")
    assert [plot.plotname for plot in plots] == [
        "Noise Spectral Density Curves", "Integrated Noise"] * 3
    spectra = [plot.vector("onoise_spectrum") for plot in plots[0::2]]
    assert all(spectrum.size == 101 for spectrum in spectra)

    # the 400 kOhm run has the most noise at 1 Hz, the 25 kOhm run the least
    assert spectra[1][0] > spectra[0][0] > spectra[2][0]


def test_unparseable_header(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(b"this is not a raw file\n\x00\x01\x02")
    with pytest.raises(RecordError, match="cannot parse header line"):
        read_raw(path)


def test_missing_vector(cases):
    plots = read_raw(cases / "wakeup" / "wakeup.raw")
    with pytest.raises(RecordError, match="no vector 'v\\(sum\\)'"):
        plots[0].vector("v(sum)")
    with pytest.raises(RecordError, match="no plot holds v\\(sum\\)"):
        select(plots, "v(out)", "v(sum)")
    with pytest.raises(RecordError, match="no plot holds i_sum"):
        gather(plots, "i_sum")
