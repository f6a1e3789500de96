#!/usr/bin/env python3
"""The okramp bench's slow vdda ramp: what ok says against what out does.

Reads the record okramp_record (time, vddc, pd, ok, out, ain0, vdda) and prints:
- ok_rises: rises of ok (upward crossings of vddc/2) after pd's first fall;
- ok_path_err_mv: the largest |out - ain0| at the samples where ok is high and at least the
  controller's settle time (96 tck, 1.92 us) has passed since ok's last rise;
- ok_rise_vdda_v: vdda at ok's first rise;
- hold_05mv_vdda_v, hold_1mv_vdda_v: the vdda above which |out - ain0| stays within 0.5 mV and
  1 mV to the end of the record, whatever ok says; left out where the record ends outside.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from inl_fit import SweepError, load_table, run_in_signoff_dir  # noqa: E402

RECORD = "okramp_record"
COLUMNS = 7  # time, vddc, pd, ok, out, ain0, vdda
MIN_ENABLED = 20
SETTLE = 96 * 20e-9  # the controller's settle timer, 96 periods of its 50 MHz clock


def enabled_from(vddc, pd):
    """Index of the first sample after pd's first fall; pd must stay low long enough."""
    high = pd > vddc / 2
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if falls.size == 0:
        raise SweepError("pd never falls")
    start = falls[0] + 1
    if np.count_nonzero(~high[start:]) < MIN_ENABLED:
        raise SweepError(f"pd is low after its release at only {np.count_nonzero(~high[start:])} samples")
    return start


def rise_times(time, vddc, pd, ok):
    """Times of ok's upward crossings of vddc/2 between two samples with pd low, after pd's
    first fall (the second sample of each crossing)."""
    start = enabled_from(vddc, pd)
    low = pd < vddc / 2
    above = ok > vddc / 2
    edge = low[start:-1] & low[start + 1:] & ~above[start:-1] & above[start + 1:]
    return time[start + 1:][edge]


def path_error(time, vddc, pd, ok, out, ain):
    """Largest |out - ain| in volts where ok is high, pd low, and SETTLE has passed since the
    last rise of ok; None if no sample qualifies."""
    rises = rise_times(time, vddc, pd, ok)
    if rises.size == 0:
        return None
    last = np.searchsorted(rises, time, side="right") - 1
    since = np.where(last >= 0, time - rises[np.maximum(last, 0)], -np.inf)
    pick = (ok > vddc / 2) & (pd < vddc / 2) & (last >= 0) & (since >= SETTLE)
    if not pick.any():
        return None
    return float(np.max(np.abs(out[pick] - ain[pick])))


def hold_vdda(time, vddc, pd, out, ain, vdda, limit):
    """vdda at the last sample after pd's first fall where |out - ain| exceeds limit, or None
    where the error never exceeds it (no ramp) or does not end within it (offset)."""
    start = enabled_from(vddc, pd)
    over = np.flatnonzero(np.abs(out[start:] - ain[start:]) > limit)
    if over.size == 0 or over[-1] == out.size - start - 1:
        return None
    return float(vdda[start + over[-1]])


def main(folder):
    data = load_table(folder / RECORD, COLUMNS)
    time, vddc, pd, ok, out, ain, vdda = data.T
    if np.any(np.diff(time) <= 0):
        raise SweepError(f"{RECORD}: time does not increase")
    rises = rise_times(time, vddc, pd, ok)
    print(f"ok_rises = {rises.size}")
    if rises.size == 0:
        raise SweepError("ok never rose on the slow vdda ramp")
    err = path_error(time, vddc, pd, ok, out, ain)
    if err is None:
        raise SweepError("ok is never high for the settle time after its rise")
    print(f"ok_path_err_mv = {err * 1e3:.6g}")
    print(f"ok_rise_vdda_v = {np.interp(rises[0], time, vdda):.4g}")
    for name, limit in (("hold_05mv_vdda_v", 0.5e-3), ("hold_1mv_vdda_v", 1e-3)):
        level = hold_vdda(time, vddc, pd, out, ain, vdda, limit)
        if level is not None:
            print(f"{name} = {level:.4g}")


if __name__ == "__main__":
    run_in_signoff_dir(main, "okramp")
