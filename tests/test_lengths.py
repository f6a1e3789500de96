"""Gate lengths of every HV device in the macro's netlists (DR8)."""
import re
from pathlib import Path

import pytest

CELLS = Path(__file__).resolve().parent.parent / "cells"
MIN_L_UM = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
SCALE = {"": 1e-6, "u": 1.0, "n": 1e-3, "m": 1e3}


def joined_lines(text):
    """SPICE lines with '+' continuations folded in and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def length_um(value):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u|n|m)?", value.lower())
    if not match:
        raise ValueError(f"unparsed length {value!r}")
    number = float(match.group(1))
    unit = match.group(2) or ""
    return number * 1e6 if unit == "" else number * SCALE[unit]


def devices(text):
    """(name, model, l in um) of each kit MOS instance."""
    found = []
    for line in joined_lines(text):
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        model = next((w for w in words if w in MIN_L_UM), None)
        if model is None:
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        if "l" not in params:
            raise ValueError(f"{words[0]}: no l given")
        found.append((words[0], model, length_um(params["l"])))
    return found


def netlists():
    return sorted(CELLS.glob("*.sp"))


@pytest.mark.parametrize("path", netlists(), ids=lambda p: p.name)
def test_rail_to_rail_lengths(path):
    short = [(name, model, l) for name, model, l in devices(path.read_text())
             if l < MIN_L_UM[model] - 1e-9]
    assert not short, f"{path.name}: below the rated length: {short}"


def test_parser_reads_units_and_continuations():
    text = "xa d g s b sg13_hv_nmos w=1u\n+ l=0.5u\nxb d g s b sg13_hv_pmos w=1u l=600n\n"
    assert devices(text) == [("xa", "sg13_hv_nmos", 0.5), ("xb", "sg13_hv_pmos", 0.6)]


def test_parser_refuses_a_missing_or_garbled_length():
    with pytest.raises(ValueError):
        devices("xa d g s b sg13_hv_nmos w=1u\n")
    with pytest.raises(ValueError):
        devices("xa d g s b sg13_hv_nmos w=1u l=abc\n")


def test_every_leaf_has_devices():
    for name in ["beryl_ls", "beryl_pdls", "beryl_dec", "beryl_sw", "beryl_bias", "beryl_ota"]:
        assert devices((CELLS / f"{name}.sp").read_text()), name
