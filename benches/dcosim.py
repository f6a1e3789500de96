"""Shared by the benches that run the controller: a command runner, the controller in d_cosim
(Icarus) under ngspice, a reader of ngspice's wrdata records and a threshold-crossing finder.

run_cosim compiles rtl/beryl_ctrl.sv behind a wrapper with one input vector and one output
vector, writes the digital sources that the deck reads, runs ngspice on the deck and fails on
any line where d_cosim and Icarus lose step or the transient gives up. run_deck builds such a
deck from a deck file: $SIGNOFF_HEADER and $SIGNOFF_NETLIST first, then the file with its
includes inlined by guided_op.inline (cells/*.sp never follow the netlist as a bare .include).
"""
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import guided_op  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "beryl_ctrl.sv"
VVP = "beryl_ctrl_cosim.vvp"
STARTED = "beryl_ctrl_cosim started"
# what d_cosim and the icarus shim say when the two simulations lose step
COSIM_TROUBLE = re.compile(r"time reversal|behind vtime|impossible delay|event is in the past"
                           r"|mismatched XSPICE|Cannot open|failed to load|shim failed"
                           r"|queue overflow|^\s*error\b", re.I | re.M)
# what ngspice says when a transient gives up
STOPPED = re.compile(r"timestep too small|simulation\(s\) aborted", re.I)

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


class BenchError(Exception):
    pass


def run(cmd, folder, log, checks=()):
    """Output of a command, logged; each check (a pattern) that matches fails it first."""
    result = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    for check in checks:
        found = check.search(text)
        if found:
            start = text.rfind("\n", 0, found.start()) + 1
            end = text.find("\n", found.end())
            line = text[start:end if end >= 0 else len(text)].strip()
            raise BenchError(f"{cmd[0]}: '{line}', see {log}")
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, cmd))} exited {result.returncode}, see {log}")
    return text


def run_cosim(folder, name, deck_text, sources):
    """Runs the deck NAME.sp with the controller in d_cosim: compiles the controller's
    wrapper to VVP, writes the digital sources ({file name: lines}) that the deck reads, and
    runs ngspice. Returns ngspice's log and the CPU seconds the run took."""
    (folder / "beryl_ctrl_cosim.sv").write_text(WRAPPER)
    run(["iverilog", "-g2012", "-s", "beryl_ctrl_cosim", "-o", VVP, "beryl_ctrl_cosim.sv",
         str(RTL)], folder, "cosim.compile.log")
    for file_name, lines in sources.items():
        (folder / file_name).write_text("\n".join(lines) + "\n")
    (folder / f"{name}.sp").write_text(deck_text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log", (COSIM_TROUBLE, STOPPED))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if STARTED not in log:
        raise BenchError(f"the d_cosim instance never started icarus, see {name}.log")
    return log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def run_deck(bench, name, folder, header, netlist, clock, requests):
    """Runs a deck file with the controller in d_cosim: its includes inlined after the
    sign-off's header and netlist by guided_op.inline, which refuses an included file that
    defines a drawn cell the netlist lacks; the clock and request sources in NAME_clock.txt
    and NAME_requests.txt, which the deck reads. Returns ngspice's log and the CPU seconds."""
    lines = guided_op.inline(bench, netlist)
    circuit, control = guided_op.split_control(lines[1:])
    deck = "\n".join([lines[0], f".include {header}", f".include {netlist}"]
                     + circuit + control + [".end"]) + "\n"
    return run_cosim(folder, f"{name}_cosim", deck,
                     {f"{name}_clock.txt": clock, f"{name}_requests.txt": requests})


def time_points(text):
    """The transient's time points, from ngspice's log."""
    found = re.findall(r"^No\. of Data Rows\s*:\s*(\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{len(found)} 'No. of Data Rows' lines where one was expected")
    return int(found[0])


def read_record(path, columns):
    """{name: [values]} of a wrdata file with one time column and a header line; leading
    lines that start with # are a note on where the record came from."""
    if not path.is_file():
        raise BenchError(f"{path.name}: missing")
    rows = path.read_text().splitlines()
    skip = 0
    while skip < len(rows) and rows[skip].startswith("#"):
        skip += 1
    rows = rows[skip:]
    names = rows[0].split() if rows else []
    if names != ["time"] + columns:
        raise BenchError(f"{path.name}: header {names}, expected time and {columns}")
    record = {name: [] for name in names}
    for number, row in enumerate(rows[1:], skip + 2):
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


def cross(times, values, k, level):
    """Time at which the segment from point k - 1 to k crosses level, interpolated."""
    a, b = values[k - 1], values[k]
    if a == b:
        return times[k]
    f = min(max((level - a) / (b - a), 0.0), 1.0)
    return times[k - 1] + f * (times[k] - times[k - 1])


def crossings(times, trace, level):
    """(time, +1 rising or -1 falling, index of the first point past it) where the trace
    crosses level, the time interpolated."""
    out = []
    for k in range(1, len(times)):
        a, b = trace[k - 1], trace[k]
        if (a <= level < b) or (b <= level < a):
            out.append((cross(times, trace, k, level), 1 if b > a else -1, k))
    return out
