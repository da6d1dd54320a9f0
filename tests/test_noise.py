import numpy as np
import pytest

from nemtrim import noise, spice


def test_source_noise_alone_doubles_the_noise():
    print("input noise equal to the source's own gives 3.01 dB")
    source = np.sqrt(4 * noise.BOLTZMANN * noise.T0 * 50)
    assert noise.noise_figure_db(source) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert noise.noise_figure_db(0.0) == pytest.approx(0.0, abs=1e-12)


def test_matched_pad_at_290_k_has_6_db_noise_figure(ngspice_run):
    print("matched 6 dB pad at 290 K from ngspice .noise")
    folder = ngspice_run("pad6db_noise.sp")
    data = spice.read_wrdata(folder / "noise.txt", ["frequency", "inoise_spectrum"])
    assert np.allclose(noise.noise_figure_db(data["inoise_spectrum"]), 6.0, atol=0.01)


def test_negative_noise_is_refused():
    with pytest.raises(ValueError):
        noise.noise_figure_db([-1e-9])
