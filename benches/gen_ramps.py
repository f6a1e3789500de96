#!/usr/bin/env python3
"""Types out benches/top.sp, benches/inl.sp and benches/model_ramp.sp: whole-macro ramps.

inl and model_ramp drive the macro's controls from PWL sources. top runs the controller
(rtl/beryl_ctrl.sv) in the loop through d_cosim; benches/top_cosim.py compiles it and writes
the clock and request files that top_sources() types out.
"""
import sys
from collections import namedtuple
from pathlib import Path

POWER_UP = 6.0      # us: supplies ramp in the first 1 us (uic), then bias and latches settle
PERIOD = 40.0       # us a channel
RAMP_LEN = 34.0     # us, 0.15 to 1.6 V (lag budget 1.5 mV at 35 ns)
LOW, HIGH = 0.15, 1.6
IDLE = [0.20, 0.35, 0.50, 0.65, 0.80, 0.95, 1.10, 1.25]
TAP4_SHARE = 32 / 40
EDGE = 0.002        # us, control and input edges
CONTROL_EDGE = 0.005  # us, the controller's outputs
PROBES = [f"v(ain{k})" for k in range(8)] + ["v(xdut.t4)"]  # the selected input of each channel
GATE_THRESHOLD = 0.5  # V on a switch's nmos gates, below any conduction
# the drawn mux is simulated from its flat extraction, where switch xswK's gate node gn is
# the net xswK_gn of beryl_mux, and the tap bus keeps its name


def gate(inst):
    """The probe of one switch's nmos gates inside the macro's drawn mux."""
    return f"v(xdut.xmux.{inst}_gn)"


TAPBUS = "v(xdut.xmux.tapbus)"

# top, test mode after the ramps: each tap read with tp_hi = 2.0 V and tp_lo = 0 V
TAP_UNITS = [3, 13, 22, 32]  # of 40 from tp_lo
DIVIDER_UNITS = 40
TAP_PROBES = [f"v(xdut.t{j + 1})" for j in range(len(TAP_UNITS))]

# top: the controller in the loop, its clock running only in bursts, from each request to
# ready and from the reset release through the wake timer
TCK = 0.02          # us, 50 MHz
BREAK_TCK = 4       # the RTL's parameters
SETTLE_TCK = 96
WAKE_TCK = 256
FIRST_EDGE = 0.01   # us from a request to its burst's first rising edge
READY_EDGE = 1 + BREAK_TCK + 1 + SETTLE_TCK  # edge 102 of a burst: ready rises
BURST_TCK = READY_EDGE + 4
RESET = 1.2         # us: rst_n released, supplies up since 1 us
OK_TCK = 125        # allowed from pd falling to ok rising, 2.5 us
POWER_TCK = 2 + 1 + BREAK_TCK + OK_TCK + 2 + WAKE_TCK + 1 + 4  # sync, make, ok, wake, ready
POWER_LEAD = FIRST_EDGE + POWER_TCK * TCK + 0.1  # us from the reset release to ch0's ramp
LEAD = 2.3          # us from a request to its ramp or reading: ready at 2.14 us
HOLD = 0.1          # us from a ramp's or reading's end to the next request
SKIP = 0.5          # us at a ramp's start left out of err
TAP_READ = 0.9      # us a tap's reading, averaged
MAX_STEP = 0.1      # us, the transient's largest step
COSIM_DELAY = 113.0  # ns, clock to output: longer than a step, off the clock's 10 ns grid
OUTPUT_EDGES = (1, 1 + BREAK_TCK, 2 + BREAK_TCK, READY_EDGE)  # en off, sel or tm, en on, ready
POWER_OUTPUT_EDGES = (3 + BREAK_TCK, 4 + BREAK_TCK)  # after the reset release: pd falls, en rises
BRIDGE_LEAD = 0.001  # us, time point before an output reaches its bridge
READY_GUARD = 0.2   # us after a request, by which ready has fallen (edge 1 + COSIM_DELAY)
UNSET = "-1e30"     # a measure's value until it succeeds
UNSET_BELOW = "-1e29"

# inl: a triangle on each channel; the mean of its rising and falling halves cancels the lag
INL_PERIOD = 43.0   # us a channel
INL_START = 2.0     # us after en falls
INL_HALF = 20.0     # us a half, 0.11 -> 1.64 V
INL_SETTLE = 0.25   # us skipped at the start of each half, ~7 closed-loop time constants
INL_LOW, INL_HIGH = 0.11, 1.64
INL_GRID = (0.15, 1.60, 0.01)


def level(bit):
    return "{vddc}" if bit else "0"


def pwl(name, nodes, points):
    """One PWL source, wrapped four points a line."""
    pairs = [f"{t:.4f}u {v}" for t, v in points]
    lines = [f"{name} {nodes} pwl("]
    for i in range(0, len(pairs), 4):
        lines.append("+ " + " ".join(pairs[i:i + 4]))
    lines[-1] += ")"
    return lines


def channel_start(k, period=PERIOD):
    return POWER_UP + k * period


def segment_starts(period):
    """Start of each channel's segment (inl, model_ramp)."""
    return [channel_start(k, period) for k in range(9)]


def segment_ends(period):
    starts = segment_starts(period)
    return starts[1:] + [starts[-1] + period]


def control_pwl(level_of, starts):
    """level_of(k) -> 0/1 for segment k; sel and tm move 100 ns after en falls."""
    points = [(0, level(level_of(0)))]
    for k, start in enumerate(starts):
        t = start + 0.1
        points += [(t, level(level_of(k - 1) if k else level_of(0))),
                   (t + EDGE, level(level_of(k)))]
    return points


def sel_bit(bit):
    """Channel k's select bit; ch8 reads tap 4, segments 9 to 12 read taps 1 to 4."""
    def of(k):
        if k < 8:
            return (k >> bit) & 1
        tap = 3 if k == 8 else k - 9
        return (tap >> bit) & 1 if bit < 2 else 0
    return of


def en_pwl(period):
    points = [(0, 0)]
    for start, end in zip(segment_starts(period), segment_ends(period)):
        points += [(start, 0), (start + 0.2, 0), (start + 0.2 + EDGE, "{vddc}"),
                   (end - EDGE, "{vddc}")]
    return points


def controls(period):
    """sel, tm and en from PWL sources, en low 200 ns at each change (inl, model_ramp)."""
    starts = segment_starts(period)
    lines = []
    for bit in range(3):
        lines += pwl(f"vsel{bit}", f"sel{bit}_s 0", control_pwl(sel_bit(bit), starts))
    lines += pwl("vtm", "tm_s 0", control_pwl(lambda k: 1 if k >= 8 else 0, starts))
    lines += pwl("ven", "en_s 0", en_pwl(period))
    return lines


def triangle_pwl(k, idle, share=1.0):
    """Idle, then a triangle 0.11 -> 1.64 -> 0.11 V (scaled by 1/share for the tap)."""
    t0 = channel_start(k, INL_PERIOD)
    up = t0 + INL_START
    t_end = t0 + INL_PERIOD + 0.5
    points = [(0, idle), (t0, idle), (t0 + EDGE, INL_LOW), (up, INL_LOW),
              (up + INL_HALF, INL_HIGH), (up + 2 * INL_HALF, INL_LOW),
              (t_end, INL_LOW), (t_end + EDGE, idle)]
    return [(t, round(v / share, 5)) for t, v in points]


def preamble(title):
    return [title, "* generated by benches/gen_ramps.py; edit the generator, not this file", "",
            ".include supplies.inc", ".include macro_rig.inc", ".param cpad=10p", ""]


def inl_deck():
    out = preamble("BerylTap INL, a slow triangle through each of the nine channels")
    for k, idle in enumerate(IDLE):
        out += pwl(f"vain{k}", f"ain{k}_s 0", triangle_pwl(k, idle))
    out += pwl("vtphi", "tp_hi_s 0", triangle_pwl(8, 2.0 * TAP4_SHARE, TAP4_SHARE))
    out.append("vtplo tp_lo_s 0 dc 0")
    out += controls(INL_PERIOD)
    out.append("vpd pd_s 0 dc 0")
    out.append("")
    out.append(".save v(out) " + " ".join(PROBES))
    out += [".control", "set num_threads=1", "set wr_singlescale",
            f"tran 20n {channel_start(9, INL_PERIOD):.1f}u 0 100n uic",
            "wrdata inl_ramp " + " ".join(PROBES) + " v(out)",
            ".endc", ".end"]
    return "\n".join(out) + "\n"


def model_ramp_deck():
    """The inl bench's ch0 triangle alone, the transistor ramp that the model is judged on."""
    out = preamble("BerylTap ch0 triangle through the whole macro, against the behavioural model")
    for k, idle in enumerate(IDLE):
        points = triangle_pwl(k, idle) if k == 0 else [(0, idle)]
        out += pwl(f"vain{k}", f"ain{k}_s 0", points)
    out.append(f"vtphi tp_hi_s 0 dc {2.0:.1f}")
    out.append("vtplo tp_lo_s 0 dc 0")
    out += controls(INL_PERIOD)
    out.append("vpd pd_s 0 dc 0")
    out.append("")
    out.append(".save v(out) v(ain0_s)")
    out += [".control", "set num_threads=1", "set wr_singlescale",
            f"tran 20n {channel_start(1, INL_PERIOD):.1f}u 0 100n uic",
            "wrdata model_ramp v(ain0_s) v(out)",
            ".endc", ".end"]
    return "\n".join(out) + "\n"


Segment = namedtuple("Segment", "k request start end probe")


def top_segments():
    """Nine ramps, then four tap readings: each one's request, and its ramp or reading window.

    ch0's request stands from time 0 and acts at the reset release; every later one comes
    HOLD after the previous window and opens its own window LEAD later, once ready is high.
    """
    segments, request = [], 0.0
    for k in range(9 + len(TAP_UNITS)):
        start = RESET + POWER_LEAD if k == 0 else request + LEAD
        end = start + (RAMP_LEN if k < 9 else TAP_READ)
        probe = PROBES[k] if k < 9 else TAP_PROBES[k - 9]
        segments.append(Segment(k, round(request, 6), round(start, 6), round(end, 6), probe))
        request = end + HOLD
    return segments


def top_stop(segments):
    return segments[-1].end + HOLD


def setting(k):
    """(sel, tm) of segment k."""
    return sum(sel_bit(bit)(k) << bit for bit in range(3)), int(k >= 8)


def bursts(segments):
    """(start, cycles) of each clock burst: the reset release, then each request."""
    return [(RESET, POWER_TCK)] + [(s.request, BURST_TCK) for s in segments[1:]]


def seconds(t_us):
    return f"{t_us * 1e-6:.9e}"


def top_sources(segments):
    """d_source lines: the clock (bursts of TCK from FIRST_EDGE after each start) and the
    requests, rst_n req_sel[2:0] req_tm req_en req_pd, msb first as the wrapper takes them."""
    clock = [f"{seconds(0)} 0s"]
    for start, cycles in bursts(segments):
        for c in range(cycles):
            rise = start + FIRST_EDGE + c * TCK
            clock += [f"{seconds(rise)} 1s", f"{seconds(rise + TCK / 2)} 0s"]
    requests = []
    for s in segments:
        sel, tm = setting(s.k)
        bits = [sel >> 2 & 1, sel >> 1 & 1, sel & 1, tm, 1, 0]
        if s.k == 0:
            requests.append(f"{seconds(0)} 0s " + " ".join(f"{b}s" for b in bits))
            requests.append(f"{seconds(RESET)} 1s " + " ".join(f"{b}s" for b in bits))
        else:
            requests.append(f"{seconds(s.request)} 1s " + " ".join(f"{b}s" for b in bits))
    return clock, requests


def top_input(segments, k, idle):
    """Idle, 0.15 V from the channel's request, its ramp once ready, 1.6 V until the next
    request has turned it off, then idle again."""
    if k >= len(segments):
        return [(0, idle)]
    s = segments[k]
    points = [(0, LOW)] if s.request == 0 else [(0, idle), (s.request, idle),
                                                (s.request + EDGE, LOW)]
    points += [(s.start, LOW), (s.end, HIGH)]
    if k + 1 < len(segments):
        back = segments[k + 1].request + 0.5
        points += [(back, HIGH), (back + EDGE, idle)]
    return points


def output_edges(segments):
    """Times of the clock edges at which the controller's outputs change, as planned: pd and en
    after the reset release, then en, sel or tm, en and ready at each request."""
    edge = lambda start, n: start + FIRST_EDGE + (n - 1) * TCK
    edges = [edge(RESET, n) for n in POWER_OUTPUT_EDGES]
    for s in segments[1:]:
        edges += [edge(s.request, n) for n in OUTPUT_EDGES]
    return edges


def output_marks(segments):
    """Analog time points a quarter cycle after each output edge that the next one follows
    within a step (d_cosim hands on one change a port per step), and BRIDGE_LEAD before each
    planned output, reset's pd included, reaches its bridge (a long step onto a bridge's edge
    can stop the run)."""
    edges = output_edges(segments)
    marks = [a + TCK / 4 for a, b in zip(edges, edges[1:]) if b - a < MAX_STEP]
    marks += [t + COSIM_DELAY / 1000 - BRIDGE_LEAD for t in [0.0] + edges]
    return sorted(round(t, 6) for t in marks)


def controller():
    """beryl_ctrl through d_cosim: clock and requests digital, ok in and the controls out
    through bridges, into the rig's 2 kohm and 50 fF."""
    return [
        "* controller: rtl/beryl_ctrl.sv in icarus (benches/top_cosim.py compiles it)",
        "aclk [clk] clk_src",
        '.model clk_src d_source(input_file="top_clock.txt")',
        "areq [rst_n rs2 rs1 rs0 rtm ren rpd] req_src",
        '.model req_src d_source(input_file="top_requests.txt")',
        "* ok at the core's input threshold",
        "aok [ok] [dok] ok_in",
        ".model ok_in adc_bridge(in_low={vddc/2} in_high={vddc/2})",
        "actrl [clk rst_n dok rs2 rs1 rs0 rtm ren rpd] [ds2 ds1 ds0 den dtm dpd drdy] ctrl",
        f"* clock to output {COSIM_DELAY:g} ns, longer than the largest step",
        '.model ctrl d_cosim simulation="ivlng" sim_args=["beryl_ctrl_cosim.vvp"]',
        f"+ delay={COSIM_DELAY:g}n",
        f"* core-level outputs, {CONTROL_EDGE * 1000:g} ns edges to vddc",
        "adrv [ds0 ds1 ds2 den dtm dpd drdy] [sel0_s sel1_s sel2_s en_s tm_s pd_s ready_s] drv",
        ".model drv dac_bridge(out_low=0 out_high={vddc} out_undef={vddc/2}",
        f"+ t_rise={CONTROL_EDGE * 1000:g}n t_fall={CONTROL_EDGE * 1000:g}n input_load=1f)",
        "* ready is only observed",
        "rready ready_s 0 1meg",
        "* time points after close output edges, and before each output's bridge edge",
    ]


def measure(name, spec):
    """A meas that starts unset and counts its failure, so no stale value is printed."""
    return [f"let {name} = {UNSET}", f"meas tran {name} {spec}",
            f"if {name} < {UNSET_BELOW}", "  let failed = failed + 1", "end"]


def window(a, b):
    return f"from={a:.4f}u to={b:.4f}u"


def ramp_measures(segments):
    """Each channel's error over its ramp, less SKIP, and its lag at mid-range."""
    slope = (HIGH - LOW) / RAMP_LEN  # V/us
    mid = (HIGH + LOW) / 2
    lines = ["let worst = 0", "let lag = 0"]
    for s in segments[:9]:
        k, a = s.k, s.start + SKIP
        lines += [f"* ch{k}", f"let e{k} = abs(v(out) - {s.probe})"]
        lines += measure(f"err{k}", f"max e{k} {window(a, s.end)}")
        lines += measure(f"dly{k}", f"trig {s.probe} val={mid} rise=1 td={a:.4f}u "
                                    f"targ v(out) val={mid} rise=1 td={a:.4f}u")
        lines += [f"let err_ch{k} = err{k} * 1000",
                  f"let lag_ch{k} = dly{k} * 1e6 * {slope:.6f} * 1000",
                  f"if err_ch{k} > worst", f"  let worst = err_ch{k}", "end",
                  f"if lag_ch{k} > lag", f"  let lag = lag_ch{k}", "end"]
    return lines


def bbm_measures(segments):
    """Gaps between one switch's gates falling and the next one's rising, park between,
    each from the request that makes the change."""
    park = gate("xpark")
    lines = ["* break-before-make: channel off -> park on, park off -> channel on",
             "let gap = 1e6"]
    for s in segments[:9]:
        k = s.k
        start = f"{(RESET if k == 0 else s.request):.4f}u"
        pairs = [(f"p{k}", park, gate(f"xsw{k}"))]
        if k:
            pairs.insert(0, (f"c{k}", gate(f"xsw{k - 1}"), park))
        for tag, falling, rising in pairs:
            lines += measure(f"off{tag}", f"when {falling}={GATE_THRESHOLD} fall=1 from={start}")
            lines += measure(f"on{tag}", f"when {rising}={GATE_THRESHOLD} rise=1 from={start}")
            lines += [f"let gap{tag} = (on{tag} - off{tag}) * 1e9",
                      f"if gap{tag} < gap", f"  let gap = gap{tag}", "end"]
    return lines


def tap_measures(segments):
    """Each tap's reading against tp_lo + (tp_hi - tp_lo) k / 40 at the macro's pins."""
    lines = ["* taps in test mode", "let tap_worst = 0"]
    for j, units in enumerate(TAP_UNITS):
        s = segments[9 + j]
        span = window(s.start, s.end)
        tag = f"tap{j + 1}"
        for node, name in (("out", "out"), ("tp_hi", "hi"), ("tp_lo", "lo")):
            lines += measure(f"{tag}_{name}", f"avg v({node}) {span}")
        lines += [f"let {tag}_ideal = {tag}_lo + ({tag}_hi - {tag}_lo) * {units} / {DIVIDER_UNITS}",
                  f"let {tag}_err = ({tag}_out - {tag}_ideal) * 1000",
                  f"let {tag}_v = {tag}_out",
                  f"if abs({tag}_err) > tap_worst", f"  let tap_worst = abs({tag}_err)", "end"]
    return lines


def tapbus_measure(segments):
    """The tap bus while tm = 0, from 1 us after the first make to ch8's request."""
    first_make = output_edges(segments)[1] + COSIM_DELAY / 1000  # en at power-up
    return ["* tap bus while tm = 0"] + measure(
        "tapbus_max", f"max {TAPBUS} {window(first_make + 1, segments[8].request)}"
    ) + ["let tapbus_max_mv = tapbus_max * 1000"]


def figures(segments):
    """The figures, echoed only once every measure has succeeded."""
    lines = ["if failed > 0", "  echo top: $&failed measures failed", "  quit 1", "end"]
    lines += [f"echo err_ch{s.k}_mv = $&err_ch{s.k}" for s in segments[:9]]
    for j in range(len(TAP_UNITS)):
        tag = f"tap{j + 1}"
        lines += [f"echo {tag}_v = $&{tag}_v", f"echo {tag}_hi_v = $&{tag}_hi",
                  f"echo {tag}_lo_v = $&{tag}_lo", f"echo {tag}_err_mv = $&{tag}_err"]
    lines += ["echo tap_err_mv = $&tap_worst", "echo tapbus_max_mv = $&tapbus_max_mv",
              "echo err_mv = $&worst", "echo lag_mv = $&lag", "echo bbm_min_ns = $&gap"]
    return lines


READY_RECORD = "top_ready.txt"
READY_COLUMNS = ["v(ready_s)", "v(out)"] + PROBES[:8] + TAP_PROBES


def deck(segments=None):
    segments = segments or top_segments()
    out = preamble("BerylTap whole macro with its controller in the loop, "
                   "a 0.15 to 1.6 V ramp through each of the nine channels")
    for k, idle in enumerate(IDLE):
        out += pwl(f"vain{k}", f"ain{k}_s 0", top_input(segments, k, idle))
    tphi = [(t, round(v / TAP4_SHARE, 5)) for t, v in top_input(segments, 8, 2.0 * TAP4_SHARE)]
    out += pwl("vtphi", "tp_hi_s 0", tphi)
    out.append("vtplo tp_lo_s 0 dc 0")
    out.append("")
    out += controller()
    out += pwl("vmark", "mark 0", [(0, 0)] + [(t, 0) for t in output_marks(segments)])
    out.append("")
    gates = [gate(f"xsw{k}") for k in range(9)] + [gate("xpark")]
    out.append(f".save v(out) v(tp_hi) v(tp_lo) {TAPBUS} " + " ".join(PROBES))
    out.append(".save " + " ".join(TAP_PROBES[:3]) + " v(ready_s) v(ok) v(pd_s) v(en_s)")
    out.append(".save " + " ".join(gates))
    out += [".control", "set num_threads=1",
            f"tran 20n {top_stop(segments):.2f}u 0 {MAX_STEP * 1000:g}n uic",
            "set wr_singlescale", "set wr_vecnames",
            f"wrdata {READY_RECORD} " + " ".join(READY_COLUMNS),
            "let failed = 0",
            "* a run cut short reads 0 in every window past its end",
            "let last = length(time) - 1",
            "let t_end = time[last]",
            f"if t_end < {top_stop(segments) - 0.001:.3f}u", "  let failed = failed + 1", "end"]
    out += ramp_measures(segments)
    out += bbm_measures(segments)
    out += tap_measures(segments)
    out += tapbus_measure(segments)
    out += figures(segments)
    out += [".endc", ".end"]
    return "\n".join(out) + "\n"


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    (folder / "top.sp").write_text(deck())
    (folder / "inl.sp").write_text(inl_deck())
    (folder / "model_ramp.sp").write_text(model_ramp_deck())


if __name__ == "__main__":
    main()
