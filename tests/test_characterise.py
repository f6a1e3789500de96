"""review/characterise.py's reading of a bench's printed figures and its table."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "review"))
import characterise  # noqa: E402

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
zdc                 =  1.399036e+00
zout_dc_ohm = 1.5
zout_dc_ohm = 1.39904
zout_1mhz_ohm = 105.744
"""


def test_last_value_of_each_name_is_read():
    figures = characterise.read_figures(LOG, ["zout_dc_ohm", "zout_1mhz_ohm"])
    assert figures == {"zout_dc_ohm": 1.39904, "zout_1mhz_ohm": 105.744}


def test_padded_meas_lines_are_not_figures():
    with pytest.raises(characterise.CharacteriseError, match="zdc not printed"):
        characterise.read_figures(LOG, ["zdc"])


@pytest.mark.parametrize("text, message", [
    ("zout_dc_ohm = 1.4\n", "zout_1mhz_ohm not printed"),
    ("zout_dc_ohm = 1.4\nzout_1mhz_ohm = 1O5.7\n", "is not a number"),
    ("zout_dc_ohm = 1.4\nzout_1mhz_ohm = nan\n", "is not finite"),
    ("", "zout_dc_ohm not printed"),
])
def test_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.read_figures(text, ["zout_dc_ohm", "zout_1mhz_ohm"])


def test_every_corner_gets_its_own_value_and_a_failure_is_written():
    results = {(bench, corner): {} for bench in characterise.benches()
               for corner in characterise.CORNERS}
    results[("char_zout", "tt")] = {"zout_dc_ohm": 1.4, "zout_1mhz_ohm": 106.0}
    results[("char_zout", "fast_hot")] = {"zout_dc_ohm": 2.5, "zout_1mhz_ohm": 99.0}
    text = characterise.table(results, ["char_zout at slow_cold: signoff sim exited 1"],
                              "python3 review/characterise.py x", "abc1234", "2026-12-25")
    row = next(line for line in text.splitlines() if "char_zout.zout_dc_ohm" in line)
    assert row.split(" | ")[1:5] == ["1.4", "failed", "2.5", "ohm"]
    row = next(line for line in text.splitlines() if "char_zout.zout_1mhz_ohm" in line)
    assert row.split(" | ")[1:4] == ["106", "failed", "99"]
    assert "- char_zout at slow_cold: signoff sim exited 1" in text
    assert "commit abc1234" in text


def test_every_figure_names_a_bench_of_the_configuration():
    config = (ROOT / "review" / "characterise.toml").read_text()
    for bench in characterise.benches():
        assert f'deck = "benches/{bench}.sp"' in config
        deck = (ROOT / "benches" / f"{bench}.sp").read_text()
        for other, name, *_ in characterise.FIGURES:
            if other == bench:
                assert f"echo {name} = " in deck
