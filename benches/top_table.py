#!/usr/bin/env python3
"""Each channel's error from a run of the top bench, as a small table."""
import re
import sys
from pathlib import Path

CHANNELS = 9
TAPS = 4
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")


class TableError(Exception):
    pass


def figures(log):
    """name = value lines of a bench log; a name printed twice keeps its last value."""
    if not log.is_file():
        raise TableError(f"{log}: missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as err:
                raise TableError(f"{log.name}: unreadable figure: {line.strip()}") from err
    return found


def need(found, name):
    if name not in found:
        raise TableError(f"figure {name} missing from the run")
    return found[name]


def table(found):
    lines = ["| channel | largest abs(out - input) (mV) |", "|---|---|"]
    for k in range(CHANNELS):
        lines.append(f"| ch{k} | {need(found, f'err_ch{k}_mv'):.3f} |")
    lines += ["", "| tap | reading (V) | error from its ratio (mV) |", "|---|---|---|"]
    for j in range(1, TAPS + 1):
        lines.append(f"| t{j} | {need(found, f'tap{j}_v'):.6f} | "
                     f"{need(found, f'tap{j}_err_mv'):.3f} |")
    lines += ["", f"worst channel error {need(found, 'err_mv'):.3f} mV, "
              f"worst tap error {need(found, 'tap_err_mv'):.3f} mV"]
    return "\n".join(lines)


def main(folder):
    logs = sorted(Path(folder).glob("spec/top/*/command.log"))
    if len(logs) != 1:
        raise TableError(f"{folder}: expected one top run, found {len(logs)}")
    print(table(figures(logs[0])))


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/top")
    except TableError as err:
        print(f"top_table: {err}", file=sys.stderr)
        sys.exit(1)
