#!/usr/bin/env python3
"""The controller co-simulated with the macro's control path and all fifteen switches.

Runs rtl/beryl_ctrl.sv in d_cosim (Icarus) inside ngspice, driving the level shifters, the
fail-safe pd shifter, the decoder and beryl_mux (the fifteen switches with their lines) from
$SIGNOFF_NETLIST, with a clock and a timeline of requests that holds every channel code, every
code in test mode, en, pd, ok and reset changes, and requests inside a break and a settle.
Compares each switch gate with the command of the controller's pins at every time point.

Prints gate_mismatches (clock cycles, summed over the gates, in which a gate differs from its
command for longer than the make or break allowance), cycles (cycles compared), touch_ns (time
with two gates of one bus above OFF_V), make_ns and break_ns (the worst delays from a command
edge at the pins to the gate), makes and breaks (how many were measured), and time_points and
cpu_s (the run's own cost).
"""
import bisect
import math
import os
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
import dcosim  # noqa: E402
import guided_op  # noqa: E402
from dcosim import BenchError, cross, crossings  # noqa: E402

ROOT = BENCHES.parent
SUPPLIES = BENCHES / "supplies.inc"
MUX = ROOT / "cells" / "beryl_mux.sp"

TCK_NS = 20.0
EDGE_NS = 2.0     # dac edges, 0 to vddc
OUT_NS = 5.0      # clock to output; steps shorter than it never cut back into icarus' past
STEP_NS = 2.0     # largest analog step
# ngspice's default tolerance in place of the macro's reltol = 1e-4 (a control path, no uV
# figure): on the first 300 cycles at tt each gate's worst make and break agree within
# 0.03 ns and the run takes half the time; KLU takes a quarter off again. A largest step
# above 4 ns stopped runs with 'timestep too small', and 4 ns stopped the extracted switch's
# run at tt in the supply ramp; 2 ns passes at a quarter more time (doc/failures.md)
OPTIONS = "reltol=1e-3 klu"
START_NS = 1200.0  # comparison from here: supplies up, reset released, latches set
# the 15 switches of beryl_mux by the decoder output that drives each; tpark is driven by tmb
SWITCHES = ([(f"on{k}", f"xsw{k}") for k in range(9)]
            + [(f"tap{j}", f"xtap{j}") for j in range(1, 5)]
            + [("park", "xpark"), ("tpark", "xtpark")])
GATES = [name for name, _ in SWITCHES]
# the drawn mux is simulated from its flat extraction, where switch xswK's gate node is xswK_gn
GATE_PROBES = [f"v(xmux.{inst}_gn)" for _, inst in SWITCHES]
# switches that put different sources onto one bus
BUSES = {"vin": [f"on{k}" for k in range(9)] + ["park"],
         "tapbus": [f"tap{j}" for j in range(1, 5)] + ["tpark"]}
PINS = ["sel0", "sel1", "sel2", "en", "tm", "pd", "ready"]
PIN_PROBES = [f"v({n}_s)" for n in PINS]
PROBES = GATE_PROBES + PIN_PROBES
# a gate is off below OFF_V and fully on above half of vdda; between the two it agrees with
# neither command. At 0.3 V the switch's nmos (20/0.6 um) passes 35 nA with 1.6 V across at
# ff and 105 C, against 2.5 uA at 0.5 V
OFF_V = 0.3

# allowances from a command edge at the controller's pins to the gate, sized from the worst
# delays (make_ns, break_ns) that this co-simulation printed at the three corners with the
# switch extracted (`signoff sim signoff/beryl_tap.toml ctrl_cosim`, commit 065df7e with the
# 2 ns largest step; make to gn at vdda/2, break to gn at OFF_V). The make is mostly the
# switch's own rc delay (rppd into cmim), slowest at slow_cold; the break is the shifter,
# decoder and gate drivers, slowest on tpark, which tmb drives straight from the tm shifter
MEASURED_MAKE_NS = {"tt": 57.05, "slow_cold": 67.95, "fast_hot": 50.03}
MEASURED_BREAK_NS = {"tt": 4.61, "slow_cold": 5.47, "fast_hot": 4.68}
# 25 %: the crossing corners (doc/crossings.md) take the blocks' own delays up to 21 % past
# the slowest of the three corners (shifter fall 5.93 against 4.89 ns, switch break 1.54
# against 1.29 ns, switch make gap 62.1 against 58.9 ns), and a make or break twice as slow
# as the slowest measured still fails. On the drawn mux (CI run of deff646) the worst were
# make 68.97 ns and break 5.71 ns, both at slow_cold; the allowances lie 23 % above them,
# still more than those 21 %
MARGIN = 1.25
MAKE_NS = math.ceil(max(MEASURED_MAKE_NS.values()) * MARGIN)           # 85 ns
BREAK_NS = math.ceil(max(MEASURED_BREAK_NS.values()) * MARGIN * 2) / 2  # 7.0 ns

# requests: at cycle k the inputs move 5 ns after rising edge k. A request reaches the pins
# at the next edge (en low), sel, tm and pd follow 4 cycles later and en 5; a make takes about
# 3 cycles more. Requests that move the gates lie SPACING cycles apart
OK_RISE = 60
SPACING = 20
REQUESTS = ([
    (0, dict(rst_n=0, ok=0, sel=0, tm=0, en=0, pd=1)),
    (55, dict(rst_n=1)),  # supplies up at 1 us
    (OK_RISE, dict(pd=0, en=1, ok=1)),  # channel 0; the wake count starts
]
    # every channel code, then every code in test mode: taps 1 to 4, twice (sel2 ignored)
    + [(OK_RISE + SPACING * k, dict(sel=k)) for k in range(1, 8)]
    + [(OK_RISE + SPACING * 8, dict(tm=1, sel=0))]
    + [(OK_RISE + SPACING * (8 + k), dict(sel=k)) for k in range(1, 8)]
    + [
    (380, dict(tm=0, sel=3)),  # held past the wake and settle counts: ready rises
    (500, dict(en=0)),
    (530, dict(en=1)),
    (560, dict(pd=1)),  # power-down while on, and ok lost
    (565, dict(ok=0)),
    (600, dict(pd=0)),
    (620, dict(ok=1)),  # the wake count starts again
    (640, dict(sel=4)),
    (642, dict(sel=3)),  # inside the break
    (680, dict(sel=5, tm=1)),
    (682, dict(tm=0)),  # test mode asked for two cycles
    (720, dict(sel=3)),
    (760, dict(en=0)),
    (790, dict(en=1)),
    (796, dict(sel=4)),  # inside the settle: a make cut short
    (840, dict(sel=7)),
    (980, dict(tm=1, pd=1)),  # power-down with test mode asked for
    (1010, dict(pd=0)),  # tap 4 and ch8 straight from power-down
    (1050, dict(en=0)),  # en in test mode
    (1080, dict(en=1)),
    (1340, dict(rst_n=0)),  # reset while on
    (1343, dict(rst_n=1)),  # back to tap 4
])
CYCLES = 1970
FIELDS = ["rst_n", "ok", "sel", "tm", "en", "pd"]


def source_lines(requests, cycles):
    """d_source lines: the request inputs, and the clock, first rising edge at 10 ns."""
    state, lines, last = {}, [], -1
    for cycle, change in requests:
        if cycle <= last:
            raise BenchError(f"cycle {cycle}: requests out of order")
        last = cycle
        state.update(change)
        if set(state) != set(FIELDS):
            raise BenchError(f"cycle {cycle}: request leaves {set(FIELDS) - set(state)} unset")
        t = 0.0 if cycle == 0 else 10.0 + cycle * TCK_NS + 5.0
        bits = [state["rst_n"], state["ok"], state["sel"] >> 2 & 1, state["sel"] >> 1 & 1,
                state["sel"] & 1, state["tm"], state["en"], state["pd"]]
        lines.append(f"{t * 1e-9:.6e} " + " ".join(f"{b}s" for b in bits))
    clock = ["0.000000e+00 0s"]
    for k in range(cycles + 1):
        clock.append(f"{(10.0 + k * TCK_NS) * 1e-9:.6e} 1s")
        clock.append(f"{(20.0 + k * TCK_NS) * 1e-9:.6e} 0s")
    return lines, clock


def deck(header, netlist, vvp, vddc, stop_ns):
    """The deck: the sign-off's header and netlist, then the supplies and beryl_mux inlined
    by guided_op.inline, which refuses a file defining a drawn cell that the netlist lacks
    (ngspice keeps the first definition of a subcircuit, so an .include after the netlist
    would quietly put a schematic in place of a drawn cell missing from the cell list)."""
    probes = " ".join(PROBES)
    parts = "\n".join(guided_op.inline(SUPPLIES, netlist) + guided_op.inline(MUX, netlist))
    return f"""beryl_ctrl co-simulated with the macro's control path and all fifteen switches
.include {header}
.include {netlist}
{parts}

* controller: icarus through d_cosim, clock and requests from digital sources
aclk [clk] clk_src
.model clk_src d_source(input_file="clock.txt")
areq [rst_n ok rs2 rs1 rs0 rtm ren rpd] req_src
.model req_src d_source(input_file="requests.txt")
actrl [clk rst_n ok rs2 rs1 rs0 rtm ren rpd] [dsel2 dsel1 dsel0 den dtm dpd dready] ctrl
* clock to output {OUT_NS:.0f} ns, longer than the largest step
.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={OUT_NS}n

* core-level outputs with real edges
adrv [dsel0 dsel1 dsel2 den dtm dpd dready] [sel0_s sel1_s sel2_s en_s tm_s pd_s ready_s] drv
.model drv dac_bridge(out_low=0 out_high={vddc} out_undef={vddc / 2}
+ t_rise={EDGE_NS}n t_fall={EDGE_NS}n input_load=1f)

* controls through 2 kohm and 50 fF
rsel0 sel0_s sel0 2k
csel0 sel0 0 50f
rsel1 sel1_s sel1 2k
csel1 sel1 0 50f
rsel2 sel2_s sel2 2k
csel2 sel2 0 50f
ren en_s en 2k
cen en 0 50f
rtm tm_s tm 2k
ctm tm 0 50f
rpd pd_s pd 2k
cpd pd 0 50f
* ready is only observed
rready ready_s 0 1meg

* control path as beryl_tap wires it
xls0 sel0 s0 s0b vdda vddc 0 beryl_ls
xls1 sel1 s1 s1b vdda vddc 0 beryl_ls
xls2 sel2 s2 s2b vdda vddc 0 beryl_ls
xlsen en ena enab vdda vddc 0 beryl_ls
xlstm tm tma tmab vdda vddc 0 beryl_ls
xpdls pd pda pdab vdda vddc 0 beryl_pdls
* wire estimate of beryl_tap, pd and pdb reach every block
cw_pda pda 0 80f
cw_pdab pdab 0 80f

* the decoder and beryl_mux, as beryl_tap wires them
xdec s0 s0b s1 s1b s2 s2b ena enab tma tmab pda pdab on0 on1 on2 on3 on4 on5 on6 on7 on8
+ tap1 tap2 tap3 tap4 park vdda 0 beryl_dec
xmux ain0 ain1 ain2 ain3 ain4 ain5 ain6 ain7 t1 t2 t3 t4 vin
+ on0 on1 on2 on3 on4 on5 on6 on7 on8 tap1 tap2 tap3 tap4 park tmab vdda 0 beryl_mux
xdiv tp_hi 0 t1 t2 t3 t4 0 beryl_div
vtphi tp_hi 0 2.0

* observed nodes through 1 kohm at distinct levels
vain0 ain0_s 0 0.20
vain1 ain1_s 0 0.35
vain2 ain2_s 0 0.50
vain3 ain3_s 0 0.65
vain4 ain4_s 0 0.80
vain5 ain5_s 0 0.95
vain6 ain6_s 0 1.10
vain7 ain7_s 0 1.25
rain0 ain0_s ain0 1k
rain1 ain1_s ain1 1k
rain2 ain2_s ain2 1k
rain3 ain3_s ain3 1k
rain4 ain4_s ain4 1k
rain5 ain5_s ain5 1k
rain6 ain6_s ain6 1k
rain7 ain7_s ain7 1k
* the ota's input pair on vin, estimate
cvin vin 0 0.3p

.options {OPTIONS}
.save {probes}
.control
set num_threads=1
tran 1n {stop_ns:.0f}n 0 {STEP_NS}n uic
set wr_singlescale
set wr_vecnames
wrdata gate.txt {probes}
.endc
.end
"""


def decode(sel, en, tm, pd):
    """{gate: 0/1} that the controller's pins command, as the macro's truth table has it."""
    act = en and not pd
    out = {f"on{k}": int(act and not tm and sel == k) for k in range(8)}
    out["on8"] = int(act and tm)
    for j in range(1, 5):
        out[f"tap{j}"] = int(act and tm and (sel & 3) == j - 1)
    out["park"] = int(not act)
    out["tpark"] = int(not tm)
    return out


def pin_bits(record, vddc):
    hi = vddc / 2
    return {name: [int(v > hi) for v in record[f"v({name}_s)"]] for name in PINS}


def commanded(record, vddc):
    """{gate: [0/1 at each time point]} from the controller's pins."""
    bits = pin_bits(record, vddc)
    out = {gate: [] for gate in GATES}
    for k in range(len(record["time"])):
        sel = bits["sel0"][k] + 2 * bits["sel1"][k] + 4 * bits["sel2"][k]
        for gate, value in decode(sel, bits["en"][k], bits["tm"][k], bits["pd"][k]).items():
            out[gate].append(value)
    return out


def command_edges(record, vddc, command):
    """(index, time, new value) at each change of a command: the time is that of the last
    pin to cross vddc/2 between the two points."""
    times, hi = record["time"], vddc / 2
    edges = []
    for k in range(1, len(command)):
        if command[k] == command[k - 1]:
            continue
        crossings = []
        for name in PINS[:-1]:
            trace = record[f"v({name}_s)"]
            if (trace[k - 1] > hi) != (trace[k] > hi):
                crossings.append(cross(times, trace, k, hi))
        edges.append((k, max(crossings) if crossings else times[k], command[k]))
    return edges


def gate_states(values, vdd, off_v=OFF_V):
    """1 fully on, 0 off, None in between, at each point."""
    return [1 if v > vdd / 2 else 0 if v < off_v else None for v in values]


def reach(times, values, k0, k1, value, vdd, off_v=OFF_V):
    """First time in points k0..k1 (exclusive) at which the gate reaches the state value,
    interpolated; None if it does not."""
    level = vdd / 2 if value else off_v
    for k in range(max(k0, 1), k1):
        if (values[k] > level) == bool(value) and (values[k - 1] > level) != bool(value):
            return cross(times, values, k, level)
    return None


def delays(times, values, edges, vdd, off_v=OFF_V):
    """(make, break) lists of delays from each command edge to the gate reaching the
    commanded state before the next edge; edges that find the gate there already, or that
    the next edge overtakes, give none."""
    makes, breaks = [], []
    ends = [k for k, _, _ in edges[1:]] + [len(times)]
    for (k, t, value), end in zip(edges, ends):
        state = gate_states([values[k - 1]], vdd, off_v)[0]
        if state == value:
            continue
        hit = reach(times, values, k - 1, end, value, vdd, off_v)
        if hit is not None:
            (makes if value else breaks).append(max(hit - t, 0.0))
    return makes, breaks


def mismatch_cycles(times, command, edges, states, start_s, make_s, break_s):
    """Clock cycles (from the first edge at 10 ns) with a point past start_s at which the
    gate differs from the command longer than the make or break allowance."""
    edge_at = [k for k, _, _ in edges]
    edge_t = [t for _, t, _ in edges]
    bad = set()
    for k in range(bisect.bisect_left(times, start_s), len(times)):
        c = command[k]
        if states[k] == c:
            continue
        j = bisect.bisect_right(edge_at, k) - 1
        since = times[k] - edge_t[j] if j >= 0 else float("inf")
        if since > (make_s if c else break_s):
            bad.add(int((times[k] * 1e9 - 10.0) // TCK_NS))
    return bad


def spans(times, values, level):
    """(from, to) of each span above level, interpolated; a span open at either end of the
    record runs to that end."""
    out, begin = [], times[0] if values[0] > level else None
    for t, sense, _ in crossings(times, values, level):
        if sense > 0:
            begin = t
        elif begin is not None:
            out.append((begin, t))
            begin = None
    if begin is not None:
        out.append((begin, times[-1]))
    return out


def touch_time(span_lists, start_s):
    """Time after start_s during which two or more of the span lists are open at once."""
    events = []
    for spans_of in span_lists:
        for a, b in spans_of:
            a, b = max(a, start_s), max(b, start_s)
            if b > a:
                events += [(a, 1), (b, -1)]
    events.sort(key=lambda e: (e[0], e[1]))
    total, level, last = 0.0, 0, None
    for t, step in events:
        if level >= 2:
            total += t - last
        level += step
        last = t
    return total


def codes_held(record, vddc, start_s, hold_s):
    """(sel, tm) codes that the pins held with en high and pd low for hold_s in all after
    start_s: a code seen only while the pins pass through it does not count."""
    bits, times = pin_bits(record, vddc), record["time"]
    held = {}
    for k in range(1, len(times)):
        if times[k - 1] < start_s or not bits["en"][k - 1] or bits["pd"][k - 1]:
            continue
        code = (bits["sel0"][k - 1] + 2 * bits["sel1"][k - 1] + 4 * bits["sel2"][k - 1],
                bits["tm"][k - 1])
        held[code] = held.get(code, 0.0) + times[k] - times[k - 1]
    return {code for code, span in held.items() if span >= hold_s}


def judge(record, vdd, vddc, start_s=START_NS * 1e-9, make_s=MAKE_NS * 1e-9,
          break_s=BREAK_NS * 1e-9, off_v=OFF_V):
    """Figures of a record: gate_mismatches ((gate, cycle) pairs), cycles compared, touch_ns,
    make_ns and break_ns (worst measured delays), and the makes and breaks measured."""
    times = record["time"]
    if times[0] > start_s or times[-1] <= start_s:
        raise BenchError("the record does not span the comparison's start")
    missing = [f"{'tm ' if tm else ''}{sel}" for tm in (0, 1) for sel in range(8)
               if (sel, tm) not in codes_held(record, vddc, start_s, make_s)]
    if missing:
        raise BenchError(f"the pins never held code {', '.join(missing)} with en high and "
                         "pd low for the make allowance")
    commands = commanded(record, vddc)
    bad, makes, breaks, spans_of = 0, [], [], {}
    for gate, probe in zip(GATES, GATE_PROBES):
        values = record[probe]
        edges = command_edges(record, vddc, commands[gate])
        m, b = delays(times, values, [e for e in edges if e[1] >= start_s], vdd, off_v)
        if not m or not b:
            raise BenchError(f"{gate}: {len(m)} makes and {len(b)} breaks measured, "
                             "the requests never turned it both on and off")
        makes += m
        breaks += b
        bad += len(mismatch_cycles(times, commands[gate], edges, gate_states(values, vdd, off_v),
                                   start_s, make_s, break_s))
        spans_of[gate] = spans(times, values, off_v)
    touch = sum(touch_time([spans_of[g] for g in gates], start_s) for gates in BUSES.values())
    first = int((start_s * 1e9 - 10.0) // TCK_NS) + 1
    last = int((times[-1] * 1e9 - 10.0) // TCK_NS)
    return {"gate_mismatches": bad, "cycles": max(last - first, 0), "touch_ns": touch * 1e9,
            "make_ns": max(makes) * 1e9, "break_ns": max(breaks) * 1e9,
            "makes": len(makes), "breaks": len(breaks)}


def cosim(folder, header, netlist, vdd, vddc):
    """Figures of one co-simulation (see judge), with the run's time points and CPU time."""
    requests, clock = source_lines(REQUESTS, CYCLES)
    stop_ns = 10.0 + CYCLES * TCK_NS
    log, cpu = dcosim.run_cosim(folder, "ctrl_cosim",
                                deck(header, netlist, folder / dcosim.VVP, vddc, stop_ns),
                                {"requests.txt": requests, "clock.txt": clock})

    record = dcosim.read_record(folder / "gate.txt", PROBES)
    times = record["time"]
    if times[-1] < (stop_ns - 1.0) * 1e-9:
        raise BenchError(f"the run stopped at {times[-1] * 1e9:.0f} ns")
    ready = [int(v > vddc / 2) for v in record["v(ready_s)"]]
    ok_at = (10.0 + OK_RISE * TCK_NS + 5.0) * 1e-9
    if not any(ready[k] and not ready[k - 1] and times[k] > ok_at for k in range(1, len(ready))):
        raise BenchError("ready never rose after ok")
    result = judge(record, vdd, vddc)
    result["time_points"] = dcosim.time_points(log)
    result["cpu_s"] = cpu
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddc = float(os.environ["SIGNOFF_VDDC"])
    for path in (header, netlist, dcosim.RTL, SUPPLIES, MUX):
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    folder.mkdir(parents=True, exist_ok=True)

    result = cosim(folder, header, netlist, vdd, vddc)
    print(f"gate_mismatches = {result['gate_mismatches']}")
    print(f"cycles = {result['cycles']}")
    print(f"touch_ns = {result['touch_ns']:.4g}")
    print(f"make_ns = {result['make_ns']:.4g}")
    print(f"break_ns = {result['break_ns']:.4g}")
    print(f"makes = {result['makes']}")
    print(f"breaks = {result['breaks']}")
    print(f"time_points = {result['time_points']}")
    print(f"cpu_s = {result['cpu_s']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, guided_op.RunError, KeyError, ValueError, OSError) as err:
        print(f"ctrl_cosim: {err}", file=sys.stderr)
        sys.exit(1)
