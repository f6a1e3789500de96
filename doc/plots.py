#!/usr/bin/env python3
"""The datasheet's curves, from signoff runs of the model, settle and loop benches.

Writes doc/plot_inl.png, doc/plot_step.png, doc/plot_loop.png and doc/plot_noise.png.
"""
import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import inl_fit  # noqa: E402
import model_bench  # noqa: E402
from beryl_model import BerylModel, Parameters  # noqa: E402

CORNERS = ["slow_cold", "tt", "fast_hot"]
CONFIG = "signoff/beryl_tap.toml"
SIZE = (6.0, 3.4)


class PlotError(Exception):
    pass


def run(bench, corner, folder, at=None):
    """One signoff sim run; the folder of its single run."""
    out = folder / (f"{bench}_{corner}" + (f"_{at.replace('=', '')}" if at else ""))
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / (out.name + ".log")).write_text(result.stdout + result.stderr)
    runs = sorted(p for p in (out / "spec" / bench).glob("*") if p.is_dir())
    if result.returncode != 0 or len(runs) != 1:
        raise PlotError(f"{bench} at {corner} failed, see {folder / (out.name + '.log')}")
    return runs[0]


def inl_plot(runs, path):
    fig, ax = plt.subplots(figsize=SIZE)
    for corner, folder in runs.items():
        ramp = inl_fit.load_table(folder / "model_ramp", 3)
        levels, static, _ = model_bench.halves(ramp[:, 0], ramp[:, 1], ramp[:, 2])
        slope, offset = np.polyfit(levels, static, 1)
        line, = ax.plot(levels, (static - slope * levels - offset) * 1e6, label=f"{corner}")
        model = BerylModel(Parameters.load(folder / model_bench.PARAMETERS))
        _, modelled, _ = model_bench.halves(ramp[:, 0], ramp[:, 1],
                                            model.respond(ramp[:, 0], ramp[:, 1]))
        slope, offset = np.polyfit(levels, modelled, 1)
        ax.plot(levels, (modelled - slope * levels - offset) * 1e6, "--", color=line.get_color(),
                lw=1)
    ax.set_xlabel("input (V)")
    ax.set_ylabel("INL (uV)")
    ax.set_title("ch0 INL, extracted core (solid) and model (dashed)")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=100)


def step_plot(folder, path):
    data = inl_fit.load_table(folder / "settle_step", 3)
    pick = (data[:, 0] > 9.5e-6) & (data[:, 0] < 20e-6)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(data[pick, 0] * 1e6, data[pick, 1], label="ain0", lw=1)
    ax.plot(data[pick, 0] * 1e6, data[pick, 2], label="out (10 pF)")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title("1 V step from a 1 kohm source, tt, extracted core")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=100)


def loop_plot(runs, path):
    fig, (gain, phase) = plt.subplots(2, 1, figsize=(SIZE[0], 4.6), sharex=True)
    for label, folder in runs.items():
        data = inl_fit.load_table(folder / "loop_ac", 3)
        gain.semilogx(data[:, 0], data[:, 1], label=label)
        phase.semilogx(data[:, 0], data[:, 2])
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-40, 110)
    gain.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("loop gain and phase at 0.9 V, tt, extracted core")
    for ax in (gain, phase):
        ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(path, dpi=100)


def noise_plot(folder, path):
    data = inl_fit.load_table(folder / "follower_noise", 2)
    model = BerylModel(Parameters.load(folder / model_bench.PARAMETERS))
    fig, ax = plt.subplots(figsize=SIZE)
    ax.loglog(data[:, 0], data[:, 1] * 1e9, label="OTA follower, .noise")
    ax.loglog(data[:, 0], np.sqrt(model.density(data[:, 0])) * 1e9, "--",
              label="model, with the switch's 4kTRon")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (nV/rtHz)")
    ax.set_title("noise density at 0.9 V, tt, extracted core")
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3, which="both")
    fig.tight_layout()
    fig.savefig(path, dpi=100)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="work folder for the runs")
    args = parser.parse_args(argv)
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    models = {corner: run("model", corner, folder) for corner in CORNERS}
    inl_plot(models, ROOT / "doc" / "plot_inl.png")
    noise_plot(models["tt"], ROOT / "doc" / "plot_noise.png")
    step_plot(run("settle", "tt", folder), ROOT / "doc" / "plot_step.png")
    loops = {f"{cload}F": run("loop", "tt", folder, at=f"cload={cload}")
             for cload in ("10p", "30p")}
    loop_plot(loops, ROOT / "doc" / "plot_loop.png")
    print("wrote doc/plot_inl.png doc/plot_noise.png doc/plot_step.png doc/plot_loop.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (PlotError, inl_fit.SweepError) as err:
        print(f"plots: {err}", file=sys.stderr)
        sys.exit(1)
