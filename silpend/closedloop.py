"""Figures of the closed-loop bench, from the waveforms that its deck wrote."""
import os
import sys
from pathlib import Path

import numpy as np

from silpend.reading import FRAME, average_power, frame_readings, frame_start, mean_reading_pct
from silpend.waveform import MeasurementError, crossings, load

COLUMNS = ["v(pwm)", "v(cal_done)", "v(valid)", "v(xo)", "v(vdd)", "v(vact)", "i(vsupply)", "i(vactsupply)",
           "v(xdut.sum)", "v(mass)"]


def extremes(time, wave, after):
    """The lowest and highest summing-node and mass voltages from a time on."""
    late = time >= after
    if not late.any():
        raise MeasurementError(f"the record ends before {after * 1e6:.3f} us")
    values = {}
    for name, label in (("v(xdut.sum)", "sum"), ("v(mass)", "mass")):
        values[f"{label}_min_v"] = float(np.min(wave[name][late]))
        values[f"{label}_max_v"] = float(np.max(wave[name][late]))
    return values


def figures(path, run_frames=100, averaged=40):
    time, wave = load(path, COLUMNS)
    vdd = float(np.median(wave["v(vdd)"]))
    done = crossings(time, wave["v(cal_done)"], vdd / 2, rising=True)
    if len(done) == 0:
        raise MeasurementError("cal_done never rose")
    start = frame_start(time, wave["v(pwm)"], vdd, done[0])
    readings = frame_readings(time, wave["v(pwm)"], vdd, start, run_frames)
    last = start + (run_frames - averaged) * FRAME
    power = (average_power(time, -wave["i(vsupply)"] * wave["v(vdd)"], 1.0, last, averaged)
             + average_power(time, -wave["i(vactsupply)"] * wave["v(vact)"], 1.0, last, averaged))
    tail = readings[-averaged:]
    return extremes(time, wave, done[0]) | {
        "reading_pct": mean_reading_pct(readings, averaged),
        "reading_spread_pct": 100 * float(np.ptp(tail)),
        "power_mw": 1e3 * power,
        "cal_done_us": 1e6 * float(done[0]),
        "displacement_end_nm": 1e3 * float(np.interp(start + run_frames * FRAME, time, wave["v(xo)"])),
        "valid_end": float(np.interp(start + run_frames * FRAME, time, wave["v(valid)"]) > vdd / 2),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(folder / "closedloop.txt")
    except MeasurementError as error:
        sys.exit(f"closedloop: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
