"""Run a bench deck by hand at one corner, with the models and parameters that signoff would give it.

usage: python3 scripts/devsim.py DECK RUNDIR [tt|ss|ff] [name=value ...]

seed=N takes the kit's mismatch sections with that seed, as signoff's samples do. A drawn cell
runs from its merged extracted netlist in build/extracted, as in signoff's configuration, unless
schematic=1 is given.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FATAL = re.compile(r"Timestep too small|simulation\(s\) aborted|^Error|^\s*Error:|Fatal")
CORNERS = {
    "tt": dict(process="tt", passive="typ", vdd=1.2, vact=3.3, temp=27),
    "ss": dict(process="ss", passive="wcs", vdd=1.08, vact=3.0, temp=-20),
    "ff": dict(process="ff", passive="bcs", vdd=1.32, vact=3.6, temp=85),
}


def inline(path, seen=(), extracted=True):
    """The deck's text with the project's own includes read in and $ROOT set."""
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not os.path.expandvars(match[1]).startswith(os.environ["PDK_ROOT"]):
            other = (path.parent / match[1]).resolve()
            drawn = ROOT / "build/extracted" / f"{other.stem}.merged.spice"
            if extracted and other.parent == ROOT / "cells" and (ROOT / "layout" / f"{other.stem}.py").exists():
                if not drawn.exists():
                    sys.exit(f"devsim: {drawn.relative_to(ROOT)} is missing; run make build, or give schematic=1")
                other = drawn
            if other not in seen:
                lines += inline(other, (*seen, path), extracted)
            continue
        lines.append(line)
    return lines


def prepare(deck, run, corner_name="tt", extra=None, control=None):
    """Write RUN/deck.sp and RUN/.spiceinit; control replaces the deck's .control block."""
    corner = CORNERS[corner_name]
    extra = dict(extra or {})
    seed = extra.pop("seed", None)
    extracted = extra.pop("schematic", "0") != "1"
    mismatch = "_mismatch" if seed is not None else ""
    models = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    run.mkdir(parents=True, exist_ok=True)
    osdi = [f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/osdi/{name}.osdi" for name in ("psp103", "r3_cmc", "mosvar")]
    if (ROOT / "build/sensor/sensor.osdi").exists():
        osdi.append(str(ROOT / "build/sensor/sensor.osdi"))
    (run / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {path}\n" for path in osdi))
    body = inline(deck, extracted=extracted)
    if control is not None:
        first = next(index for index, line in enumerate(body) if line.strip().lower() == ".control")
        last = next(index for index, line in enumerate(body) if line.strip().lower() == ".endc")
        body = body[:first] + control + body[last + 1:]
    text = [body[0],
            f".lib {models}/cornerMOSlv.lib mos_{corner['process']}{mismatch}",
            f".lib {models}/cornerMOShv.lib mos_{corner['process']}{mismatch}",
            f".lib {models}/cornerRES.lib res_{corner['passive']}{mismatch}",
            f".lib {models}/cornerCAP.lib cap_{corner['passive']}{mismatch}",
            f".lib {models}/cornerDIO.lib dio_{corner['process'] if corner['process'] != 'tt' else 'tt'}",
            f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
            f".option seed={seed or 1}",
            f".temp {extra.pop('temp', corner['temp'])}",
            *[line for line in body[1:] if line.strip().lower() != ".end"],
            f".param vdd={extra.pop('vdd', corner['vdd'])} vact={extra.pop('vact', corner['vact'])}",
            *[f".param {name}={value}" for name, value in extra.items()],
            ".end"]
    (run / "deck.sp").write_text("\n".join(text) + "\n")


def simulate(run):
    """Run RUN/deck.sp; the exit code, or 1 where the log shows a simulator error."""
    with open(run / "ngspice.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode
    fatal = [line for line in (run / "ngspice.log").read_text(errors="replace").splitlines()
             if FATAL.search(line)]
    for line in fatal[:5]:
        print(f"devsim: {line.strip()[:200]}", file=sys.stderr)
    return code or int(bool(fatal))


def main():
    deck, run = Path(sys.argv[1]).resolve(), Path(sys.argv[2])
    prepare(deck, run, sys.argv[3] if len(sys.argv) > 3 else "tt", dict(word.split("=", 1) for word in sys.argv[4:]))
    sys.exit(simulate(run))


if __name__ == "__main__":
    main()
