"""Generated netlists and decks are what their generators type out now."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_divider_netlist_is_current(tmp_path):
    fresh = tmp_path / "beryl_div.sp"
    subprocess.run([sys.executable, str(ROOT / "cells/gen_div.py"), str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "cells/beryl_div.sp").read_text()


@pytest.mark.parametrize("deck", ["top.sp", "inl.sp"])
def test_ramp_decks_are_current(tmp_path, deck):
    subprocess.run([sys.executable, str(ROOT / "benches/gen_ramps.py"), str(tmp_path)], check=True)
    assert (tmp_path / deck).read_text() == (ROOT / "benches" / deck).read_text()


def test_divider_taps_sit_at_their_planned_voltages():
    sys.path.insert(0, str(ROOT / "cells"))
    import gen_div
    units = 0
    taps = {}
    for group, count in enumerate(gen_div.GROUPS):
        units += count
        taps[gen_div.TAPS[group + 1]] = 2.0 * units / sum(gen_div.GROUPS)
    assert sum(gen_div.GROUPS) == 40
    assert taps == pytest.approx({"t1": 0.15, "t2": 0.65, "t3": 1.10, "t4": 1.60, "tp_hi": 2.0})
