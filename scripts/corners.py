"""Run the calibration and closed-loop decks at ss and ff and the calibration deck on ten mismatch seeds.

usage: python3 scripts/corners.py RUNDIR [--jobs N] [name ...]
"""
import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import devsim

ROOT = devsim.ROOT
POSTS = {"calib": "silpend.offset", "closedloop": "silpend.closedloop"}
RUNS = {
    **{f"{bench}_{corner}": (bench, corner, {}) for bench in ("calib", "closedloop") for corner in ("ss", "ff")},
    **{f"calib_seed{seed}": ("calib", "tt", {"seed": str(seed)}) for seed in range(1, 11)},
}


def run(name, folder):
    bench, corner, extra = RUNS[name]
    run_folder = folder / name
    devsim.prepare(ROOT / "benches" / f"{bench}.sp", run_folder, corner, extra)
    code = devsim.simulate(run_folder)
    post = subprocess.run([sys.executable, "-m", POSTS[bench]], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(run_folder.resolve()),
                               "SIGNOFF_VACT": str(devsim.CORNERS[corner]["vact"])})
    figures = [line for line in post.stdout.splitlines() if " = " in line]
    return name, code or post.returncode, figures, post.stderr.strip().splitlines()[-1:] if post.returncode else []


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("names", nargs="*", default=list(RUNS))
    parser.add_argument("--jobs", type=int, default=4)
    options = parser.parse_args()
    unknown = [name for name in options.names if name not in RUNS]
    if unknown:
        parser.error(f"unknown runs: {' '.join(unknown)}")

    failed = 0
    with ThreadPoolExecutor(options.jobs) as pool:
        for name, code, figures, error in pool.map(lambda name: run(name, options.folder), options.names):
            print(f"== {name}: {'ran to its end' if code == 0 else 'failed'}")
            for line in figures + error:
                print(f"  {line}")
            failed += code != 0
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
