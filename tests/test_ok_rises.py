"""The count of ok's rises in the powerseq bench's slow ramp."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ok_rises  # noqa: E402

VDDC = 1.2
STEP_US = 0.05
STOP_US = 170.0


def record(ok_edges, pd_fall_us=2.0, pd_rise_us=1.0):
    """time, vddc, pd, ok: vddc up in 1 us, pd high from pd_rise_us to pd_fall_us, ok stepping
    to each (time in us, level as a fraction of vddc) of ok_edges in turn."""
    time_us = np.arange(0, STOP_US, STEP_US)
    vddc = VDDC * np.clip(time_us, 0, 1)
    pd = np.where((time_us >= pd_rise_us) & (time_us < pd_fall_us), vddc, 0.0)
    level = np.zeros(time_us.size)
    for at, fraction in ok_edges:
        level[time_us >= at] = fraction
    return np.column_stack([time_us * 1e-6, vddc, pd, level * vddc])


def count(tmp_path, capsys, table):
    np.savetxt(tmp_path / ok_rises.RECORD, table)
    ok_rises.main(tmp_path)
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "ok_rises"
    return int(value)


def test_one_clean_rise(tmp_path, capsys):
    assert count(tmp_path, capsys, record([(122.4, 1.0)])) == 1


def test_chatter_counts_each_rise(tmp_path, capsys):
    edges = [(122.4, 1.0), (122.6, 0.0), (122.8, 1.0), (123.0, 0.0), (123.2, 1.0)]
    assert count(tmp_path, capsys, record(edges)) == 3


def test_a_fall_is_no_rise(tmp_path, capsys):
    assert count(tmp_path, capsys, record([(0.0, 1.0), (60.0, 0.0)])) == 0


@pytest.mark.parametrize("fraction, expected", [(0.45, 0), (0.55, 1)])
def test_threshold_is_half_of_vddc(tmp_path, capsys, fraction, expected):
    assert count(tmp_path, capsys, record([(100.0, fraction)])) == expected


def test_rises_before_the_release_of_pd_are_not_counted(tmp_path, capsys):
    # a pulse while vddc comes up, one while pd is high, then the trip
    edges = [(0.7, 1.0), (0.9, 0.0), (1.5, 1.0), (1.8, 0.0), (122.4, 1.0)]
    assert count(tmp_path, capsys, record(edges)) == 1


def test_missing_record_fails(tmp_path):
    with pytest.raises(ok_rises.SweepError, match="missing"):
        ok_rises.main(tmp_path)


def test_wrong_columns_fail(tmp_path):
    np.savetxt(tmp_path / ok_rises.RECORD, record([(122.4, 1.0)])[:, :3])
    with pytest.raises(ok_rises.SweepError, match="columns"):
        ok_rises.main(tmp_path)


def test_garbled_record_fails(tmp_path):
    (tmp_path / ok_rises.RECORD).write_text("0 1.2 0 0\n1e-6 1.2 x 0\n")
    with pytest.raises(ok_rises.SweepError, match="unreadable"):
        ok_rises.main(tmp_path)


def test_pd_that_never_falls_fails(tmp_path):
    np.savetxt(tmp_path / ok_rises.RECORD, record([(122.4, 1.0)], pd_fall_us=STOP_US + 1))
    with pytest.raises(ok_rises.SweepError, match="never falls"):
        ok_rises.main(tmp_path)
