#!/usr/bin/env python3
"""Types out benches/top.sp and benches/inl.sp: whole-macro ramps through all nine channels."""
import sys
from pathlib import Path

POWER_UP = 6.0      # us: supplies ramp in the first 1 us (uic), then bias and latches settle
PERIOD = 40.0       # us a channel
RAMP_START = 3.0    # us after the channel's en falls
RAMP_LEN = 34.0     # us, 0.15 to 1.6 V (lag budget 1.5 mV at 35 ns)
WINDOW_START = 3.5
LOW, HIGH = 0.15, 1.6
IDLE = [0.20, 0.35, 0.50, 0.65, 0.80, 0.95, 1.10, 1.25]
TAP4_SHARE = 32 / 40
EDGE = 0.002        # us, control and input edges
PROBES = [f"v(ain{k})" for k in range(8)] + ["v(xdut.t4)"]  # the selected input of each channel
GATE_THRESHOLD = 0.5  # V on a switch's nmos gates, below any conduction

# top, test mode after the ramps: each tap read with tp_hi = 2.0 V and tp_lo = 0 V
TAP_PERIOD = 6.0    # us a tap: park to 1.6 V settles in ~1 us
TAP_UNITS = [3, 13, 22, 32]  # of 40 from tp_lo
DIVIDER_UNITS = 40
TAP_WINDOW = (5.0, 5.9)  # us after the tap's en falls, averaged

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


def input_pwl(k, idle):
    """Idle level, then 0.15 V from en falling, ramp, hold, back to idle once deselected."""
    t0 = channel_start(k)
    t_end = t0 + PERIOD + 0.5
    return [(0, idle), (t0, idle), (t0 + EDGE, LOW), (t0 + RAMP_START, LOW),
            (t0 + RAMP_START + RAMP_LEN, HIGH), (t_end, HIGH), (t_end + EDGE, idle)]


def segment_starts(period, taps=False):
    """Start of each segment: the nine channels, then the four tap readings in test mode."""
    starts = [channel_start(k, period) for k in range(9)]
    if taps:
        starts += [channel_start(9, period) + j * TAP_PERIOD for j in range(len(TAP_UNITS))]
    return starts


def segment_ends(period, taps=False):
    starts = segment_starts(period, taps)
    return starts[1:] + [starts[-1] + (TAP_PERIOD if taps else period)]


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


def bbm_measures():
    """Gaps between one switch's gates falling and the next one's rising, park between."""
    park = "v(xdut.xmux.xpark.gn)"
    lines = ["* break-before-make: channel off -> park on, park off -> channel on",
             f"let gap = {PERIOD * 1000:.0f}"]
    for k in range(9):
        t0 = channel_start(k)
        gate = f"v(xdut.xmux.xsw{k}.gn)"
        pairs = [(f"p{k}", park, f"{t0 + 0.2:.4f}u", gate)]
        if k:
            previous = f"v(xdut.xmux.xsw{k - 1}.gn)"
            pairs.insert(0, (f"c{k}", previous, f"{t0 - 0.01:.4f}u", park))
        for tag, falling, start, rising in pairs:
            lines += [f"meas tran off{tag} when {falling}={GATE_THRESHOLD} fall=1 from={start}",
                      f"meas tran on{tag} when {rising}={GATE_THRESHOLD} rise=1 from={start}",
                      f"let gap{tag} = (on{tag} - off{tag}) * 1e9",
                      f"if gap{tag} < gap", f"  let gap = gap{tag}", "end"]
    return lines


def en_pwl(period, taps=False):
    points = [(0, 0)]
    for start, end in zip(segment_starts(period, taps), segment_ends(period, taps)):
        points += [(start, 0), (start + 0.2, 0), (start + 0.2 + EDGE, "{vddc}"),
                   (end - EDGE, "{vddc}")]
    return points


def controls(period, taps=False):
    starts = segment_starts(period, taps)
    lines = []
    for bit in range(3):
        lines += pwl(f"vsel{bit}", f"sel{bit}_s 0", control_pwl(sel_bit(bit), starts))
    lines += pwl("vtm", "tm_s 0", control_pwl(lambda k: 1 if k >= 8 else 0, starts))
    lines += pwl("ven", "en_s 0", en_pwl(period, taps))
    return lines


def tap_measures():
    """Each tap's reading against tp_lo + (tp_hi - tp_lo) k / 40 at the macro's pins."""
    lines = ["* taps in test mode", "let tap_worst = 0"]
    for j, units in enumerate(TAP_UNITS):
        start = segment_starts(PERIOD, taps=True)[9 + j]
        a, b = start + TAP_WINDOW[0], start + TAP_WINDOW[1]
        span = f"from={a:.4f}u to={b:.4f}u"
        tag = f"tap{j + 1}"
        lines += [f"meas tran {tag}_out avg v(out) {span}",
                  f"meas tran {tag}_hi avg v(tp_hi) {span}",
                  f"meas tran {tag}_lo avg v(tp_lo) {span}",
                  f"let {tag}_ideal = {tag}_lo + ({tag}_hi - {tag}_lo) * {units} / {DIVIDER_UNITS}",
                  f"let {tag}_err = ({tag}_out - {tag}_ideal) * 1000",
                  f"let {tag}_v = {tag}_out",
                  f"echo {tag}_v = $&{tag}_v",
                  f"echo {tag}_hi_v = $&{tag}_hi",
                  f"echo {tag}_lo_v = $&{tag}_lo",
                  f"echo {tag}_err_mv = $&{tag}_err",
                  f"if abs({tag}_err) > tap_worst", f"  let tap_worst = abs({tag}_err)", "end"]
    lines.append("echo tap_err_mv = $&tap_worst")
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


def deck():
    out = preamble("BerylTap whole macro, a 0.15 to 1.6 V ramp through each of the nine channels")
    for k, idle in enumerate(IDLE):
        out += pwl(f"vain{k}", f"ain{k}_s 0", input_pwl(k, idle))
    tphi = [(p[0], round(p[1] / TAP4_SHARE, 5)) for p in input_pwl(8, 2.0 * TAP4_SHARE)]
    out += pwl("vtphi", "tp_hi_s 0", tphi)
    out.append("vtplo tp_lo_s 0 dc 0")
    out += controls(PERIOD, taps=True)
    out.append("vpd pd_s 0 dc 0")
    out.append("")
    probes = PROBES
    gates = [f"v(xdut.xmux.xsw{k}.gn)" for k in range(9)] + ["v(xdut.xmux.xpark.gn)"]
    out.append(".save v(out) v(tp_hi) v(tp_lo) v(xdut.xmux.tapbus) " + " ".join(probes))
    out.append(".save " + " ".join(gates))
    out += [".control", "set num_threads=1",
            f"tran 20n {segment_ends(PERIOD, taps=True)[-1]:.1f}u 0 100n uic",
            "let worst = 0", "let lag = 0"]
    slope = (HIGH - LOW) / RAMP_LEN  # V/us
    mid = (HIGH + LOW) / 2
    for k, probe in enumerate(probes):
        t0 = channel_start(k)
        a, b = t0 + WINDOW_START, t0 + RAMP_START + RAMP_LEN
        out += [f"* ch{k}",
                f"let e{k} = abs(v(out) - {probe})",
                f"meas tran err{k} max e{k} from={a:.4f}u to={b:.4f}u",
                f"meas tran dly{k} trig {probe} val={mid} rise=1 td={a:.4f}u "
                f"targ v(out) val={mid} rise=1 td={a:.4f}u",
                f"let err_ch{k} = err{k} * 1000",
                f"let lag_ch{k} = dly{k} * 1e6 * {slope:.6f} * 1000",
                f"echo err_ch{k}_mv = $&err_ch{k}",
                f"if err_ch{k} > worst", f"  let worst = err_ch{k}", "end",
                f"if lag_ch{k} > lag", f"  let lag = lag_ch{k}", "end"]
    out += bbm_measures()
    out += tap_measures()
    out += ["* tap bus while tm = 0",
            f"meas tran tapbus_max max v(xdut.xmux.tapbus) from={POWER_UP + 1:.4f}u "
            f"to={channel_start(8):.4f}u",
            "let tapbus_max_mv = tapbus_max * 1000",
            "echo tapbus_max_mv = $&tapbus_max_mv"]
    out += ["echo err_mv = $&worst", "echo lag_mv = $&lag", "echo bbm_min_ns = $&gap",
            ".endc", ".end"]
    return "\n".join(out) + "\n"


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).parent
    (folder / "top.sp").write_text(deck())
    (folder / "inl.sp").write_text(inl_deck())


if __name__ == "__main__":
    main()
