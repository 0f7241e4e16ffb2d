"""The per-frame reading of the force request: y = (t_req - 8 ticks) / 4 ticks, in full-scale units."""
import numpy as np
from scipy.integrate import cumulative_trapezoid

from silpend.waveform import MeasurementError, crossings

TICK = 1 / 4.096e6
FRAME = 16 * TICK


def frame_readings(time, pwm, high, start, frames):
    """The reading y of each of the frames that begin at start, start + FRAME, ...

    The request rises at tick 4 of every frame and falls at its crossing, between ticks 8 and 16.
    """
    level = high / 2
    rises = crossings(time, pwm, level, rising=True)
    falls = crossings(time, pwm, level, rising=False)
    readings = []
    for frame in range(frames):
        begin = start + frame * FRAME
        rise = rises[(rises >= begin + 3.5 * TICK) & (rises < begin + 4.5 * TICK)]
        if len(rise) != 1:
            raise MeasurementError(f"frame {frame} at {begin * 1e6:.3f} us has {len(rise)} rising edges near tick 4")
        fall = falls[(falls > rise[0]) & (falls <= begin + 16.5 * TICK)]
        if len(fall) == 0:
            raise MeasurementError(f"frame {frame} at {begin * 1e6:.3f} us has no falling edge before its end")
        readings.append((fall[0] - rise[0] - 8 * TICK) / (4 * TICK))
    return np.array(readings)


def frame_start(time, pwm, high, after):
    """The start of the first frame whose request rises after the given time."""
    rises = crossings(time, pwm, high / 2, rising=True)
    later = rises[rises > after]
    if len(later) == 0:
        raise MeasurementError(f"no rising edge of the request after {after * 1e6:.3f} us")
    return later[0] - 4 * TICK


def mean_reading_pct(readings, last):
    """The reading averaged over the last frames, in % of full scale."""
    if last < 1 or len(readings) < last:
        raise MeasurementError(f"{len(readings)} frames, fewer than the {last} to average")
    return 100 * float(np.mean(readings[-last:]))


def average_power(time, current, volts, start, frames):
    """Power from one supply in W, averaged over whole frames from start; current flows out of the supply."""
    stop = start + frames * FRAME
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the waveform does not cover {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    charge = cumulative_trapezoid(current, time, initial=0)
    return volts * float(np.interp(stop, time, charge) - np.interp(start, time, charge)) / (stop - start)
