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


@pytest.mark.parametrize("deck", ["top.sp", "inl.sp", "model_ramp.sp"])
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


def test_top_reads_the_taps_where_the_divider_puts_them():
    sys.path.insert(0, str(ROOT / "cells"))
    sys.path.insert(0, str(ROOT / "benches"))
    import gen_div
    import gen_ramps
    bounds = [sum(gen_div.GROUPS[:group + 1]) for group in range(len(gen_div.GROUPS) - 1)]
    assert gen_ramps.TAP_UNITS == bounds
    assert gen_ramps.DIVIDER_UNITS == sum(gen_div.GROUPS)


def test_top_selects_tap_one_to_four_in_order():
    sys.path.insert(0, str(ROOT / "benches"))
    import gen_ramps
    taps = [sum(gen_ramps.sel_bit(bit)(k) << bit for bit in range(3)) for k in range(8, 13)]
    assert taps == [3, 0, 1, 2, 3]
