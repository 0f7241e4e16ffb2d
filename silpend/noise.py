"""Dynamic range estimate from the core's .noise output, with the sampling of the correlated double sampler.

ngspice has no periodic noise analysis. The output noise density of the charge amplifier in its sense state is
weighted by the double sampler's difference |2 sin(pi f tau)|^2, integrated to a variance per frame, folded flat
into the Nyquist band of the 256 kHz frame rate, and referred to acceleration through the closed loop.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from silpend.reading import FRAME, TICK
from silpend.waveform import MeasurementError, load

C0 = 140e-12
D0 = 10e-6
MASS = 0.64e-6
F0 = 1050.0
VCMI = 0.3
BAND = 200.0
# the reset sample leaves at tick 3.5 and the sense sample is taken at tick 7.5
TAU = 4 * TICK


def full_scale_force(vact):
    return 0.5 * C0 * vact * (vact - 2 * VCMI) / (2 * D0)


def net_stiffness(vact):
    spring = MASS * (2 * np.pi * F0) ** 2
    return spring - C0 * ((vact - VCMI) ** 2 + VCMI ** 2) / D0 ** 2


def sampled_variance(frequency, density):
    """Variance of the difference of two samples tau apart, from a one-sided density in V/rtHz."""
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasurementError("the noise spectrum is too short, unsorted or negative")
    weight = (2 * np.sin(np.pi * frequency * TAU)) ** 2
    return float(trapezoid(density ** 2 * weight, frequency))


def dynamic_range_db(variance, gain_e1, vact):
    """Full-scale sine against the in-band noise, both in units of full scale."""
    if variance <= 0 or gain_e1 <= 0:
        raise MeasurementError("the noise variance and the electrode gain must be positive")
    in_band = variance * BAND / (0.5 / FRAME)
    sensitivity = 2 * vact * gain_e1 / D0
    displacement = np.sqrt(in_band) / sensitivity
    reading = net_stiffness(vact) * displacement / full_scale_force(vact)
    return 20 * np.log10((1 / np.sqrt(2)) / reading), np.sqrt(variance), sensitivity


def gain_from(path):
    text = Path(path).read_text() if Path(path).is_file() else ""
    match = re.search(r"gain_e1\s*=\s*(\S+)", text)
    if not match:
        raise MeasurementError(f"{path}: no gain_e1 line")
    return float(match[1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vact = float(os.environ.get("SIGNOFF_VACT", "nan"))
    try:
        if not np.isfinite(vact):
            raise MeasurementError("SIGNOFF_VACT is not set")
        frequency, columns = load(folder / "noise.txt", ["onoise_spectrum"], scale="frequency")
        variance = sampled_variance(frequency, columns["onoise_spectrum"])
        dr_db, rms, sensitivity = dynamic_range_db(variance, gain_from(folder / "gain.txt"), vact)
    except MeasurementError as error:
        sys.exit(f"noise: {error}")
    print(f"sampled_noise_uv = {1e6 * rms:.6g}")
    print(f"sensitivity_mv_per_nm = {1e3 * sensitivity * 1e-9:.6g}")
    print(f"dr_db = {dr_db:.6g}")


if __name__ == "__main__":
    main()
