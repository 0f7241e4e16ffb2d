"""Frame cost of the whole circuit: the closed-loop deck at one corner on one ngspice thread, timed
over frames in the run state with ngspice's own counters.

usage: python3 scripts/timed.py RUNDIR [tt|ss|ff] [frames]
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from devsim import ROOT, prepare, simulate  # noqa: E402

TICK = 1 / 4.096e6
FRAME = 16 * TICK
T_EN = 1e-6
# calibration with cal_bypass takes 19 frames and the two ramp frames follow
SKIP_FRAMES = 22
COUNTERS = {
    "seconds": r"Transient analysis time = ([\d.eE+-]+)",
    "load_seconds": r"Transient load time = ([\d.eE+-]+)",
    "points": r"Transient timepoints = (\d+)",
    "rejected": r"Rejected timepoints = (\d+)",
    "iterations": r"Transient iterations = (\d+)",
}


def counters(log):
    """The two rusage reports of the log, as dictionaries of numbers."""
    found = {name: [float(value) for value in re.findall(pattern, log)] for name, pattern in COUNTERS.items()}
    if any(len(values) != 2 for values in found.values()):
        raise RuntimeError(f"expected two rusage reports, found {({name: len(values) for name, values in found.items()})}")
    return [{name: values[index] for name, values in found.items()} for index in (0, 1)]


def main():
    run = Path(sys.argv[1])
    corner = sys.argv[2] if len(sys.argv) > 2 else "tt"
    frames = int(sys.argv[3]) if len(sys.argv) > 3 else 10
    begin = T_EN + SKIP_FRAMES * FRAME
    stop = begin + frames * FRAME
    control = [".control", f"stop when time > {begin:.9e}", "run", "rusage all", "delete all", "resume", "rusage all", ".endc"]
    prepare(ROOT / "benches/closedloop.sp", run, corner, {"t_stop": f"{stop:.9e}"}, control)
    load_before = os.getloadavg()[0]
    code = simulate(run)
    load_after = os.getloadavg()[0]
    if code:
        sys.exit(f"timed: ngspice failed, see {run}/ngspice.log")
    first, second = counters((run / "ngspice.log").read_text(errors="replace"))
    delta = {name: second[name] - first[name] for name in COUNTERS}
    print(f"timed_frames = {frames}")
    print(f"seconds_per_frame = {delta['seconds'] / frames:.3g}")
    print(f"points_per_frame = {delta['points'] / frames:.4g}")
    print(f"rejected_per_frame = {delta['rejected'] / frames:.4g}")
    print(f"iterations_per_point = {delta['iterations'] / delta['points']:.3g}")
    print(f"load_share = {delta['load_seconds'] / delta['seconds']:.3g}")
    print(f"seconds_before = {first['seconds']:.4g}")
    print(f"machine_load = {load_before:.2f} {load_after:.2f} of {os.cpu_count()} cores")


if __name__ == "__main__":
    main()
