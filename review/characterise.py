#!/usr/bin/env python3
"""The datasheet's figures that no row holds: review/characterise.toml's benches at three
corners through `signoff sim`, written to a markdown table with the run that made it."""
import argparse
import datetime
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "review/characterise.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]

CORE = "core"
EXTRACTED = "extracted"

# bench, figure, what it is, unit, source
FIGURES = [
    ("char_supply", "idd_on_ua", "vdda current, enabled, ch0 at 0.9 V", "uA", CORE),
    ("char_supply", "idd_pd_ua", "vdda current, power-down", "uA", CORE),
    ("char_supply", "iddc_on_na", "vddc current, enabled", "nA", CORE),
    ("char_supply", "iddc_pd_na", "vddc current, power-down", "nA", CORE),
    ("char_supply", "v_ibias_on_v", "ibias pin at 10 uA, enabled", "V", CORE),
    ("char_supply", "v_ibias_pd_v", "ibias pin at 10 uA, power-down", "V", CORE),
    ("char_zout", "zout_dc_ohm", "output impedance at 10 Hz, worst of 0.15, 0.9, 1.6 V", "ohm",
     EXTRACTED),
    ("char_zout", "zout_1mhz_ohm", "output impedance at 1 MHz, worst of 0.15, 0.9, 1.6 V", "ohm",
     EXTRACTED),
    ("char_leak_on", "off_leak_ch0_na",
     "ch0 off: its input current, another channel on, at 0.15 or 1.6 V", "nA", CORE),
    ("char_leak_on", "off_leak_ch1_na",
     "ch1 off: its input current, another channel on, at 0.15 or 1.6 V", "nA", CORE),
    ("char_leak_on", "off_leak_ch2_na",
     "ch2 off: its input current, another channel on, at 0.15 or 1.6 V", "nA", CORE),
    ("char_leak_on", "off_leak_ch3_na",
     "ch3 off: its input current, another channel on, at 0.15 or 1.6 V", "nA", CORE),
    ("char_leak_on", "off_leak_ch4_na",
     "ch4 off: its input current, another channel on, at 0.15 or 1.6 V", "nA", CORE),
    ("char_leak_on", "off_leak_ch5_na",
     "ch5 off: its input current, another channel on, at 0.15 or 1.6 V", "nA", CORE),
    ("char_leak_on", "off_leak_ch6_na",
     "ch6 off: its input current, another channel on, at 0.15 or 1.6 V", "nA", CORE),
    ("char_leak_on", "off_leak_ch7_na",
     "ch7 off: its input current, another channel on, at 0.15 or 1.6 V", "nA", CORE),
    ("char_leak_pd", "in_leak_pd_na", "largest input current in power-down, 0.15 or 1.6 V",
     "nA", CORE),
    ("char_leak_pd", "out_leak_pd_na", "out current in power-down, out held at 0.15 or 1.6 V",
     "nA", CORE),
    ("char_ok", "ok_rise_from_pd_us", "pd falling to ok rising", "us", CORE),
    ("char_ok", "ok_fall_from_pd_ns", "pd rising to ok falling", "ns", CORE),
    ("char_ok", "ok_vdda_rise_1v6_v", "vdda at which ok rises, ain0 at 1.6 V", "V", CORE),
    ("char_ok", "ok_vdda_fall_1v6_v", "vdda at which ok falls, ain0 at 1.6 V", "V", CORE),
    ("char_ok", "ok_rise_err_1v6_mv", "abs(out - ain0) as ok rises on that ramp, 1.6 V", "mV", CORE),
    ("char_ok", "ok_vdda_rise_0v15_v", "vdda at which ok rises, ain0 at 0.15 V", "V", CORE),
    ("char_ok", "ok_vdda_fall_0v15_v", "vdda at which ok falls, ain0 at 0.15 V", "V", CORE),
    ("char_ok", "ok_rise_err_0v15_mv", "abs(out - ain0) as ok rises on that ramp, 0.15 V", "mV", CORE),
    ("char_range", "track_low_v", "lowest input that out follows within 5 mV", "V", CORE),
    ("char_range", "track_high_v", "highest input that out follows within 5 mV", "V", CORE),
    ("char_range", "out_floor_v", "out with the input below track_low_v, lowest", "V", CORE),
    ("char_range", "out_ceiling_v", "out with the input above track_high_v, highest", "V", CORE),
    ("char_range", "ok_falls_at_v", "input at which ok falls on a rising ch0", "V", CORE),
    ("char_make", "make_dip_mv", "dip of a 5 pF node behind 3 kohm at a make into a 1 pF bus at 0 V",
     "mV", EXTRACTED),
    ("char_make", "make_recover_1mv_ns", "make command to that node back within 1 mV", "ns",
     EXTRACTED),
    ("char_make", "make_recover_0mv1_ns", "make command to that node back within 0.1 mV", "ns",
     EXTRACTED),
]

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


class CharacteriseError(Exception):
    pass


def read_figures(text, names):
    """The last value printed as 'name = number' for each name; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise CharacteriseError(f"{name} not printed")
        try:
            value = float(found[name])
        except ValueError:
            raise CharacteriseError(f"{name} = {found[name]!r} is not a number") from None
        if not math.isfinite(value):
            raise CharacteriseError(f"{name} = {value} is not finite")
        figures[name] = value
    return figures


def benches():
    return list(dict.fromkeys(bench for bench, *_ in FIGURES))


def run_one(bench, corner, folder):
    out = folder / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), "-j", "1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text, code = done.stdout + done.stderr, done.returncode
    (folder / f"{bench}_{corner}.log").write_text(text)
    names = [name for b, name, *_ in FIGURES if b == bench]
    try:
        if code != 0:
            raise CharacteriseError(f"signoff sim exited {code}")
        log = out / "spec" / bench / corner / "run.log"
        if not log.is_file():
            raise CharacteriseError(f"{log} missing")
        return read_figures(log.read_text(), names), None
    except CharacteriseError as error:
        return {}, f"{bench} at {corner}: {error} (see {folder / f'{bench}_{corner}.log'})"


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}"


def table(results, failures, command, commit, date):
    lines = ["# Characterisation", "",
             f"Figures of the datasheet that no sign-off row holds, from `{command}` on commit "
             f"{commit} ({date}): each bench of review/characterise.toml through `signoff sim` "
             "at the three corners of the sign-off. 'extracted' is one drawn part alone (the "
             "OTA and bias, or the switch) from its extraction; 'core' is the whole macro with "
             "the drawn cells (OTA, bias, switch) extracted and every other block as its "
             "schematic; 'schematic' involves no drawn cell.", "",
             "| figure | " + " | ".join(CORNERS) + " | unit | source |",
             "|---|" + "---|" * len(CORNERS) + "---|---|"]
    for bench, name, words, unit, source in FIGURES:
        cells = [number(results[(bench, corner)][name]) if name in results.get((bench, corner), {})
                 else "failed" for corner in CORNERS]
        lines.append(f"| {words} (`{bench}.{name}`) | " + " | ".join(cells) +
                     f" | {unit} | {source} |")
    if failures:
        lines += ["", "Runs that failed, whose figures are missing above:", ""]
        lines += [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return f"{head} with uncommitted changes" if dirty else head


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="work folder for the runs, under build/")
    parser.add_argument("--doc", type=Path, required=True, help="markdown file to write")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    folder = args.folder.resolve()
    if "build" not in folder.parts:
        parser.error("the work folder must lie under build/")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    jobs = [(bench, corner) for bench in benches() for corner in CORNERS]
    with ThreadPoolExecutor(args.jobs) as pool:
        outcomes = list(pool.map(lambda job: run_one(*job, folder), jobs))
    results = {job: figures for job, (figures, _) in zip(jobs, outcomes)}
    failures = [failure for _, failure in outcomes if failure]
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    command = " ".join(["python3 review/characterise.py"] + argv)
    args.doc.write_text(table(results, failures, command, commit_name(), date))
    print(f"wrote {args.doc}")
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
