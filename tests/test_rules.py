"""layout/rules.py on the layouts of gen_rule_cases.py, whose answers are known."""
import gzip
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

LINE = re.compile(r"rules: (?P<file>\S+): (?P<rule>\S+) (?P<layer>\S+) in (?P<cell>\S+) at "
                  r"\((?P<box>[-\d.]+, [-\d.]+; [-\d.]+, [-\d.]+)\) um: ")
METALS = [f"Metal{number}" for number in range(2, 6)]


@pytest.fixture(scope="module")
def cases():
    subprocess.run([sys.executable, str(ROOT / "tests" / "gen_rule_cases.py"), str(CASES)],
                   check=True, capture_output=True)
    return CASES


def run(*files):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, files)],
                          capture_output=True, text=True)


def found(cases, name):
    return rules.check_file(cases / f"{name}.gds")


def near(box, expected, tolerance=0.003):
    return all(abs(a - b) <= tolerance for a, b in zip(box, expected))


def test_layer_table_is_the_kits():
    lyp = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    assert lyp.is_file(), f"kit layer table missing: {lyp}"
    kit = {}
    for entry in ElementTree.parse(lyp).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            kit[name] = tuple(int(part) for part in source.split("@")[0].split("/"))
    for name, numbers in rules.LAYERS.items():
        purpose = name.split(":")[1] if ":" in name else "drawing"
        assert kit[f"{name.split(':')[0]}.{purpose}"] == numbers, name


def test_clean_layout_exits_zero(cases):
    result = run(cases / "rules_clean.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    summary = result.stdout.strip().splitlines()
    assert len(summary) == 1
    assert summary[0].startswith(f"rules: {cases / 'rules_clean.gds'}: 0 violations (")
    assert all(f"{rule} 0" in summary[0] for rule in rules.RULES)


@pytest.mark.parametrize("name", ["rules_lu_b_pass", "rules_lu_b_ring_pass", "rules_m1_e_pass",
                                  "rules_mn_e_pass", "rules_f_pass", "rules_tm2_br_pass"])
def test_just_inside_the_limit_passes(cases, name):
    assert found(cases, name) == []


def test_lu_b_flags_only_the_far_end_of_a_bar(cases):
    # tie edge at x = -0.5, bar from 0 to 19.53: only 19.50 to 19.53 is beyond reach
    [violation] = found(cases, "rules_lu_b_fail")
    assert (violation.rule, violation.layer, violation.cell) == ("LU.b", "Activ", "lu_b_fail")
    assert near(violation.box, (19.50, 0.0, 19.53, 1.0))


def test_lu_b_flags_the_middle_of_a_ring(cases):
    [violation] = found(cases, "rules_lu_b_ring_fail")
    assert violation.rule == "LU.b"
    assert near(violation.box, (20.0, 20.0, 20.06, 20.06))


def test_lu_b_reach_is_a_circle(cases):
    # far corners 19.97 and 20.03 um from the tie's corner (1, 1) at 22.5 degrees
    [violation] = found(cases, "rules_lu_b_diagonal")
    assert violation.cell == "diagonal_fail"
    # the 20 um circle cuts the N+ edges at x = 19.473 and y = 8.587
    assert near(violation.box, (19.473, 8.587, 19.505, 8.665), tolerance=0.006)


def test_lu_b_layer_derivations(cases):
    flagged = {violation.cell: violation for violation in found(cases, "rules_lu_b_layers")}
    assert set(flagged) == {"pmos_not_tie", "pwell_block_tie", "pwell_drawing"}
    assert near(flagged["pmos_not_tie"].box, (0, 0, 10, 1))
    assert near(flagged["pwell_block_tie"].box, (0, 0, 10, 1))
    assert near(flagged["pwell_drawing"].box, (0, 0, 30, 1))


def gap(violation, space):
    """The marker spans the gap below the wide line, space high."""
    x1, y1, x2, y2 = violation.box
    return abs(y1 + space) < 0.001 and abs(y2) < 0.001


def test_metal1_wide_space(cases):
    [violation] = found(cases, "rules_m1_e_fail")
    assert (violation.rule, violation.layer) == ("M1.e", "Metal1")
    assert gap(violation, 0.21)
    # neighbour from 0.5 to 2.5, widened by the corners' reach
    assert 0.40 < violation.box[0] <= 0.5 and 2.5 <= violation.box[2] < 2.6


def test_a_gap_between_two_wide_lines_is_one_violation(cases):
    [violation] = found(cases, "rules_m1_e_both_wide")
    assert violation.rule == "M1.e" and gap(violation, 0.21)


def test_metal2_to_5_wide_space(cases):
    violations = found(cases, "rules_mn_e_fail")
    assert sorted((v.rule, v.layer, v.cell) for v in violations) == [
        (f"M{n}.e", f"Metal{n}", f"Metal{n}_fail") for n in range(2, 6)]
    assert all(gap(v, 0.23) for v in violations)


def test_wide_and_long_space(cases):
    violations = found(cases, "rules_f_fail")
    assert sorted((v.rule, v.layer) for v in violations) == [
        ("M1.f", "Metal1"), ("M2.f", "Metal2"), ("M5.f", "Metal5")]
    assert all(gap(v, 0.57) for v in violations)


def test_topmetal2_wide_space(cases):
    [violation] = found(cases, "rules_tm2_br_fail")
    assert (violation.rule, violation.layer) == ("TM2.bR", "TopMetal2")
    assert near(violation.box, (0, -4.97, 55, 0))


@pytest.mark.parametrize("name, rule", [
    ("rules_m1_e_guard", "M1.e"), ("rules_mn_e_guard", "M5.e"),
    ("rules_f_guard", "M2.f"), ("rules_tm2_br_guard", "TM2.bR")])
def test_only_a_line_wider_over_a_longer_run_counts(cases, name, rule):
    # not_wide: width at the limit; not_long: run at the limit; long: run just past
    # it; the other cells are legal on their own layer (IND, TopMetal1, Mn's wide)
    assert [(v.rule, v.cell) for v in found(cases, name)] == [(rule, "long")]


def test_command_line_reports_rule_layer_and_place(cases):
    files = [cases / "rules_lu_b_fail.gds", cases / "rules_clean.gds"]
    result = run(*files)
    assert result.returncode == 1
    lines = result.stdout.strip().splitlines()
    match = LINE.match(lines[0])
    assert match and match["file"] == str(files[0])
    assert (match["rule"], match["layer"], match["cell"]) == ("LU.b", "Activ", "lu_b_fail")
    assert match["box"] == "19.500, 0.000; 19.530, 1.000"
    assert lines[1].startswith(f"rules: {files[0]}: 1 violation (LU.b 1, M1.e 0,")
    assert lines[2].startswith(f"rules: {files[1]}: 0 violations")
    assert len(lines) == 3


def test_every_top_cell_is_checked(cases):
    result = run(cases / "rules_mn_e_fail.gds")
    assert result.returncode == 1
    cells = {LINE.match(line)["cell"] for line in result.stdout.splitlines() if LINE.match(line)}
    assert cells == {f"{layer}_fail" for layer in METALS}


def bad(result, message):
    assert result.returncode == 2, result.stdout + result.stderr
    assert message in result.stderr
    return True


def test_gzipped_gds_is_read(cases, tmp_path):
    packed = tmp_path / "packed.gds.gz"
    packed.write_bytes(gzip.compress((cases / "rules_lu_b_fail.gds").read_bytes()))
    [violation] = rules.check_file(packed)
    assert violation.rule == "LU.b" and near(violation.box, (19.50, 0.0, 19.53, 1.0))


def test_missing_file_is_bad_input(cases, tmp_path):
    assert bad(run(tmp_path / "absent.gds"), "absent.gds: no such file")
    # a good file beside it does not make the run pass
    assert bad(run(cases / "rules_clean.gds", tmp_path / "absent.gds"), "no such file")


def test_text_file_is_bad_input(tmp_path):
    text = tmp_path / "notes.gds"
    text.write_text("not a layout\n")
    assert bad(run(text), "notes.gds: not a GDS file")


def test_truncated_gds_is_bad_input(cases, tmp_path):
    cut = tmp_path / "cut.gds"
    cut.write_bytes((cases / "rules_clean.gds").read_bytes()[:100])
    assert bad(run(cut), "cut.gds: unreadable GDS")


def test_layout_without_top_cell_is_bad_input(tmp_path):
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    assert bad(run(empty), "empty.gds: no top cell")


def test_coarse_database_unit_is_bad_input(tmp_path):
    coarse = tmp_path / "coarse.gds"
    layout = db.Layout()
    layout.dbu = 0.01
    layout.create_cell("top").shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(coarse))
    assert bad(run(coarse), "cannot express")


def test_no_arguments_is_bad_input():
    assert bad(run(), "no GDS file given")
