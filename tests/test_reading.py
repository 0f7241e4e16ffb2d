import numpy as np
import pytest

from silpend.reading import FRAME, TICK, average_power, frame_readings, frame_start, mean_reading_pct
from silpend.waveform import MeasurementError, crossings, load
from synthetic import pwm, write_table

KNOWN = [0.5, -0.25, 0.0, 0.9, -0.9, 0.49]


def test_frame_readings_known_widths():
    time, value = pwm(KNOWN)
    found = frame_readings(time, value, 1.2, 2e-6, len(KNOWN))
    assert found == pytest.approx(KNOWN, abs=2e-3)


def test_reading_sign_and_scale():
    time, value = pwm([0.5, -0.5])
    low, high = frame_readings(time, value, 1.2, 2e-6, 2)[::-1]
    # a factor of 2 or a swapped sign would move these by 0.25 or more
    assert high == pytest.approx(0.5, abs=0.01)
    assert low == pytest.approx(-0.5, abs=0.01)


def test_inverted_request_fails():
    time, value = pwm(KNOWN)
    with pytest.raises(MeasurementError):
        frame_readings(time, 1.2 - value, 1.2, 2e-6, len(KNOWN))


def test_frame_start_from_any_time():
    time, value = pwm(KNOWN)
    assert frame_start(time, value, 1.2, 3.0e-6) == pytest.approx(2e-6 + FRAME, abs=1e-10)


def test_missing_frames_fail():
    time, value = pwm(KNOWN)
    with pytest.raises(MeasurementError):
        frame_readings(time, value, 1.2, 2e-6, len(KNOWN) + 1)


def test_mean_over_last_frames():
    readings = np.array([1.0, 1.0, 0.2, 0.4])
    assert mean_reading_pct(readings, 2) == pytest.approx(30.0)
    with pytest.raises(MeasurementError):
        mean_reading_pct(readings, 5)


def test_average_power_known_current():
    time = np.linspace(0, 10 * FRAME, 20001)
    current = np.where((time % FRAME) < FRAME / 4, 4e-3, 0.0)
    assert average_power(time, current, 1.2, 2 * FRAME, 4) == pytest.approx(1.2e-3, rel=5e-3)
    with pytest.raises(MeasurementError):
        average_power(time, current, 1.2, 8 * FRAME, 4)


def test_crossings_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, value, 0.5, rising=True) == pytest.approx([0.5, 2.5])
    assert crossings(time, value, 0.5, rising=False) == pytest.approx([1.5])


def test_load_table(tmp_path):
    time, value = pwm([0.1])
    write_table(tmp_path / "wave.txt", time, {"v(pwm)": value})
    found_time, columns = load(tmp_path / "wave.txt", ["v(pwm)"])
    assert found_time == pytest.approx(time)
    assert columns["v(pwm)"] == pytest.approx(value)


def test_load_missing_and_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        load(tmp_path / "absent.txt", ["v(pwm)"])
    (tmp_path / "garbled.txt").write_text("time v(pwm)\n0 0\n1e-9 x\n")
    with pytest.raises(MeasurementError):
        load(tmp_path / "garbled.txt", ["v(pwm)"])
    (tmp_path / "unnamed.txt").write_text("0 0\n1 1\n")
    with pytest.raises(MeasurementError):
        load(tmp_path / "unnamed.txt", ["v(pwm)"])
    (tmp_path / "other.txt").write_text("time v(req)\n0 0\n1 1\n")
    with pytest.raises(MeasurementError):
        load(tmp_path / "other.txt", ["v(pwm)"])
