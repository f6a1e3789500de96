"""top with the controller in the loop: its timeline, its d_source files and its ready figures."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gen_ramps  # noqa: E402
import top_cosim  # noqa: E402

Segment = gen_ramps.Segment
US = 1e-6
COLUMNS = ["v(ready_s)", "v(out)", "v(ain0)", "v(ain1)"]
# two segments: ch0 asked at 0, ramp 5-8 us; ch1 asked at 10 us, ramp 13-16 us; stop 17 us
SEGMENTS = [Segment(0, 0.0, 5.0, 8.0, "v(ain0)"), Segment(1, 10.0, 13.0, 16.0, "v(ain1)")]
STOP = 17.0


def synthetic(ready_at, spikes=()):
    """Record every 0.1 us: ready high over the given spans (us), out 1 mV over ain0 and
    2 mV over ain1 everywhere, plus (t_us, probe, mV) spikes of out against one probe."""
    times = [round(0.1 * k, 6) for k in range(int(STOP * 10) + 1)]
    record = {"time": [t * US for t in times]}
    record["v(ready_s)"] = [1.2 if any(a <= t < b for a, b in ready_at) else 0.0 for t in times]
    record["v(ain0)"] = [0.5] * len(times)
    record["v(ain1)"] = [0.4] * len(times)
    record["v(out)"] = []
    for t in times:
        out = 0.501 if t < 10.2 else 0.402
        for at, probe, mv in spikes:
            if abs(t - at) < 1e-6:
                out = (0.5 if probe == "v(ain0)" else 0.4) + mv * 1e-3
        record["v(out)"].append(out)
    return record


def figures(record):
    return top_cosim.ready_figures(record, SEGMENTS, STOP, 1.2)


def test_known_ready_figures():
    # ready 3.1-10.2 us and 12.1-17 us; the rises fall half-way: 3.05 and 12.05 us.
    # a 3 mV spike at 4 us counts, a 50 mV one at 2 us (ready low) does not, and at 10.1 us,
    # ready still high from ch0, out is judged against ain0 (0.5 mV), not ain1 (100.5 mV)
    record = synthetic([(3.1, 10.2), (12.1, 99)],
                       [(4.0, "v(ain0)", 3.0), (2.0, "v(ain0)", 50.0), (10.1, "v(ain0)", 0.5)])
    result = figures(record)
    assert result["ready_err_mv"] == pytest.approx(3.0, abs=1e-6)
    assert result["ready_count"] == 2
    assert result["ready_margin_us"] == pytest.approx(13.0 - 12.05, abs=1e-6)


def test_error_in_the_next_segment_is_judged_against_its_channel():
    record = synthetic([(3.1, 10.1), (12.1, 99)], [(14.0, "v(ain1)", 4.5)])
    assert figures(record)["ready_err_mv"] == pytest.approx(4.5, abs=1e-6)


def test_late_ready_gives_a_negative_margin():
    record = synthetic([(3.1, 10.1), (13.6, 99)])
    assert figures(record)["ready_margin_us"] == pytest.approx(13.0 - 13.55, abs=1e-6)


def test_missing_ready_shows_in_count_and_margin():
    # ch1's ready never rises: one rise, and ch1's margin is its whole window, 13 - 17 us
    result = figures(synthetic([(3.1, 10.1)]))
    assert result["ready_count"] == 1
    assert result["ready_margin_us"] == pytest.approx(-4.0, abs=1e-6)
    # ready that never falls at the request is no new rise either
    result = figures(synthetic([(3.1, 99)]))
    assert result["ready_count"] == 1
    assert result["ready_margin_us"] == pytest.approx(-4.0, abs=1e-6)


def test_falling_edges_are_not_rises():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert top_cosim.rises(times, [0, 1.2, 1.2, 0, 0], 0.6) == [0.5]
    assert top_cosim.rises(times, [1.2, 0, 0, 1.2, 1.2], 0.6) == [2.5]


def test_ready_never_high_fails():
    with pytest.raises(top_cosim.BenchError, match="never high"):
        figures(synthetic([]))


def test_record_short_of_the_stop_fails():
    record = synthetic([(3.1, 10.1), (12.1, 99)])
    for name in record:
        record[name] = record[name][:-20]
    with pytest.raises(top_cosim.BenchError, match="stops"):
        figures(record)


def write(path, record, columns=COLUMNS):
    names = ["time"] + columns
    rows = [" ".join(names)]
    rows += [" ".join(f"{record[n][k]:.9e}" for n in names) for k in range(len(record["time"]))]
    path.write_text("\n".join(rows) + "\n")


def test_record_round_trip(tmp_path):
    record = synthetic([(3.1, 10.1), (12.1, 99)], [(4.0, "v(ain0)", 3.0)])
    write(tmp_path / "r.txt", record)
    back = top_cosim.read_record(tmp_path / "r.txt", COLUMNS)
    assert figures(back)["ready_err_mv"] == pytest.approx(3.0, abs=1e-6)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(top_cosim.BenchError, match="missing"):
        top_cosim.read_record(tmp_path / "none.txt", COLUMNS)
    write(tmp_path / "r.txt", synthetic([(3.1, 10.1)]))
    text = (tmp_path / "r.txt").read_text()
    rows = text.splitlines()
    garbled = {
        "cell": text.replace("1.200000000e+00", "nonsense", 1),
        "columns": "\n".join(rows[:3] + [rows[3].rsplit(None, 1)[0]] + rows[4:]),
        "header": "\n".join(rows[1:]),
        "probe": text.replace("v(ain1)", "v(ain2)", 1),
        "order": "\n".join(rows[:2] + [rows[3], rows[2]] + rows[4:]),
        "empty": rows[0] + "\n",
        "blank": "",
    }
    for name, body in garbled.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(body)
        with pytest.raises(top_cosim.BenchError):
            top_cosim.read_record(path, COLUMNS)


def test_deck_figures_each_once_and_numeric():
    text = "err_mv = 1.71\nmeas  =  2\nlag_mv = 1.68\n"
    assert top_cosim.deck_figures(text, ["err_mv", "lag_mv"]) == {"err_mv": 1.71, "lag_mv": 1.68}
    for bad in ("lag_mv = 1.68\n", "err_mv = 1.71\nerr_mv = 1.7\nlag_mv = 1\n",
                "err_mv = nan_x\nlag_mv = 1\n", "err_mv: 1.71\nlag_mv = 1\n"):
        with pytest.raises(top_cosim.BenchError):
            top_cosim.deck_figures(bad, ["err_mv", "lag_mv"])


def test_deck_prints_what_the_runner_reads():
    deck = gen_ramps.deck()
    echoed = re.findall(r"^echo (\w+) = ", deck, re.M)
    assert echoed == top_cosim.DECK_FIGURES
    assert f"wrdata {gen_ramps.READY_RECORD} " + " ".join(gen_ramps.READY_COLUMNS) in deck
    # every figure is echoed after the check that quits on a failed measure
    assert deck.index("quit 1") < deck.index("echo err_ch0_mv")
    assert deck.count("meas tran") + 1 == deck.count("let failed = failed + 1")


# ---- the timeline against the controller's timing ----------------------------------------

def ready_time(request):
    """When ready reaches vddc at the macro after a request: edge 102, clock to out, edge."""
    edge = request + gen_ramps.FIRST_EDGE + (gen_ramps.READY_EDGE - 1) * gen_ramps.TCK
    return edge + gen_ramps.COSIM_DELAY / 1000 + gen_ramps.CONTROL_EDGE


def test_rtl_parameters_match_the_timeline():
    rtl = (ROOT / "rtl" / "beryl_ctrl.sv").read_text()
    found = dict(re.findall(r"parameter int (\w+)_TCK = (\d+)", rtl))
    assert found == {"BREAK": str(gen_ramps.BREAK_TCK), "SETTLE": str(gen_ramps.SETTLE_TCK),
                     "WAKE": str(gen_ramps.WAKE_TCK)}
    assert gen_ramps.READY_EDGE == 102


def test_every_ramp_is_full_and_starts_once_ready():
    segments = gen_ramps.top_segments()
    assert [s.k for s in segments] == list(range(13))
    for s in segments[1:]:
        assert s.start - ready_time(s.request) >= 0.1
    for s in segments[:9]:
        assert s.end - s.start >= 34.0
        assert gen_ramps.top_input(segments, s.k, 0.5)[-4:-2] == [(s.start, 0.15), (s.end, 1.6)]
    for a, b in zip(segments, segments[1:]):
        assert b.request > a.end
    # ch0: the wake timer after ok, with OK_TCK allowed for ok, then the ramp
    power_ready = gen_ramps.RESET + gen_ramps.FIRST_EDGE + (
        2 + 1 + gen_ramps.BREAK_TCK + gen_ramps.OK_TCK + 2 + gen_ramps.WAKE_TCK) * gen_ramps.TCK
    assert segments[0].start > power_ready + gen_ramps.COSIM_DELAY / 1000


def test_bursts_run_to_ready_and_stop_before_the_next_request():
    segments = gen_ramps.top_segments()
    bursts = gen_ramps.bursts(segments)
    assert bursts[0] == (gen_ramps.RESET, gen_ramps.POWER_TCK)
    for (start, cycles), s in zip(bursts[1:], segments[1:]):
        assert start == s.request
        assert cycles > gen_ramps.READY_EDGE
        assert start + gen_ramps.FIRST_EDGE + cycles * gen_ramps.TCK < s.start
    ends = [start + gen_ramps.FIRST_EDGE + cycles * gen_ramps.TCK for start, cycles in bursts]
    assert all(end < s.request for end, s in zip(ends, segments[1:]))


def test_clock_and_requests_files():
    segments = gen_ramps.top_segments()
    clock, requests = gen_ramps.top_sources(segments)
    times = [float(line.split()[0]) for line in clock]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert len(clock) == 1 + 2 * sum(c for _, c in gen_ramps.bursts(segments))
    assert clock[1] == "1.210000000e-06 1s" and clock[2] == "1.220000000e-06 0s"
    # rst_n, sel[2:0] msb first, tm, en, pd: reset, ch0, then ch6 (sel 110) and tap 3 (tm, sel 2)
    assert requests[0] == "0.000000000e+00 0s 0s 0s 0s 0s 1s 0s"
    assert requests[1] == "1.200000000e-06 1s 0s 0s 0s 0s 1s 0s"
    assert requests[7].split()[1:] == ["1s", "1s", "1s", "0s", "0s", "1s", "0s"]
    assert requests[12].split()[1:] == ["1s", "0s", "1s", "0s", "1s", "1s", "0s"]
    assert float(requests[7].split()[0]) == pytest.approx(segments[6].request * US)


def test_output_edges_that_lie_within_a_step_are_split_by_a_time_point():
    """d_cosim hands on one change a port per analog step: en falling (edge 1), sel moving
    (edge 5) and en rising (edge 6) of each request, pd falling (edge 7) and en rising (edge 8)
    at power-up, each in a step of its own; ready (edge 102) comes alone."""
    assert gen_ramps.COSIM_DELAY / 1000 > gen_ramps.MAX_STEP
    segments = gen_ramps.top_segments()
    marks = gen_ramps.output_marks(segments)
    edge = lambda start, n: start + gen_ramps.FIRST_EDGE + (n - 1) * gen_ramps.TCK
    groups = [(gen_ramps.RESET, [7, 8])] + [(s.request, [1, 5, 6]) for s in segments[1:]]
    assert len(gen_ramps.output_edges(segments)) == 2 + 4 * (len(segments) - 1)
    for start, edges in groups:
        for a, b in zip(edges, edges[1:]):
            between = [m for m in marks if edge(start, a) < m < edge(start, b)]
            assert len(between) == 1
        # and a time point just before each of these reaches its bridge
        for n in edges:
            bridge = edge(start, n) + gen_ramps.COSIM_DELAY / 1000
            assert min(abs(bridge - gen_ramps.BRIDGE_LEAD - m) for m in marks) < 1e-6
    # no mark and no output at a bridge lands on a clock edge
    clock = [round(float(line.split()[0]) * 1e6, 6)
             for line in gen_ramps.top_sources(segments)[0]]
    bridges = [t + gen_ramps.COSIM_DELAY / 1000 for t in gen_ramps.output_edges(segments)]
    for t in marks + bridges:
        assert min(abs(t - c) for c in clock) >= 0.001
