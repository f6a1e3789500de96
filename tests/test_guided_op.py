"""The power-up guess that benches/guided_op.py hands to the operating point."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import guided_op  # noqa: E402

RAW = """Title: probe
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
	0	time	time
	1	v(out)	voltage
	2	v(n.xdut.xm1.nsg13_hv_pmos#di)	voltage
	3	i(vvdda)	current
Values:
 0	7.95e-06
	0.5
	0.4
	-1e-4
 1	8e-06
	0.9
	0.7
	-2e-4
"""


def test_last_point_is_read(tmp_path):
    path = tmp_path / "power_up.raw"
    path.write_text(RAW)
    values = guided_op.read_raw(path)
    assert values["v(out)"] == 0.9
    assert values["time"] == 8e-06


def test_nodesets_keep_plain_nodes_only():
    lines = guided_op.nodesets({"time": 8e-6, "v(out)": 0.9, "v(xdut.vin)": 0.89,
                                "v(n.xdut.xm1.nsg13_hv_pmos#di)": 0.7, "i(vvdda)": -2e-4})
    assert lines == [".nodeset v(out)=0.9", ".nodeset v(xdut.vin)=0.89"]


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(guided_op.RunError, match="missing"):
        guided_op.read_raw(tmp_path / "power_up.raw")
    path = tmp_path / "power_up.raw"
    path.write_text(RAW.replace("\t0.9\n", "\tnonsense\n"))
    with pytest.raises(guided_op.RunError):
        guided_op.read_raw(path)
    path.write_text(RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(guided_op.RunError):
        guided_op.read_raw(path)


def test_no_node_voltages_fails():
    with pytest.raises(guided_op.RunError):
        guided_op.nodesets({"time": 1e-6, "i(vvdda)": 1e-4})


def test_control_block_is_split_and_required():
    circuit, control = guided_op.split_control(["r1 a 0 1k", ".control", "op", ".endc", ".end"])
    assert circuit == ["r1 a 0 1k"]
    assert control == [".control", "op", ".endc"]
    with pytest.raises(guided_op.RunError):
        guided_op.split_control(["r1 a 0 1k", ".end"])


def test_includes_are_inlined_relative_to_their_file(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "part.inc").write_text("r2 b 0 2k\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include sub/part.inc\nr1 a b 1k\n")
    assert guided_op.expand(deck) == ["title", "r2 b 0 2k", "r1 a b 1k"]
    deck.write_text("title\n.include nowhere.inc\n")
    with pytest.raises(guided_op.RunError, match="missing"):
        guided_op.expand(deck)


CONFIG = """
[library]
cells = ["beryl_sw", "beryl_dec"]

[[cell]]
name = "beryl_sw"
layout = "build/gds/beryl_sw.gds"
parasitics = "c"

[[cell]]
name = "beryl_dec"
parasitics = "c"
"""


def drawn_deck(tmp_path):
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "parent.sp").write_text(".subckt beryl_mux a b\nxsw a b beryl_sw\n.ends\n"
                                        ".subckt beryl_sw a b\nr1 a b 1k\n.ends\n"
                                        ".SUBCKT beryl_dec a b\nr1 a b 2k\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include parent.sp\nx1 in out beryl_mux\n")
    return deck, tmp_path / "config.toml"


def test_only_cells_with_a_layout_are_drawn(tmp_path):
    _, config = drawn_deck(tmp_path)
    assert guided_op.drawn_cells(config) == {"beryl_sw"}


def test_drawn_cell_missing_from_the_netlist_is_refused(tmp_path):
    deck, config = drawn_deck(tmp_path)
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt beryl_dec a b\nr1 a b 2k\n.ends\n")
    with pytest.raises(guided_op.RunError, match="beryl_sw"):
        guided_op.inline(deck, netlist, config)


def test_drawn_cell_in_the_netlist_is_accepted(tmp_path):
    deck, config = drawn_deck(tmp_path)
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".SUBCKT BERYL_SW a b\nc1 a 0 1f\n.ends\n")
    lines = guided_op.inline(deck, netlist, config)
    assert lines[0] == "title" and lines[-1] == "x1 in out beryl_mux"


def test_missing_netlist_or_garbled_config_fails(tmp_path):
    deck, config = drawn_deck(tmp_path)
    with pytest.raises(guided_op.RunError, match="missing"):
        guided_op.inline(deck, tmp_path / "none.spice", config)
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt beryl_sw a b\n.ends\n")
    config.write_text("[[cell]\nname = ")
    with pytest.raises(guided_op.RunError, match="unreadable"):
        guided_op.inline(deck, netlist, config)
