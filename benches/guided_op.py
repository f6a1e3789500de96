#!/usr/bin/env python3
"""Runs an ngspice deck whose analysis needs the macro's operating point (.noise, .ac).

The whole macro's operating point does not converge from scratch in ngspice (the kit's OSDI
devices have no voltage limiting, and Newton runs into NaN), while a transient from all nodes
at 0 V with the supplies ramped converges everywhere. A first run powers the deck's circuit up
that way; its final node voltages become .nodeset lines for the deck itself, which then runs
with its own analysis. Figures are the deck's own echo lines, passed through.
"""
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

# the largest step is given, 10 ns: left out, ngspice takes (tstop - tstart) / 50, 1 ns over
# the whole 8 us because only the last 50 ns are kept
POWER_UP = "tran 10n 8u 7.95u 10n uic"
CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "beryl_tap.toml"


class RunError(Exception):
    pass


def expand(path, seen=()):
    """The deck's lines with its .include files inlined, relative to each file's folder."""
    if path in seen:
        raise RunError(f"{path}: included from itself")
    if not path.is_file():
        raise RunError(f"{path}: missing")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            lines += expand((path.parent / match.group(1)).resolve(), seen + (path,))
        else:
            lines.append(line)
    return lines


def drawn_cells(config=CONFIG):
    """Names of the cells that the configuration simulates from a layout."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise RunError(f"{Path(config).name}: unreadable ({err})") from err
    return {cell["name"].lower() for cell in data.get("cell", []) if "layout" in cell}


def subckt_ports(lines):
    """(name, [ports]) of every .subckt in SPICE lines, in order, continuation lines joined;
    names and ports in lower case, parameters (name=value) left out."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = []
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            found.append((words[1].lower(), [w.lower() for w in words[2:] if "=" not in w]))
    return found


def subcircuits(lines):
    return {name for name, _ in subckt_ports(lines)}


def inline(path, netlist, config=CONFIG):
    """The deck's lines with its includes inlined, refused when an included file defines a
    drawn cell that the netlist lacks. ngspice keeps the first definition of a subcircuit and
    only warns at the second, so a drawn cell left out of a bench's cell list would silently
    be simulated from its schematic."""
    lines = expand(Path(path).resolve())
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RunError(f"{netlist}: missing")
    missing = sorted((subcircuits(lines) & drawn_cells(config))
                     - subcircuits(netlist.read_text().splitlines()))
    if missing:
        raise RunError(f"{Path(path).name} defines the drawn cell {', '.join(missing)}, which the "
                       "netlist lacks: list it in the bench's cell list")
    return lines


def split_control(lines):
    """Circuit lines and the .control block (with its .control/.endc lines)."""
    start = next((i for i, l in enumerate(lines) if l.strip().lower() == ".control"), None)
    if start is None:
        raise RunError("the deck has no .control block")
    end = next((i for i in range(start, len(lines)) if lines[i].strip().lower() == ".endc"), None)
    if end is None:
        raise RunError("the deck's .control block has no .endc")
    circuit = [l for l in lines[:start] + lines[end + 1:] if l.strip().lower() != ".end"]
    return circuit, lines[start:end + 1]


def read_raw(path):
    """{name: value} at the last point of an ASCII ngspice raw file."""
    if not path.is_file():
        raise RunError(f"{path.name}: missing")
    text = path.read_text().splitlines()
    try:
        count = int(next(l for l in text if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in text if l.startswith("No. Points:")).split(":")[1])
        var_at = text.index("Variables:") + 1
        val_at = text.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as err:
        raise RunError(f"{path.name}: not an ASCII raw file") from err
    names = [text[var_at + i].split()[1] for i in range(count)]
    values = [v.split()[-1] for v in text[val_at:] if v.strip()]
    if points < 1 or len(values) != points * count:
        raise RunError(f"{path.name}: {len(values)} values for {points} points of {count}")
    last = values[-count:]
    try:
        return {name: float(value) for name, value in zip(names, last)}
    except ValueError as err:
        raise RunError(f"{path.name}: unreadable value ({err})") from err


def nodesets(values):
    """.nodeset lines for every plain node voltage; device-internal nodes and currents skipped."""
    lines = []
    for name, value in values.items():
        match = re.fullmatch(r"v\(([^()#]+)\)", name)
        node = match.group(1) if match else name
        if "#" in node or "(" in node or node in ("time",):
            continue
        lines.append(f".nodeset v({node})={value:.9g}")
    if not lines:
        raise RunError("the power-up run left no node voltages")
    return lines


def ngspice(deck, folder):
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / (deck.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{deck.name}: ngspice exited {result.returncode}")
    return result.stdout


def main(deck_path):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    lines = inline(deck_path, netlist)
    title, body = lines[0], lines[1:]
    circuit, control = split_control(body)
    top = [title, f".include {header}", f".include {netlist}"]

    guess = folder / "power_up.sp"
    guess.write_text("\n".join(top + circuit + [
        ".control", "set num_threads=1", POWER_UP, "set filetype=ascii",
        "write power_up.raw", ".endc", ".end"]) + "\n")
    ngspice(guess, folder)
    (folder / "nodeset.inc").write_text("\n".join(nodesets(read_raw(folder / "power_up.raw"))) + "\n")

    final = folder / "guided.sp"
    final.write_text("\n".join(top + circuit + [".include nodeset.inc"] + control + [".end"]) + "\n")
    out = ngspice(final, folder)
    if re.search(r"^\s*Error", out, re.M):
        raise RunError(f"{final.name}: ngspice reported an error, see guided.log")
    for line in out.splitlines():
        if re.match(r"^\w+ = \S+$", line.strip()):
            print(line.strip())


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (RunError, KeyError) as err:
        print(f"guided_op: {err}", file=sys.stderr)
        sys.exit(1)
