import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "beryl_ctrl.sv"
SDC = ROOT / "flow" / "ctrl.sdc"
CORNERS = ("slow", "fast")
# wire estimate: 100 um of Metal2 at 0.2 fF/um
WIRE_FF = 20.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# input capacitance of the shifters

CAP_DECK = """\
shifter input capacitance
.include {header}
.include {netlist}
vdda vdda 0 {{vdd}}
vddc vddc 0 {{vddc}}
* 2 ns edges, as from a core buffer
vls inls 0 pwl(0 0 100n 0 102n {{vddc}} 300n {{vddc}} 302n 0)
vpd inpd 0 pwl(0 0 100n 0 102n {{vddc}} 300n {{vddc}} 302n 0)
xls inls ols olsb vdda vddc 0 beryl_ls
xpd inpd opd opdb vdda vddc 0 beryl_pdls
.control
set num_threads=1
tran 0.05n 500n
meas tran swing_ls find v(inls) at=250n
meas tran swing_pd find v(inpd) at=250n
meas tran q_ls_rise integ i(vls) from=90n to=200n
meas tran q_ls_fall integ i(vls) from=290n to=400n
meas tran q_pd_rise integ i(vpd) from=90n to=200n
meas tran q_pd_fall integ i(vpd) from=290n to=400n
print swing_ls swing_pd q_ls_rise q_ls_fall q_pd_rise q_pd_fall
.endc
.end
"""


def read_caps(text):
    """{cell: fF} from the deck's printed charges; the larger of the two edges."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    caps = {}
    for cell, key in (("beryl_ls", "ls"), ("beryl_pdls", "pd")):
        names = [f"swing_{key}", f"q_{key}_rise", f"q_{key}_fall"]
        missing = [n for n in names if n not in values]
        if missing:
            raise FlowError(f"capacitance run printed no {', '.join(missing)}")
        swing, rise, fall = (values[n] for n in names)
        if swing <= 0.5:
            raise FlowError(f"{cell}: input swing {swing} V, the edge never arrived")
        # the source gives charge on the rise, takes it back on the fall
        if rise >= 0 or fall <= 0:
            raise FlowError(f"{cell}: charges {rise}, {fall} C have the wrong sign")
        caps[cell] = max(-rise, fall) / swing * 1e15
    return caps


def measure_caps(folder, header, netlist):
    deck = folder / "shifter_cap.sp"
    deck.write_text(CAP_DECK.format(header=header, netlist=netlist))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "shifter_cap.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"{deck.name}: ngspice exited {done.returncode}, see shifter_cap.log")
    if re.search(r"^\s*Error", done.stdout + done.stderr, re.M):
        raise FlowError(f"{deck.name}: ngspice reported an error, see shifter_cap.log")
    return read_caps(done.stdout)


# flow set-up

CONFIG = """\
export DESIGN_NAME = beryl_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = {rtl}
export SDC_FILE = {sdc}
export SYNTH_HDL_FRONTEND = slang

# repair at both corners, platform libraries
export CORNERS = slow fast

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# tracks on the cells' grid
export MAKE_TRACKS = {folder}/make_tracks.tcl
export FASTROUTE_TCL = {folder}/fastroute.tcl
# no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = {folder}/corner_slack.tcl

# output loads (pF)
export CTRL_LS_LOAD = {ls_load:.5f}
export CTRL_PDLS_LOAD = {pdls_load:.5f}
"""

TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

CORNER_SLACK = """\
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set out [open $report w]
close $out
foreach corner $::env(CORNERS) {
  set out [open $report a]
  puts $out "corner $corner"
  close $out
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4 >> $report
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4 >> $report
}
"""


# report readers

def read_corner_slacks(text):
    """{corner: (setup, hold)} in ns from report_checks output under 'corner NAME' lines."""
    slacks = {}
    corner = kind = None
    for line in text.splitlines():
        head = re.fullmatch(r"corner (\w+)", line.strip())
        if head:
            corner, kind = head.group(1), None
            if corner in slacks:
                raise FlowError(f"corner {corner} reported twice")
            slacks[corner] = {"max": [], "min": []}
            continue
        path = re.match(r"\s*Path Type:\s*(\S+)", line)
        if path:
            if corner is None:
                raise FlowError("a path before any corner line")
            kind = path.group(1)
            if kind not in ("max", "min"):
                raise FlowError(f"unknown path type {kind}")
            continue
        named = re.match(r"\s*Corner:\s*(\S+)", line)
        if named and named.group(1) != corner:
            raise FlowError(f"a path of corner {named.group(1)} under corner {corner}")
        if re.search(r"\bslack\b", line):
            match = re.fullmatch(rf"\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*", line)
            if not match or kind is None:
                raise FlowError(f"unreadable slack line: {line.strip()}")
            value = float(match.group(1))
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise FlowError(f"slack and verdict disagree: {line.strip()}")
            slacks[corner][kind].append(value)
            kind = None
    result = {}
    for corner, found in slacks.items():
        for kind in ("max", "min"):
            if not found[kind]:
                raise FlowError(f"corner {corner}: no {kind} path reported")
        result[corner] = (min(found["max"]), min(found["min"]))
    return result


def worst_slacks(slacks, corners=CORNERS):
    """(setup, hold): the worst of the corners, each must be there."""
    missing = [c for c in corners if c not in slacks]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    return min(slacks[c][0] for c in corners), min(slacks[c][1] for c in corners)


def read_drc(report, log):
    """Routing violations: the router's last count, and its report's entries."""
    entries = len(re.findall(r"^\s*violation type:", report, re.M))
    if entries == 0 and report.strip():
        raise FlowError("DRC report is not empty but holds no violation entries")
    if "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError("route log: detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("route log has no 'Number of violations' line")
    return max(entries, int(counts[-1]))


def read_antennas(report, log):
    """Antenna nets of the last check_antennas; its report is empty when clean."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    if not counts:
        raise FlowError("route log has no 'Found N net violations' line")
    count = int(counts[-1])
    if count == 0 and report.strip():
        raise FlowError("antenna report is not empty, the log counts none")
    if count > 0 and not report.strip():
        raise FlowError(f"antenna report is empty, the log counts {count}")
    return count


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text()


def env_path(name):
    if not os.environ.get(name):
        raise FlowError(f"{name} is not set")
    return Path(os.environ[name]).resolve()


def main():
    folder = env_path("SIGNOFF_DIR")
    header = env_path("SIGNOFF_HEADER")
    netlist = env_path("SIGNOFF_NETLIST")
    flow_home = env_path("FLOW_HOME")
    for path in (header, netlist, RTL, SDC, flow_home / "Makefile"):
        if not path.is_file():
            raise FlowError(f"{path}: missing")
    if not folder.is_dir():
        raise FlowError(f"{folder}: no such folder")

    work = folder / "orfs"
    if work.exists():
        raise FlowError(f"{work} holds an earlier run: give a fresh SIGNOFF_DIR")

    caps = measure_caps(folder, header, netlist)
    for cell, value in caps.items():
        print(f"{cell} input {value:.2f} fF, load {value + WIRE_FF:.2f} fF with wire")

    work.mkdir()
    (folder / "make_tracks.tcl").write_text(TRACKS)
    (folder / "fastroute.tcl").write_text(FASTROUTE)
    (folder / "corner_slack.tcl").write_text(CORNER_SLACK)
    config = folder / "config.mk"
    config.write_text(CONFIG.format(
        rtl=RTL, sdc=SDC, folder=folder,
        ls_load=(caps["beryl_ls"] + WIRE_FF) * 1e-3,
        pdls_load=(caps["beryl_pdls"] + WIRE_FF) * 1e-3))

    # one job, whatever make called this
    environment = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    start = time.monotonic()
    log = folder / "flow.log"
    with log.open("w") as out:
        done = subprocess.run(
            ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}",
             f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", "NUM_CORES=1", "finish"],
            cwd=work, env=environment, stdout=out, stderr=subprocess.STDOUT)
    print(f"flow took {time.monotonic() - start:.0f} s")
    if done.returncode != 0:
        sys.stderr.write("".join(log.read_text().splitlines(True)[-20:]))
        raise FlowError(f"the flow exited {done.returncode}, see {log}")

    tail = Path("ihp-sg13g2") / "beryl_ctrl" / "base"
    reports = work / "reports" / tail
    route_log = read_text(work / "logs" / tail / "5_2_route.log")
    drc = read_drc(read_text(reports / "5_route_drc.rpt"), route_log)
    antennas = read_antennas(read_text(reports / "drt_antennas.log"), route_log)
    setup, hold = worst_slacks(read_corner_slacks(read_text(reports / "6_corner_slack.rpt")))
    print(f"violations = {drc + antennas}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as err:
        print(f"ctrl_flow: {err}", file=sys.stderr)
        sys.exit(1)
