"""Waveforms with known answers for the measurement tests."""
import numpy as np

from silpend.reading import FRAME, TICK

EDGE = 1e-9


def pwm(readings, start=2e-6, high=1.2, points_per_frame=3000, seed=5):
    """A request waveform whose frames carry the given readings, sampled on an uneven grid."""
    generator = np.random.default_rng(seed)
    stop = start + (len(readings) + 1) * FRAME
    rises = start + np.arange(len(readings)) * FRAME + 4 * TICK
    falls = rises + (8 + 4 * np.asarray(readings)) * TICK
    corners = np.concatenate([edges + offset for edges in (rises, falls) for offset in (-EDGE / 2, EDGE / 2)])
    time = np.sort(np.concatenate(([0.0, stop], corners, generator.uniform(0, stop, points_per_frame * (len(readings) + 2)))))
    value = np.zeros_like(time)
    for frame, reading in enumerate(readings):
        rise = start + frame * FRAME + 4 * TICK
        fall = rise + (8 + 4 * reading) * TICK
        value += np.clip((time - rise) / EDGE + 0.5, 0, 1) - np.clip((time - fall) / EDGE + 0.5, 0, 1)
    return time, high * value


def write_table(path, time, columns):
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns.values())]
    path.write_text("\n".join(lines) + "\n")
