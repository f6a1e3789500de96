#!/usr/bin/env python3
"""A brown-out with the controller in the loop (d_cosim, Icarus): benches/brownout.sp.

Drives: the macro powered up and reading ch0 at 1.6 V, the clock running from the reset
release to the end, while vdda leaves its corner value, dips to 2.0 V for 20 us and comes
back; the deck's .param line gives the timeline, which this script reads. The deck file is
inlined after $SIGNOFF_HEADER and $SIGNOFF_NETLIST by dcosim.run_deck.

Measures: ready_fall_tck (ok's fall as the controller sees it to ready falling, in clock
periods), ready_err_mv (largest |out - ain0| while ready is high), ready_count (rises of
ready), ready_back_us (vdda back at its corner value to the rise of ready that lasts to the
end; the whole window, negative, if ready is low at the end), ok_fall_us and ok_fall_vdda_v
(ok's fall from the start of the dip, and vdda there), ok_seen_ns (ok's fall to the time
point at which the controller's adc_bridge passes it), time_points and cpu_s (the run's
cost). ready is taken at the controller's own register: the deck's d_cosim delay and half
its bridge edge come off its edges.
"""
import bisect
import os
import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
import dcosim  # noqa: E402
import guided_op  # noqa: E402

DECK = BENCHES / "brownout.sp"
RECORD = "brownout_record.txt"
COLUMNS = ["v(ready_s)", "v(ok)", "v(out)", "v(ain0)", "v(vdda)"]
TIMELINE = ("treset", "tdip", "tedge", "tlow", "vlow", "tstop")
TCK = 20e-9
FIRST_EDGE = 10e-9      # from the reset release to the first rising edge, as the deck's marks
DELAY = 113e-9          # the deck's d_cosim delay
EDGE = 5e-9             # the deck's bridge edges
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9}

BenchError = dcosim.BenchError


def number(text):
    """A SPICE number: 12u, 2.0, 1.5meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?",
                         text.strip().lower())
    if not match:
        raise BenchError(f"'{text}': not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def timeline(text, names=TIMELINE):
    """{name: value} of the deck's plain .param assignments; each name exactly once."""
    found = {}
    for line in text.splitlines():
        if not re.match(r"\s*\.param\s", line, re.I):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}=]+)", line.split(None, 1)[1]):
            if name in found:
                raise BenchError(f".param {name} given twice")
            found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError(f"the deck sets no .param {', '.join(missing)}")
    values = {n: number(found[n]) for n in names}
    if not 0 < values["treset"] < values["tdip"] < values["tstop"]:
        raise BenchError("the dip must start after the reset release and before the stop")
    if values["tdip"] + 2 * values["tedge"] + values["tlow"] >= values["tstop"]:
        raise BenchError("vdda must be back before the stop")
    return values


def sources(reset, stop):
    """d_source lines: the clock from FIRST_EDGE after the reset release to the stop, and the
    request (ch0, en, no pd) standing from time 0, rst_n req_sel[2:0] req_tm req_en req_pd."""
    clock = ["0.000000000e+00 0s"]
    rise = reset + FIRST_EDGE
    while rise < stop:
        clock += [f"{rise:.9e} 1s", f"{rise + TCK / 2:.9e} 0s"]
        rise += TCK
    request = "0s 0s 0s 0s 1s 0s"
    return clock, [f"{0:.9e} 0s {request}", f"{reset:.9e} 1s {request}"]


def interpolate(times, trace, t):
    k = bisect.bisect_left(times, t)
    if k == 0:
        return trace[0]
    if k == len(times):
        return trace[-1]
    a, b = times[k - 1], times[k]
    return trace[k - 1] + (trace[k] - trace[k - 1]) * (t - a) / (b - a)


def ready_spans(times, ready, threshold, shift):
    """(from, to) spans in which ready is high, its edges moved earlier by shift."""
    spans, start = [], 0.0 if ready[0] > threshold else None
    for t, sense, _ in dcosim.crossings(times, ready, threshold):
        if sense > 0:
            start = t - shift
        elif start is not None:
            spans.append((start, t - shift))
            start = None
    if start is not None:
        spans.append((start, times[-1]))
    return spans


def brownout_figures(record, times_of, vddc, delay=DELAY + EDGE / 2):
    """The bench's figures (see the module's text) from a record and the deck's timeline."""
    times = record["time"]
    if times[-1] < times_of["tstop"] * (1 - 1e-6):
        raise BenchError(f"the record stops at {times[-1] * 1e6:.2f} us, "
                         f"not {times_of['tstop'] * 1e6:.2f} us")
    half = vddc / 2
    dip = times_of["tdip"]
    back = dip + 2 * times_of["tedge"] + times_of["tlow"]

    ok_falls = [(t, k) for t, s, k in dcosim.crossings(times, record["v(ok)"], half)
                if s < 0 and t >= dip]
    if not ok_falls:
        raise BenchError("ok never fell in the dip")
    ok_fall, seen = ok_falls[0][0], times[ok_falls[0][1]]
    ready_edges = [(t - delay, s)
                   for t, s, _ in dcosim.crossings(times, record["v(ready_s)"], half)]
    ready_falls = [t for t, s in ready_edges if s < 0 and t >= dip]
    if not ready_falls:
        raise BenchError("ready never fell in the dip")

    spans = ready_spans(times, record["v(ready_s)"], half, delay)
    if not spans:
        raise BenchError("ready was never high")
    out, ain = record["v(out)"], record["v(ain0)"]
    worst = 0.0
    for a, b in spans:
        points = [interpolate(times, out, t) - interpolate(times, ain, t) for t in (a, b)]
        lo, hi = bisect.bisect_left(times, a), bisect.bisect_right(times, b)
        points += [out[k] - ain[k] for k in range(lo, hi)]
        worst = max(worst, max(abs(p) for p in points))

    rises = [t for t, s in ready_edges if s > 0]
    if record["v(ready_s)"][-1] > half and rises:
        ready_back = rises[-1] - back
    else:
        ready_back = -(times[-1] - back)
    return {"ready_fall_tck": (ready_falls[0] - seen) / TCK,
            "ready_err_mv": worst * 1e3,
            "ready_count": len(rises),
            "ready_back_us": ready_back * 1e6,
            "ok_fall_us": (ok_fall - dip) * 1e6,
            "ok_fall_vdda_v": interpolate(times, record["v(vdda)"], ok_fall),
            "ok_seen_ns": (seen - ok_fall) * 1e9}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vddc = float(os.environ["SIGNOFF_VDDC"])
    for path in (header, netlist, dcosim.RTL, DECK):
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    times_of = timeline(DECK.read_text())
    folder.mkdir(parents=True, exist_ok=True)

    clock, requests = sources(times_of["treset"], times_of["tstop"])
    log, cpu = dcosim.run_deck(DECK, "brownout", folder, header, netlist, clock, requests)

    record = dcosim.read_record(folder / RECORD, COLUMNS)
    values = brownout_figures(record, times_of, vddc)
    values["time_points"] = dcosim.time_points(log)
    values["cpu_s"] = cpu
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, guided_op.RunError, KeyError, ValueError, OSError) as err:
        print(f"brownout: {err}", file=sys.stderr)
        sys.exit(1)
