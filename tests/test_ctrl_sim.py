import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ctrl_sim  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "ctrl_gate_record.txt"
NS = 1e-9
# one sample a cycle, 1 ns before each edge, over the case's 2 us
SAMPLES = [(19 + 20 * k) * NS for k in range(100)]


def count(make_ns, break_ns, path=CASE):
    record = ctrl_sim.read_record(path)
    return ctrl_sim.record_mismatches(record, 3.3, 1.2, SAMPLES, make_ns * NS, break_ns * NS)


def test_case_record_has_known_count():
    # make 250 ns late: 7, break 130 ns late: 3, gate on uncommanded: 3, sel moves away: 7
    assert count(100, 70) == 20


def test_allowances_swapped_or_halved_move_the_count():
    # swapped: make 9, break 1, uncommanded 3, sel 5
    assert count(70, 100) == 18
    # halved: the two 60 ns makes count one sample each too
    assert count(50, 35) == 10 + 5 + 3 + 9 + 2


def trace(points, end=400):
    """Times and 0/1 values of a trace that changes at the given ns."""
    times, values, level = [0.0], [0], 0
    for t in points:
        level = 1 - level
        times.append(t * NS)
        values.append(level)
    times.append(end * NS)
    values.append(level)
    return times, values


def gate_count(command_at, gate_at, make_ns, break_ns):
    times = sorted({0.0, 400 * NS} | {t * NS for t in command_at + gate_at})
    ct, cv = trace(command_at)
    gt, gv = trace(gate_at)
    command = [ctrl_sim.at(ct, cv, t) for t in times]
    gate = [ctrl_sim.at(gt, gv, t) for t in times]
    samples = [(10 + 20 * k) * NS for k in range(20)]
    return ctrl_sim.gate_mismatches(times, command, gate, samples, make_ns * NS, break_ns * NS)


def test_make_lag_is_excused_by_the_make_allowance_alone():
    # command rises at 100 ns, gate at 180 ns: samples 10, 30, 50 and 70 ns after disagree
    assert gate_count([100], [180], 100, 10) == 0
    assert gate_count([100], [180], 40, 10) == 2
    assert gate_count([100], [180], 10, 100) == 3


def test_break_lag_is_excused_by_the_break_allowance_alone():
    # command falls at 200 ns after a make, gate follows at 280 ns
    assert gate_count([100, 200], [150, 280], 100, 100) == 0
    assert gate_count([100, 200], [150, 280], 100, 40) == 2
    assert gate_count([100, 200], [150, 280], 1000, 10) == 3
    assert gate_count([100, 200], [150, 280], 10, 10) == 1 + 3


def test_gate_on_without_command_counts():
    assert gate_count([], [100, 160], 1000, 1000) == 3


def test_decode_needs_every_term():
    volts = {"v(xsw3.gn)": [0.0] * 6, "v(ready_s)": [0.0] * 6, "time": list(range(6))}
    # sel = 3, then sel = 7, sel = 2, tm, pd, en low
    volts["v(sel0_s)"] = [1.2, 1.2, 0.0, 1.2, 1.2, 1.2]
    volts["v(sel1_s)"] = [1.2, 1.2, 1.2, 1.2, 1.2, 1.2]
    volts["v(sel2_s)"] = [0.0, 1.2, 0.0, 0.0, 0.0, 0.0]
    volts["v(tm_s)"] = [0.0, 0.0, 0.0, 1.2, 0.0, 0.0]
    volts["v(pd_s)"] = [0.0, 0.0, 0.0, 0.0, 1.2, 0.0]
    volts["v(en_s)"] = [1.2, 1.2, 1.2, 1.2, 1.2, 0.0]
    assert ctrl_sim.commanded(volts, 1.2) == [1, 0, 0, 0, 0, 0]


def test_requests_map_to_the_vector_msb_first():
    lines, clock = ctrl_sim.source_lines(
        [(0, dict(rst_n=0, ok=0, sel=0, tm=0, en=0, pd=1)), (3, dict(rst_n=1, sel=6, en=1))], 2)
    assert lines[0] == "0.000000e+00 0s 0s 0s 0s 0s 0s 0s 1s"
    assert lines[1] == "7.500000e-08 1s 0s 1s 1s 0s 0s 1s 1s"
    assert clock == ["0.000000e+00 0s", "1.000000e-08 1s", "2.000000e-08 0s",
                     "3.000000e-08 1s", "4.000000e-08 0s", "5.000000e-08 1s", "6.000000e-08 0s"]
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.source_lines([(0, dict(rst_n=0, ok=0, sel=0))], 2)


def test_figure_lines():
    assert ctrl_sim.figure("cover: x\nfailures = 12\n", "failures") == 12
    for text in ("failures: 12\n", "failures = 1\nfailures = 2\n", "failures = x\n",
                 "failures = -1\n", ""):
        with pytest.raises(ctrl_sim.BenchError):
            ctrl_sim.figure(text, "failures")


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(ctrl_sim.BenchError, match="missing"):
        ctrl_sim.read_record(tmp_path / "gate.txt")
    text = CASE.read_text()
    rows = text.splitlines()
    garbled = {
        "cell": text.replace("1.5000000000e+00", "nonsense", 1),
        "columns": "\n".join(rows[:3] + [rows[3].rsplit(None, 1)[0]] + rows[4:]),
        "header": "\n".join(rows[1:]),
        "probe": text.replace("v(xsw3.gn)", "v(xsw2.gn)", 1),
        "order": "\n".join(rows[:2] + [rows[3], rows[2]] + rows[4:]),
        "empty": rows[0] + "\n",
    }
    for name, body in garbled.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(body)
        with pytest.raises(ctrl_sim.BenchError):
            ctrl_sim.read_record(path)


def test_samples_outside_the_record_fail():
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.record_mismatches(ctrl_sim.read_record(CASE), 3.3, 1.2, [2500 * NS])
