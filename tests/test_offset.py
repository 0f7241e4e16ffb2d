import numpy as np
import pytest

from silpend.offset import offset_pct, trim_code
from silpend.waveform import MeasurementError


def test_offset_takes_size_of_either_sign():
    assert offset_pct(np.array([0.3, 0.003, 0.001]), 2) == pytest.approx(0.2)
    assert offset_pct(np.array([-0.3, -0.003, -0.001]), 2) == pytest.approx(0.2)


def test_offset_needs_enough_frames():
    with pytest.raises(MeasurementError):
        offset_pct(np.array([0.001]), 2)


def test_trim_code_bit_order():
    assert trim_code([1.2, 0, 0, 0, 0, 0], 1.2) == 32
    assert trim_code([0, 0, 0, 0, 0, 1.2], 1.2) == 1
    assert trim_code([1.2, 0, 1.2, 0, 0, 1.2], 1.2) == 41
    with pytest.raises(MeasurementError):
        trim_code([1.2] * 5, 1.2)
