"""dcosim: the command runner's trouble lines, the threshold-crossing finder, the time-point
count and the deck that run_deck builds."""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dcosim  # noqa: E402
import guided_op  # noqa: E402

NS = 1e-9


def test_a_trouble_line_fails_the_run_whatever_its_exit(tmp_path):
    checks = (dcosim.COSIM_TROUBLE, dcosim.STOPPED)
    lines = ["Instance: actrl   Message: XSPICE time is behind vtime:",
             "Error: time reversal (1.3e-06->1.2e-06) in Icarus Shim VPI!",
             "doAnalyses: TRAN:  Timestep too small; time = 1.44e-06, timestep = 1.25e-19",
             "Error: measure  dly7  trig(TRIG) : out of interval"]
    for line in lines:
        with pytest.raises(dcosim.BenchError, match=re.escape(line)):
            dcosim.run(["sh", "-c", f"echo fine; echo '{line}'; exit 0"], tmp_path, "l.log",
                       checks)
    assert dcosim.run(["sh", "-c", "echo err_mv = 1.7"], tmp_path, "l.log", checks) \
        == "err_mv = 1.7\n"
    with pytest.raises(dcosim.BenchError, match="exited 3"):
        dcosim.run(["sh", "-c", "exit 3"], tmp_path, "l.log", checks)


def test_crossings_of_a_known_trace():
    # 0 -> 2 V over 10..20 ns, back to 0 over 30..40 ns: 0.5 V is crossed at 12.5 ns rising
    # and 37.5 ns falling
    times = [0, 10 * NS, 20 * NS, 30 * NS, 40 * NS]
    trace = [0.0, 0.0, 2.0, 2.0, 0.0]
    found = dcosim.crossings(times, trace, 0.5)
    assert [(round(t / NS, 9), sense, k) for t, sense, k in found] == [(12.5, 1, 2),
                                                                       (37.5, -1, 4)]
    # a level never reached gives nothing; a flat trace gives nothing
    assert dcosim.crossings(times, trace, 2.5) == []
    assert dcosim.crossings(times, [1.0] * 5, 0.5) == []


def test_cross_interpolates_within_the_segment():
    times = [0.0, 10.0]
    assert dcosim.cross(times, [0.0, 4.0], 1, 1.0) == pytest.approx(2.5)
    assert dcosim.cross(times, [4.0, 0.0], 1, 1.0) == pytest.approx(7.5)


def test_time_points_of_a_log():
    log = "Initial Transient Solution\nNo. of Data Rows : 36657\nerr_mv = 1.2\n"
    assert dcosim.time_points(log) == 36657
    for bad in ("", log + "No. of Data Rows : 12\n", log.replace("36657", "many")):
        with pytest.raises(dcosim.BenchError):
            dcosim.time_points(bad)


def test_read_record_of_known_columns(tmp_path):
    path = tmp_path / "r.txt"
    path.write_text("# a note\n time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    record = dcosim.read_record(path, ["v(a)", "v(b)"])
    assert record == {"time": [0.0, 1e-9], "v(a)": [1.0, 3.0], "v(b)": [2.0, 4.0]}
    with pytest.raises(dcosim.BenchError, match="header"):
        dcosim.read_record(path, ["v(b)", "v(a)"])
    with pytest.raises(dcosim.BenchError, match="missing"):
        dcosim.read_record(tmp_path / "none.txt", ["v(a)", "v(b)"])


def test_run_deck_inlines_after_the_netlist_and_refuses_a_missing_drawn_cell(tmp_path,
                                                                            monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "beryl_ota.sp").write_text(".subckt beryl_ota a b\n.ends\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.include cells/beryl_ota.sp\nx1 a b beryl_ota\n"
                    ".control\ntran 1n 2n\n.endc\n.end\n")
    config = tmp_path / "c.toml"
    config.write_text('[[cell]]\nname = "beryl_ota"\nlayout = "x.gds"\n')
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    with_ota = tmp_path / "with.spice"
    with_ota.write_text(".subckt beryl_ota a b\nr1 a b 1\n.ends\n")
    without = tmp_path / "without.spice"
    without.write_text(".subckt beryl_sw a b\n.ends\n")
    seen = {}

    def fake_run_cosim(folder, name, text, sources):
        seen.update(name=name, text=text, sources=sources)
        return "log", 1.0

    real_inline = guided_op.inline
    monkeypatch.setattr(guided_op, "inline", lambda p, n: real_inline(p, n, config))
    monkeypatch.setattr(dcosim, "run_cosim", fake_run_cosim)
    assert dcosim.run_deck(deck, "b", tmp_path, header, with_ota, ["c"], ["r"]) == ("log", 1.0)
    lines = seen["text"].splitlines()
    assert lines[:3] == ["title", f".include {header}", f".include {with_ota}"]
    assert lines.index(".control") > lines.index("x1 a b beryl_ota")
    assert seen["sources"] == {"b_clock.txt": ["c"], "b_requests.txt": ["r"]}
    with pytest.raises(guided_op.RunError, match="beryl_ota"):
        dcosim.run_deck(deck, "b", tmp_path, header, without, ["c"], ["r"])
