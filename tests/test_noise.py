import numpy as np
import pytest

from silpend import noise
from silpend.reading import FRAME
from silpend.waveform import MeasurementError


def test_white_noise_doubles_in_the_double_sampler():
    frequency = np.linspace(1, 400e6, 400001)
    density = np.full_like(frequency, 10e-9)
    # a flat density out to 400 MHz: the difference of two samples has twice the variance
    assert noise.sampled_variance(frequency, density) == pytest.approx(2 * (10e-9) ** 2 * 400e6, rel=1e-3)


def test_low_frequency_noise_is_cancelled():
    frequency = np.linspace(1, 1e3, 1001)
    density = np.full_like(frequency, 1e-6)
    assert noise.sampled_variance(frequency, density) < 1e-3 * (1e-6) ** 2 * 1e3


def test_dynamic_range_known_case():
    vact, gain = 3.3, 140 / 12
    sensitivity = 2 * vact * gain / noise.D0
    # a sampled rms equal to the full-scale displacement's sensed voltage, less 60 dB after band limiting
    full_scale_displacement = noise.full_scale_force(vact) / noise.net_stiffness(vact)
    band = noise.BAND / (0.5 / FRAME)
    variance = (1e-3 * full_scale_displacement * sensitivity) ** 2 / band
    dr_db, _, found = noise.dynamic_range_db(variance, gain, vact)
    assert found == pytest.approx(sensitivity)
    assert dr_db == pytest.approx(60 - 20 * np.log10(np.sqrt(2)), abs=1e-6)


def test_bad_spectra_fail(tmp_path):
    with pytest.raises(MeasurementError):
        noise.sampled_variance(np.array([2.0, 1.0] * 10), np.ones(20))
    with pytest.raises(MeasurementError):
        noise.dynamic_range_db(0.0, 1.0, 3.3)
    with pytest.raises(MeasurementError):
        noise.gain_from(tmp_path / "absent.txt")
