"""okramp's slow vdda ramp: ok's rises and |out - ain0| while ok is high."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import okramp  # noqa: E402

VDDC = 1.2
VDD = 3.3
AIN = 0.15
STEP_US = 0.05
STOP_US = 170.0


def record(ok_edges, errors=(), pd_fall_us=2.0, pd_rise_us=1.0, floor=0.2e-3):
    """time, vddc, pd, ok, out, ain0, vdda: vddc up in 1 us, pd high from pd_rise_us to
    pd_fall_us, vdda from 0 to VDD over 50 to 150 us, ok stepping to each (time in us, level as
    a fraction of vddc) of ok_edges, out - ain0 at floor except over each (start, stop in us,
    volts) of errors."""
    time_us = np.round(np.arange(0, STOP_US, STEP_US), 6)
    vddc = VDDC * np.clip(time_us, 0, 1)
    pd = np.where((time_us >= pd_rise_us) & (time_us < pd_fall_us), vddc, 0.0)
    level = np.zeros(time_us.size)
    for at, fraction in ok_edges:
        level[time_us >= at] = fraction
    vdda = VDD * np.clip((time_us - 50) / 100, 0, 1)
    error = np.full(time_us.size, floor)
    for start, stop, value in errors:
        error[(time_us >= start) & (time_us < stop)] = value
    ain = np.full(time_us.size, AIN)
    return np.column_stack([time_us * 1e-6, vddc, pd, level * vddc, ain + error, ain, vdda])


def figures(tmp_path, capsys, table):
    np.savetxt(tmp_path / okramp.RECORD, table)
    okramp.main(tmp_path)
    lines = capsys.readouterr().out.strip().splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_error_after_the_settle_time(tmp_path, capsys):
    out = figures(tmp_path, capsys, record([(100.0, 1.0)], [(110.0, 111.0, 2.0e-3)]))
    assert out["ok_rises"] == 1
    assert out["ok_path_err_mv"] == pytest.approx(2.0, abs=1e-6)
    assert out["ok_rise_vdda_v"] == pytest.approx(1.65, abs=1e-3)


@pytest.mark.parametrize("first, second", [(-2.0e-3, 1.0e-3), (1.0e-3, -2.0e-3), (2.0e-3, -1.0e-3), (-1.0e-3, 2.0e-3)])
def test_worst_of_unequal_errors_either_order_and_sign(tmp_path, capsys, first, second):
    table = record([(100.0, 1.0)], [(110.0, 111.0, first), (120.0, 121.0, second)])
    assert figures(tmp_path, capsys, table)["ok_path_err_mv"] == pytest.approx(2.0, abs=1e-6)


def test_error_inside_the_settle_time_is_left_out(tmp_path, capsys):
    # 10 mV from 1.0 to 1.9 us after the rise, 3 mV from 1.95 to 2.5 us
    table = record([(100.0, 1.0)], [(101.0, 101.9, 10e-3), (101.95, 102.5, 3e-3)])
    assert figures(tmp_path, capsys, table)["ok_path_err_mv"] == pytest.approx(3.0, abs=1e-6)


def test_error_while_ok_is_low_is_left_out(tmp_path, capsys):
    # out far off at low vdda before ok rises, and again after ok falls
    table = record([(100.0, 1.0), (140.0, 0.0)], [(50.0, 100.0, -20e-3), (140.0, 170.0, 15e-3)])
    assert figures(tmp_path, capsys, table)["ok_path_err_mv"] == pytest.approx(0.2, abs=1e-6)


def test_settle_time_restarts_at_each_rise(tmp_path, capsys):
    # ok toggles: 8 mV 1 us after the second rise is left out, 4 mV 3 us after it counts
    edges = [(100.0, 1.0), (120.0, 0.0), (130.0, 1.0)]
    table = record(edges, [(131.0, 131.5, 8e-3), (133.0, 133.5, 4e-3)])
    out = figures(tmp_path, capsys, table)
    assert out["ok_rises"] == 2
    assert out["ok_path_err_mv"] == pytest.approx(4.0, abs=1e-6)


def test_supply_at_which_out_holds(tmp_path, capsys):
    # 5 mV up to vdda 1.2 V (86.36 us), 0.7 mV up to 1.5 V (95.45 us), then 0.2 mV
    table = record([(120.0, 1.0)], [(50.0, 86.4, 5e-3), (86.4, 95.5, 0.7e-3)])
    out = figures(tmp_path, capsys, table)
    assert out["hold_1mv_vdda_v"] == pytest.approx(1.2, abs=0.01)
    assert out["hold_05mv_vdda_v"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("fraction, expected", [(0.45, 0), (0.55, 1)])
def test_threshold_is_half_of_vddc(tmp_path, capsys, fraction, expected):
    table = record([(100.0, fraction)])
    if expected == 0:
        with pytest.raises(okramp.SweepError, match="never rose"):
            figures(tmp_path, capsys, table)
    else:
        assert figures(tmp_path, capsys, table)["ok_rises"] == 1


def test_rises_before_the_release_of_pd_are_not_counted(tmp_path, capsys):
    edges = [(0.7, 1.0), (0.9, 0.0), (1.5, 1.0), (1.8, 0.0), (122.4, 1.0)]
    assert figures(tmp_path, capsys, record(edges))["ok_rises"] == 1


def test_missing_record_fails(tmp_path):
    with pytest.raises(okramp.SweepError, match="missing"):
        okramp.main(tmp_path)


def test_wrong_columns_fail(tmp_path):
    np.savetxt(tmp_path / okramp.RECORD, record([(100.0, 1.0)])[:, :6])
    with pytest.raises(okramp.SweepError, match="columns"):
        okramp.main(tmp_path)


def test_garbled_record_fails(tmp_path):
    (tmp_path / okramp.RECORD).write_text("0 1.2 0 0 0.15 0.15 0\n1e-6 1.2 x 0 0.15 0.15 0\n")
    with pytest.raises(okramp.SweepError, match="unreadable"):
        okramp.main(tmp_path)


def test_time_that_runs_back_fails(tmp_path):
    table = record([(100.0, 1.0)])
    table[500, 0] = table[498, 0]
    np.savetxt(tmp_path / okramp.RECORD, table)
    with pytest.raises(okramp.SweepError, match="does not increase"):
        okramp.main(tmp_path)


def test_pd_that_never_falls_fails(tmp_path):
    np.savetxt(tmp_path / okramp.RECORD, record([(100.0, 1.0)], pd_fall_us=STOP_US + 1))
    with pytest.raises(okramp.SweepError, match="never falls"):
        okramp.main(tmp_path)


def test_ok_that_never_settles_fails(tmp_path):
    np.savetxt(tmp_path / okramp.RECORD, record([(169.0, 1.0)]))
    with pytest.raises(okramp.SweepError, match="settle time"):
        okramp.main(tmp_path)
