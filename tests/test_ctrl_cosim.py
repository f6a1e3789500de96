"""ctrl_cosim: its requests, the gates' commands from the pins, and its figures from
synthetic records of pins that step and gates that ramp at known times."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ctrl_cosim  # noqa: E402
import dcosim  # noqa: E402
import guided_op  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "ctrl_gate_record.txt"
NS = 1e-9
VDD, VDDC = 3.3, 1.2
RAMP = 2.0      # ns, every gate edge of the synthetic records
MAKE, BREAK = 50, 3   # ns from a pin's change to the start of a gate's ramp

# pins at each change, ns: every channel code, then every code in test mode (each tap twice),
# then off
SCENARIO = ([(0, dict(sel=0, en=0, tm=0, pd=0)), (200, dict(en=1))]
            + [(200 + 200 * k, dict(sel=k)) for k in range(1, 8)]
            + [(1800, dict(tm=1, sel=0))]
            + [(1800 + 200 * k, dict(sel=k)) for k in range(1, 8)]
            + [(3400, dict(en=0)), (3600, dict(tm=0)), (3800, dict(pd=1))])
END = 4000


def synthetic(scenario=SCENARIO, lags=None, grid=None, end=END):
    """A record as the bench writes it, of pins that step over 1 ns at each change and of
    gates that ramp over RAMP ns, MAKE or BREAK ns after it; lags = {(gate, change time):
    ns} moves single ramps. Sampled at every breakpoint (and every grid ns), so that the
    crossings interpolate exactly."""
    lags = lags or {}
    state, pins, gates = {}, {n: [] for n in ctrl_cosim.PINS}, {g: [] for g in ctrl_cosim.GATES}
    before = None
    for t, change in scenario:
        state.update(change)
        bits = dict(sel0=state["sel"] & 1, sel1=state["sel"] >> 1 & 1,
                    sel2=state["sel"] >> 2 & 1, en=state["en"], tm=state["tm"], pd=state["pd"],
                    ready=0)
        command = ctrl_cosim.decode(state["sel"], state["en"], state["tm"], state["pd"])
        for name, bit in bits.items():
            if not pins[name]:
                pins[name].append((0.0, bit * VDDC))
            elif pins[name][-1][1] != bit * VDDC:
                pins[name] += [(t, pins[name][-1][1]), (t + 1.0, bit * VDDC)]
        for gate, value in command.items():
            if before is None:
                gates[gate].append((0.0, value * VDD))
            elif before[gate] != value:
                lag = lags.get((gate, t), MAKE if value else BREAK)
                gates[gate] += [(t + lag, (1 - value) * VDD), (t + lag + RAMP, value * VDD)]
        before = command
    times = sorted({p for trace in (*pins.values(), *gates.values()) for p, _ in trace}
                   | {0.0, float(end)} | set(map(float, range(0, end, grid) if grid else [])))
    record = {"time": [t * NS for t in times]}
    for probe, trace in ([(f"v({n}_s)", pins[n]) for n in ctrl_cosim.PINS]
                         + list(zip(ctrl_cosim.GATE_PROBES, gates.values()))):
        record[probe] = [level(trace, t) for t in times]
    return record


def level(trace, t):
    """A piecewise-linear trace at t, flat outside its points."""
    if t <= trace[0][0]:
        return trace[0][1]
    for (t0, v0), (t1, v1) in zip(trace, trace[1:]):
        if t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return trace[-1][1]


def judge(record, start=100, make=70.0, brk=4.5):
    return ctrl_cosim.judge(record, VDD, VDDC, start * NS, make * NS, brk * NS)


# a pin crosses vddc/2 0.5 ns after its change; a gate's vdda/2 is half its ramp in, and
# OFF_V is reached (vdd - OFF_V) / vdd of its falling ramp in
MAKE_SEEN = MAKE + RAMP / 2 - 0.5
BREAK_SEEN = BREAK + RAMP * (VDD - ctrl_cosim.OFF_V) / VDD - 0.5


def test_decode_follows_the_truth_table():
    for sel in range(8):
        on = ctrl_cosim.decode(sel, 1, 0, 0)
        assert [g for g, v in on.items() if v] == [f"on{sel}", "tpark"]
        test = ctrl_cosim.decode(sel, 1, 1, 0)
        assert [g for g, v in test.items() if v] == ["on8", f"tap{sel % 4 + 1}"]
    for en, pd, tm in ((0, 0, 0), (1, 1, 0), (0, 1, 1), (1, 1, 1)):
        off = ctrl_cosim.decode(5, en, tm, pd)
        assert [g for g, v in off.items() if v] == ["park"] + ([] if tm else ["tpark"])


def test_known_delays_and_clean_record():
    result = judge(synthetic())
    assert result["make_ns"] == pytest.approx(MAKE_SEEN, abs=1e-6)
    assert result["break_ns"] == pytest.approx(BREAK_SEEN, abs=1e-6)
    assert result["gate_mismatches"] == 0
    assert result["touch_ns"] == 0
    # every gate made and broken once, the taps twice: 15 + 4 each
    assert (result["makes"], result["breaks"]) == (19, 19)
    # cycles from 100 ns (cycle 4, first whole one 5) to 4000 ns (cycle 199)
    assert result["cycles"] == 194


def test_the_worst_delay_is_picked_in_either_order():
    early = judge(synthetic(lags={("on1", 400): 60, ("tap3", 2200): 5}), make=80)
    late = judge(synthetic(lags={("tap3", 2200): 60, ("on1", 400): 5}), make=80)
    for result in (early, late):
        assert result["make_ns"] == pytest.approx(60 + RAMP / 2 - 0.5, abs=1e-6)
        assert result["gate_mismatches"] == 0
    # on1 broken at 600 ns, tap3 at 2400 ns: the slower of the two, in either order
    early = judge(synthetic(lags={("on1", 600): BREAK + 3, ("tap3", 2400): BREAK + 1}), brk=10)
    late = judge(synthetic(lags={("tap3", 2400): BREAK + 3, ("on1", 600): BREAK + 1}), brk=10)
    for result in (early, late):
        assert result["break_ns"] == pytest.approx(BREAK_SEEN + 3, abs=1e-6)
        assert result["gate_mismatches"] == 0


def test_a_late_make_counts_its_cycles():
    # on5 made at 1200 ns starts its ramp 40 ns late: out of step from 1270.5 ns (cycle 63)
    # to 1291 ns (cycle 64), sampled every ns
    result = judge(synthetic(lags={("on5", 1200): MAKE + 40}, grid=1))
    assert result["gate_mismatches"] == 2
    assert result["make_ns"] == pytest.approx(MAKE_SEEN + 40, abs=1e-6)
    # a make allowance that covers it
    assert judge(synthetic(lags={("on5", 1200): MAKE + 40}, grid=1), make=100)[
        "gate_mismatches"] == 0
    # swapped allowances blame every make of a clean record, from 5 ns to 51 ns after a
    # change at 200 k ns: cycles 10 k - 1 to 10 k + 2
    assert judge(synthetic(grid=1), make=4.5, brk=70)["gate_mismatches"] == 19 * 4


def test_a_late_break_counts_its_cycles():
    # on2 broken at 800 ns stays fully on 30 ns longer: out of step from 805 ns (cycle 39)
    # to its fall through OFF_V at 834.7 ns (cycle 41); on3 makes after it
    result = judge(synthetic(lags={("on2", 800): BREAK + 30}, grid=1))
    assert result["gate_mismatches"] == 3
    assert result["break_ns"] == pytest.approx(BREAK_SEEN + 30, abs=1e-6)
    assert result["touch_ns"] == 0


def test_a_gate_on_without_command_counts_every_cycle():
    # on3 made at code 7 too, as by a decoder whose on3 ignores s2: on7's ramps from 1650 ns
    # and 1803 ns; out of step from 1650.3 ns (cycle 82) to 1804.7 ns (cycle 89)
    record = synthetic(grid=1)
    extra = [(1650, 0), (1650 + RAMP, VDD), (1803, VDD), (1803 + RAMP, 0)]
    probe = "v(xmux.xsw3_gn)"
    record[probe] = [v + level(extra, t / NS) for v, t in zip(record[probe], record["time"])]
    result = judge(record)
    assert result["gate_mismatches"] == 8
    up = 1650 + RAMP * ctrl_cosim.OFF_V / VDD
    down = 1803 + RAMP * (VDD - ctrl_cosim.OFF_V) / VDD
    assert result["touch_ns"] == pytest.approx(down - up, abs=1e-6)


def test_touch_time_of_known_spans_in_both_orders():
    a, b = [(10 * NS, 30 * NS)], [(20 * NS, 50 * NS)]
    assert ctrl_cosim.touch_time([a, b], 0) / NS == pytest.approx(10)
    assert ctrl_cosim.touch_time([b, a], 0) / NS == pytest.approx(10)
    # three at once count once; the start cuts what lies before it
    c = [(0, 60 * NS)]
    assert ctrl_cosim.touch_time([a, b, c], 0) / NS == pytest.approx(40)
    assert ctrl_cosim.touch_time([a, b, c], 25 * NS) / NS == pytest.approx(25)
    assert ctrl_cosim.touch_time([a, [(31 * NS, 40 * NS)]], 0) == 0


def test_overlap_at_a_make_is_measured():
    # at 800 ns on2 breaks and on3 makes: on3 made 10 ns after the change, on2 broken 30 ns
    # after it, so the two are above OFF_V together from 810.3 ns to 831.7 ns
    touch = 830 + RAMP * (VDD - ctrl_cosim.OFF_V) / VDD - (810 + RAMP * ctrl_cosim.OFF_V / VDD)
    result = judge(synthetic(lags={("on3", 800): 10, ("on2", 800): 30}), brk=40)
    assert result["touch_ns"] == pytest.approx(touch, abs=1e-6)
    # the tap bus, with the breaking gate last in the list: tpark and tap1 at 1800 ns
    result = judge(synthetic(lags={("tap1", 1800): 10, ("tpark", 1800): 30}), brk=40)
    assert result["touch_ns"] == pytest.approx(touch, abs=1e-6)
    # on8 with a tap, and park with tpark, are on together in a clean record: two buses
    assert judge(synthetic())["touch_ns"] == 0


def test_spans_of_a_trace():
    times = [0, 10 * NS, 12 * NS, 20 * NS, 22 * NS, 30 * NS]
    values = [0, 0, VDD, VDD, 0, VDD]
    spans = ctrl_cosim.spans(times, values, ctrl_cosim.OFF_V)
    assert len(spans) == 2
    assert spans[0][0] / NS == pytest.approx(10 + 2 * ctrl_cosim.OFF_V / VDD)
    assert spans[0][1] / NS == pytest.approx(20 + 2 * (VDD - ctrl_cosim.OFF_V) / VDD)
    assert spans[1][1] == times[-1]


def test_a_gate_never_moved_fails():
    record = synthetic()
    record["v(xmux.xtap2_gn)"] = [0.0] * len(record["time"])
    with pytest.raises(dcosim.BenchError, match="tap2"):
        judge(record)


def test_a_record_that_misses_the_start_fails():
    record = synthetic()
    with pytest.raises(dcosim.BenchError, match="start"):
        judge(record, start=END + 10)


def test_a_code_never_held_fails():
    # test mode's code 7 held for 30 ns only, less than the make allowance
    short = [(t, c) for t, c in SCENARIO if t <= 3200] + [(3230, dict(sel=6))] + SCENARIO[-3:]
    record = synthetic(short)
    assert (7, 1) not in ctrl_cosim.codes_held(record, VDDC, 100 * NS, 70 * NS)
    assert (7, 1) in ctrl_cosim.codes_held(record, VDDC, 100 * NS, 25 * NS)
    with pytest.raises(dcosim.BenchError, match="code tm 7"):
        judge(record)
    # and a clean record holds all sixteen
    assert len(ctrl_cosim.codes_held(synthetic(), VDDC, 100 * NS, 70 * NS)) == 16


def test_requests_cover_every_code_en_pd_and_reset():
    state, codes, moved = {}, set(), set()
    for cycle, change in ctrl_cosim.REQUESTS:
        moved |= {name for name in change if name in state and state[name] != change[name]}
        state.update(change)
        if len(state) == len(ctrl_cosim.FIELDS) and state["en"] and not state["pd"]:
            codes.add((state["sel"], state["tm"]))
    assert codes == {(sel, tm) for sel in range(8) for tm in (0, 1)}
    assert moved == set(ctrl_cosim.FIELDS)
    cycles = [c for c, _ in ctrl_cosim.REQUESTS]
    assert cycles == sorted(set(cycles)) and cycles[-1] < ctrl_cosim.CYCLES
    # the cycles compared, as judge counts them, reach what ctrl_gate_cycles asks (1900)
    first = int((ctrl_cosim.START_NS - 10.0) // ctrl_cosim.TCK_NS) + 1
    assert ctrl_cosim.CYCLES - first >= 1900


def test_requests_map_to_the_vector_msb_first():
    lines, clock = ctrl_cosim.source_lines(
        [(0, dict(rst_n=0, ok=0, sel=0, tm=0, en=0, pd=1)), (3, dict(rst_n=1, sel=6, en=1))], 2)
    assert lines[0] == "0.000000e+00 0s 0s 0s 0s 0s 0s 0s 1s"
    assert lines[1] == "7.500000e-08 1s 0s 1s 1s 0s 0s 1s 1s"
    assert clock == ["0.000000e+00 0s", "1.000000e-08 1s", "2.000000e-08 0s",
                     "3.000000e-08 1s", "4.000000e-08 0s", "5.000000e-08 1s", "6.000000e-08 0s"]
    with pytest.raises(dcosim.BenchError, match="unset"):
        ctrl_cosim.source_lines([(0, dict(rst_n=0, ok=0, sel=0))], 2)
    with pytest.raises(dcosim.BenchError, match="order"):
        ctrl_cosim.source_lines([(0, dict(rst_n=0, ok=0, sel=0, tm=0, en=0, pd=1)),
                               (5, dict(sel=1)), (5, dict(sel=2))], 9)


def case_text():
    """tests/cases/ctrl_gate_record.txt: the synthetic record of SCENARIO in the layout of
    ngspice's wrdata (wr_singlescale, wr_vecnames, numdgt 10), under a note that says so."""
    record = synthetic()
    names = ["time"] + ctrl_cosim.PROBES
    lines = ["# Written by tests/test_ctrl_cosim.py (python3 tests/test_ctrl_cosim.py rewrites it):",
             "# synthetic() of SCENARIO, pins that step and gates that ramp at known times in the",
             "# layout of the bench's gate.txt. Not a simulation."]
    lines.append("".join(f" {name:<17}" for name in names))
    for k in range(len(record["time"])):
        lines.append("".join(f"{record[name][k]: .10e} " for name in names))
    return "\n".join(lines) + "\n"


def test_case_record_is_its_generators():
    assert CASE.read_text() == case_text()


def test_case_record_reads_and_judges():
    result = judge(dcosim.read_record(CASE, ctrl_cosim.PROBES))
    assert result["make_ns"] == pytest.approx(MAKE_SEEN, abs=1e-4)
    assert result["break_ns"] == pytest.approx(BREAK_SEEN, abs=1e-4)
    assert (result["gate_mismatches"], result["touch_ns"]) == (0, 0)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(dcosim.BenchError, match="missing"):
        dcosim.read_record(tmp_path / "gate.txt", ctrl_cosim.PROBES)
    text = CASE.read_text()
    lines = text.splitlines()
    note = [line for line in lines if line.startswith("#")]
    rows = lines[len(note):]
    garbled = {
        "cell": "\n".join(rows[:5] + [rows[5].replace(rows[5].split()[3], "nonsense")]
                          + rows[6:]),
        "columns": "\n".join(rows[:3] + [rows[3].rsplit(None, 1)[0]] + rows[4:]),
        "header": "\n".join(rows[1:]),
        "probe": "\n".join(rows).replace("v(xmux.xsw3_gn)", "v(xmux.xsw2_gn)", 1),
        "order": "\n".join(rows[:2] + [rows[3], rows[2]] + rows[4:]),
        "empty": rows[0] + "\n",
    }
    garbled["note inside"] = "\n".join(rows[:4] + note[:1] + rows[4:])
    for name, body in garbled.items():
        path = tmp_path / f"{name}.txt"
        path.write_text("\n".join(note + [body]) if name != "note inside" else body)
        with pytest.raises(dcosim.BenchError):
            dcosim.read_record(path, ctrl_cosim.PROBES)


def test_deck_inlines_the_mux_after_the_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt beryl_sw a b on vdda vss\n.ends\n")
    # beryl_mux drawn and missing from the netlist: refused, not simulated from its schematic
    monkeypatch.setattr(guided_op, "drawn_cells", lambda config=None: {"beryl_mux"})
    with pytest.raises(guided_op.RunError, match="beryl_mux"):
        ctrl_cosim.deck(tmp_path / "header.spice", netlist, tmp_path / "c.vvp", 1.2, 1000)
    netlist.write_text(".subckt beryl_sw a b on vdda vss\n.ends\n.subckt beryl_mux a\n.ends\n")
    text = ctrl_cosim.deck(tmp_path / "header.spice", netlist, tmp_path / "c.vvp", 1.2, 1000)
    lines = text.splitlines()
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {netlist}"]
    assert not [line for line in lines if "cells/" in line and ".include" in line.lower()]
    assert lines.index(".subckt beryl_mux ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 t1 t2 t3 t4 "
                       "vin") > 2
    assert "vvdda vdda_s 0 dc {vdd} pwl(0 0 1u {vdd})" in lines
    # the decoder, one level up, commands the mux's fifteen switches
    assert "+ on0 on1 on2 on3 on4 on5 on6 on7 on8 tap1 tap2 tap3 tap4 park tmab vdda 0 beryl_mux" in lines
    assert "+ tap1 tap2 tap3 tap4 park vdda 0 beryl_dec" in lines


if __name__ == "__main__":
    CASE.write_text(case_text())
