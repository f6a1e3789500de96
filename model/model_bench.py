#!/usr/bin/env python3
"""The model's command bench: parameters from block benches at this corner, then the model
against one transistor ramp through the whole macro (ch0, the inl bench's triangle).

Prints the model's figures as name = value; exits 1 when a run or a record fails.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import inl_fit  # noqa: E402
from beryl_model import (BerylModel, ModelError, Parameters, SPAN, fit_line,  # noqa: E402
                         fit_noise, fit_tau)
from guided_op import RunError, inline  # noqa: E402

SOURCE_OHM = 1e3
PROBE_AMP = 10e-6  # model_path.sp's probe current
PARAMETERS = "model_parameters.json"


class BenchError(Exception):
    pass


def deck(name, folder):
    """A bench deck with the run's header and netlist in front of its circuit."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    lines = inline(ROOT / "benches" / name, netlist)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    path = folder / name
    path.write_text(text)
    return path


def ngspice(path, folder):
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / (path.stem + ".log")).write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise BenchError(f"{path.name}: ngspice failed, see {path.stem}.log")
    return result.stdout


def rows(text, tag, columns):
    """The numbers on each 'tag ...' line of a deck's output."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                values = [float(w) for w in words[1:]]
            except ValueError as err:
                raise BenchError(f"unreadable '{tag}' line: {line.strip()}") from err
            if len(values) != columns or not np.all(np.isfinite(values)):
                raise BenchError(f"'{tag}' line needs {columns} finite numbers: {line.strip()}")
            found.append(values)
    if not found:
        raise BenchError(f"no '{tag}' lines in the output")
    return np.array(found)


def follower(folder):
    """Static error at each level and the input-referred noise density at 0.9 V."""
    text = ngspice(deck("model_follower.sp", folder), folder)
    static = rows(text, "static", 2)
    noise = inl_fit.load_table(folder / "follower_noise", 2)
    return static[:, 0], static[:, 1], noise[:, 0], noise[:, 1] ** 2


def path(folder, levels):
    """Resistance seen from the OTA's input and the leakage through it, at each level."""
    text = ngspice(deck("model_path.sp", folder), folder)
    open_drop, probed_drop = rows(text, "open", 2), rows(text, "probed", 2)
    for table in (open_drop, probed_drop):
        if table.shape[0] != len(levels) or not np.allclose(table[:, 0], levels):
            raise BenchError("the path and follower benches ran at different levels")
    drop = open_drop[:, 1]
    resistance = (probed_drop[:, 1] - drop) / PROBE_AMP
    if np.any(resistance <= 0):
        raise BenchError("path resistance not positive")
    return resistance, drop / resistance


def lag(folder, model):
    ngspice(deck("model_lag.sp", folder), folder)
    ramp = inl_fit.load_table(folder / "follower_ramp", 3)
    return fit_tau(ramp[:, 0], ramp[:, 1], ramp[:, 2], model.static)


def transistor_ramp(folder):
    ngspice(deck("model_ramp.sp", folder), folder)
    ramp = inl_fit.load_table(folder / "model_ramp", 3)
    return ramp[:, 0], ramp[:, 1], ramp[:, 2]


def windows():
    """The triangle's rising and falling halves in us, each after its settling time."""
    start = inl_fit.timeline.channel_start(0, inl_fit.timeline.INL_PERIOD) + \
        inl_fit.timeline.INL_START
    top = start + inl_fit.timeline.INL_HALF
    settle = inl_fit.timeline.INL_SETTLE
    return (start + settle, top), (top + settle, top + inl_fit.timeline.INL_HALF)


def halves(time, vin, vout):
    """Static curve of the triangle on the inl grid: mean of its rising and falling halves."""
    time_us = time * 1e6
    up, down = (inl_fit.half(time_us, vin, vout, *window) for window in windows())
    levels, static, lag = inl_fit.static_curve(up, down)
    return levels, static, float(np.mean(lag))


def pointwise_mv(time, vin, vout_model, vout_transistor):
    """Largest |model - transistors| at each time point of each half, inside the span; the
    halves are not averaged, so a lag of the wrong size shows."""
    time_us = time * 1e6
    worst = []
    for low, high in windows():
        pick = (time_us >= low) & (time_us <= high) & (vin >= SPAN[0]) & (vin <= SPAN[1])
        if pick.sum() < inl_fit.MIN_POINTS:
            raise BenchError(f"only {pick.sum()} samples from {low:.2f} to {high:.2f} us")
        worst.append(float(np.max(np.abs(vout_model[pick] - vout_transistor[pick]))) * 1000)
    return worst


def compare(model, time, vin, vout):
    """The model and the transistors on the same ramp, each reduced as the inl bench does."""
    levels, static_t, lag_t = halves(time, vin, vout)
    vout_model = model.respond(time, vin)
    _, static_m, lag_m = halves(time, vin, vout_model)
    rise, fall = pointwise_mv(time, vin, vout_model, vout)
    return {
        "agree_rise_mv": rise,
        "agree_fall_mv": fall,
        "inl_mv": inl_fit.inl_mv(levels, static_m),
        "inl_transistor_mv": inl_fit.inl_mv(levels, static_t),
        "err_agree_mv": float(np.max(np.abs(static_m - static_t))) * 1000,
        "lag_mv": lag_m * 1000,
        "lag_transistor_mv": lag_t * 1000,
    }, levels, static_m


def main(folder):
    corner = os.environ["SIGNOFF_CORNER"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    levels, error, freqs, density = follower(folder)
    rpath, leak = path(folder, levels)
    white, flicker_corner = fit_noise(freqs, density)
    parameters = Parameters(corner=corner, temp=temp, rs=SOURCE_OHM, levels=levels.tolist(),
                            error=error.tolist(), rpath=rpath.tolist(), leak=leak.tolist(), tau=0.0,
                            white=white, flicker_corner=flicker_corner)
    parameters.tau = lag(folder, BerylModel(parameters))
    parameters.save(folder / PARAMETERS)
    model = BerylModel(parameters)

    time, vin, vout = transistor_ramp(folder)
    ramp, grid, static_m = compare(model, time, vin, vout)
    gain, offset, _ = fit_line(grid, static_m)
    in_span = (levels >= SPAN[0]) & (levels <= SPAN[1])
    figures = {
        "inl_agree_mv": abs(ramp["inl_mv"] - ramp["inl_transistor_mv"]),
        **ramp,
        "gain_error_pct": (gain - 1) * 100,
        "offset_mv": offset * 1000,
        "ron_max_kohm": float(np.max(model.ron(levels[in_span]))) / 1000,
        "leak_max_na": float(np.max(np.abs(leak[in_span]))) * 1e9,
        "tau_ns": parameters.tau * 1e9,
        "flicker_corner_khz": flicker_corner / 1000,
        "vn_uvrms": model.noise_rms() * 1e6,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as err:
        print(f"model_bench: {err.args[0]} is not set (run under signoff)", file=sys.stderr)
        sys.exit(1)
    except (BenchError, ModelError, RunError, inl_fit.SweepError, ValueError, RuntimeError) as err:
        print(f"model_bench: {err}", file=sys.stderr)
        sys.exit(1)
