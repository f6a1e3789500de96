#!/usr/bin/env python3
"""Cost-function sizing of beryl_ota around ngspice.

The method follows "A new strategy for teaching the optimisation of analog integrated circuits
based on Spice simulations" (sections 2 to 4: a near-open-loop bench and a follower bench, automatic
measurement, bounded design variables and a cost function) and scores each point with equation 1
of "UCAF - a framework for analog integrated circuit analysis and design": weighted objectives plus
weighted, normalised constraint violations. The heuristic is differential evolution, a population
method of the same family as UCAF's genetic algorithm, from scipy.optimize.
"""

import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from guided_op import expand  # noqa: E402
OTA_CELL = ROOT / "cells" / "beryl_ota.sp"
BIAS_CELL = ROOT / "cells" / "beryl_bias.sp"
BENCHES = ROOT / "benches"

FINGER_MAX_UM = 10.0
LOAD_UNIT_W_UM = 50.0
CMIM_FF_PER_UM2 = 1.5

# rppd at w = 2 um, fitted at tt from two lengths: 35.1 ohm of heads plus 129.2 ohm per um
RZ_W_UM = 2.0
RZ_HEADS_OHM = 35.1
RZ_OHM_PER_UM = 129.2

# name, low, high, integer
# The pair's length floor is 1 um because the kit's 3 nm length mismatch is not scaled by area:
# at 0.6 um it doubled the pair's share of the offset. Five load units (100 uA) is the least
# current that reaches gm6 ~2 mS, near the weak-inversion ceiling of gm/Id.
VARIABLES = [
    ("pair_area_um2", 80.0, 240.0, False),
    ("pair_l_um", 1.0, 2.0, False),
    ("mirror_area_um2", 200.0, 600.0, False),
    ("mirror_l_um", 4.0, 10.0, False),
    ("cs_w_um", 80.0, 400.0, False),
    ("cs_l_um", 0.5, 2.0, False),
    ("load_units", 5, 10, True),
    ("cc_pf", 4.0, 10.0, False),
    ("rz_kohm", 0.1, 2.0, False),
]

# figure, kind, bound; violations are normalised to the bound
# The phase margin floor is 66 deg at tt so that fast_hot at 30 pF keeps about 60 deg.
CONSTRAINTS = [
    ("gain_db", "min", 70.0),
    ("gain_end_db", "min", 60.0),
    ("gbw_mhz", "min", 4.5),
    ("pm_deg", "min", 66.0),
    ("sr_vus", "min", 2.5),
    ("vos_abs_mv", "max", 0.5),
    ("gmid_cs", "min", 15.0),
    ("gmid_pair", "min", 18.0),
]
CONSTRAINT_WEIGHT = 10.0

# objectives: supply current against its 200 uA target, and drawn area as a light second term
POWER_WEIGHT = 1.0
POWER_SCALE_UA = 200.0
AREA_WEIGHT = 0.1
AREA_SCALE_UM2 = 10000.0

BENCH_FIGURES = {
    "loop10": ["idd_ua", "gain_db", "gbw_mhz", "pm_deg", "gain_lo_db", "gain_hi_db", "mirror_mhz"],
    "loop30": ["pm_deg"],
    "slew": ["sr_up_vus", "sr_dn_vus"],
    "offset": ["vos_mv", "gmid_cs", "gmid_pair"],
}

# probes that only the search adds to its copies of the benches, since inner nets and device
# names need not survive extraction
LOOP_SAVES = "save v(out) v(xota.nm) i(vdda)"
LOOP_PROBES = """* mirror pole, 3 dB below the mirror node at 100 kHz
let mirror = db(v(xota.nm))
meas ac mirror_mid find mirror at=1e5
let mirror_3db = mirror_mid - 3
meas ac fmirror when mirror=mirror_3db fall=last
let mirror_mhz = fmirror / 1e6
echo mirror_mhz = $&mirror_mhz
"""
OFFSET_SAVES = ("save @n.xota.xm6.nsg13_hv_nmos[gm] @n.xota.xm6.nsg13_hv_nmos[ids]"
                " @n.xota.xm2a.nsg13_hv_pmos[gm] @n.xota.xm2a.nsg13_hv_pmos[ids]")
OFFSET_PROBES = """let gmid_cs = @n.xota.xm6.nsg13_hv_nmos[gm] / abs(@n.xota.xm6.nsg13_hv_nmos[ids])
let gmid_pair = @n.xota.xm2a.nsg13_hv_pmos[gm] / abs(@n.xota.xm2a.nsg13_hv_pmos[ids])
echo gmid_cs = $&gmid_cs
echo gmid_pair = $&gmid_pair
"""

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|no such variable|"
                        r"undefined parameter|unable to open|measure.*failed|failed!", re.I | re.M)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


# figures from a log

def read_figures(text, names):
    """The last value printed under each name; any error line, missing name or non-finite value fails."""
    if text is None or not text.strip():
        raise SimulationError("empty ngspice output")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise SimulationError(f"ngspice reported: {errors[0]}")
    found = {}
    for name, value in FIGURE_LINE.findall(text):
        found[name] = value
    figures = {}
    for name in names:
        if name not in found:
            raise SimulationError(f"no value printed for {name}")
        try:
            number = float(found[name])
        except ValueError:
            raise SimulationError(f"{name} = {found[name]!r} is not a number") from None
        if not math.isfinite(number):
            raise SimulationError(f"{name} = {number} is not finite")
        figures[name] = number
    return figures


def combine(results):
    """The search's figures from the four runs; each worst-of pair takes the lower value."""
    loop10, loop30 = results["loop10"], results["loop30"]
    slew, offset = results["slew"], results["offset"]
    return {
        "idd_ua": loop10["idd_ua"],
        "gain_db": loop10["gain_db"],
        "gain_end_db": min(loop10["gain_lo_db"], loop10["gain_hi_db"]),
        "gbw_mhz": loop10["gbw_mhz"],
        "pm_deg": min(loop10["pm_deg"], loop30["pm_deg"]),
        "pm10_deg": loop10["pm_deg"],
        "pm30_deg": loop30["pm_deg"],
        "mirror_mhz": loop10["mirror_mhz"],
        "sr_vus": min(slew["sr_up_vus"], slew["sr_dn_vus"]),
        "vos_abs_mv": abs(offset["vos_mv"]),
        "gmid_cs": offset["gmid_cs"],
        "gmid_pair": offset["gmid_pair"],
    }


# cost, equation 1 of UCAF

def violation(value, kind, bound):
    """Normalised shortfall: 0 when met, positive otherwise."""
    if kind == "min":
        return max(0.0, (bound - value) / abs(bound))
    if kind == "max":
        return max(0.0, (value - bound) / abs(bound))
    raise ValueError(kind)


def cost(figures, area_um2):
    objectives = POWER_WEIGHT * figures["idd_ua"] / POWER_SCALE_UA + AREA_WEIGHT * area_um2 / AREA_SCALE_UM2
    penalties = sum(CONSTRAINT_WEIGHT * violation(figures[name], kind, bound) for name, kind, bound in CONSTRAINTS)
    return objectives + penalties


def unmet(figures):
    return [name for name, kind, bound in CONSTRAINTS if violation(figures[name], kind, bound) > 0]


# sizes and netlist

def decode(vector):
    """Design variables, clipped to their bounds; integers rounded."""
    sizes = {}
    for value, (name, low, high, integer) in zip(vector, VARIABLES):
        value = min(max(value, low), high)
        sizes[name] = int(round(value)) if integer else float(value)
    return sizes


def devices(sizes):
    """Instance name to its size parameters, in um, pF and ohm."""
    pair_w = sizes["pair_area_um2"] / sizes["pair_l_um"]
    mirror_w = sizes["mirror_area_um2"] / sizes["mirror_l_um"]
    cc_side = math.sqrt(sizes["cc_pf"] * 1000.0 / CMIM_FF_PER_UM2)
    rz_l = (sizes["rz_kohm"] * 1000.0 - RZ_HEADS_OHM) / RZ_OHM_PER_UM
    load_w = LOAD_UNIT_W_UM * sizes["load_units"]
    return {
        "xm1": {"w": pair_w, "l": sizes["pair_l_um"]},
        "xm2": {"w": pair_w, "l": sizes["pair_l_um"]},
        "xm3": {"w": mirror_w, "l": sizes["mirror_l_um"]},
        "xm4": {"w": mirror_w, "l": sizes["mirror_l_um"]},
        "xm6": {"w": sizes["cs_w_um"], "l": sizes["cs_l_um"]},
        "xm7": {"w": load_w, "l": None},
        "xcc": {"w": cc_side, "l": cc_side},
        "xrz": {"w": RZ_W_UM, "l": max(rz_l, 0.5)},
    }


def area_um2(sizes):
    """Gate and capacitor area of the sized devices."""
    parts = devices(sizes)
    gates = 2 * sizes["pair_area_um2"] + 2 * sizes["mirror_area_um2"] + sizes["cs_w_um"] * sizes["cs_l_um"]
    return gates + parts["xcc"]["w"] * parts["xcc"]["l"]


def _set(line, key, value):
    pattern = re.compile(rf"(\s{key}=)\S+")
    if not pattern.search(line):
        raise ValueError(f"no {key}= on: {line.strip()}")
    return pattern.sub(lambda match: f"{match[1]}{value:.4g}u" if key != "ng" else f"{match[1]}{value}", line)


def unit_base(name):
    """The sized device an instance belongs to: xm1b is a unit of xm1."""
    match = re.fullmatch(r"(xm\d)[a-z]", name)
    return match.group(1) if match else name


def sized_ota(text, sizes):
    """The OTA cell with the sized instances rewritten, a device's width shared equally by its
    units; ng keeps every finger within 10 um."""
    parts = devices(sizes)
    names = [line.split()[0].lower() for line in text.splitlines() if line.strip()]
    units = {base: sum(unit_base(name) == base for name in names) for base in parts}
    done = set()
    lines = []
    for line in text.splitlines():
        words = line.split()
        base = unit_base(words[0].lower()) if words else ""
        if base in parts:
            size = dict(parts[base])
            if base.startswith("xm"):
                size["w"] /= units[base]
            for key in ("w", "l"):
                if size[key] is not None:
                    line = _set(line, key, size[key])
            if " ng=" in line:
                line = _set(line, "ng", max(1, math.ceil(size["w"] / FINGER_MAX_UM - 1e-9)))
            done.add(base)
        lines.append(line)
    missing = set(parts) - done
    if missing:
        raise ValueError(f"instances not found in the OTA cell: {sorted(missing)}")
    return "\n".join(lines) + "\n"


# hand sizing from the budgets (20 uA tail, 160 uA output stage, 7 pF), the first member
START = {
    "pair_area_um2": 120.0,
    "pair_l_um": 1.0,
    "mirror_area_um2": 200.0,
    "mirror_l_um": 4.0,
    "cs_w_um": 260.0,
    "cs_l_um": 1.0,
    "load_units": 8,
    "cc_pf": 6.9,
    "rz_kohm": 0.42,
}


# decks and runs

def model_lines(corner="tt"):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    return [f".lib {models}/cornerMOShv.lib mos_{corner}",
            f".lib {models}/cornerRES.lib res_typ",
            f".lib {models}/cornerCAP.lib cap_typ"]


def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(bench_text, cells, params):
    """A bench deck made whole: its title, the models, tt conditions, the cells, then its body."""
    title, _, body = bench_text.partition("\n")
    head = model_lines() + [".option seed=1 method=gear reltol=1e-4", ".temp 27"]
    head += [f".param {name}={value}" for name, value in params.items()]
    head += [f".include {path}" for path in cells]
    return "\n".join([title, *head, body])


def _probed(text, anchors, name):
    for old, new in anchors:
        if text.count(old) != 1:
            raise ValueError(f"benches/{name} has changed: the search's probes need exactly one {old.strip()!r}")
        text = text.replace(old, new)
    return text


def inlined(name):
    """A project bench with its includes inlined, since its copy runs in another folder."""
    return "\n".join(expand(BENCHES / name)) + "\n"


def bench_decks(cells):
    """The four decks of one design point: the project's benches, with the search's probes."""
    loop = _probed(inlined("loop.sp"), [
        ("save v(out) i(vdda)\n", LOOP_SAVES + "\n"),
        ("echo pm_deg = $&pm_deg\n", "echo pm_deg = $&pm_deg\n" + LOOP_PROBES),
    ], "loop.sp")
    slew = inlined("slew.sp")
    offset = _probed(inlined("offset.sp"), [
        ("save v(out) v(ins)\n", "save v(out) v(ins)\n" + OFFSET_SAVES + "\n"),
        ("\n.endc", "\n" + OFFSET_PROBES + ".endc"),
    ], "offset.sp")
    supplies = {"vdd": 3.3, "vddc": 1.2}
    return {
        "loop10": deck(loop, cells, {**supplies, "cload": "10p"}),
        "loop30": deck(loop, cells, {**supplies, "cload": "30p"}),
        "slew": deck(slew, cells, supplies),
        "offset": deck(offset, cells, supplies),
    }


def simulate(path, names, runner_dir, timeout=300):
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(runner_dir))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} timed out") from None
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited {done.returncode}")
    try:
        return read_figures(log, names)
    except SimulationError as error:
        raise SimulationError(f"{path}: {error}") from None


def evaluate(job):
    """One design point: its four runs, figures and cost."""
    index, sizes, run_dir = job
    folder = Path(run_dir) / f"eval_{index:04d}"
    folder.mkdir(parents=True, exist_ok=True)
    ota = folder / "beryl_ota.sp"
    ota.write_text(sized_ota(OTA_CELL.read_text(), sizes))
    decks = bench_decks([BIAS_CELL, ota.resolve()])
    results = {}
    for name, text in decks.items():
        path = folder / f"{name}.sp"
        path.write_text(text)
        results[name] = simulate(path, BENCH_FIGURES[name], Path(run_dir).resolve())
    figures = combine(results)
    area = area_um2(sizes)
    return {"index": index, "sizes": sizes, "figures": figures, "area_um2": area,
            "cost": cost(figures, area), "unmet": unmet(figures)}


# differential evolution (scipy), rand/1/bin, one generation evaluated in parallel

class Generations:
    """The search's map: runs a generation's points, in parallel, and keeps every outcome."""

    def __init__(self, evaluator, workers, run_dir):
        self.evaluator, self.workers, self.run_dir = evaluator, workers, str(run_dir)
        self.history = []

    def __call__(self, _objective, vectors):
        first = len(self.history)
        jobs = [(first + number, decode(vector), self.run_dir) for number, vector in enumerate(vectors)]
        if self.workers == 1:
            outcomes = [self.evaluator(job) for job in jobs]
        else:
            with concurrent.futures.ProcessPoolExecutor(max_workers=self.workers) as pool:
                outcomes = list(pool.map(self.evaluator, jobs))
        self.history.extend(outcomes)
        return [outcome["cost"] for outcome in outcomes]


def _unused(_vector):
    raise RuntimeError("design points are evaluated through Generations")


def search(evaluations, seed, workers, run_dir, population=16, weight=0.6, crossover=0.9, start=None, log=None,
           evaluator=evaluate):
    if evaluations < 2 * population:
        raise ValueError(f"{evaluations} evaluations is fewer than two generations of {population}")
    log = log or (lambda text: print(text, flush=True))
    bounds = [(low, high) for _, low, high, _ in VARIABLES]
    integer = [flag for *_, flag in VARIABLES]
    draw = np.random.default_rng(seed)
    members = np.array([[draw.uniform(low, high) for low, high in bounds] for _ in range(population)])
    members[:, integer] = np.round(members[:, integer])
    if start is not None:
        members[0] = [float(start[name]) for name, *_ in VARIABLES]
    generations = Generations(evaluator, workers, run_dir)

    def report(intermediate_result):
        best = min(generations.history, key=lambda outcome: outcome["cost"])
        log(f"generation {len(generations.history) // population - 1}: {len(generations.history)} evaluations, "
            f"best cost {best['cost']:.4f} (eval {best['index']})")

    # tol = 0: the search runs its whole count of generations; no polish, which would add
    # evaluations outside the count
    optimize.differential_evolution(
        _unused, bounds, strategy="rand1bin", maxiter=evaluations // population - 1, init=members,
        mutation=weight, recombination=crossover, rng=seed, tol=0, atol=0, polish=False,
        updating="deferred", workers=generations, integrality=integer, callback=report)
    best = min(generations.history, key=lambda outcome: outcome["cost"])
    return best, generations.history


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run_dir", help="folder for the run's decks and logs, under build/")
    parser.add_argument("--evaluations", type=int, default=480)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--population", type=int, default=16)
    args = parser.parse_args(argv)

    run_dir = Path(args.run_dir)
    if "build" not in run_dir.resolve().parts:
        parser.error("the run folder must lie under build/")
    run_dir.mkdir(parents=True, exist_ok=True)
    spiceinit(run_dir.resolve())
    try:
        best, history = search(args.evaluations, args.seed, args.workers, run_dir, args.population, start=START)
    except SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1

    (run_dir / "history.json").write_text(json.dumps(history, indent=1))
    (run_dir / "best.json").write_text(json.dumps(best, indent=1))
    (run_dir / "beryl_ota.best.sp").write_text(sized_ota(OTA_CELL.read_text(), best["sizes"]))

    print(f"evaluations {len(history)}, seed {args.seed}, workers {args.workers}")
    print(f"best cost {best['cost']:.4f} (eval {best['index']})")
    for name, value in best["sizes"].items():
        print(f"  {name} = {value:.4g}" if isinstance(value, float) else f"  {name} = {value}")
    for name, parts in devices(best["sizes"]).items():
        print(f"  {name}: " + " ".join(f"{key}={value:.3f}u" for key, value in parts.items() if value is not None))
    for name, value in best["figures"].items():
        print(f"  {name} = {value:.4g}")
    print(f"  area_um2 = {best['area_um2']:.0f}")
    print(f"  unmet: {', '.join(best['unmet']) or 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
