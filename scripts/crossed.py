"""Each block's shortest bench once at the crossed corners that tt, ss and ff do not visit.

usage: python3 scripts/crossed.py RUNDIR [bench ...] [corner ...]
"""
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devsim  # noqa: E402

CROSSINGS = {
    "ss_cold_highvact": dict(process="ss", passive="wcs", vdd=1.08, vact=3.6, temp=-20),
    "ff_hot_low": dict(process="ff", passive="bcs", vdd=1.08, vact=3.0, temp=85),
    "ss_bcs": dict(process="ss", passive="bcs", vdd=1.08, vact=3.0, temp=-20),
    "ff_wcs": dict(process="ff", passive="wcs", vdd=1.32, vact=3.6, temp=85),
}
devsim.CORNERS.update(CROSSINGS)
# the actuator holds are the long runs, so they go last
BENCHES = ["trim", "ca_stability", "comp_stability", "compensator_block", "pwmgen_block", "actuator_block",
           "startup", "noise", "actuator_stop", "actuator_power"]
# the trim row is set at 3.0 V actuation
SETTINGS = {"trim": {"vact": 3.0}}
POSTS = {bench["name"]: bench["post"] for bench in tomllib.loads((devsim.ROOT / "signoff/silpend.toml").read_text())["bench"]
         if "post" in bench}
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\w+)|\.?meas\w*\s+\w+\s+(\w+).*failed!)", re.I | re.M)


def printed(bench):
    """The names on the deck's print lines."""
    text = (devsim.ROOT / f"benches/{bench}.sp").read_text()
    return [name for line in re.findall(r"^\s*print\s+(.*)$", text, re.M) for name in line.split()]


def run(bench, corner, folder):
    """Simulate one bench at one corner and run its post; (figures, notes, stopped)."""
    start = time.monotonic()
    setting = devsim.CORNERS[corner] | SETTINGS.get(bench, {})
    devsim.prepare(devsim.ROOT / f"benches/{bench}.sp", folder, corner, SETTINGS.get(bench))
    code = devsim.simulate(folder)
    log = (folder / "ngspice.log").read_text(errors="replace")
    found = dict(VALUE.findall(log))
    figures = {name: found.get(name, "missing") for name in printed(bench)}
    failed = sorted({one or other for one, other in FAILED_MEASURE.findall(log)})
    notes = [f"measures failed: {' '.join(failed)}"] * bool(failed)
    stopped = ""
    if code:
        fatal = [line.strip() for line in log.splitlines() if devsim.FATAL.search(line)]
        stopped = fatal[0][:160] if fatal else f"ngspice exit code {code}"
    elif bench in POSTS:
        environment = os.environ | {f"SIGNOFF_{name.upper()}": str(value) for name, value in setting.items()} | {
            "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner, "PYTHONPATH": str(devsim.ROOT), "OPENBLAS_NUM_THREADS": "1"}
        post = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", POSTS[bench]], cwd=devsim.ROOT, env=environment,
                              capture_output=True, text=True)
        (folder / "post.log").write_text(post.stdout + post.stderr)
        figures |= dict(VALUE.findall(post.stdout))
        if post.returncode:
            stopped = f"post: {(post.stderr.strip().splitlines() or ['exit code'])[-1][:160]}"
    if not stopped and "missing" in figures.values():
        stopped = "a printed figure is missing from the log"
    return figures, notes + [f"{(time.monotonic() - start) / 60:.1f} min"], stopped


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__.strip().split("\n")[-1])
    root = Path(sys.argv[1]).resolve()
    benches = [word for word in sys.argv[2:] if word in BENCHES] or BENCHES
    corners = [word for word in sys.argv[2:] if word in devsim.CORNERS] or list(CROSSINGS)
    unknown = [word for word in sys.argv[2:] if word not in BENCHES and word not in devsim.CORNERS]
    if unknown:
        sys.exit(f"crossed: no bench or corner {' '.join(unknown)}")
    jobs = [(bench, corner) for bench in benches for corner in corners]
    start = time.monotonic()
    # one ngspice thread a run, two runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: run(*job, root / job[0] / job[1]), jobs))
    print("| bench | corner | figures | notes |")
    print("|---|---|---|---|")
    for (bench, corner), (figures, notes, stopped) in zip(jobs, results):
        shown = ", ".join(f"{name} = {value}" for name, value in figures.items())
        print(f"| {bench} | {corner} | {'stopped: ' + stopped + '; ' if stopped else ''}{shown} | {', '.join(notes)} |")
    print(f"\n{len(jobs)} runs in {(time.monotonic() - start) / 60:.1f} min, {sum(bool(result[2]) for result in results)} stopped")
    sys.exit(int(any(result[2] for result in results)))


if __name__ == "__main__":
    main()
