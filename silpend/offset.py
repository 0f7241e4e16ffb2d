"""Figures of the calibration bench: calibration time, offsets with and without trim, and start-up."""
import os
import sys
from pathlib import Path

import numpy as np

from silpend.reading import FRAME, frame_readings, frame_start
from silpend.waveform import MeasurementError, crossings, load

# trim plates, each the trim bit gated by the sense phase
BITS = [f"v(xdut.step{bit})" for bit in range(5, -1, -1)]
REFERENCES = ["v(xdut.vcmi)", "v(xdut.vcmr)", "v(xdut.vcm)", "v(xdut.ib_ca)", "v(xdut.ib_comp)", "v(xdut.ib_pwm)"]
COLUMNS = ["v(pwm)", "v(cal_done)", "v(en)", "v(bypass)", "v(xo)", "v(vdd)", *BITS, *REFERENCES]


SETTLED_PCT = 0.02


def settled_windows(readings, window, what):
    """The mean readings of the last two windows of frames, in % of full scale.

    The two must agree within SETTLED_PCT, or the loop has not settled and the figure is not known.
    """
    if window < 1 or len(readings) < 2 * window:
        raise MeasurementError(f"{what}: {len(readings)} frames, fewer than two windows of {window}")
    early = 100 * float(np.mean(readings[-2 * window:-window]))
    late = 100 * float(np.mean(readings[-window:]))
    if abs(late - early) > SETTLED_PCT:
        raise MeasurementError(f"{what}: not settled, the last two windows read {early:.4f} and {late:.4f} % FS")
    return early, late


def trim_code(levels, vdd):
    """The code that six bit levels, most significant first, stand for."""
    if len(levels) != 6:
        raise MeasurementError(f"{len(levels)} trim bits, not 6")
    return sum(int(level > vdd / 2) << (5 - index) for index, level in enumerate(levels))


def first_rise(time, value, level, what):
    found = crossings(time, value, level, rising=True)
    if len(found) == 0:
        raise MeasurementError(f"{what} never rose")
    return float(found[0])


def figures(path, window=6, found=None):
    """Every figure of the run; found, if given, collects each figure as soon as it is known, so that
    a caller can report them when a later one cannot be measured."""
    values = {} if found is None else found
    time, wave = load(path, COLUMNS)
    vdd = float(np.median(wave["v(vdd)"]))
    enabled = first_rise(time, wave["v(en)"], vdd / 2, "en")
    done = first_rise(time, wave["v(cal_done)"], vdd / 2, "cal_done")
    bypass = first_rise(time, wave["v(bypass)"], vdd / 2, "cal_bypass")
    values["cal_time_us"] = 1e6 * (done - enabled)
    start = frame_start(time, wave["v(pwm)"], vdd, done)
    trimmed_frames = int((bypass - start) // FRAME)
    trimmed = frame_readings(time, wave["v(pwm)"], vdd, start, trimmed_frames)
    # the bypass passes a two-clock synchroniser, so the first whole frame after it is skipped
    later = start + (trimmed_frames + 1) * FRAME
    untrimmed = frame_readings(time, wave["v(pwm)"], vdd, later, int((time[-1] - later) // FRAME))
    # the plates carry the code from tick 4 to 8.5 of a frame
    sensing = start + (trimmed_frames - 1) * FRAME + 6 * FRAME / 16
    values["code"] = trim_code([np.interp(sensing, time, wave[bit]) for bit in BITS], vdd)
    settle = enabled + 16 * FRAME
    for name in REFERENCES:
        label = name[7:-1]
        at_16, final = (float(np.interp(moment, time, wave[name])) for moment in (settle, bypass))
        values[f"{label}_frame16_v"] = at_16
        values[f"{label}_final_v"] = final
        values[f"{label}_frame16_error_mv"] = 1e3 * (at_16 - final)
    values["trimmed_mean_last_20_pct"] = 100 * float(np.mean(trimmed[-20:]))
    values["trimmed_rms_last_20_pct"] = 100 * float(np.std(trimmed[-20:]))
    values["untrimmed_mean_last_20_pct"] = 100 * float(np.mean(untrimmed[-20:]))
    values["untrimmed_rms_last_20_pct"] = 100 * float(np.std(untrimmed[-20:]))
    trimmed_early, trimmed_late = settled_windows(trimmed, window, "trimmed readout")
    untrimmed_early, untrimmed_late = settled_windows(untrimmed, window, "untrimmed readout")
    values.update({
        "offset_pct": abs(trimmed_late),
        "offset_untrimmed_pct": abs(untrimmed_late),
        "offset_signed_pct": trimmed_late,
        "offset_early_signed_pct": trimmed_early,
        "offset_untrimmed_signed_pct": untrimmed_late,
        "offset_untrimmed_early_signed_pct": untrimmed_early,
        "trimmed_spread_pct": 100 * float(np.ptp(trimmed[-window:])),
    })
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = {}
    try:
        figures(folder / "calib.txt", found=found)
    except MeasurementError as error:
        # what was measured before the failure is shown, and the run still fails
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        sys.exit(f"calib: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
