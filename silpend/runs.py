"""Figures of the recorded whole-circuit runs that hold no row: polarity and capture.

usage: python3 -m silpend.runs polarity|capture|release FOLDER [step_us]
"""
import sys
from pathlib import Path

import numpy as np

from silpend.closedloop import COLUMNS, extremes
from silpend.reading import FRAME
from silpend.waveform import MeasurementError, crossings, load


def polarity(time, wave, vdd):
    """The displacement after release must decay: its size at release, and its largest size in later frames."""
    done = crossings(time, wave["v(cal_done)"], vdd / 2, rising=True)
    if len(done) == 0:
        raise MeasurementError("cal_done never rose")
    start = float(done[0])
    displacement = 1e3 * wave["v(xo)"]
    at_release = float(np.interp(start, time, displacement))
    figures = {"released_nm": at_release}
    for frames in (5, 10, 20):
        late = time >= start + frames * FRAME
        if not late.any():
            raise MeasurementError(f"the run ends before {frames} frames after release")
        figures[f"largest_after_{frames}_frames_nm"] = float(np.max(np.abs(displacement[late])))
    figures["end_nm"] = float(displacement[-1])
    figures["decays"] = float(figures["largest_after_10_frames_nm"] < abs(at_release) / 2)
    return figures


def capture(time, wave, vdd):
    """Time from cal_done to the first rise of valid."""
    done = crossings(time, wave["v(cal_done)"], vdd / 2, rising=True)
    valid = crossings(time, wave["v(valid)"], vdd / 2, rising=True)
    if len(done) == 0:
        raise MeasurementError("cal_done never rose")
    later = valid[valid > done[0]]
    figures = {"cal_done_us": 1e6 * float(done[0]), "end_us": 1e6 * float(time[-1])}
    figures["capture_us"] = 1e6 * float(later[0] - done[0]) if len(later) else float("nan")
    figures["displacement_end_nm"] = 1e3 * float(wave["v(xo)"][-1])
    return figures


def release(time, wave, vdd, step):
    """After an overload step: when valid falls and rises again, and the summing node and mass extremes."""
    done = crossings(time, wave["v(cal_done)"], vdd / 2, rising=True)
    if len(done) == 0:
        raise MeasurementError("cal_done never rose")
    rises = crossings(time, wave["v(valid)"], vdd / 2, rising=True)
    falls = crossings(time, wave["v(valid)"], vdd / 2, rising=False)
    before = rises[rises < step]
    if len(before) == 0:
        raise MeasurementError("valid never rose before the step")
    fall = falls[falls > step]
    figures = {"valid_rise_us": 1e6 * float(before[0]), "step_us": 1e6 * step}
    figures["valid_fall_after_step_us"] = 1e6 * float(fall[0] - step) if len(fall) else float("nan")
    again = rises[rises > step]
    figures["valid_again_after_step_us"] = 1e6 * float(again[0] - step) if len(again) else float("nan")
    return figures | extremes(time, wave, float(done[0]))


def main():
    if len(sys.argv) not in (3, 4) or sys.argv[1] not in ("polarity", "capture", "release"):
        sys.exit(__doc__.strip().split("\n")[-1])
    try:
        time, wave = load(Path(sys.argv[2]) / "closedloop.txt", COLUMNS)
        vdd = float(np.median(wave["v(vdd)"]))
        if sys.argv[1] == "release":
            figures = release(time, wave, vdd, float(sys.argv[3]) * 1e-6)
        else:
            figures = (polarity if sys.argv[1] == "polarity" else capture)(time, wave, vdd)
    except MeasurementError as error:
        sys.exit(f"{sys.argv[1]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
