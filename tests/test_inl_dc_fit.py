"""The INL post-processing of the inl_dc bench's follower sweep."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import inl_dc_fit  # noqa: E402
import inl_fit  # noqa: E402


def sweep(bow_mv):
    """Gain 0.999, offset -2 mV and a parabolic bow whose INL is bow_mv/6 from the best line."""
    vin = inl_fit.grid()
    x = (vin - vin[0]) / (vin[-1] - vin[0])
    return np.column_stack([vin, -0.002 + 0.999 * vin + bow_mv * 1e-3 * (x * x - x)])


def printed(capsys):
    name, value = capsys.readouterr().out.strip().split(" = ")
    return name, float(value)


@pytest.mark.parametrize("bow_mv", [1.2, 12.0])
def test_known_bow(tmp_path, capsys, bow_mv):
    np.savetxt(tmp_path / "inl_dc", sweep(bow_mv))
    inl_dc_fit.main(tmp_path)
    name, value = printed(capsys)
    assert name == "inl_dc_mv"
    assert value == pytest.approx(bow_mv / 6, rel=0.03)


def test_bend_at_the_bottom_alone(tmp_path, capsys):
    data = sweep(0.0)
    data[0, 1] -= 0.003
    np.savetxt(tmp_path / "inl_dc", data)
    inl_dc_fit.main(tmp_path)
    # one low point pulls the line down by a little and stands out by the rest
    assert 2.9 < printed(capsys)[1] < 3.0


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(inl_fit.SweepError, match="missing"):
        inl_dc_fit.main(tmp_path)


def test_garbled_sweep_fails(tmp_path):
    (tmp_path / "inl_dc").write_text("0.15 0.149\n0.16 garbage\n")
    with pytest.raises(inl_fit.SweepError):
        inl_dc_fit.main(tmp_path)


def test_short_sweep_fails(tmp_path):
    np.savetxt(tmp_path / "inl_dc", sweep(1.0)[:-5])
    with pytest.raises(inl_fit.SweepError, match="10 mV steps"):
        inl_dc_fit.main(tmp_path)


def test_extra_column_fails(tmp_path):
    data = sweep(1.0)
    np.savetxt(tmp_path / "inl_dc", np.column_stack([data, data[:, 1]]))
    with pytest.raises(inl_fit.SweepError, match="columns"):
        inl_dc_fit.main(tmp_path)
