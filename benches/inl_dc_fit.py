#!/usr/bin/env python3
"""INL of the OTA follower from the inl_dc bench's sweep; prints inl_dc_mv.

The follower's static transfer out(vin) is read at every 10 mV step from 0.15 to 1.6 V; its
INL is the largest distance from the least-squares line, as in the inl bench.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from inl_fit import SweepError, grid, inl_mv, load_table, run_in_signoff_dir  # noqa: E402


def read_sweep(path):
    """vin and out of the bench's wrdata file, checked against the 10 mV grid."""
    data = load_table(path, 2)
    levels = grid()
    if data.shape[0] != levels.size or np.max(np.abs(data[:, 0] - levels)) > 1e-6:
        raise SweepError(f"{path.name}: the sweep is not 0.15 to 1.6 V in 10 mV steps")
    return data[:, 0], data[:, 1]


def main(folder):
    vin, vout = read_sweep(folder / "inl_dc")
    print(f"inl_dc_mv = {inl_mv(vin, vout):.5f}")


if __name__ == "__main__":
    run_in_signoff_dir(main, "inl_dc_fit")
