#!/usr/bin/env python3
"""Counts the rises of ok in the powerseq bench's slow vdda ramp; prints ok_rises.

ok is a vddc-level output, so a rise is a crossing of half of vddc upwards. Rises are counted
only once pd has been high and fallen again, because ok is defined as 0 in power-down and
before the core drives pd; the count is meant to catch ok toggling at its trip while vdda
comes up.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from inl_fit import SweepError, load_table, run_in_signoff_dir  # noqa: E402

RECORD = "powerseq_ramp"
COLUMNS = 4  # time, vddc, pd, ok
MIN_ENABLED = 20


def rises(vddc, pd, ok):
    """Upward crossings of vddc/2 by ok between two samples with pd low, after pd's first fall."""
    high = pd > vddc / 2
    above = ok > vddc / 2
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if falls.size == 0:
        raise SweepError("pd never falls")
    start = falls[0] + 1
    low = ~high[start:-1] & ~high[start + 1:]
    if low.sum() < MIN_ENABLED:
        raise SweepError(f"pd is low after its release at only {low.sum()} steps of the record")
    return int(np.sum(low & ~above[start:-1] & above[start + 1:]))


def main(folder):
    data = load_table(folder / RECORD, COLUMNS)
    _, vddc, pd, ok = data.T
    print(f"ok_rises = {rises(vddc, pd, ok)}")


if __name__ == "__main__":
    run_in_signoff_dir(main, "ok_rises")
