import numpy as np
import pytest

from silpend.startup import figures, settle_time
from silpend.waveform import MeasurementError
from synthetic import write_table


def rising(time, start, tau, final):
    return final * (1 - np.exp(-(time - start).clip(0) / tau))


def test_exponential_settles_at_known_time():
    time = np.linspace(0, 100e-6, 200001)
    value = rising(time, 1e-6, 5e-6, 0.3)
    assert settle_time(time, value, 1e-6) == pytest.approx(5e-6 * np.log(100), rel=1e-3)


def test_overshoot_counts_from_above():
    time = np.linspace(0, 100e-6, 200001)
    value = 0.3 * (1 + 0.05 * np.exp(-(time - 1e-6).clip(0) / 4e-6))
    value[time < 1e-6] = 0
    assert settle_time(time, value, 1e-6) == pytest.approx(4e-6 * np.log(5), rel=1e-3)


def test_negative_final_value():
    time = np.linspace(0, 100e-6, 200001)
    value = rising(time, 2e-6, 3e-6, -10e-6)
    assert settle_time(time, value, 2e-6) == pytest.approx(3e-6 * np.log(100), rel=1e-3)


def test_still_moving_fails():
    time = np.linspace(0, 20e-6, 20001)
    with pytest.raises(MeasurementError):
        settle_time(time, rising(time, 1e-6, 10e-6, 0.3), 1e-6)


def test_worst_signal_in_either_order(tmp_path):
    time = np.linspace(0, 100e-6, 50001)
    slow, fast = rising(time, 1e-6, 6e-6, 0.3), rising(time, 1e-6, 2e-6, 0.6)
    for first, second in ((slow, fast), (fast, slow)):
        columns = {"v(en)": 1.2 * (time >= 1e-6), "v(vdd)": np.full_like(time, 1.2), "v(a)": first, "v(b)": second}
        write_table(tmp_path / "startup.txt", time, columns)
        values = figures(tmp_path / "startup.txt", ["v(a)", "v(b)"])
        assert values["settle_us"] == pytest.approx(6 * np.log(100), rel=2e-3)
        assert values["a_settle_us"] > values["b_settle_us"] if first is slow else values["b_settle_us"] > values["a_settle_us"]


def test_missing_signal_fails(tmp_path):
    time = np.linspace(0, 100e-6, 1001)
    columns = {"v(en)": 1.2 * (time >= 1e-6), "v(vdd)": np.full_like(time, 1.2)}
    write_table(tmp_path / "startup.txt", time, columns)
    with pytest.raises(MeasurementError):
        figures(tmp_path / "startup.txt", ["v(a)"])
