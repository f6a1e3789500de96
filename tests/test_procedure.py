"""tester/procedure.py on synthetic channels whose gain, offset and INL are known."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tester" / "procedure.py"
sys.path.insert(0, str(ROOT / "tester"))
import procedure  # noqa: E402

UNITS = np.array([3, 13, 22, 32])
FORCE_DROP = 50 * 27.7e-6
# an error e on tap1 alone leaves -e (1/4 + 0.225 * 0.725 / 1.1525) on tap2, the largest residual
LONE_END_ERROR = 0.25 + 0.225 * 0.725 / 1.1525


def channel(transfer, tp_hi=2.0, tp_lo=0.0):
    taps = tp_lo + (tp_hi - tp_lo) * UNITS / 40
    readings = {f"tap{number}": float(transfer(vin)) for number, vin in enumerate(taps, 1)}
    return readings | {"tp_hi": tp_hi, "tp_lo": tp_lo}


def linear(gain, offset_mv):
    return lambda vin: gain * vin + 1e-3 * offset_mv


def rules(result):
    return [reason.split()[0] for reason in result.failures]


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def printed(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


@pytest.mark.parametrize("gain, offset_mv", [(1.004, 3.0), (0.996, -3.0)])
def test_known_channel_given_back(gain, offset_mv):
    result = procedure.measure(channel(linear(gain, offset_mv)))
    assert result.gain == pytest.approx(gain, abs=1e-5)
    assert result.offset_mv == pytest.approx(offset_mv, abs=0.01)
    assert result.inl_mv == pytest.approx(0, abs=1e-6)
    assert result.passed


def test_known_file_through_command():
    done = run(CASES / "taps_known.txt")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["gain = 1.004000", "offset_mv = 3.0000", "inl_mv = 0.0000",
                                        "part: PASS"]


def test_order_comments_and_blank_lines(tmp_path):
    known = (CASES / "taps_known.txt").read_text().splitlines()
    lines = [line for line in known if not line.startswith("#")]
    case = tmp_path / "shuffled.txt"
    case.write_text("\n\n".join(f"{line}  # as read" for line in reversed(lines)) + "\n")
    done = run(case)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == {"gain": 1.004, "offset_mv": 3.0, "inl_mv": 0.0}


def test_reversed_decode_fails():
    forward = channel(linear(1.004, 3.0))
    decoded = {f"tap{number}": forward[f"tap{5 - number}"] for number in range(1, 5)}
    result = procedure.measure(forward | decoded)
    # the taps are symmetric about 0.875 V, so the fit alone sees a perfect line
    assert result.gain == pytest.approx(-1.004, abs=1e-5)
    assert result.offset_mv == pytest.approx(1.004 * 1750 + 3.0, abs=0.01)
    assert result.inl_mv == pytest.approx(0, abs=1e-6)
    assert rules(result) == ["gain", "offset", "readings"]


def test_reversed_file_through_command():
    done = run(CASES / "taps_reversed.txt")
    assert done.returncode == 1, done.stderr
    lines = done.stdout.splitlines()
    assert "fail: readings do not rise from tap1 to tap4" in lines
    assert lines[-1] == "part: FAIL"


@pytest.mark.parametrize("tap", [1, 4])
@pytest.mark.parametrize("error_mv, passes",
                         [(1.0, True), (-1.0, True), (2.0, False), (-2.0, False)])
def test_lone_tap_error(tap, error_mv, passes):
    readings = channel(linear(1.0, 0.0))
    readings[f"tap{tap}"] += 1e-3 * error_mv
    result = procedure.measure(readings)
    assert result.inl_mv == pytest.approx(LONE_END_ERROR * abs(error_mv), rel=1e-6)
    assert rules(result) == ([] if passes else ["inl"])


def test_bend_below_0v4_fails_on_guard_band():
    vin = np.linspace(0.15, 1.6, 14501)
    shape = np.exp(-(vin - 0.15) / 0.08)
    unit_inl = np.max(np.abs(shape - np.polyval(np.polyfit(vin, shape, 1), vin)))
    amplitude = 2.0e-3 / unit_inl

    def bent(v):
        return v + amplitude * np.exp(-(v - 0.15) / 0.08)

    continuous = bent(vin) - np.polyval(np.polyfit(vin, bent(vin), 1), vin)
    assert 1e3 * np.max(np.abs(continuous)) == pytest.approx(2.0, abs=1e-6)

    result = procedure.measure(channel(bent))
    # the bend is nearly a lone error on tap1, exp(-6.25) of it reaching tap2
    assert result.inl_mv == pytest.approx(1e3 * amplitude * LONE_END_ERROR, rel=0.01)
    assert 2.0 <= 2.0 / result.inl_mv <= 2.3
    assert rules(result) == ["inl"]


def test_force_lines_sensed_at_pins():
    tp_hi, tp_lo = 2.0 - FORCE_DROP, FORCE_DROP
    readings = channel(linear(0.997, -2.0), tp_hi=tp_hi, tp_lo=tp_lo)
    result = procedure.measure(readings)
    assert result.gain == pytest.approx(0.997, abs=1e-5)
    assert result.offset_mv == pytest.approx(-2.0, abs=0.01)
    assert result.passed

    forced = procedure.measure(readings | {"tp_hi": 2.0, "tp_lo": 0.0})
    assert forced.gain / result.gain == pytest.approx(1 - FORCE_DROP, abs=1e-7)
    assert forced.offset_mv - result.offset_mv == pytest.approx(0.997 * 1e3 * FORCE_DROP, abs=0.001)


@pytest.mark.parametrize("gain, passes",
                         [(0.989, False), (1.011, False), (0.991, True), (1.009, True)])
def test_gain_limit(gain, passes):
    result = procedure.measure(channel(linear(gain, 0.0)))
    assert rules(result) == ([] if passes else ["gain"])


@pytest.mark.parametrize("offset_mv, passes",
                         [(-10.5, False), (10.5, False), (-9.5, True), (9.5, True)])
def test_offset_limit(offset_mv, passes):
    result = procedure.measure(channel(linear(1.0, offset_mv)))
    assert rules(result) == ([] if passes else ["offset"])


@pytest.mark.parametrize("case, message", [
    ("taps_missing.txt", "missing reading: tap3"),
    ("taps_repeated.txt", "line 5: tap2 given twice"),
    ("taps_garbled.txt", "line 4: tap3 = '1.1O740' is not a number"),
    ("taps_above_range.txt", "tap4 = 2.5 V outside 0-2.1 V"),
    ("taps_below_range.txt", "tap1 = -0.2 V outside 0-2.1 V"),
])
def test_bad_file_is_an_error(case, message):
    done = run(CASES / case)
    assert done.returncode == 2
    assert message in done.stderr
    assert "part:" not in done.stdout


@pytest.mark.parametrize("line, message", [
    ("tap5 = 1.0", "expected 'name = value'"),
    ("tap3 1.10740", "expected 'name = value'"),
    ("tap3 = 1.10740 V", "is not a number"),
    ("tap3 = nan", "is not a number"),
    ("tap3 =", "is not a number"),
])
def test_bad_line_is_an_error(tmp_path, line, message):
    known = (CASES / "taps_known.txt").read_text().splitlines()
    case = tmp_path / "case.txt"
    case.write_text("\n".join(line if text.startswith("tap3 ") else text for text in known) + "\n")
    done = run(case)
    assert done.returncode == 2
    assert message in done.stderr


def test_missing_file_and_pins_the_wrong_way(tmp_path):
    assert run(tmp_path / "absent.txt").returncode == 2
    good = channel(linear(1.0, 0.0))
    with pytest.raises(procedure.TesterFault, match="tp_hi = 0.001 V.*tp_lo = 2 V"):
        procedure.measure(good | {"tp_hi": 0.001, "tp_lo": 2.0})
    with pytest.raises(procedure.BadInput, match="missing reading: tp_hi"):
        procedure.measure({name: value for name, value in good.items() if name != "tp_hi"})


def test_ci_621620f_top_tt_taps_pass():
    done = run(CASES / "ci_621620f_top_tt_taps.txt")
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert figures["gain"] == pytest.approx(1.000006, abs=2e-6)
    assert figures["offset_mv"] == pytest.approx(-0.2565, abs=0.001)
    assert figures["inl_mv"] == pytest.approx(0.0024, abs=0.001)
    assert done.stdout.splitlines()[-1] == "part: PASS"


def test_tp_lo_settled_below_0v_is_a_reading():
    readings = channel(linear(1.002, 1.0), tp_lo=-20e-6)
    result = procedure.measure(readings)
    assert result.gain == pytest.approx(1.002, abs=1e-6)
    assert result.offset_mv == pytest.approx(1.0, abs=1e-3)
    assert result.passed
    done = run(CASES / "taps_tp_lo_below_0v.txt")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == "part: PASS"


def test_wrong_forced_level_is_a_tester_fault():
    done = run(CASES / "taps_tp_hi_wrong.txt")
    assert done.returncode == 3
    assert "tester fault, part not graded" in done.stderr
    assert "tp_hi = 1.5 V" in done.stderr
    assert "part:" not in done.stdout


@pytest.mark.parametrize("name, level, graded", [
    ("tp_hi", 2.019, True), ("tp_hi", 2.021, False), ("tp_hi", 1.981, True),
    ("tp_hi", 1.979, False), ("tp_lo", 0.019, True), ("tp_lo", 0.021, False),
    ("tp_lo", -0.019, True), ("tp_lo", -0.021, False)])
def test_forced_level_window(name, level, graded):
    levels = {"tp_hi": 2.0, "tp_lo": 0.0} | {name: level}
    readings = channel(linear(1.0, 0.0), **levels)
    if graded:
        assert procedure.measure(readings).passed
    else:
        with pytest.raises(procedure.TesterFault, match=name):
            procedure.measure(readings)


def test_a_failing_part_on_a_good_tester_is_graded():
    # a wrong level must not mask or stand in for a failing part: same readings, two verdicts
    readings = channel(linear(1.02, 0.0))
    assert rules(procedure.measure(readings)) == ["gain"]
    with pytest.raises(procedure.TesterFault):
        procedure.measure(readings | {"tp_lo": 0.5})
