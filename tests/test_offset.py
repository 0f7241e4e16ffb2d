import numpy as np
import pytest

from silpend.offset import settled_windows, trim_code
from silpend.waveform import MeasurementError


def test_windows_in_order():
    early, late = settled_windows(np.array([0.3, 0.002, 0.002, 0.0021, 0.0023]), 2, "test")
    assert early == pytest.approx(0.2)
    assert late == pytest.approx(0.22)
    early, late = settled_windows(np.array([-0.3, -0.0023, -0.0021, -0.002, -0.002]), 2, "test")
    assert early == pytest.approx(-0.22)
    assert late == pytest.approx(-0.2)


def test_windows_need_enough_frames():
    with pytest.raises(MeasurementError):
        settled_windows(np.array([0.001, 0.001, 0.001]), 2, "test")


def test_trim_code_bit_order():
    assert trim_code([1.2, 0, 0, 0, 0, 0], 1.2) == 32
    assert trim_code([0, 0, 0, 0, 0, 1.2], 1.2) == 1
    assert trim_code([1.2, 0, 1.2, 0, 0, 1.2], 1.2) == 41
    with pytest.raises(MeasurementError):
        trim_code([1.2] * 5, 1.2)
