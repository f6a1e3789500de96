#!/usr/bin/env python3
"""The whole macro with the controller in the loop (d_cosim, Icarus): benches/top.sp.

Drives: the supplies up from 0 V, then, through the controller's requests, each of the nine
channels in turn while its input ramps from 0.15 to 1.6 V (the other inputs held at distinct
levels), then test mode with each of the four taps read from tp_hi = 2.0 V and tp_lo = 0 V.
The controller's clock runs only in bursts, from each request to ready and through the wake
timer; gen_ramps types out the deck, the clock bursts and the requests.

Measures: the deck's own figures, passed through (each channel's and tap's error, err_mv,
tap_err_mv, lag_mv, bbm_min_ns and the tap bus's largest excursion), and from the record of
ready: ready_err_mv (largest |out - selected input| while ready is high), ready_count (rises
of ready) and ready_margin_us (least time from ready rising to its ramp or reading; a segment
whose ready never rose counts its whole window, negative); time_points and cpu_s, the run's
own cost. The deck file is inlined after $SIGNOFF_HEADER and $SIGNOFF_NETLIST by
dcosim.run_deck; a line where d_cosim and Icarus lose step fails the run.
"""
import bisect
import os
import re
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
import dcosim  # noqa: E402
import gen_ramps  # noqa: E402
import guided_op  # noqa: E402

DECK = BENCHES / "top.sp"
CHANNEL_FIGURES = [f"err_ch{k}_mv" for k in range(9)]
TAP_FIGURES = [f"tap{j + 1}_{name}" for j in range(len(gen_ramps.TAP_UNITS))
               for name in ("v", "hi_v", "lo_v", "err_mv")]
DECK_FIGURES = CHANNEL_FIGURES + TAP_FIGURES + ["tap_err_mv", "tapbus_max_mv", "err_mv",
                                                "lag_mv", "bbm_min_ns"]

BenchError = dcosim.BenchError


def deck_figures(text, names=DECK_FIGURES):
    """{name: value} of the deck's `name = number` lines; each name exactly once."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.M):
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = value
    values = {}
    for name in names:
        if name not in found:
            raise BenchError(f"{name} not printed")
        try:
            values[name] = float(found[name])
        except ValueError as err:
            raise BenchError(f"{name} = {found[name]}: not a number") from err
    return values


def read_record(path, columns=gen_ramps.READY_COLUMNS):
    return dcosim.read_record(path, columns)


def rises(times, trace, threshold):
    """Times at which the trace crosses the threshold upwards, interpolated."""
    return [t for t, sense, _ in dcosim.crossings(times, trace, threshold) if sense > 0]


def windows(segments, stop_us):
    """(from, to) in s of the span in which each segment's ready belongs to it: from
    READY_GUARD after its request, by which the last ready has fallen, to the same after the
    next one's."""
    guard = gen_ramps.READY_GUARD
    starts = [0.0] + [s.request + guard for s in segments[1:]]
    ends = starts[1:] + [stop_us]
    return [(a * 1e-6, b * 1e-6) for a, b in zip(starts, ends)]


def ready_figures(record, segments, stop_us, vddc):
    """ready_err_mv, ready_count and ready_margin_us of a record (see the module's text)."""
    times, ready, out = record["time"], record["v(ready_s)"], record["v(out)"]
    if times[-1] < stop_us * 1e-6 * (1 - 1e-6):
        raise BenchError(f"the record stops at {times[-1] * 1e6:.2f} us, not {stop_us:.2f} us")
    half = vddc / 2
    all_rises = rises(times, ready, half)
    worst, margin = None, None
    for s, (a, b) in zip(segments, windows(segments, stop_us)):
        probe = record[s.probe]
        lo, hi = bisect.bisect_left(times, a), bisect.bisect_left(times, b)
        for k in range(lo, hi):
            if ready[k] > half:
                error = abs(out[k] - probe[k])
                worst = error if worst is None else max(worst, error)
        inside = [t for t in all_rises if a <= t < b]
        lead = s.start * 1e-6 - (inside[0] if inside else b)
        margin = lead if margin is None else min(margin, lead)
    if worst is None:
        raise BenchError("ready was never high")
    return {"ready_err_mv": worst * 1e3, "ready_count": len(all_rises),
            "ready_margin_us": margin * 1e6}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vddc = float(os.environ["SIGNOFF_VDDC"])
    for path in (header, netlist, dcosim.RTL, DECK):
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    if DECK.read_text() != gen_ramps.deck():
        raise BenchError(f"{DECK.name} is not what gen_ramps.py types out: run it")
    folder.mkdir(parents=True, exist_ok=True)

    segments = gen_ramps.top_segments()
    clock, requests = gen_ramps.top_sources(segments)
    log, cpu = dcosim.run_deck(DECK, "top", folder, header, netlist, clock, requests)

    values = deck_figures(log)
    points = dcosim.time_points(log)
    record = read_record(folder / gen_ramps.READY_RECORD)
    ready = ready_figures(record, segments, gen_ramps.top_stop(segments), vddc)
    for name in DECK_FIGURES:
        print(f"{name} = {values[name]:.6g}")
    print(f"ready_err_mv = {ready['ready_err_mv']:.6g}")
    print(f"ready_count = {ready['ready_count']}")
    print(f"ready_margin_us = {ready['ready_margin_us']:.6g}")
    print(f"time_points = {points}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, guided_op.RunError, KeyError, ValueError, OSError) as err:
        print(f"top_cosim: {err}", file=sys.stderr)
        sys.exit(1)
