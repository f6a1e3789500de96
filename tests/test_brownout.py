"""brownout: its timeline, its d_source files and its figures from ready, ok and out."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import brownout  # noqa: E402
import dcosim  # noqa: E402
import gen_ramps  # noqa: E402

US = 1e-6
NS = 1e-9
SHIFT = 0.1155  # us, the bridge's delay and half its edge
TIMES = {"treset": 0.5 * US, "tdip": 2.0 * US, "tedge": 0.5 * US, "tlow": 3.0 * US,
         "vlow": 2.0, "tstop": 10.0 * US}
DECK = """a deck
.param treset=0.5u tdip=2u tedge=0.5u
.param tlow=3u vlow=2.0 tstop=10u cpad=10p
vvdda vdda_s 0 pwl(0 0 {tdip} {vdd})
"""


def synthetic(ready_at=((1.505, 2.775), (8.205, 99)), ok_at=((1.005, 2.605), (4.005, 99)),
              spikes=()):
    """Record every 10 ns over 10 us, ready_s and ok at 1.2 V over the given spans (us, each
    edge half-way between two samples), ain0 at 1.6 V, out 0.2 mV above it plus (t_us, mV)
    spikes, vdda 3.3 V with the timeline's dip."""
    times = [round(0.01 * k, 6) for k in range(1001)]
    high = lambda spans, t: any(a < t < b for a, b in spans)
    record = {"time": [t * US for t in times]}
    record["v(ready_s)"] = [1.2 if high(ready_at, t) else 0.0 for t in times]
    record["v(ok)"] = [1.2 if high(ok_at, t) else 0.0 for t in times]
    record["v(ain0)"] = [1.6] * len(times)
    spike = dict((round(t, 6), mv) for t, mv in spikes)
    record["v(out)"] = [1.6002 + spike.get(t, 0.0) * 1e-3 for t in times]
    record["v(vdda)"] = [3.3 if t < 2.0 or t >= 5.5 else 2.0 for t in times]
    return record


def figures(record, times_of=TIMES):
    return brownout.brownout_figures(record, times_of, 1.2)


def test_known_figures():
    # ok crosses at 2.605 us, and the bridge passes it at the next sample, 2.61 us; ready_s
    # crosses at 2.775 us, so the controller's ready fell at 2.6595 us, 2.475 tck after the
    # seen ok. ready rose again at 8.205 - 0.1155 us, with vdda back at 6 us
    result = figures(synthetic())
    assert result["ready_fall_tck"] == pytest.approx(2.475, abs=1e-6)
    assert result["ok_seen_ns"] == pytest.approx(5.0, abs=1e-6)
    assert result["ok_fall_us"] == pytest.approx(0.605, abs=1e-6)
    assert result["ok_fall_vdda_v"] == pytest.approx(2.0, abs=1e-9)
    assert result["ready_count"] == 2
    assert result["ready_back_us"] == pytest.approx(8.205 - SHIFT - 6.0, abs=1e-6)
    assert result["ready_err_mv"] == pytest.approx(0.2, abs=1e-6)


def test_late_ready_fall_reads_in_clock_periods():
    # ready_s falls at 2.805 us: 2.6895 us at the register, 3.975 tck after ok was seen
    result = figures(synthetic(ready_at=((1.505, 2.805), (8.205, 99))))
    assert result["ready_fall_tck"] == pytest.approx(3.975, abs=1e-6)


def test_error_counts_only_while_the_register_holds_ready():
    # ready_s falls at 2.775 us, the register at 2.6595 us: a spike at 2.7 us is after it;
    # ready_s rises at 8.205 us, the register at 8.0895 us: a spike at 8.15 us is inside
    record = synthetic(spikes=[(2.7, 40.0), (8.15, 3.0), (0.5, 90.0)])
    assert figures(record)["ready_err_mv"] == pytest.approx(3.2, abs=1e-6)
    record = synthetic(spikes=[(2.65, 4.0), (8.05, 60.0)])
    assert figures(record)["ready_err_mv"] == pytest.approx(4.2, abs=1e-6)


@pytest.mark.parametrize("first, second", [(4.5, -2.0), (-2.0, 4.5), (-4.5, 2.0)])
def test_worst_error_in_either_order_and_sign(first, second):
    record = synthetic(spikes=[(2.0, first), (9.0, second)])
    worst = max(abs(first + 0.2), abs(second + 0.2))
    assert figures(record)["ready_err_mv"] == pytest.approx(worst, abs=1e-6)


def test_ready_low_at_the_end_gives_the_whole_window_negative():
    result = figures(synthetic(ready_at=((1.505, 2.775), (8.205, 9.505))))
    assert result["ready_count"] == 2
    assert result["ready_back_us"] == pytest.approx(-(10.0 - 6.0), abs=1e-6)


def test_ready_back_during_the_dip_is_negative():
    result = figures(synthetic(ready_at=((1.505, 2.775), (4.205, 99))))
    assert result["ready_back_us"] == pytest.approx(4.205 - SHIFT - 6.0, abs=1e-6)


def test_extra_rises_are_counted():
    result = figures(synthetic(ready_at=((1.505, 2.775), (4.205, 4.505), (8.205, 99))))
    assert result["ready_count"] == 3


def test_ok_or_ready_that_never_falls_fails():
    with pytest.raises(brownout.BenchError, match="ok never fell"):
        figures(synthetic(ok_at=((1.005, 99),)))
    with pytest.raises(brownout.BenchError, match="ready never fell"):
        figures(synthetic(ready_at=((1.505, 99),)))
    with pytest.raises(brownout.BenchError, match="ready never fell"):
        figures(synthetic(ready_at=((1.505, 1.905),)))


def test_record_short_of_the_stop_fails():
    record = synthetic()
    for name in record:
        record[name] = record[name][:-30]
    with pytest.raises(brownout.BenchError, match="stops"):
        figures(record)


def test_missing_or_garbled_record_fails(tmp_path):
    record = synthetic()
    names = ["time"] + brownout.COLUMNS
    rows = [" ".join(names)] + [" ".join(f"{record[n][k]:.9e}" for n in names)
                                 for k in range(len(record["time"]))]
    text = "\n".join(rows) + "\n"
    (tmp_path / "r.txt").write_text(text)
    back = dcosim.read_record(tmp_path / "r.txt", brownout.COLUMNS)
    assert figures(back)["ready_count"] == 2
    with pytest.raises(brownout.BenchError, match="missing"):
        dcosim.read_record(tmp_path / "none.txt", brownout.COLUMNS)
    for garbled in (text.replace("v(ok)", "v(okb)", 1), text.replace("1.600200000e+00", "x", 1),
                    "\n".join(rows[:5] + [rows[5].rsplit(None, 1)[0]] + rows[6:])):
        (tmp_path / "g.txt").write_text(garbled)
        with pytest.raises(brownout.BenchError):
            dcosim.read_record(tmp_path / "g.txt", brownout.COLUMNS)


def test_numbers_with_suffixes():
    assert brownout.number("12u") == pytest.approx(12e-6)
    assert brownout.number("2.0") == 2.0
    assert brownout.number("1.5meg") == pytest.approx(1.5e6)
    assert brownout.number("20n") == pytest.approx(20e-9)
    assert brownout.number("3e-6") == pytest.approx(3e-6)
    for bad in ("12x", "", "u", "1..2"):
        with pytest.raises(brownout.BenchError):
            brownout.number(bad)


def test_timeline_known_and_garbled():
    assert brownout.timeline(DECK) == pytest.approx(TIMES)
    with pytest.raises(brownout.BenchError, match="tstop"):
        brownout.timeline(DECK.replace(" tstop=10u", ""))
    with pytest.raises(brownout.BenchError, match="twice"):
        brownout.timeline(DECK + ".param tdip=3u\n")
    with pytest.raises(brownout.BenchError, match="not a number"):
        brownout.timeline(DECK.replace("tlow=3u", "tlow=3q"))
    with pytest.raises(brownout.BenchError, match="back before the stop"):
        brownout.timeline(DECK.replace("tstop=10u", "tstop=6u"))
    with pytest.raises(brownout.BenchError, match="after the reset"):
        brownout.timeline(DECK.replace("treset=0.5u", "treset=2.5u"))


def test_the_deck_gives_its_timeline():
    times_of = brownout.timeline(brownout.DECK.read_text())
    assert times_of["vlow"] == 2.0
    assert times_of["tlow"] == pytest.approx(20 * US)
    assert times_of["tedge"] == pytest.approx(1 * US)


def test_the_deck_marks_the_power_up_edges():
    # pd falls and en rises at the RTL's edges after the reset release, as in top
    text = brownout.DECK.read_text()
    mark = re.search(r"^vmark mark 0 pwl\((.*)\)$", text, re.M).group(1)
    offsets = [float(x) for x in re.findall(r"\{treset \+ ([\d.]+)u\}", mark)]
    edge = lambda n: brownout.FIRST_EDGE / US + (n - 1) * gen_ramps.TCK
    pd_edge, en_edge = (edge(n) for n in gen_ramps.POWER_OUTPUT_EDGES)
    bridge = gen_ramps.COSIM_DELAY / 1000 - gen_ramps.BRIDGE_LEAD
    assert offsets == pytest.approx([pd_edge + gen_ramps.TCK / 4, pd_edge + bridge,
                                     en_edge + bridge])
    assert brownout.DELAY == pytest.approx(gen_ramps.COSIM_DELAY * NS)
    assert "delay=113n" in text


def test_clock_and_request_lines():
    clock, requests = brownout.sources(0.5 * US, 1.0 * US)
    rises = [float(line.split()[0]) for line in clock if line.endswith("1s")]
    falls = [float(line.split()[0]) for line in clock if line.endswith("0s")]
    assert rises[0] == pytest.approx(0.51 * US)
    assert len(rises) == 25
    assert rises[1] - rises[0] == pytest.approx(20 * NS)
    assert falls[1] - rises[0] == pytest.approx(10 * NS)
    assert requests == ["0.000000000e+00 0s 0s 0s 0s 0s 1s 0s",
                        "5.000000000e-07 1s 0s 0s 0s 0s 1s 0s"]
