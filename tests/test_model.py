"""The behavioural model's equations, fits and readers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import beryl_model as bm  # noqa: E402
import inl_fit  # noqa: E402
import model_bench  # noqa: E402
import records  # noqa: E402

LEVELS = np.array([0.11, 0.13, 0.15, 0.17, 0.2, 0.25, 0.3, 0.4, 0.5, 0.65, 0.8, 0.95, 1.1,
                   1.25, 1.4, 1.5, 1.6, 1.64])
MID, HALF_SPAN = 0.875, 0.725


def parameters(error, ron=900.0, leak=0.0, tau=35e-9, white=1e-16, corner_hz=2e4):
    count = len(LEVELS)
    return bm.Parameters(corner="tt", temp=27.0, rs=1e3, levels=LEVELS.tolist(),
                         error=list(np.broadcast_to(error, count)),
                         rpath=list(np.broadcast_to(1e3 + ron, count)),
                         leak=list(np.broadcast_to(leak, count)),
                         tau=tau, white=white, flicker_corner=corner_hz)


def bowed(gain_error, offset, bow):
    """e(v) with a gain error, an offset and a parabola whose best-fit INL is bow."""
    a = 1.5 * bow / HALF_SPAN ** 2
    return gain_error * LEVELS + offset + a * (LEVELS - MID) ** 2


def triangle(rate=76.5e3, step=20e-9):
    """The inl bench's ch0 triangle on an uneven time base, as a simulator writes it."""
    t = inl_fit.timeline
    start = (t.channel_start(0, t.INL_PERIOD) + t.INL_START) * 1e-6
    knots = [0, start, start + t.INL_HALF * 1e-6, start + 2 * t.INL_HALF * 1e-6,
             t.channel_start(1, t.INL_PERIOD) * 1e-6]
    volts = [t.INL_LOW, t.INL_LOW, t.INL_HIGH, t.INL_LOW, t.INL_LOW]
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(0.5, 1.5, int(knots[-1] / step)) * step)
    time = time[time < knots[-1]]
    return time, np.interp(time, knots, volts)


def test_known_gain_error_and_bow_come_back():
    model = bm.BerylModel(parameters(bowed(0.004, -0.26e-3, 1.0e-3)))
    grid = np.arange(0.15, 1.6 + 1e-9, 0.01)
    gain, offset, inl = bm.fit_line(grid, model.static(grid))
    assert gain == pytest.approx(1.004, abs=2e-5)
    assert inl * 1000 == pytest.approx(1.0, rel=0.02)


def test_static_error_follows_each_level_and_its_sign():
    error = np.where(LEVELS < 0.3, -0.5e-3, 0.2e-3)
    model = bm.BerylModel(parameters(error, leak=0.0))
    assert model.static(0.15) - 0.15 == pytest.approx(-0.5e-3, abs=1e-9)
    assert model.static(1.25) - 1.25 == pytest.approx(0.2e-3, abs=1e-9)


def test_leakage_drops_across_source_and_switch():
    model = bm.BerylModel(parameters(0.0, ron=1500.0, leak=2e-9))
    assert model.static(0.9) - 0.9 == pytest.approx(-(1e3 + 1500.0) * 2e-9, rel=1e-6)


def test_input_outside_the_levels_fails():
    model = bm.BerylModel(parameters(0.0))
    with pytest.raises(bm.ModelError):
        model.static([0.05, 0.9])


def test_triangle_halves_cancel_the_lag_and_keep_the_bow():
    time, vin = triangle()
    model = bm.BerylModel(parameters(bowed(0.0, 0.0, 1.0e-3), tau=40e-9))
    figures, _, _ = model_bench.compare(model, time, vin, model.respond(time, vin))
    assert figures["inl_mv"] == pytest.approx(1.0, rel=0.02)
    assert figures["err_agree_mv"] < 1e-4
    assert figures["lag_mv"] == pytest.approx(40e-9 * 76.5e3 * 1000, rel=0.03)


def test_agreement_reads_the_offset_between_two_models():
    time, vin = triangle()
    truth = bm.BerylModel(parameters(-0.26e-3))
    identity = bm.BerylModel(parameters(0.0))
    figures, _, _ = model_bench.compare(identity, time, vin, truth.respond(time, vin))
    assert figures["err_agree_mv"] == pytest.approx(0.26, rel=0.01)
    reverse, _, _ = model_bench.compare(truth, time, vin, identity.respond(time, vin))
    assert reverse["err_agree_mv"] == pytest.approx(0.26, rel=0.01)


def test_lag_fit_recovers_a_known_time_constant():
    rng = np.random.default_rng(5)
    time = np.cumsum(rng.uniform(5e-9, 15e-9, 2000))
    vin = np.interp(time, [0, 2e-6, 15e-6, 20e-6], [0.4, 0.4, 1.4, 1.4])
    model = bm.BerylModel(parameters(0.0))
    vout = bm.first_order(time, model.static(vin), 37e-9)
    assert bm.fit_tau(time, vin, vout, model.static) == pytest.approx(37e-9, rel=0.01)


def test_noise_fit_recovers_white_level_and_corner():
    freqs = np.logspace(1, 6, 101)
    density = 2.5e-16 * (1 + 1.8e4 / freqs)
    white, corner = bm.fit_noise(freqs, density)
    assert white == pytest.approx(2.5e-16, rel=1e-3)
    assert corner == pytest.approx(1.8e4, rel=1e-3)


def test_noise_rms_integrates_the_density():
    model = bm.BerylModel(parameters(0.0, ron=1e-6, white=1e-16, corner_hz=1e4))
    expected = np.sqrt(1e-16 * ((1e6 - 10) + 1e4 * np.log(1e5)))
    assert model.noise_rms() == pytest.approx(expected, rel=1e-3)


def test_seeded_noise_has_the_density_and_repeats():
    model = bm.BerylModel(parameters(0.0, ron=1e-6, white=1e-14, corner_hz=0.0))
    rate, count = 2e6, 1 << 16
    samples = model.noise(count, rate, np.random.default_rng(7))
    expected = np.sqrt(1e-14 * (rate / 2 - rate / count))
    assert np.std(samples) == pytest.approx(expected, rel=0.03)
    again = model.noise(count, rate, np.random.default_rng(7))
    assert np.array_equal(samples, again)


def test_too_few_levels_fail():
    p = parameters(0.0)
    p.levels, p.error, p.rpath, p.leak = p.levels[:5], p.error[:5], p.rpath[:5], p.leak[:5]
    with pytest.raises(bm.ModelError):
        p.check()


def test_parameters_round_trip_and_garbled_file_fails(tmp_path):
    p = parameters(bowed(0.001, 0.0, 0.2e-3))
    p.save(tmp_path / "p.json")
    assert bm.Parameters.load(tmp_path / "p.json") == p
    (tmp_path / "bad.json").write_text('{"corner": "tt", "levels": [0.1,')
    with pytest.raises(bm.ModelError):
        bm.Parameters.load(tmp_path / "bad.json")
    with pytest.raises(bm.ModelError):
        bm.Parameters.load(tmp_path / "missing.json")


def test_bench_rows_read_tagged_lines():
    text = "Note: x\nstatic 0.15 -0.00025\nstatic 0.2 -0.00026\nother 1 2\n"
    table = model_bench.rows(text, "static", 2)
    assert table.tolist() == [[0.15, -0.00025], [0.2, -0.00026]]


@pytest.mark.parametrize("text", ["Note: nothing\n", "static 0.15 nan\n", "static 0.15 x\n",
                                  "static 0.15\n"])
def test_missing_or_garbled_bench_rows_fail(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.rows(text, "static", 2)


def test_missing_or_short_ramp_record_fails(tmp_path):
    with pytest.raises(inl_fit.SweepError):
        inl_fit.load_table(tmp_path / "model_ramp", 3)
    (tmp_path / "model_ramp").write_text("0 0.1 0.1\n1e-6 0.2\n")
    with pytest.raises(inl_fit.SweepError):
        inl_fit.load_table(tmp_path / "model_ramp", 3)


def test_record_gives_back_a_known_bow_and_noise_adds_to_it():
    model = bm.BerylModel(parameters(bowed(0.002, 0.0, 0.5e-3), white=1e-14, corner_hz=0.0))
    gain, _, inl, inl_clean = records.record(model, np.random.default_rng(11))
    assert gain == pytest.approx(1.002, abs=1e-4)
    assert inl_clean * 1000 == pytest.approx(0.5, rel=0.02)
    assert inl > inl_clean


def test_record_of_a_straight_channel_has_no_lag_step():
    model = bm.BerylModel(parameters(0.0, tau=40e-9))
    _, offset, _, inl_clean = records.record(model, np.random.default_rng(11))
    assert inl_clean < 1e-7
    assert offset == pytest.approx(-40e-9 * 1.45 / (4095 / 2e6), rel=0.05)


def test_records_without_a_model_run_fail(tmp_path):
    with pytest.raises(bm.ModelError):
        records.parameters_of("tt", tmp_path, "signoff/nokit.toml", reuse=True)


def test_each_half_reads_a_lag_of_the_wrong_size():
    time, vin = triangle()
    truth = bm.BerylModel(parameters(0.0, tau=40e-9))
    short = bm.BerylModel(parameters(0.0, tau=20e-9))
    figures, _, _ = model_bench.compare(short, time, vin, truth.respond(time, vin))
    expected = 20e-9 * 76.5e3 * 1000
    assert figures["agree_rise_mv"] == pytest.approx(expected, rel=0.03)
    assert figures["agree_fall_mv"] == pytest.approx(expected, rel=0.03)
    assert figures["err_agree_mv"] < 1e-3
    reverse, _, _ = model_bench.compare(truth, time, vin, short.respond(time, vin))
    assert reverse["agree_rise_mv"] == pytest.approx(expected, rel=0.03)


def test_each_half_is_judged_on_its_own():
    time, vin = triangle()
    model = bm.BerylModel(parameters(0.0))
    vout = model.respond(time, vin)
    t = inl_fit.timeline
    top = (t.channel_start(0, t.INL_PERIOD) + t.INL_START + t.INL_HALF) * 1e-6
    bumped = vout + np.where(time > top, 0.15e-3, 0.0)
    figures, _, _ = model_bench.compare(model, time, vin, bumped)
    assert figures["agree_rise_mv"] < 1e-3
    assert figures["agree_fall_mv"] == pytest.approx(0.15, rel=0.01)
    bumped = vout + np.where(time <= top, 0.2e-3, 0.0)
    figures, _, _ = model_bench.compare(model, time, vin, bumped)
    assert figures["agree_rise_mv"] == pytest.approx(0.2, rel=0.01)
    assert figures["agree_fall_mv"] < 1e-3


def test_a_cut_ramp_fails_the_half_agreement():
    time, vin = triangle()
    model = bm.BerylModel(parameters(0.0))
    t = inl_fit.timeline
    top = (t.channel_start(0, t.INL_PERIOD) + t.INL_START + t.INL_HALF) * 1e-6
    keep = time < top + 1e-6
    with pytest.raises((model_bench.BenchError, inl_fit.SweepError)):
        model_bench.compare(model, time[keep], vin[keep], model.respond(time[keep], vin[keep]))


def test_a_request_outside_the_range_names_the_range():
    model = bm.BerylModel(parameters(0.0))
    assert model.range == (0.11, 1.64)
    with pytest.raises(bm.ModelError, match="0.110 to 1.640 V"):
        model.static([0.9, 1.7])
    with pytest.raises(bm.ModelError, match="outside the model's range"):
        records.record(model, np.random.default_rng(1), span=(0.05, 1.6))
    with pytest.raises(bm.ModelError, match="does not rise"):
        records.record(model, np.random.default_rng(1), span=(1.6, 0.15))
