#!/usr/bin/env python3
"""INL of each channel from the inl bench's triangles; prints the worst as inl_mv.

Each channel is swept up and then down at the same rate. At one input level the rising half
lags by as much as the falling half leads, so their mean is the static transfer; the INL is its
largest distance from the least-squares line over 0.15 to 1.6 V.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gen_ramps as timeline  # noqa: E402

CHANNELS = 9
COLUMNS = 1 + CHANNELS + 1  # time, the nine inputs, out
MIN_POINTS = 20


class SweepError(Exception):
    pass


def load_table(path, columns):
    """A wrdata table with the given number of columns, every value finite."""
    if not path.is_file():
        raise SweepError(f"{path.name}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise SweepError(f"{path.name}: unreadable ({err})") from err
    if data.shape[1] != columns:
        raise SweepError(f"{path.name}: expected {columns} columns, got {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path.name}: non-finite values")
    return data


def read_ramp(path):
    """time, inputs (one column a channel) and out from the bench's wrdata file."""
    data = load_table(path, COLUMNS)
    return data[:, 0], data[:, 1:1 + CHANNELS], data[:, -1]


def half(time, vin, vout, start, stop):
    """Samples of one half, ordered by rising input."""
    pick = (time >= start) & (time <= stop)
    if pick.sum() < MIN_POINTS:
        raise SweepError(f"only {pick.sum()} samples from {start:.2f} to {stop:.2f} us")
    order = np.argsort(vin[pick])
    return vin[pick][order], vout[pick][order]


def grid():
    low, high, step = timeline.INL_GRID
    return np.arange(low, high + step / 2, step)


def static_curve(up, down):
    """Mean of the rising and falling halves on the common input grid."""
    levels = grid()
    for vin, _ in (up, down):
        if vin[0] > levels[0] + 1e-6 or vin[-1] < levels[-1] - 1e-6:
            raise SweepError(f"a half spans {vin[0]:.3f} to {vin[-1]:.3f} V, short of the grid")
    rising = np.interp(levels, *up)
    falling = np.interp(levels, *down)
    return levels, (rising + falling) / 2, (falling - rising) / 2


def inl_mv(vin, vout):
    """Largest distance of vout from its least-squares line against vin, in mV."""
    if np.ptp(vin) <= 0:
        raise SweepError("input does not move")
    slope, offset = np.polyfit(vin, vout, 1)
    return float(np.max(np.abs(vout - (offset + slope * vin)))) * 1000


def channel(time_us, inputs, vout, k):
    start = timeline.channel_start(k, timeline.INL_PERIOD) + timeline.INL_START
    top = start + timeline.INL_HALF
    up = half(time_us, inputs[:, k], vout, start + timeline.INL_SETTLE, top)
    down = half(time_us, inputs[:, k], vout, top + timeline.INL_SETTLE, top + timeline.INL_HALF)
    levels, static, lag = static_curve(up, down)
    return inl_mv(levels, static), float(np.mean(lag)) * 1000


def main(folder):
    time, inputs, vout = read_ramp(folder / "inl_ramp")
    time_us = time * 1e6
    worst = None
    for k in range(CHANNELS):
        value, lag = channel(time_us, inputs, vout, k)
        print(f"inl_ch{k}_mv = {value:.5f}")
        print(f"lag_ch{k}_mv = {lag:.5f}")
        worst = value if worst is None else max(worst, value)
    print(f"inl_mv = {worst:.5f}")


def run_in_signoff_dir(main, name):
    """main(folder) on the run's folder; a bad record is an error line and exit 1."""
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except SweepError as err:
        print(f"{name}: {err}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run_in_signoff_dir(main, "inl_fit")
