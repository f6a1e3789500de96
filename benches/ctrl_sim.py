#!/usr/bin/env python3
"""The controller's self-checking bench and reset test in Icarus.

Compiles rtl/beryl_ctrl.sv with tb/beryl_ctrl_tb.sv (directed and seeded random requests
against the bench's reference model) and with tb/beryl_ctrl_reset_tb.sv (reset from unknown
state with random inputs), runs both, and prints failures and reset_unknowns as they report
them. Either run's exit, or a missing or garbled count, fails the bench.

No transistor is simulated here. signoff takes a command bench's figures only if it reads
$SIGNOFF_NETLIST; this bench reads it for what it holds of the controller's load: the cells
that the controller's pins drive in beryl_tap (beryl_ls for sel0..2, en and tm, beryl_pdls
for pd) must be defined there with the ports in the order beryl_tap wires them, the pin on
`in`. It prints driven_cells, how many of them it found so, and cpu_s, the CPU time of the
two Icarus runs. The gates' timing against the controller is ctrl_cosim's.
"""
import os
import re
import resource
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
import guided_op  # noqa: E402
from dcosim import RTL, BenchError, run  # noqa: E402

ROOT = BENCHES.parent
TB = ROOT / "tb" / "beryl_ctrl_tb.sv"
RESET_TB = ROOT / "tb" / "beryl_ctrl_reset_tb.sv"

# the cells that the controller's pins drive, and their ports as cells/beryl_tap.sp wires
# them: xls0 sel0 s0 s0b vdda vddc vss beryl_ls, xpdls pd pda pdab vdda vddc vss beryl_pdls
DRIVEN = {"beryl_ls": ["sel0", "sel1", "sel2", "en", "tm"], "beryl_pdls": ["pd"]}
PORTS = ["in", "out", "outb", "vdda", "vddc", "vss"]


def figure(text, name):
    """The one integer printed as `name = N`."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines '{name} = N' where one was expected")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"{name} = {found[0]}: not a count")
    return int(found[0])


def subckt_ports(text):
    """{name: [ports]} of every .subckt in a SPICE netlist; a name defined twice fails."""
    out = {}
    for name, ports in guided_op.subckt_ports(text.splitlines()):
        if name in out:
            raise BenchError(f"{name} is defined twice in the netlist")
        out[name] = ports
    return out


def driven_cells(text, driven=DRIVEN, ports=PORTS):
    """How many of the cells that the controller's pins drive the netlist defines with the
    ports beryl_tap wires; a cell missing or with other ports fails."""
    found = subckt_ports(text)
    for cell in driven:
        if cell not in found:
            raise BenchError(f"the netlist defines no {cell}, which "
                             f"{', '.join(driven[cell])} drive")
        if found[cell] != ports:
            raise BenchError(f"{cell} has ports {' '.join(found[cell])} in the netlist, "
                             f"beryl_tap wires {' '.join(ports)}")
    return len(driven)


def icarus(folder, tb, name):
    """Output of the controller's bench tb, compiled to NAME.vvp and run in folder."""
    run(["iverilog", "-g2012", "-o", f"{name}.vvp", str(RTL), str(tb)], folder,
        f"{name}.compile.log")
    return run(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (RTL, TB, RESET_TB, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: missing")
    folder.mkdir(parents=True, exist_ok=True)

    cells = driven_cells(netlist.read_text())
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    failures = figure(icarus(folder, TB, "tb"), "failures")
    unknowns = figure(icarus(folder, RESET_TB, "reset_tb"), "reset_unknowns")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"driven_cells = {cells}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, ValueError, OSError) as err:
        print(f"ctrl_sim: {err}", file=sys.stderr)
        sys.exit(1)
