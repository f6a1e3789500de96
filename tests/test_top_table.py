"""The top bench's table for a new user."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import top_table  # noqa: E402


def run_log(tmp_path, text):
    folder = tmp_path / "spec" / "top" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return tmp_path


def complete(drop=None, garble=None):
    lines = ["Note: something else", "err_mv = 1.9"]
    lines += [f"err_ch{k}_mv = {1 + k / 10}" for k in range(9)]
    lines += [f"tap{j}_v = {0.1 * j}" for j in range(1, 5)]
    lines += [f"tap{j}_err_mv = {-0.2 * j}" for j in range(1, 5)]
    lines.append("tap_err_mv = 0.8")
    lines = [line for line in lines if not (drop and line.startswith(drop + " "))]
    return "\n".join(line.replace("= ", "= x") if garble and line.startswith(garble + " ")
                     else line for line in lines) + "\n"


def test_each_channel_lands_in_its_own_row(tmp_path, capsys):
    top_table.main(run_log(tmp_path, complete()))
    out = capsys.readouterr().out
    assert "| ch0 | 1.000 |" in out
    assert "| ch8 | 1.800 |" in out
    assert "| t3 | 0.300000 | -0.600 |" in out
    assert "worst channel error 1.900 mV, worst tap error 0.800 mV" in out


def test_missing_figure_fails(tmp_path):
    with pytest.raises(top_table.TableError, match="err_ch4_mv"):
        top_table.main(run_log(tmp_path, complete(drop="err_ch4_mv")))


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(top_table.TableError, match="unreadable"):
        top_table.main(run_log(tmp_path, complete(garble="tap2_v")))


def test_missing_run_fails(tmp_path):
    with pytest.raises(top_table.TableError):
        top_table.main(tmp_path)
