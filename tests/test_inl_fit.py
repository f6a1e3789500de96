"""The INL post-processing of the inl bench's triangles."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import gen_ramps as timeline  # noqa: E402
import inl_fit  # noqa: E402


def bow(vin, bow_mv):
    """Gain 0.998, offset 3 mV and a parabolic bow whose INL is bow_mv/6 from the best line."""
    low, high, _ = timeline.INL_GRID
    x = (vin - low) / (high - low)
    return 0.003 + 0.998 * vin + bow_mv * 1e-3 * (x * x - x)


def record(bows_mv, lag_mv=2.0, step_us=0.02):
    """A synthetic wrdata table: triangles on every channel, out = static curve -+ lag."""
    stop = timeline.channel_start(9, timeline.INL_PERIOD)
    time_us = np.arange(0, stop, step_us)
    inputs = np.full((time_us.size, inl_fit.CHANNELS), 0.5)
    vout = np.zeros(time_us.size)
    for k, bow_mv in enumerate(bows_mv):
        start = timeline.channel_start(k, timeline.INL_PERIOD) + timeline.INL_START
        top = start + timeline.INL_HALF
        span = timeline.INL_HIGH - timeline.INL_LOW
        rising = (time_us >= start) & (time_us < top)
        falling = (time_us >= top) & (time_us <= top + timeline.INL_HALF)
        vin_rise = timeline.INL_LOW + span * (time_us[rising] - start) / timeline.INL_HALF
        vin_fall = timeline.INL_HIGH - span * (time_us[falling] - top) / timeline.INL_HALF
        inputs[rising, k] = vin_rise
        inputs[falling, k] = vin_fall
        vout[rising] = bow(vin_rise, bow_mv) - lag_mv * 1e-3
        vout[falling] = bow(vin_fall, bow_mv) + lag_mv * 1e-3
    return np.column_stack([time_us * 1e-6, inputs, vout])


def figures(capsys):
    return {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_straight_channel_reads_zero():
    vin = np.linspace(0.15, 1.6, 146)
    assert inl_fit.inl_mv(vin, 0.01 + 0.99 * vin) == pytest.approx(0, abs=1e-9)


def test_known_bow_and_lag_cancelled(tmp_path, capsys):
    np.savetxt(tmp_path / "inl_ramp", record([6.0] * 9, lag_mv=3.0))
    inl_fit.main(tmp_path)
    out = figures(capsys)
    # least-squares line through x^2 - x on [0, 1] leaves 1/6 of the bow at the ends
    assert out["inl_mv"] == pytest.approx(1.0, rel=0.03)
    assert out["lag_ch4_mv"] == pytest.approx(3.0, rel=0.01)


def test_lag_alone_is_no_nonlinearity(tmp_path, capsys):
    np.savetxt(tmp_path / "inl_ramp", record([0.0] * 9, lag_mv=5.0))
    inl_fit.main(tmp_path)
    assert figures(capsys)["inl_mv"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("bad_channel", [0, 8])
def test_worst_channel_wins_in_either_place(tmp_path, capsys, bad_channel):
    bows = [1.5] * 9
    bows[bad_channel] = 6.0
    np.savetxt(tmp_path / "inl_ramp", record(bows))
    inl_fit.main(tmp_path)
    out = figures(capsys)
    assert out["inl_mv"] == pytest.approx(1.0, rel=0.03)
    assert out[f"inl_ch{bad_channel}_mv"] == pytest.approx(1.0, rel=0.03)
    assert out[f"inl_ch{8 - bad_channel}_mv"] == pytest.approx(0.25, rel=0.05)


def test_missing_record_fails(tmp_path):
    with pytest.raises(inl_fit.SweepError, match="missing"):
        inl_fit.main(tmp_path)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "inl_ramp").write_text("0.1 0.1 nonsense\n")
    with pytest.raises(inl_fit.SweepError):
        inl_fit.main(tmp_path)


def test_wrong_column_count_fails(tmp_path):
    np.savetxt(tmp_path / "inl_ramp", record([1.0] * 9)[:, :-1])
    with pytest.raises(inl_fit.SweepError, match="columns"):
        inl_fit.main(tmp_path)


def test_record_cut_short_fails(tmp_path):
    data = record([1.0] * 9)
    np.savetxt(tmp_path / "inl_ramp", data[: data.shape[0] // 2])
    with pytest.raises(inl_fit.SweepError):
        inl_fit.main(tmp_path)


def test_flat_input_fails():
    with pytest.raises(inl_fit.SweepError):
        inl_fit.inl_mv(np.full(20, 0.5), np.full(20, 0.5))
