import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from merge_parallel import MOS, NetlistError, merge, value  # noqa: E402

CASES = Path(__file__).parent / "cases"


def devices(lines):
    found = {}
    for line in lines:
        match = MOS.match(line)
        if match:
            params = dict(word.split("=", 1) for word in match["params"].split())
            found[match["name"]] = {name: value(text) for name, text in params.items()
                                                          if name != "pre_layout"}
    return found


def test_units_merge_whichever_way_round():
    merged = devices(merge((CASES / "units.spice").read_text().splitlines()))
    assert sorted(merged) == ["X0", "X2", "X3"]
    pair = merged["X0"]
    assert pair["w"] == pytest.approx(20e-6)
    assert pair["ng"] == 2
    assert pair["ad"] == pytest.approx(2e-12)
    assert pair["as"] == pytest.approx(6e-12)
    assert pair["pd"] == pytest.approx(4e-6)
    assert pair["ps"] == pytest.approx(8e-6)


def test_other_widths_and_lines_stay():
    lines = merge((CASES / "units.spice").read_text().splitlines())
    assert "C0 out vss 2.5e-15" in lines
    assert any(line.startswith("X3 ") and "w=5e-06" in line for line in lines)
    assert lines[0].startswith("*") and lines[-1] == ".ends pair"


def test_garbled_size_fails():
    with pytest.raises(NetlistError):
        merge(["X0 out in tail vdd sg13_lv_pmos w=ten l=0.3u"])
    with pytest.raises(NetlistError):
        merge(["X0 out in tail vdd sg13_lv_pmos l=0.3u"])
