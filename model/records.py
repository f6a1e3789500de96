#!/usr/bin/env python3
"""Long ramp records of every channel from the behavioural model, with seeded noise.

Parameters come from the model's command bench, run by signoff at each corner; each channel's
record is 4096 points of a 0.15 to 1.6 V ramp digitised at 2 MS/s. The table goes to a
markdown file together with the command that made it.
"""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
from beryl_model import SPAN, BerylModel, ModelError, Parameters, fit_line  # noqa: E402

POINTS = 4096
RATE = 2e6          # samples/s
PRE_ROLL = 40       # samples before the record, so the lag is settled at its first point
CHANNELS = 9
SEED = 20261225


def parameters_of(corner, folder, config, reuse=False):
    """Runs the model bench at one corner and reads the parameters it saved."""
    run = folder / corner
    found = sorted(run.glob("spec/model/*/model_parameters.json"))
    if reuse and len(found) == 1:
        return Parameters.load(found[0])
    result = subprocess.run(["signoff", "sim", config, "model", "--corner", corner,
                             "--out", str(run)], cwd=ROOT, capture_output=True, text=True)
    (folder / f"{corner}.log").write_text(result.stdout + result.stderr)
    found = sorted(run.glob("spec/model/*/model_parameters.json"))
    if result.returncode != 0 or len(found) != 1:
        raise ModelError(f"model bench at {corner} failed, see {folder / (corner + '.log')}")
    return Parameters.load(found[0])


def record(model, rng, span=SPAN):
    """One channel: gain, offset and INL of the noisy record and of the noiseless one."""
    low, high = span
    if not low < high:
        raise ModelError(f"ramp from {low} to {high} V does not rise")
    step = (high - low) / (POINTS - 1)
    count = PRE_ROLL + POINTS
    time = np.arange(count) / RATE
    vin = low + step * (np.arange(count) - PRE_ROLL)
    clean = model.respond(time, vin)[PRE_ROLL:]
    noisy = clean + model.noise(POINTS, RATE, rng)
    vin = vin[PRE_ROLL:]
    gain, offset, inl = fit_line(vin, noisy)
    _, _, inl_clean = fit_line(vin, clean)
    return gain, offset, inl, inl_clean


def table(results, command, span=SPAN):
    lines = ["# Model records", "",
             f"Made by `{command}` from the model's parameters at each corner, which the "
             "model bench made with `signoff sim` on the extracted core (`make records` runs "
             "both). The figures are the model's, not the transistors'. Each channel is a "
             "record of "
             f"{POINTS} points of a {span[0]} to {span[1]} V ramp at {RATE / 1e6:g} MS/s, with "
             "seeded noise drawn from the density fitted to .noise (an estimate, since the "
             "simulator's devices are silent in transient). Every channel carries ch0's path "
             "parameters, so the channels differ in their noise draw only.", "",
             "| corner | channel | gain error (%) | offset (mV) | INL with noise (mV) | "
             "INL without noise (mV) |",
             "|---|---|---|---|---|---|"]
    for corner, rows in results.items():
        for channel, (gain, offset, inl, inl_clean) in enumerate(rows):
            lines.append(f"| {corner} | {channel} | {(gain - 1) * 100:.4f} | "
                         f"{offset * 1000:.3f} | {inl * 1000:.4f} | {inl_clean * 1000:.4f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="work folder for the bench runs")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow_cold", "fast_hot"])
    parser.add_argument("--config", default="signoff/beryl_tap.toml")
    parser.add_argument("--doc", type=Path, required=True, help="markdown file to write")
    parser.add_argument("--span", nargs=2, type=float, default=list(SPAN), metavar=("LOW", "HIGH"),
                        help="ramp of each record, V (inside the model's range)")
    parser.add_argument("--reuse", action="store_true",
                        help="take the parameters of an earlier run in the folder")
    args = parser.parse_args(argv)
    args.folder.mkdir(parents=True, exist_ok=True)
    rng = np.random.default_rng(SEED)
    results = {}
    for corner in args.corners:
        model = BerylModel(parameters_of(corner, args.folder.resolve(), args.config, args.reuse))
        results[corner] = [record(model, rng, args.span) for _ in range(CHANNELS)]
    command = " ".join(["python3 model/records.py"] + argv)
    args.doc.write_text(table(results, command, args.span))
    print(f"wrote {args.doc}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ModelError as err:
        print(f"records: {err}", file=sys.stderr)
        sys.exit(1)
