#!/usr/bin/env python3
import bisect
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "beryl_ctrl.sv"
TB = ROOT / "tb" / "beryl_ctrl_tb.sv"
RESET_TB = ROOT / "tb" / "beryl_ctrl_reset_tb.sv"
SUPPLIES = ROOT / "benches" / "supplies.inc"

TCK_NS = 20.0
CHANNEL = 3
# allowances from the controller's pins to the switch's nmos gate
MAKE_NS = 100.0   # ls rise 50 + the switch's own ~50 ns make
BREAK_NS = 70.0   # ls fall 50 + sw_off 20
EDGE_NS = 2.0     # dac edges, 0 to vddc
OUT_NS = 5.0      # clock to output; steps shorter than it never cut back into icarus' past
STEP_NS = 4.0     # largest analog step
STARTED = "beryl_ctrl_cosim started"
# what d_cosim and the icarus shim say when the two simulations lose step
COSIM_TROUBLE = re.compile(r"time reversal|behind vtime|impossible delay|event is in the past"
                           r"|mismatched XSPICE|Cannot open|failed to load|shim failed"
                           r"|queue overflow|^\s*error\b", re.I | re.M)

# one input vector and one output vector, first port at the msb (ivlng maps big-endian)
WRAPPER = f"""`timescale 1ns / 1ps
module beryl_ctrl_cosim (
    input  wire [8:0] i,
    output wire [6:0] o
);
  initial $display("{STARTED}");
  beryl_ctrl u (
      .clk(i[8]), .rst_n(i[7]), .ok(i[6]), .req_sel(i[5:3]), .req_tm(i[2]), .req_en(i[1]),
      .req_pd(i[0]), .sel(o[6:4]), .en(o[3]), .tm(o[2]), .pd(o[1]), .ready(o[0]));
endmodule
"""

# requests: at cycle k the inputs move 5 ns after rising edge k
CYCLES = 960
OK_RISE = 150
REQUESTS = [
    (0, dict(rst_n=0, ok=0, sel=0, tm=0, en=0, pd=1)),
    (75, dict(rst_n=1)),  # supplies up
    (100, dict(pd=0, sel=3, en=1)),
    (OK_RISE, dict(ok=1)),
    (180, dict(sel=2)),
    (210, dict(sel=3)),
    (240, dict(tm=1)),  # ch8
    (270, dict(tm=0)),
    (440, dict(pd=1)),  # ready by now
    (445, dict(ok=0)),
    (480, dict(pd=0)),
    (500, dict(ok=1)),
    (540, dict(en=0)),
    (570, dict(en=1)),
    (600, dict(sel=4)),
    (602, dict(sel=3)),  # inside the break
    (640, dict(sel=5)),
    (680, dict(sel=3)),  # inside ch5's settle
    (720, dict(en=0)),
    (750, dict(en=1)),
    (756, dict(sel=4)),  # en high for one cycle
    (800, dict(sel=3)),
    (860, dict(rst_n=0)),  # reset while on
    (863, dict(rst_n=1)),
]
FIELDS = ["rst_n", "ok", "sel", "tm", "en", "pd"]
PROBES = [f"v(xsw{CHANNEL}.gn)"] + [f"v({n}_s)" for n in
                                     ("sel0", "sel1", "sel2", "en", "tm", "pd", "ready")]


class BenchError(Exception):
    pass


def figure(text, name):
    """The one integer printed as `name = N`."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines '{name} = N' where one was expected")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} = {found[0]}: not a count")
    return int(found[0])


def run(cmd, folder, log):
    result = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, cmd))} exited {result.returncode}, see {log}")
    return result.stdout + result.stderr


def icarus(folder, tb, name, log):
    run(["iverilog", "-g2012", "-o", name, str(RTL), str(tb)], folder, log + ".compile.log")
    return run(["vvp", "-n", name], folder, log + ".log")


def source_lines(requests, cycles):
    """d_source lines: the request inputs, and the clock, first rising edge at 10 ns."""
    state, lines = {}, []
    for cycle, change in requests:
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
    probes = " ".join(PROBES)
    return f"""beryl_ctrl co-simulated with the macro's control path, channel {CHANNEL}
.include {header}
.include {netlist}
.include {SUPPLIES}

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

* control path as beryl_tap and beryl_mux wire it
xls0 sel0 s0 s0b vdda vddc 0 beryl_ls
xls1 sel1 s1 s1b vdda vddc 0 beryl_ls
xls2 sel2 s2 s2b vdda vddc 0 beryl_ls
xlsen en ena enab vdda vddc 0 beryl_ls
xlstm tm tma tmab vdda vddc 0 beryl_ls
xpdls pd pda pdab vdda vddc 0 beryl_pdls
* wire estimate of beryl_tap, pd and pdb reach every block
cw_pda pda 0 80f
cw_pdab pdab 0 80f
* the other decoder outputs drive no switch here
xdec s0 s0b s1 s1b s2 s2b ena enab tma tmab pda pdab on0 on1 on2 on3 on4 on5 on6 on7 on8
+ tap1 tap2 tap3 tap4 park vdda 0 beryl_dec
xsw{CHANNEL} ain{CHANNEL} vin on{CHANNEL} vdda 0 beryl_sw

* observed node through 1 kohm, vin bus wire as beryl_mux
vain ain_s 0 0.9
rain ain_s ain{CHANNEL} 1k
cw_vin vin 0 60f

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


def read_record(path, columns=PROBES):
    """{name: [values]} of a wrdata file with one time column and a header line."""
    if not path.is_file():
        raise BenchError(f"{path.name}: missing")
    rows = path.read_text().splitlines()
    names = rows[0].split() if rows else []
    if names != ["time"] + columns:
        raise BenchError(f"{path.name}: header {names}, expected time and {columns}")
    record = {name: [] for name in names}
    for number, row in enumerate(rows[1:], 2):
        if not row.strip():
            continue
        cells = row.split()
        if len(cells) != len(names):
            raise BenchError(f"{path.name}:{number}: {len(cells)} columns, {len(names)} named")
        try:
            values = [float(c) for c in cells]
        except ValueError as err:
            raise BenchError(f"{path.name}:{number}: {err}") from err
        for name, value in zip(names, values):
            record[name].append(value)
    time = record["time"]
    if len(time) < 2 or any(b < a for a, b in zip(time, time[1:])):
        raise BenchError(f"{path.name}: time missing or not rising")
    return record


def commanded(record, vddc, channel=CHANNEL):
    """1 where the controller's pins turn the channel on: en, sel = channel, tm = 0, pd = 0."""
    hi = vddc / 2
    out = []
    for k in range(len(record["time"])):
        bit = lambda name: record[f"v({name}_s)"][k] > hi
        sel = bit("sel0") + 2 * bit("sel1") + 4 * bit("sel2")
        out.append(int(bit("en") and sel == channel and not bit("tm") and not bit("pd")))
    return out


def at(times, values, t):
    """The sample at or before t."""
    k = bisect.bisect_right(times, t) - 1
    if k < 0 or t > times[-1]:
        raise BenchError(f"no record at {t * 1e9:.1f} ns")
    return values[k]


def transitions(times, bits):
    """(time, new value) at each change of a 0/1 trace."""
    return [(times[k], bits[k]) for k in range(1, len(bits)) if bits[k] != bits[k - 1]]


def gate_mismatches(times, command, gate, samples, make_s, break_s):
    """Samples where the gate differs from the command, past the make or break allowance."""
    changes = transitions(times, command)
    change_times = [t for t, _ in changes]
    bad = 0
    for t in samples:
        c, g = at(times, command, t), at(times, gate, t)
        if c == g:
            continue
        k = bisect.bisect_right(change_times, t) - 1
        since = t - change_times[k] if k >= 0 else float("inf")
        if since > (make_s if c else break_s):
            bad += 1
    return bad


def record_mismatches(record, vdd, vddc, samples, make_s=MAKE_NS * 1e-9,
                      break_s=BREAK_NS * 1e-9):
    """Gate disagreements of the probed switch in a wrdata record, at the sample times."""
    gate = [int(v > vdd / 2) for v in record[f"v(xsw{CHANNEL}.gn)"]]
    return gate_mismatches(record["time"], commanded(record, vddc), gate, samples, make_s,
                           break_s)


def cosim(folder, header, netlist, vdd, vddc):
    (folder / "beryl_ctrl_cosim.sv").write_text(WRAPPER)
    run(["iverilog", "-g2012", "-s", "beryl_ctrl_cosim", "-o", "beryl_ctrl_cosim.vvp",
         "beryl_ctrl_cosim.sv", str(RTL)], folder, "cosim.compile.log")
    requests, clock = source_lines(REQUESTS, CYCLES)
    (folder / "requests.txt").write_text("\n".join(requests) + "\n")
    (folder / "clock.txt").write_text("\n".join(clock) + "\n")
    stop_ns = 10.0 + CYCLES * TCK_NS
    (folder / "ctrl_cosim.sp").write_text(
        deck(header, netlist, folder / "beryl_ctrl_cosim.vvp", vddc, stop_ns))
    log = run(["ngspice", "-b", "ctrl_cosim.sp"], folder, "ctrl_cosim.log")
    trouble = COSIM_TROUBLE.search(log)
    if trouble:
        raise BenchError(f"ngspice: '{trouble.group(0)}', see ctrl_cosim.log")
    if STARTED not in log:
        raise BenchError("the d_cosim instance never started icarus, see ctrl_cosim.log")

    record = read_record(folder / "gate.txt")
    times = record["time"]
    if times[-1] < (stop_ns - 1.0) * 1e-9:
        raise BenchError(f"the run stopped at {times[-1] * 1e9:.0f} ns")
    command = commanded(record, vddc)
    ready = [int(v > vddc / 2) for v in record["v(ready_s)"]]

    # the controller ran: makes were commanded, ready rose after ok
    makes = sum(1 for _, v in transitions(times, command) if v)
    if makes < 5:
        raise BenchError(f"{makes} makes of channel {CHANNEL} commanded, 10 expected")
    ok_at = (10.0 + OK_RISE * TCK_NS + 5.0) * 1e-9
    if not any(v and t > ok_at for t, v in transitions(times, ready)):
        raise BenchError("ready never rose after ok")

    # one sample a cycle, 1 ns before each rising edge, once the supplies are up
    first = int(1200.0 / TCK_NS)
    samples = [(10.0 + k * TCK_NS - 1.0) * 1e-9 for k in range(first, CYCLES + 1)]
    bad = record_mismatches(record, vdd, vddc, samples)
    return bad, len(samples)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddc = float(os.environ["SIGNOFF_VDDC"])
    for path in (header, netlist, RTL, TB, RESET_TB, SUPPLIES):
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    folder.mkdir(parents=True, exist_ok=True)

    failures = figure(icarus(folder, TB, "beryl_ctrl_tb.vvp", "tb"), "failures")
    unknowns = figure(icarus(folder, RESET_TB, "beryl_ctrl_reset_tb.vvp", "reset_tb"),
                      "reset_unknowns")
    bad, cycles = cosim(folder, header, netlist, vdd, vddc)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"gate_mismatches = {bad}")
    print(f"cycles = {cycles}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError, OSError) as err:
        print(f"ctrl_sim: {err}", file=sys.stderr)
        sys.exit(1)
