"""Start-up of the bias and the self-biased blocks: the time until every block current and reference
stays within 1% of its final value after enable."""
import os
import sys
from pathlib import Path

import numpy as np

from silpend.waveform import MeasurementError, crossings, load

TOLERANCE = 0.01


def settle_time(time, value, start, tolerance=TOLERANCE, final_share=0.05):
    """Seconds from start until value stays within tolerance of its final value.

    The final value is the mean of the last share of the record, which must itself hold still.
    """
    if time[0] > start or time[-1] <= start:
        raise MeasurementError(f"the record does not cover the start at {start * 1e6:.3f} us")
    tail = time >= time[-1] - final_share * (time[-1] - start)
    final = float(np.mean(value[tail]))
    if final == 0:
        raise MeasurementError("the final value is zero, so a relative band has no meaning")
    band = tolerance * abs(final)
    if np.ptp(value[tail]) > band:
        raise MeasurementError(f"the signal still moves at the end of the record (final {final:.4g})")
    outside = np.flatnonzero((np.abs(value - final) > band) & (time >= start))
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasurementError("the signal leaves its band at the end of the record")
    # the band edge between the last point outside and the next one inside
    edge = final + np.sign(value[last] - final) * band
    found = crossings(time[last:last + 2], value[last:last + 2], edge, rising=value[last] < final)
    moment = float(found[0]) if len(found) else float(time[last + 1])
    return moment - start


def figures(path, names):
    time, wave = load(path, ["v(en)", "v(vdd)", *names])
    vdd = float(np.median(wave["v(vdd)"]))
    enabled = crossings(time, wave["v(en)"], vdd / 2, rising=True)
    if len(enabled) == 0:
        raise MeasurementError("en never rose")
    values = {}
    for name in names:
        label = name[name.index("(") + 1:name.rindex(")")].replace(".", "_")
        values[f"{label}_settle_us"] = 1e6 * settle_time(time, wave[name], float(enabled[0]))
    values["settle_us"] = max(values.values())
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        names = (folder / "startup_signals.txt").read_text().split()
        values = figures(folder / "startup.txt", names)
    except (MeasurementError, OSError) as error:
        sys.exit(f"startup: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
