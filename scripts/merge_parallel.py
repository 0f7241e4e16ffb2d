"""Merge the parallel transistor units of an extracted netlist into one device each.

usage: python3 scripts/merge_parallel.py EXTRACTED MERGED

A drawn cell splits each transistor into units and dummies, which the whole-circuit benches would
evaluate one by one. Units with the same model, nets, length and unit width become one device whose
width, finger count and junction areas are the units' sums, as the schematic writes a fingered
device. Capacitors and all other lines are kept as they are.
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(?P<name>[xX]\S*)\s+(?P<d>\S+)\s+(?P<g>\S+)\s+(?P<s>\S+)\s+(?P<b>\S+)\s+(?P<model>sg13_(?:lv|hv)_[np]mos)\s+(?P<params>.*)$")
SIZES = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match[1]) * scale.get(match[2], 1.0)


def merge(lines):
    """The lines with every group of parallel units replaced by one device at the first unit's place."""
    groups = {}
    order = []
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            order.append(line)
            continue
        params = dict(word.split("=", 1) for word in match["params"].split())
        missing = [name for name in ("l", "w") if name not in params]
        if missing:
            raise NetlistError(f"{match['name']} has no {' '.join(missing)}")
        drain, source = match["d"], match["s"]
        if source < drain:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        extra = tuple(sorted((name, text) for name, text in params.items() if name not in (*SIZES, "ng")))
        key = (match["model"], drain, match["g"], source, match["b"], value(params["w"]), extra)
        if key not in groups:
            groups[key] = {"name": match["name"], "ng": 0, **{name: 0.0 for name in SIZES}}
            order.append(key)
        group = groups[key]
        group["ng"] += int(value(params.get("ng", "1")))
        for name in SIZES:
            group[name] += value(params.get(name, "0"))

    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, drain, gate, source, bulk, _, extra = item
        group = groups[item]
        sizes = " ".join(f"{name}={group[name]:.6g}" for name in SIZES)
        others = "".join(f" {name}={text}" for name, text in extra)
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {sizes} ng={group['ng']}{others}")
    return merged


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.split("\n\n")[1])
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().splitlines()
    if not any(MOS.match(line.strip()) for line in lines):
        sys.exit(f"merge_parallel: no transistor in {source}")
    try:
        merged = merge(lines)
    except NetlistError as error:
        sys.exit(f"merge_parallel: {source}: {error}")
    target.write_text("\n".join(merged) + "\n")
    print(f"merge_parallel: {source.name}: {sum(bool(MOS.match(line.strip())) for line in lines)} transistors "
          f"into {sum(bool(MOS.match(line.strip())) for line in merged)}")


if __name__ == "__main__":
    main()
