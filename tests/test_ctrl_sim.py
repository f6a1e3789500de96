"""ctrl_sim: the counts read from the Icarus benches' output, and its check of the cells that
the controller's pins drive in $SIGNOFF_NETLIST."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ctrl_sim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLIST = """* The cells of bench ctrl_sim
* beryl_ls
.subckt beryl_ls in out outb vdda vddc vss
xpi inb in vddc vddc sg13_hv_pmos w=2u l=0.5u
.ends beryl_ls

* beryl_pdls
.subckt beryl_pdls in out outb
+ vdda vddc vss
xpo out holdb vdda vdda sg13_hv_pmos w=8u l=0.5u ng=2
.ends beryl_pdls
"""


def test_figure_lines():
    assert ctrl_sim.figure("cover: x\nfailures = 12\n", "failures") == 12
    assert ctrl_sim.figure("reset_unknowns = 0\n", "reset_unknowns") == 0
    for text in ("failures: 12\n", "failures = 1\nfailures = 2\n", "failures = x\n",
                 "failures = -1\n", "failures = 1.5\n", "", "reset_unknowns = 0\n"):
        with pytest.raises(ctrl_sim.BenchError):
            ctrl_sim.figure(text, "failures")


def test_subckt_ports_join_continuations():
    ports = ctrl_sim.subckt_ports(NETLIST)
    assert ports == {"beryl_ls": ["in", "out", "outb", "vdda", "vddc", "vss"],
                     "beryl_pdls": ["in", "out", "outb", "vdda", "vddc", "vss"]}
    with pytest.raises(ctrl_sim.BenchError, match="twice"):
        ctrl_sim.subckt_ports(NETLIST + NETLIST)


def test_driven_cells_of_a_netlist():
    assert ctrl_sim.driven_cells(NETLIST) == 2
    # the schematics as the repository holds them
    cells = "".join((ROOT / "cells" / f"{c}.sp").read_text() for c in ctrl_sim.DRIVEN)
    assert ctrl_sim.driven_cells(cells) == 2


def test_a_missing_or_rewired_cell_fails():
    with pytest.raises(ctrl_sim.BenchError, match="no beryl_pdls"):
        ctrl_sim.driven_cells(NETLIST.split("* beryl_pdls")[0])
    swapped = NETLIST.replace(".subckt beryl_ls in out outb", ".subckt beryl_ls out in outb")
    with pytest.raises(ctrl_sim.BenchError, match="beryl_ls has ports out in"):
        ctrl_sim.driven_cells(swapped)
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.driven_cells("")


def test_the_ports_are_those_beryl_tap_wires():
    # each instance of a driven cell in beryl_tap puts a controller pin on its first port
    lines = (ROOT / "cells" / "beryl_tap.sp").read_text().splitlines()
    seen = {}
    for line in lines:
        words = line.split()
        if words and words[-1] in ctrl_sim.DRIVEN:
            assert len(words) == len(ctrl_sim.PORTS) + 2
            seen.setdefault(words[-1], []).append(words[1])
    assert seen == ctrl_sim.DRIVEN
