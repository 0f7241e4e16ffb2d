import numpy as np
import pytest

from silpend import closedloop, offset
from silpend.reading import FRAME, TICK
from silpend.waveform import MeasurementError
from synthetic import pwm, write_table


def closedloop_table(path, readings, done_at):
    time, request = pwm(readings, start=done_at, points_per_frame=400)
    step = lambda moment: 1.2 * (time >= moment)
    columns = {"v(pwm)": request, "v(cal_done)": step(done_at - 2 * TICK), "v(valid)": step(done_at + 10 * FRAME),
               "v(xo)": np.full_like(time, -0.016), "v(vdd)": np.full_like(time, 1.2), "v(vact)": np.full_like(time, 3.3),
               "i(vsupply)": np.full_like(time, -1.5e-3), "i(vactsupply)": np.full_like(time, -0.3e-3),
               "v(xdut.sum)": 0.3 + 0.05 * np.sin(time / 1e-6), "v(mass)": np.full_like(time, 0.3)}
    write_table(path, time, columns)


def test_closedloop_figures(tmp_path):
    readings = [0.2] * 60 + [0.49] * 40
    closedloop_table(tmp_path / "closedloop.txt", readings, 5e-6)
    values = closedloop.figures(tmp_path / "closedloop.txt")
    assert values["reading_pct"] == pytest.approx(49.0, abs=0.2)
    assert values["power_mw"] == pytest.approx(1.2 * 1.5 + 3.3 * 0.3, rel=1e-3)
    assert values["displacement_end_nm"] == pytest.approx(-16, abs=0.01)
    assert values["sum_min_v"] == pytest.approx(0.25, abs=1e-3)
    assert values["sum_max_v"] == pytest.approx(0.35, abs=1e-3)


def test_closedloop_needs_cal_done(tmp_path):
    readings = [0.49] * 100
    closedloop_table(tmp_path / "closedloop.txt", readings, 5e-6)
    text = (tmp_path / "closedloop.txt").read_text().split("\n")
    names = text[0].split()
    done = names.index("v(cal_done)")
    rows = [" ".join("0" if index == done else word for index, word in enumerate(line.split())) for line in text[1:]]
    (tmp_path / "closedloop.txt").write_text("\n".join([text[0], *rows]))
    with pytest.raises(MeasurementError):
        closedloop.figures(tmp_path / "closedloop.txt")


def calib_table(path, trimmed, untrimmed, code):
    enabled, done = 1e-6, 1e-6 + 29 * FRAME
    readings = trimmed + [0.0] + untrimmed
    time, request = pwm(readings, start=done, points_per_frame=400)
    bypass = done + (len(trimmed) + 0.2) * FRAME
    step = lambda moment: 1.2 * (time >= moment)
    columns = {"v(pwm)": request, "v(cal_done)": step(done - TICK), "v(en)": step(enabled), "v(bypass)": step(bypass),
               "v(xo)": np.zeros_like(time), "v(vdd)": np.full_like(time, 1.2)}
    for index, bit in enumerate(range(5, -1, -1)):
        columns[f"v(xdut.step{bit})"] = np.full_like(time, 1.2 * ((code >> bit) & 1))
    for name, final in (("vcmi", 0.3), ("vcmr", 0.6), ("vcm", 0.6), ("ib_ca", 0.5), ("ib_comp", 0.5), ("ib_pwm", 0.5)):
        columns[f"v(xdut.{name})"] = final * (1 - np.exp(-(time - enabled).clip(0) / 5e-6))
    write_table(path, time, columns)
    return enabled, done


def test_calib_figures(tmp_path):
    trimmed = [0.01] * 12 + [-0.002] * 6 + [-0.0021] * 6
    untrimmed = [0.05] * 12 + [0.012] * 6 + [0.0121] * 6
    enabled, done = calib_table(tmp_path / "calib.txt", trimmed, untrimmed, 41)
    values = offset.figures(tmp_path / "calib.txt")
    assert values["cal_time_us"] == pytest.approx(1e6 * (done - TICK - enabled), abs=0.05)
    assert values["offset_pct"] == pytest.approx(0.21, abs=0.002)
    assert values["offset_signed_pct"] == pytest.approx(-0.21, abs=0.002)
    assert values["offset_early_signed_pct"] == pytest.approx(-0.2, abs=0.002)
    assert values["offset_untrimmed_pct"] == pytest.approx(1.21, abs=0.002)
    assert values["offset_untrimmed_early_signed_pct"] == pytest.approx(1.2, abs=0.002)
    assert values["code"] == 41
    assert values["vcmi_frame16_error_mv"] == pytest.approx(0.0, abs=1e-2)


@pytest.mark.parametrize("late", [-0.0025, -0.0015])
def test_calib_unsettled_readout_fails(tmp_path, late):
    trimmed = [0.01] * 12 + [-0.002] * 6 + [late] * 6
    untrimmed = [0.012] * 24
    enabled, done = calib_table(tmp_path / "calib.txt", trimmed, untrimmed, 41)
    found = {}
    with pytest.raises(MeasurementError, match="not settled"):
        offset.figures(tmp_path / "calib.txt", found=found)
    assert found["cal_time_us"] == pytest.approx(1e6 * (done - TICK - enabled), abs=0.05)
    assert found["code"] == 41
    assert "offset_pct" not in found


def test_calib_short_readout_fails(tmp_path):
    calib_table(tmp_path / "calib.txt", [-0.002] * 10, [0.012] * 24, 41)
    with pytest.raises(MeasurementError, match="fewer than two windows"):
        offset.figures(tmp_path / "calib.txt")


def test_polarity_decay_and_growth(tmp_path):
    from silpend import runs
    time = np.linspace(0, 200e-6, 20001)
    done = 50e-6
    step = 1.2 * (time >= done)
    decaying = 0.02 * np.exp(-(time - done).clip(0) / 10e-6)
    wave = {"v(cal_done)": step, "v(xo)": decaying}
    figures = runs.polarity(time, wave, 1.2)
    assert figures["released_nm"] == pytest.approx(20, abs=0.01)
    assert figures["decays"] == 1.0
    wave["v(xo)"] = 0.02 * np.exp((time - done).clip(0) / 40e-6)
    assert runs.polarity(time, wave, 1.2)["decays"] == 0.0


def test_capture_time(tmp_path):
    from silpend import runs
    time = np.linspace(0, 1e-3, 100001)
    wave = {"v(cal_done)": 1.2 * (time >= 100e-6), "v(valid)": 1.2 * (time >= 600e-6), "v(xo)": np.zeros_like(time)}
    assert runs.capture(time, wave, 1.2)["capture_us"] == pytest.approx(500, abs=0.1)
    wave["v(cal_done)"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        runs.capture(time, wave, 1.2)


def test_release_after_step(tmp_path):
    from silpend import runs
    time = np.linspace(0, 400e-6, 40001)
    wave = {"v(cal_done)": 1.2 * (time >= 80e-6), "v(valid)": 1.2 * ((time >= 150e-6) & ((time < 212e-6) | (time >= 390e-6))),
            "v(xdut.sum)": 0.3 + 0.2 * (np.abs(time - 300e-6) < 1e-6), "v(mass)": np.full_like(time, 0.3)}
    figures = runs.release(time, wave, 1.2, 200e-6)
    assert figures["valid_fall_after_step_us"] == pytest.approx(12, abs=0.05)
    assert figures["valid_again_after_step_us"] == pytest.approx(190, abs=0.05)
    assert figures["sum_max_v"] == pytest.approx(0.5, abs=1e-6)
    wave["v(valid)"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        runs.release(time, wave, 1.2, 200e-6)
